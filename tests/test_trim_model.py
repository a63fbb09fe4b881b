import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "model"))
import model_part  # noqa: E402
import rovelle_model as model  # noqa: E402
import rovelle_trim as trim  # noqa: E402

PARAMS = ROOT / "model" / "rovelle_nominal.params"


VALUES, _ = model.read_parameters(PARAMS)
STEP = VALUES["trim_step_v"]
GAIN = model.closed_loop_gain(VALUES, 1)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_part.compile_model(tmp_path_factory.mktemp("model"))


def search(program, offset_v, read=None):
    part = model_part.ModelPart(program, PARAMS, offset_v)
    return trim.search(read or part.read, rising=False, gain=GAIN)


# Offsets across the range, both signs; 6.1 mV lies inside the last half step.
@pytest.mark.parametrize("offset_mv", [2.7, -2.7, 5.15, -4.4, 0.93, -0.21, 6.1, -6.1])
def test_model_part_trims_within_half_a_step(program, offset_mv):
    result = search(program, offset_mv * 1e-3)
    assert abs(result["offset_v"]) <= STEP / 2 + 20e-6
    assert result["untrimmed_v"] == pytest.approx(offset_mv * 1e-3, abs=20e-6)
    assert result["step_v"] == pytest.approx(STEP, rel=0.02)


# At the ends of the range: 6.3 mV lies within half a step of the last code's correction of 15.5 steps, and
# the code is kept there. 6.7 mV lies beyond it, and is refused below.
@pytest.mark.parametrize("offset_mv, code", [(6.3, 31), (-6.3, 0)])
def test_end_code_is_kept_within_half_a_step(program, offset_mv, code):
    result = search(program, offset_mv * 1e-3)
    assert result["code"] == code
    assert abs(result["offset_v"]) <= STEP / 2
    assert result["untrimmed_v"] == pytest.approx(offset_mv * 1e-3, abs=20e-6)


def test_larger_code_pulls_the_model_down(program):
    part = model_part.ModelPart(program, PARAMS, 0.0)
    assert part.read(15) - part.read(16) == pytest.approx(STEP * GAIN, rel=0.05)


@pytest.mark.parametrize("offset_mv", [7.5, -7.5, 6.7, -6.7])
def test_offset_beyond_the_range_is_an_error(program, offset_mv):
    with pytest.raises(trim.TrimError, match="beyond the trim range|outside the linear range"):
        search(program, offset_mv * 1e-3)


@pytest.mark.parametrize("bad", [math.nan, "0.12", None])
def test_garbled_reading_fails(program, bad):
    part = model_part.ModelPart(program, PARAMS, 1.3e-3)

    def read(code):
        return bad if code == 16 else part.read(code)

    with pytest.raises(trim.TrimError):
        trim.search(read, rising=False, gain=GAIN)


def test_missing_parameter_file_fails(program, tmp_path):
    part = model_part.ModelPart(program, tmp_path / "none.params", 0.0)
    with pytest.raises(trim.TrimError):
        part.read(16)
