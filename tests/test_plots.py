import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots  # noqa: E402


def uneven_times(stop, count):
    """Sample times with a fixed, uneven spacing, as a transient with a variable step gives."""
    weights = [1.0 + 0.6 * math.sin(1.7 * index) ** 2 for index in range(count)]
    scale = stop / sum(weights)
    times = [0.0]
    for weight in weights:
        times.append(times[-1] + weight * scale)
    return times


# TONE

@pytest.mark.parametrize("phase", [0.0, 0.7, -2.1])
def test_tone_amplitude_and_phase(phase):
    frequency = 500.0
    time = uneven_times(3e-3, 6000)
    values = [0.05 + 0.3 * math.sin(2 * math.pi * frequency * t + phase) for t in time]
    result = plots.tone(time, values, frequency, 1e-3, 3e-3)
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert cmath.phase(result) == pytest.approx(phase, abs=1e-3)


def test_tone_of_an_inverted_sine_turns_half_a_cycle():
    time = uneven_times(2e-3, 4000)
    upright = plots.tone(time, [math.sin(2 * math.pi * 1e3 * t) for t in time], 1e3, 1e-3, 2e-3)
    inverted = plots.tone(time, [-math.sin(2 * math.pi * 1e3 * t) for t in time], 1e3, 1e-3, 2e-3)
    assert inverted == pytest.approx(-upright, abs=1e-4)
    assert cmath.phase(upright) == pytest.approx(0.0, abs=1e-3)


def test_tone_ignores_other_harmonics():
    frequency = 1050.0
    time = uneven_times(3e-3, 8000)
    values = [0.1 * math.sin(2 * math.pi * frequency * t) + 0.2 * math.sin(2 * math.pi * 3 * frequency * t)
              for t in time]
    stop = time[-1]
    result = plots.tone(time, values, frequency, stop - 2 / frequency, stop)
    assert abs(result) == pytest.approx(0.1, rel=1e-3)


def test_gain_from_two_tones():
    time = uneven_times(2e-3, 4000)
    source = [0.3 * math.sin(2 * math.pi * 1e3 * t) for t in time]
    output = [0.15 * math.sin(2 * math.pi * 1e3 * t - 1.0) for t in time]
    ratio = abs(plots.tone(time, output, 1e3, 1e-3, 2e-3)) / abs(plots.tone(time, source, 1e3, 1e-3, 2e-3))
    assert 20 * math.log10(ratio) == pytest.approx(-6.0206, abs=1e-3)


def test_tone_needs_whole_periods_inside_the_run():
    time = uneven_times(2e-3, 1000)
    values = [math.sin(2 * math.pi * 1e3 * t) for t in time]
    with pytest.raises(plots.PlotError, match="whole"):
        plots.tone(time, values, 1e3, 1e-3, 1.7e-3)
    with pytest.raises(plots.PlotError, match="outside"):
        plots.tone(time, values, 1e3, 1.5e-3, 2.5e-3)


# CORNERS

def band_pass_db(frequency, low, high):
    response = (1j * frequency / low) / (1 + 1j * frequency / low) / (1 + 1j * frequency / high)
    return 20 * math.log10(abs(response))


def test_corners_of_a_band_pass():
    frequency = plots.decade_points(0.1, 1e5, 20)
    gain = [34.0 + band_pass_db(f, 0.5, 14.5e3) for f in frequency]
    assert plots.corner(frequency, gain, 500.0, upward=True) == pytest.approx(14.5e3, rel=0.01)
    assert plots.corner(frequency, gain, 500.0, upward=False) == pytest.approx(0.5, rel=0.01)


def test_corner_is_taken_from_the_reference_not_from_the_peak():
    # A 3 dB step below the reference, with no roll-off above it, must not pass for an upper corner.
    frequency = plots.decade_points(1, 1e4, 20)
    gain = [40.0 if f < 100 else 36.0 for f in frequency]
    assert plots.corner(frequency, gain, 10.0, upward=True) == pytest.approx(100, rel=0.15)
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.corner(frequency, gain, 500.0, upward=True)


