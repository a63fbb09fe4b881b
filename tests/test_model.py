import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rovelle_model as model  # noqa: E402

NOMINAL = ROOT / "model" / "rovelle_nominal.params"


def parameters(path=NOMINAL):
    return model.read_parameters(path)[0]


def difference_equation_gain(values, frequency, rate):
    """|H| of the biquad's difference equations at frequency, sampled at rate."""
    z = cmath.exp(2j * math.pi * frequency / rate)
    a_in, a_fb, a_c, a_d = (values[name] for name in ("a_input", "a_feedback", "a_couple", "a_damp"))
    return abs(a_in * a_c / (((1 + a_d) * z - 1) * (z - 1) + a_c * a_fb * z))


def difference_equation_corner(values, rate):
    target = difference_equation_gain(values, 0.0, rate) / math.sqrt(2)
    low, high = rate / 1000, rate / 20
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if difference_equation_gain(values, middle, rate) > target else (low, middle)
    return low


# AMPLIFIER
def closed_loop(core, loop52, divider):
    loop = loop52 * 16 / divider
    return core * divider / (1 + 1 / loop)


def test_loop_gain_from_the_two_ranges():
    core, loop = model.loop_from_gains(closed_loop(25.0, 56.0, 4), closed_loop(25.0, 56.0, 16))
    assert core == pytest.approx(25.0, rel=1e-9)
    assert loop == pytest.approx(56.0, rel=1e-9)


def test_swapped_ranges_give_no_loop_gain():
    with pytest.raises(model.ModelError):
        model.loop_from_gains(closed_loop(25.0, 56.0, 16), closed_loop(25.0, 56.0, 4))


def test_noise_fit_recovers_white_and_corner():
    frequency = np.logspace(math.log10(0.5), 4, 22)
    density = 30e-9 * np.sqrt(1 + 250.0 / frequency)
    white, corner = model.noise_fit(frequency, density)
    assert white == pytest.approx(30e-9, rel=1e-6)
    assert corner == pytest.approx(250.0, rel=1e-6)


@pytest.mark.parametrize("density", [[1e-8, -1e-8, 1e-8], [1e-8, 1e-8]])
def test_noise_fit_refuses_bad_densities(density):
    with pytest.raises(model.ModelError):
        model.noise_fit([1.0, 10.0, 100.0][:len(density)], density)


def test_band_noise_of_white_and_flicker():
    assert model.band_noise(1e-6, 0.0) == pytest.approx(1e-6 * math.sqrt(149.5))
    assert model.band_noise(1e-6, 10.0) == pytest.approx(1e-6 * math.sqrt(149.5 + 10 * math.log(300)))


def test_transfer_shape_recovers_curvature():
    planted = np.linspace(-0.6e-3, 0.6e-3, 25)
    u = 400 * planted
    square, cube = model.transfer_shape(planted, u + 0.1 * u ** 2 - 0.2 * u ** 3)
    assert square == pytest.approx(0.1, rel=1e-6)
    assert cube == pytest.approx(-0.2, rel=1e-6)


def test_falling_transfer_is_refused():
    planted = np.linspace(-1e-3, 1e-3, 9)
    with pytest.raises(model.ModelError):
        model.transfer_shape(planted, -400 * planted)


# BIQUAD
def simulate(ratios, inputs, offsets=(0.0, 0.0)):
    first, second = [0.02], [-0.01]
    for value in inputs[:-1]:
        second.append((second[-1] + ratios["a_couple"] * first[-1] + offsets[1]) / (1 + ratios["a_damp"]))
        first.append(first[-1] + ratios["a_input"] * value - ratios["a_feedback"] * second[-1] + offsets[0])
    return np.array(first), np.array(second)


def test_biquad_fit_recovers_unequal_ratios():
    ratios = {"a_input": 0.05, "a_feedback": 0.04, "a_couple": 0.09, "a_damp": 0.08}
    inputs = 0.05 * np.sin(2 * math.pi * 0.007 * np.arange(80))
    first, second = simulate(ratios, inputs, offsets=(1e-4, -2e-4))
    found, misfit = model.biquad_fit(inputs, first, second)
    for name, value in ratios.items():
        assert found[name] == pytest.approx(value, rel=1e-6)
    assert misfit < 1e-6


def test_biquad_fit_needs_samples():
    with pytest.raises(model.ModelError):
        model.biquad_fit([0.1] * 5, [0.0] * 5, [0.0] * 5)


