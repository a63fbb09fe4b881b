import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
import rovelle_trim as trim  # noqa: E402

GAIN = 398.0
STEP = 0.4e-3


def stand_in(offset, rising=True, gain=GAIN, step=STEP, rail=0.9):
    """OUT_IA - VREF of a linear amplifier that rails, with the steered DAC's correction."""
    direction = 1 if rising else -1

    def read(code):
        value = gain * (offset + direction * (code - trim.MIDSCALE) * step)
        return max(-rail, min(rail, value))

    return read


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset_mv", [0.39, -0.39, 0.78, -0.78, 6.35, -6.35, 3.0, -3.0, 0.0])
def test_known_offsets_leave_at_most_a_half_step(offset_mv, rising):
    result = trim.search(stand_in(offset_mv * 1e-3, rising), rising=rising, gain=GAIN)
    assert abs(result["offset_v"]) <= 0.2e-3 + 1e-12
    assert result["untrimmed_v"] == pytest.approx(offset_mv * 1e-3, abs=1e-9)
    assert result["step_v"] == pytest.approx(STEP, rel=1e-9)


def test_kept_code_is_the_one_nearer_zero():
    # 0.78 mV rising: code 13 leaves -0.22 mV, code 14 +0.18 mV, so 14 is kept
    result = trim.search(stand_in(0.78e-3), gain=GAIN)
    assert result["code"] == 14
    assert result["offset_v"] == pytest.approx(0.18e-3, abs=1e-9)
    result = trim.search(stand_in(-0.78e-3), gain=GAIN)
    assert result["code"] == 17
    assert result["offset_v"] == pytest.approx(-0.18e-3, abs=1e-9)


def test_sign_of_the_dac_matters():
    # Searched with the wrong sense, the search runs to an end code and must not claim a trim.
    with pytest.raises(trim.TrimError):
        trim.search(stand_in(1.0e-3, rising=True), rising=False, gain=GAIN)


def test_gain_from_the_step_when_not_given():
    result = trim.search(stand_in(1.1e-3, gain=200.0))
    assert result["gain"] == pytest.approx(200.0, rel=1e-9)
    assert result["untrimmed_v"] == pytest.approx(1.1e-3, abs=1e-9)


def test_step_is_reported_not_assumed():
    result = trim.search(stand_in(2.2e-3, step=0.6e-3), gain=GAIN)
    assert result["step_v"] == pytest.approx(0.6e-3, rel=1e-9)
    assert result["untrimmed_v"] == pytest.approx(2.2e-3, abs=1e-9)


@pytest.mark.parametrize("offset_mv", [8.0, -8.0, 6.7, -6.7])
def test_offset_beyond_range_is_an_error(offset_mv):
    with pytest.raises(trim.TrimError, match="range"):
        trim.search(stand_in(offset_mv * 1e-3), gain=GAIN)


@pytest.mark.parametrize("bad", [float("nan"), None, "0.1", float("inf")])
def test_garbled_or_missing_reading_fails(bad):
    good = stand_in(1e-3)

    def read(code):
        return bad if code == 8 else good(code)

    with pytest.raises(trim.TrimError):
        trim.search(read, gain=GAIN)


def test_reader_that_crashes_fails():
    def read(code):
        raise trim.TrimError("ngspice ended")

    with pytest.raises(trim.TrimError):
        trim.search(read)


def test_bits_of_a_code():
    assert trim.bits(22) == {"trim0": 0, "trim1": 1, "trim2": 1, "trim3": 0, "trim4": 1}
    with pytest.raises(trim.TrimError):
        trim.bits(32)


def test_untrimmed_offset_from_the_kept_code():
    # code 20 corrects by +1.8 mV when rising, so 0.1 mV left means -1.7 mV before trim
    assert trim.untrimmed(0.1e-3, 20, 0.4e-3, rising=True) == pytest.approx(-1.7e-3)
    assert trim.untrimmed(0.1e-3, 20, 0.4e-3, rising=False) == pytest.approx(1.9e-3)
    assert trim.untrimmed(-0.1e-3, 11, 0.4e-3, rising=True) == pytest.approx(1.7e-3)
