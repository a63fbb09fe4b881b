import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots  # noqa: E402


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


# RUN FOLDERS

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_run(out, bench, files, first_line="* run at tt, 1.8 V, 27 C", cell="rovelle_ota", netlist="schematic"):
    folder = out / "spec" / bench / "tt_plot_data_1.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(first_line + "\n.end\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt {cell} a b\n.ends\n")
    (out / "netlists").mkdir(exist_ok=True)
    suffix = ".schematic.spice" if netlist == "schematic" else ".spice"
    (out / "netlists" / f"{cell}{suffix}").write_text("")
    for name, (names, rows) in files.items():
        write_table(folder / name, names, rows)
    return folder


def band_pass_run(out):
    frequency = plots.decade_points(0.1, 1e5, 20)
    tables = {}
    for range_db, high in ((40, 80e3), (52, 16e3)):
        gain = [range_db + band_pass_db(f, 0.5, high) for f in frequency]
        tables[f"ia_gain_{range_db}.dat"] = (["frequency", "gain"], list(zip(frequency, gain)))
    make_run(out, "ia_ac", tables)


def noise_run(out):
    frequency = plots.decade_points(0.5, 1e4, 20)
    make_run(out, "noise", {"ia_noise.dat": (["frequency", "inoise_spectrum"], [(f, 100e-9) for f in frequency])})


def startup_run(out, final_drop=0.1):
    tau = 2e-6
    rows = []
    for index in range(3101):
        t = index * 0.1e-6
        vdd = 1.8 * min(t / 10e-6, 1.0)
        settled = 1 - math.exp(-max(t - 10e-6, 0) / tau)
        rows.append((t, vdd, 0.6 * settled, final_drop * settled))
    make_run(out, "startup", {"startup_10e-6.dat": (["time", "vdd_v", "vref_v", "drop"], rows)})


def biquad_run(out, corner_hz=1000.0):
    tones = [500, 800, 950, 1050, 1500, 3000]
    make_run(out, "biquad", {"biquad_tones.dat": (["frequency", "gain_db"],
                                                  [(f, plots.butterworth_db(f, corner_hz)) for f in tones])})


def figures(text):
    return {name: float(value) for name, value in
            (line.split()[:3:2] for line in text.splitlines() if " = " in line)}


def test_plots_from_known_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "IMAGES", tmp_path / "img")
    out = tmp_path / "sim"
    band_pass_run(out)
    noise_run(out)
    startup_run(out)
    biquad_run(out, corner_hz=980.0)
    assert plots.main([str(out)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ia_gain_40_db_at_500hz"] == pytest.approx(40.0, abs=0.02)
    assert found["ia_gain_52_db_at_500hz"] == pytest.approx(52.0, abs=0.02)
    assert found["ia_bandwidth_52_khz"] == pytest.approx(16.0, rel=0.01)
    assert found["ia_low_corner_40_hz"] == pytest.approx(0.5, rel=0.01)
    assert found["ia_noise_band_uvrms"] == pytest.approx(0.1 * math.sqrt(149.5), rel=1e-4)
    # VREF enters 10% of 0.6 V at tau ln 10 after the ramp
    assert found["startup_settle_us"] == pytest.approx(2.0 * math.log(10), abs=0.11)
    assert found["startup_rb_final_mv"] == pytest.approx(100.0, rel=1e-3)
    assert found["biquad_corner_hz"] == pytest.approx(980.0, rel=1e-5)
    assert sorted(path.name for path in (tmp_path / "img").iterdir()) == [
        "biquad.png", "ia_gain.png", "ia_noise.png", "startup.png"]


def test_label_names_the_run_and_its_view(tmp_path):
    biquad_run(tmp_path)
    run = plots.Run(tmp_path, "biquad", ["biquad_tones.dat"])
    assert run.label == "signoff sim biquad, tt 1.8 V 27 C, schematic"
    make_run(tmp_path, "noise", {}, first_line="* run at ss_1v62_0c, 1.62 V, 0 C", cell="rovelle_ia_core",
             netlist="extracted")
    run = plots.Run(tmp_path, "noise", ["ia_noise.dat"])
    assert run.label == "signoff sim noise, ss_1v62_0c 1.62 V 0 C, rovelle_ia_core extracted, rest schematic"


def test_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "IMAGES", tmp_path / "img")
    band_pass_run(tmp_path)
    assert plots.main([str(tmp_path), "ia_gain"]) == 0
    assert plots.main([str(tmp_path), "biquad"]) == 1
    with pytest.raises(plots.PlotError, match="0 runs"):
        plots.Run(tmp_path, "biquad", ["biquad_tones.dat"])


def test_two_runs_of_one_bench_fail(tmp_path):
    biquad_run(tmp_path)
    (tmp_path / "spec" / "biquad" / "ff").mkdir()
    (tmp_path / "spec" / "biquad" / "ff" / "run.sp").write_text("* run at ff, 1.98 V, 70 C\n")
    with pytest.raises(plots.PlotError, match="2 runs"):
        plots.Run(tmp_path, "biquad", ["biquad_tones.dat"])


def test_a_run_without_its_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "IMAGES", tmp_path / "img")
    make_run(tmp_path, "biquad", {})
    assert plots.main([str(tmp_path), "biquad"]) == 1
    with pytest.raises(plots.PlotError, match="no simulation result"):
        plots.Run(tmp_path, "biquad", ["biquad_tones.dat"]).data(0, ["frequency", "gain_db"])


@pytest.mark.parametrize("first_line", ["Biquad title", "* run at tt, 1.8V, 27 C", ""])
def test_a_run_deck_without_its_conditions_fails(tmp_path, first_line):
    make_run(tmp_path, "biquad", {}, first_line=first_line)
    with pytest.raises(plots.PlotError, match="first line"):
        plots.Run(tmp_path, "biquad", ["biquad_tones.dat"])


def test_a_run_without_netlists_fails(tmp_path):
    folder = make_run(tmp_path, "biquad", {})
    for path in (tmp_path / "netlists").iterdir():
        path.unlink()
    with pytest.raises(plots.PlotError, match="no netlist"):
        plots.Run(tmp_path, "biquad", ["biquad_tones.dat"])
    assert folder.exists()


def test_a_beta_multiplier_that_never_started_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "IMAGES", tmp_path / "img")
    startup_run(tmp_path, final_drop=0.01)
    with pytest.raises(plots.PlotError, match="never started"):
        plots.plot_startup(plots.Run(tmp_path, "startup", ["startup_10e-6.dat"]))