# PARAMETER FILE AND ICARUS
def test_parameter_reader_refuses_garbled_repeated_or_missing_names(tmp_path):
    text = NOMINAL.read_text()
    for name, broken in (("garbled", text.replace("a_damp 0.0929282", "a_damp zero")),
                         ("repeated", text + "a_damp 0.1\n"),
                         ("missing", text.replace("a_damp 0.0929282\n", ""))):
        (tmp_path / name).write_text(broken)
        with pytest.raises(model.ModelError):
            model.read_parameters(tmp_path / name)
    values, header = model.read_parameters(NOMINAL)
    assert values["a_damp"] == pytest.approx(0.0929282) and header.startswith("Drawn values")


def test_closed_loop_gain_of_both_ranges():
    values = parameters()
    assert model.closed_loop_gain(values, 0) == pytest.approx(closed_loop(24.9, 335.0, 4))
    assert model.closed_loop_gain(values, 1) == pytest.approx(closed_loop(24.9, 335.0, 16))


def test_parameter_file_needs_every_name(tmp_path):
    values = parameters()
    del values["a_damp"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "short.params", values, "test")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_model_refuses_a_short_parameter_file(program, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in NOMINAL.read_text().splitlines() if not line.startswith("a_damp")))
    with pytest.raises(model.ModelError, match="missing"):
        model.tone_gain(program, short, 1, 0, 500.0, 1e-3, 1e-3, 1)


def test_model_refuses_a_garbled_line(program, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(NOMINAL.read_text().replace("a_damp 0.0929282", "a_damp zero"))
    with pytest.raises(model.ModelError):
        model.tone_gain(program, garbled, 1, 0, 500.0, 1e-3, 1e-3, 1)


@pytest.mark.parametrize("band", [0, 1])
def test_corner_follows_the_difference_equations(program, band):
    values = parameters()
    rate = model.MASTER_HZ / model.DIVIDERS[band]
    assert model.corner_hz(program, NOMINAL, band) == pytest.approx(difference_equation_corner(values, rate), rel=5e-3)


def test_passband_gain_is_amplifier_times_biquad(program):
    values = parameters()
    gain = closed_loop(values["gain_core"], values["loop_gain_52"], 4) * values["a_input"] / values["a_feedback"]
    measured = model.tone_gain(program, NOMINAL, 1, 0, 50.0, 1e-3, 4e-3, 2)
    assert measured == pytest.approx(20 * math.log10(gain), abs=0.02)


def test_larger_ratios_raise_the_corner(program, tmp_path):
    faster = tmp_path / "faster.params"
    faster.write_text(NOMINAL.read_text().replace("a_couple 0.0929282", "a_couple 0.1858564"))
    assert model.corner_hz(program, faster, 1) > 1.3 * model.corner_hz(program, NOMINAL, 1)


def test_printed_values():
    assert model.printed("gain_db = 39.7\nnoise\nx = 1e-3\n") == {"gain_db": 39.7, "x": 1e-3}


# DATASHEET PLOTS
def test_transistor_points_from_a_run(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import datasheet_plots as model_plots

    channel = tmp_path / "spec" / "channel"
    for range_db, gain in ((40, 39.8), (52, 51.81)):
        folder = channel / model_plots.ECG_RUN.format(range_db)
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"gain_db = {gain}\nmodel_db = 1.5\n")
    assert model_plots.transistor_points(tmp_path) == [(1, 0, 500.0, 39.8), (1, 1, 500.0, 51.81)]
    eeg = channel / model_plots.EEG_RUN
    eeg.mkdir(parents=True)
    (eeg / "command.log").write_text("gain_db = 51.25\n")
    assert model_plots.transistor_points(tmp_path)[-1] == (0, 1, 100.0, 51.25)
    (folder / "command.log").write_text("model_db = 51.7\n")
    with pytest.raises(KeyError):
        model_plots.transistor_points(tmp_path)


def test_leaf_includes_name_the_schematics_that_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rovelle_phase_buf VDD VSS\n.ends\n.SUBCKT rovelle_ota VDD VSS\n.ends\n")
    names = [path.name for path in model.leaf_includes(netlist)]
    assert "rovelle_phase_buf.sp" not in names and "rovelle_ota.sp" not in names
    assert {"rovelle_bias.sp", "rovelle_biquad_sc.sp", "rovelle_ia_core.sp"} <= set(names)
    assert all(path.exists() for path in model.leaf_includes(netlist))
    with pytest.raises(model.ModelError):
        model.leaf_includes(tmp_path / "absent.spice")
