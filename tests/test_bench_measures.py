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


def tone_gain_lines():
    text = (ROOT / "benches" / "channel.sp").read_text()
    return text[text.index("* TONE GAIN"):text.index(".endc")]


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