@pytest.mark.parametrize("corner_hz", [930.0, 1000.0, 1040.0])
def test_butterworth_corner_between_tones(corner_hz):
    tones = [500, 800, 950, 1050, 1500, 3000]
    gain = [plots.butterworth_db(f, corner_hz) for f in tones]
    assert plots.butterworth_db(corner_hz, corner_hz) == pytest.approx(-3.0103, abs=1e-4)
    assert plots.lowpass_corner(tones, gain) == pytest.approx(corner_hz, rel=1e-9)


def test_lowpass_corner_of_a_first_order_response():
    tones = [300, 700, 900, 1100, 2000]
    gain = [-10 * math.log10(1 + (f / 1000.0) ** 2) for f in tones]
    assert plots.lowpass_corner(tones, gain) == pytest.approx(1000.0, rel=1e-9)


def test_lowpass_corner_needs_a_crossing():
    with pytest.raises(plots.PlotError, match="never crosses"):
        plots.lowpass_corner([500, 800, 950], [-0.3, -1.5, -2.6])
    with pytest.raises(plots.PlotError, match="never crosses"):
        plots.lowpass_corner([500, 800, 950], [-5.0, -1.5, -0.6])


# NOISE

def test_white_noise_in_a_band():
    frequency = plots.decade_points(0.5, 1e4, 20)
    density = [100e-9] * len(frequency)
    assert plots.band_rms(frequency, density, 0.5, 150.0) == pytest.approx(100e-9 * math.sqrt(149.5), rel=1e-9)


def test_flicker_noise_in_a_band():
    # 1/f power: K^2 ln(f2/f1), with the band edges off the grid
    frequency = plots.decade_points(0.5, 1e4, 20)
    density = [1e-6 / math.sqrt(f) for f in frequency]
    expected = 1e-6 * math.sqrt(math.log(150.0 / 0.7))
    assert plots.band_rms(frequency, density, 0.7, 150.0) == pytest.approx(expected, rel=1e-9)


def test_noise_band_must_lie_in_the_sweep():
    frequency = plots.decade_points(1, 1e3, 10)
    density = [1e-8] * len(frequency)
    with pytest.raises(plots.PlotError):
        plots.band_rms(frequency, density, 0.5, 150.0)
    density[3] = 0.0
    with pytest.raises(plots.PlotError):
        plots.band_rms(frequency, density, 1.0, 150.0)


# SETTLING

def test_settle_time_of_an_exponential():
    tau = 2e-6
    time = [index * 0.1e-6 for index in range(1000)]
    values = [0.6 * (1 - math.exp(-t / tau)) for t in time]
    settle = plots.settle_time(time, values, 0.6, 0.06)
    assert tau * math.log(10) - 0.1e-6 <= settle <= tau * math.log(10)


def test_settle_time_counts_a_late_excursion():
    time = [index * 1e-6 for index in range(100)]
    values = [0.6] * 100
    values[5] = 0.0
    values[60] = 0.7
    assert plots.settle_time(time, values, 0.6, 0.06) == pytest.approx(60e-6)
    values[-1] = 0.0
    with pytest.raises(plots.PlotError, match="outside"):
        plots.settle_time(time, values, 0.6, 0.06)


# RESULT FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency  gain_db \n 1.0e-01  2.5e+01 \n 1.0e+00  3.9e+01 \n 1.0e+01  4.0e+01 \n")
    data = plots.read_wrdata(path, ["frequency", "gain_db"])
    assert data["frequency"] == [0.1, 1.0, 10.0]
    assert data["gain_db"] == [25.0, 39.0, 40.0]


@pytest.mark.parametrize("text", [
    "",
    " frequency  gain_db \n",
    " frequency  gain_db \n 1.0  2.0 \n 2.0 \n 3.0  4.0 \n",
    " frequency  gain_db \n 1.0  2.0 \n 2.0  nan \n 3.0  4.0 \n",
    " frequency  gain_db \n 1.0  2.0 \n 2.0  garbage \n 3.0  4.0 \n",
    " frequency  other \n 1.0  2.0 \n 2.0  3.0 \n 3.0  4.0 \n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(path, ["frequency", "gain_db"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no simulation result"):
        plots.read_wrdata(tmp_path / "absent.dat", ["time"])
