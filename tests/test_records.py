import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "records" / "channel.params"
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402


# SPECTRUM
def test_density_of_white_noise():
    rate = 1000.0
    sigma = 2e-6
    samples = np.random.default_rng(3).normal(0.0, sigma, 2 ** 18)
    frequency, power = records.density(samples, rate, 1024)
    inside = (frequency > 5) & (frequency < 495)
    assert np.mean(power[inside]) == pytest.approx(2 * sigma ** 2 / rate, rel=0.03)
    assert records.band_power(frequency, power, 0.5 * frequency[1], 500.0) == pytest.approx(sigma ** 2, rel=0.03)


def test_density_of_a_tone_lands_in_its_bin():
    rate = 1000.0
    times = np.arange(2 ** 14) / rate
    frequency, power = records.density(1e-3 * np.sin(2 * math.pi * 125.0 * times), rate, 1024)
    assert frequency[np.argmax(power)] == pytest.approx(125.0)
    # Hann spreads the tone over three bins, which hold its whole power.
    assert records.band_power(frequency, power, 120.0, 130.0) == pytest.approx(0.5e-6, rel=0.02)


def test_short_or_unfinite_samples_fail():
    with pytest.raises(records.RecordError):
        records.density(np.zeros(100), 1000.0, 1024)
    samples = np.zeros(4096)
    samples[7] = np.nan
    with pytest.raises(records.RecordError):
        records.density(samples, 1000.0, 1024)


# SINE, LINE AND FILTER
def test_sine_amplitude_and_phase():
    times = np.arange(0.0, 0.37, 1e-4)
    amplitude, phase = records.sine_fit(times, 3e-3 * np.sin(2 * math.pi * 15.0 * times + 0.4) - 0.02, 15.0)
    assert amplitude == pytest.approx(3e-3, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(records.RecordError):
        records.sine_fit(times[:100], times[:100], 15.0)


def test_best_line_of_a_cubic():
    # y = x + c x^3 on [-1, 1]: the line has slope 1 + 3c/5 and misses by 2c/5 at either end.
    inputs = np.linspace(-1.0, 1.0, 20001)
    for cube in (0.05, -0.05):
        slope, intercept, residual = records.best_line(inputs, inputs + cube * inputs ** 3)
        assert slope == pytest.approx(1 + 0.6 * cube, rel=1e-4)
        assert intercept == pytest.approx(0.0, abs=1e-12)
        assert residual[-1] == pytest.approx(0.4 * cube, rel=1e-3)
        assert np.max(np.abs(residual)) == pytest.approx(0.4 * abs(cube), rel=1e-3)


def test_exits_of_a_clipped_line():
    # Gain 2, clipped at -1 and +0.5: the output leaves the line by 1% at 0.5 / 0.99 / 2 and -1 / 0.99 / 2.
    inputs = np.linspace(-1.0, 1.0, 200001)
    outputs = np.clip(2.0 * inputs, -1.0, 0.5)
    linear = np.abs(inputs) < 0.2
    slope, intercept, _ = records.best_line(inputs[linear], outputs[linear])
    low, high = records.line_exits(inputs[::-1], outputs[::-1], slope, intercept, floor=0.05)
    assert low == pytest.approx(-1.0 / 0.99 / 2, rel=1e-4)
    assert high == pytest.approx(0.5 / 0.99 / 2, rel=1e-4)
    with pytest.raises(records.RecordError):
        records.line_exits(inputs, 2.0 * inputs, 2.0, 0.0)


def test_butterworth_at_its_corner():
    assert 20 * math.log10(records.butterworth_gain(150.0, 150.0)) == pytest.approx(-3.0103, abs=1e-4)
    rate = 10e3
    times = np.arange(int(0.2 * rate)) / rate
    output = records.butterworth(np.sin(2 * math.pi * 150.0 * times), rate, 150.0)
    settled = times > 0.1
    amplitude, phase = records.sine_fit(times[settled], output[settled], 150.0)
    assert 20 * math.log10(amplitude) == pytest.approx(-3.0103, abs=0.01)
    assert math.degrees(phase) == pytest.approx(-90.0, abs=0.2)
    step = records.butterworth(np.ones(int(0.05 * rate)), rate, 150.0)
    assert step[-1] == pytest.approx(1.0, abs=1e-4)


# OUTPUT FILES
def test_output_file_is_read(tmp_path):
    path = tmp_path / "good.out"
    path.write_text("".join(f"{k * 1e-4:.9e} {k * 1e-3:.9e} {-k * 1e-3:.9e}\n" for k in range(1, 11)))
    times, out, out_ia = records.read_output(path, 10)
    assert times[0] == pytest.approx(1e-4) and out[-1] == pytest.approx(1e-2) and out_ia[-1] == pytest.approx(-1e-2)


@pytest.mark.parametrize("text", ["", "1e-4 0.1 0.2\n2e-4 0.1 garbled\n", "1e-4 0.1\n2e-4 0.2\n",
                                  "1e-4 0.1 0.2\n2e-4 nan 0.2\n", "2e-4 0.1 0.2\n1e-4 0.1 0.2\n",
                                  "1e-4 0.1 0.2\n2e-4 0.1 0.2\n3e-4 0.1 0.2\n"])
def test_garbled_or_short_output_fails(tmp_path, text):
    path = tmp_path / "bad.out"
    path.write_text(text)
    rows = 9 if text.count("\n") == 3 else 2
    with pytest.raises(records.RecordError):
        records.read_output(path, rows)


def test_missing_output_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_output(tmp_path / "absent.out", 10)


def test_parameter_file_must_be_whole(tmp_path):
    values, header = records.read_parameters(PARAMS)
    assert values["master_hz"] == 1.2e6 and "tt" in header
    short = tmp_path / "short.params"
    short.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines() if "a_damp" not in line))
    with pytest.raises(records.RecordError):
        records.read_parameters(short)


# MODEL IN ICARUS
def test_short_record_through_the_model(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is not on PATH")
    program = records.model.compile_model(tmp_path)
    samples = np.full(int(0.05 * records.RECORD_HZ) + 1, 1e-3)
    (times, out, out_ia), _ = records.play(program, PARAMS, tmp_path, "step", 1, 0, samples, 7, False)
    values, _ = records.read_parameters(PARAMS)
    expected = (1e-3 + records.input_offset(values)) * records.passband_gain(values, 0)
    settled = times > 0.03
    assert np.mean(out[settled]) == pytest.approx(expected, rel=5e-3)
    assert np.mean(out_ia[settled]) == pytest.approx(expected, rel=5e-3)
    # With noise on, a repeated value means the writer raced the biquad.
    assert records.repeats(out[times > 0.01]) == 0
