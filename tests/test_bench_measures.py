"""The measurement lines of the channel and supply benches, run by ngspice on circuits with a known answer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def ngspice(deck, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def values(text, name):
    return [float(match) for match in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)]


def channel_lines(start, stop):
    text = (ROOT / "benches" / "channel.sp").read_text()
    return text[text.index(start):text.index(stop)]


def tone_gain_lines():
    return channel_lines("* TONE GAIN", "* VREF AT THE SAMPLING INSTANTS")


def tone_deck(gain, offset, amplitude=2e-3):
    return f"""tone gain check
vsigp sigp 0 sin(0.6 {amplitude / 2} 500)
vsign sign 0 sin(0.6 {-amplitude / 2} 500)
vref VREF 0 0.6
eout OUT_RAW 0 sigp sign {gain}
* a 1 kHz pole shifts the phase by 27 degrees and the magnitude by 0.97 dB at 500 Hz
rpole OUT_RAW OUTF 1k
cpole OUTF 0 159.15n
eshift OUT_SHIFT VREF OUTF 0 1
voff OUT OUT_SHIFT {offset}
vtone tone 0 500
.tran 1u 12m
.control
run
{tone_gain_lines()}.endc
.end
"""


@pytest.mark.parametrize("gain, expected", [(100.0, 40.0 - 0.969), (25.0, 27.959 - 0.969), (-100.0, 40.0 - 0.969)])
def test_tone_gain_reads_a_known_gain(tmp_path, gain, expected):
    code, text = ngspice(tone_deck(gain, 0.0), tmp_path)
    assert code == 0, text[-2000:]
    found = values(text, "gain_db")
    assert len(found) == 1
    assert found[0] == pytest.approx(expected, abs=0.05)


def test_tone_gain_ignores_an_output_offset(tmp_path):
    code, text = ngspice(tone_deck(100.0, 0.1), tmp_path)
    assert code == 0
    assert values(text, "gain_db")[0] == pytest.approx(40.0 - 0.969, abs=0.05)


def test_tone_gain_fails_without_a_tone(tmp_path):
    code, text = ngspice(tone_deck(100.0, 0.0, amplitude=0.0), tmp_path)
    assert code != 0 or not values(text, "gain_db")


def vref_deck(first_mv, second_mv, second_phase=True, window_end="140u", step="0.1u"):
    # ph1e falls at 4 us and ph2e at 9 us in every 10 us. VREF holds first_mv and second_mv across those falls,
    # and carries a 20 mV spike between them and 30 mV before the window, which must both be ignored.
    second = "pulse(0 1.8 6u 2n 2n 3u 10u)" if second_phase else "0"
    return f"""vref at sampling instants check
.subckt phases VREF
vp1 ph1e 0 pulse(0 1.8 1u 2n 2n 3u 10u)
vp2 ph2e 0 {second}
r1 ph1e 0 1k
r2 ph2e 0 1k
.ends
xtop VREF phases
vdc n0 0 0.6
vfirst n1 n0 pulse(0 {first_mv}m 3.5u 1n 1n 1u 10u)
vsecond n2 n1 pulse(0 {second_mv}m 8.5u 1n 1n 1u 10u)
vspike n3 n2 pulse(0 20m 1.5u 1n 1n 1u 10u)
vearly VREF n3 pwl(0 0 0.1u 30m 15u 30m 15.1u 0)
.tran {step} 140u
.control
save v(VREF) v(xtop.ph1e) v(xtop.ph2e)
run
let tstart = 20u
let tend = {window_end}
{channel_lines("* VREF AT THE SAMPLING INSTANTS", ".endc")}.endc
.end
"""


@pytest.mark.parametrize("first_mv, second_mv, expected", [(2, -3, 3), (-3, 2, 3), (4, 1, 4), (1, -4, 4)])
def test_vref_error_at_the_sampling_instants(tmp_path, first_mv, second_mv, expected):
    code, text = ngspice(vref_deck(first_mv, second_mv), tmp_path)
    assert code == 0, text[-2000:]
    found = values(text, "vref_err_mv")
    assert len(found) == 1
    assert found[0] == pytest.approx(expected, abs=1e-3)


def test_vref_error_with_one_fall_more_of_ph1e(tmp_path):
    # The window ends at 135 us, after the twelfth fall of ph1e and the eleventh of ph2e. At this step the fall
    # counts, taken as mean times length, come out a few parts in 1e16 off whole numbers.
    code, text = ngspice(vref_deck(2, -3, window_end="135u", step="0.017u"), tmp_path)
    assert code == 0, text[-2000:]
    assert values(text, "vref_err_mv") == [pytest.approx(3, abs=1e-3)]


def test_vref_error_needs_both_phases(tmp_path):
    code, text = ngspice(vref_deck(2, -3, second_phase=False), tmp_path)
    assert code != 0
    assert not values(text, "vref_err_mv")


def supply_lines():
    text = (ROOT / "benches" / "supply.sp").read_text()
    return text[text.index("* 150 Hz band"):text.index(".endc")]


def test_supply_average_over_whole_periods(tmp_path):
    # 18 kOhm at 1.8 V is 100 uA, and a 50% pulse of 40 uA adds 20 uA on average
    deck = f"""supply average check
.param vdd=1.8 band=0
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src VDD 0.5
rload VDD 0 18k
iload VDD 0 pulse(0 40u 0 1n 1n {{50u / 3 - 1n}} {{100u / 3}})
.control
{supply_lines()}.endc
.end
"""
    code, text = ngspice(deck, tmp_path)
    assert code == 0, text[-2000:]
    found = values(text, "idd_ua")
    assert len(found) == 2
    assert found[0] == pytest.approx(119.99, abs=0.2)
    assert found[1] == pytest.approx(119.99, abs=0.2)
