"""Block simulations that set the channel model's parameters, and runs of the model in Icarus Verilog."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MASTER_HZ = 1.2e6
DIVIDERS = {0: 80, 1: 12}  # band: master cycles a period
TAPS = {"divider_40": 4.0, "divider_52": 16.0}  # units of the sixteen-unit gain string
TRIM_MIDSCALE = 15.5
CLOCK_TM = 833.33e-9  # master cycle of the biquad run
BIQUAD_PERIOD = 12 * CLOCK_TM
SOURCES = [ROOT / "model" / "rovelle_channel_tb.sv", ROOT / "model" / "rovelle_channel.sv",
           ROOT / "rtl" / "rovelle_clkgen.sv"]
NAMES = ["gain_core", "loop_gain_52", "divider_40", "divider_52", "offset_v", "trim_step_v", "square_per_v",
         "cube_per_v2", "swing_high_v", "swing_low_v", "noise_white_v", "noise_corner_hz", "a_input", "a_feedback",
         "a_couple", "a_damp", "master_hz"]


LEAVES = ["rovelle_bias", "rovelle_ota", "rovelle_ia_core", "rovelle_gain_div", "rovelle_trim_dac",
          "rovelle_phase_buf", "rovelle_biquad_sc"]


class ModelError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return value


# NGSPICE
def leaf_includes(netlist):
    """The schematic of each leaf that the netlist from signoff does not define, so that a configuration that
    lists one drawn leaf still simulates the whole amplifier and biquad."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ModelError(f"can't read the netlist from signoff: {error}") from error
    return [ROOT / "design" / f"{leaf}.sp" for leaf in LEAVES
            if not re.search(rf"(?im)^\s*\.subckt\s+{leaf}\s", text)]


def run_deck(folder, name, title, includes, body, params):
    """Write a deck of the includes and one body file, run it in batch mode, and give its printed values."""
    lines = [title] + [f".include {path}" for path in includes]
    lines += [".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    lines += [f".include {body}", ".end", ""]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return printed(run_ngspice(deck))


def run_ngspice(deck):
    """Run a deck in batch mode in its own folder, keep its log beside it, and give the log."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|singular matrix|timestep too small|no convergence",
                                           log):
        raise ModelError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def printed(text):
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        values[match[1]] = float(match[2])
    return values


def read_columns(path, count):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} does not hold {count} finite columns")
    return data.T


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return [values[name] for name in names]


# AMPLIFIER
def closed_loop_gain(values, range52):
    """G = gain_core x divider / (1 + 1/T), with T larger in the 40 dB range by the ratio of the taps."""
    divider = values["divider_52"] if range52 else values["divider_40"]
    loop = values["loop_gain_52"] * values["divider_52"] / divider
    return values["gain_core"] * divider / (1.0 + 1.0 / loop)


def loop_from_gains(gain40, gain52, divider40=TAPS["divider_40"], divider52=TAPS["divider_52"]):
    """Core ratio and 52 dB loop gain from the closed-loop gains of the two ranges.

    G = gain_core x divider / (1 + 1/T), with T larger in the 40 dB range by divider52/divider40.
    """
    ratio = gain52 * divider40 / (gain40 * divider52)
    scale = divider52 / divider40
    if not 1.0 / scale < ratio < 1.0:
        raise ModelError(f"gains {gain40:.4g} and {gain52:.4g} V/V give no finite positive loop gain")
    loop52 = (scale * ratio - 1.0) / (scale * (1.0 - ratio))
    core = gain52 * (1.0 + 1.0 / loop52) / divider52
    return core, loop52


def noise_fit(frequency, density):
    """White density and 1/f corner of e^2 = white^2 (1 + corner / f), fitted in relative error."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 3 or np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("a noise fit needs three or more positive points")
    power = density ** 2
    design = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    (white2, flicker), *_ = np.linalg.lstsq(design, np.ones_like(power), rcond=None)
    if white2 <= 0 or flicker < 0:
        raise ModelError(f"the density does not fit white plus 1/f (white^2 {white2:.3g}, 1/f {flicker:.3g})")
    return math.sqrt(white2), flicker / white2


def band_noise(white, corner, low=0.5, high=150.0):
    """rms of white^2 (1 + corner / f) from low to high."""
    return white * math.sqrt((high - low) + corner * math.log(high / low))


def transfer_shape(planted, output):
    """square_per_v and cube_per_v2 of y = u + a u^2 + b u^3, with u the linear part about the middle."""
    planted = np.asarray(planted, float)
    output = np.asarray(output, float)
    centre = planted.mean()
    p3, p2, p1, _ = np.polyfit(planted - centre, output, 3)
    if p1 <= 0:
        raise ModelError("the DC transfer does not rise with the input")
    return p2 / p1 ** 2, p3 / p1 ** 3


def characterise_amplifier(folder, header, netlist, vdd):
    includes = [header, netlist, *leaf_includes(netlist), ROOT / "design" / "rovelle_ia.sp",
                ROOT / "benches" / "ia_fixture.sp"]
    values = run_deck(folder, "amplifier", "Rovelle amplifier for the channel model", includes,
                      ROOT / "benches" / "model_amplifier.sp", {"vdd": vdd})
    gain52, gain40, out15, out16, low, high = need(values, "gain52_vv", "gain40_vv", "out15_v", "out16_v",
                                                   "swing_low_v", "swing_high_v")
    core, loop52 = loop_from_gains(gain40, gain52)
    # A larger code pulls OUT_IA down, so code 15 reads above code 16.
    step = (out15 - out16) / gain52
    if step <= 0:
        raise ModelError(f"codes 15 and 16 read {out15:.4g} and {out16:.4g} V: no trim step")
    frequency, density = read_columns(Path(folder) / "amplifier_noise.dat", 2)
    white, corner = noise_fit(frequency, density)
    planted, output = read_columns(Path(folder) / "amplifier_transfer.dat", 2)
    square, cube = transfer_shape(planted, output)
    return {
        "gain_core": core, "loop_gain_52": loop52, **TAPS,
        "offset_v": (out15 + out16) / 2 / gain52, "trim_step_v": step,
        "square_per_v": square, "cube_per_v2": cube,
        "swing_high_v": high, "swing_low_v": low,
        "noise_white_v": white, "noise_corner_hz": corner,
    }


# BIQUAD
def biquad_fit(inputs, first, second):
    """Charge ratios of the Fleischer-Laker biquad from its sampled integrator outputs.

    Samples n are taken once a period after the transfer, so
        second[n+1] - second[n] = a_couple first[n] - a_damp second[n+1] + c2
        first[n+1] - first[n]   = a_input inputs[n] - a_feedback second[n+1] + c1
    with c1 and c2 the integrators' offsets.
    """
    inputs, first, second = (np.asarray(x, float) for x in (inputs, first, second))
    if not inputs.size == first.size == second.size or inputs.size < 8:
        raise ModelError("a biquad fit needs eight or more samples of each node")
    ones = np.ones(inputs.size - 1)
    design2 = np.column_stack([first[:-1], -second[1:], ones])
    solution2, *_ = np.linalg.lstsq(design2, np.diff(second), rcond=None)
    design1 = np.column_stack([inputs[:-1], -second[1:], ones])
    solution1, *_ = np.linalg.lstsq(design1, np.diff(first), rcond=None)
    couple, damp = solution2[:2]
    gain_in, feedback = solution1[:2]
    for name, value in (("a_input", gain_in), ("a_feedback", feedback), ("a_couple", couple), ("a_damp", damp)):
        if not 0 < value < 1:
            raise ModelError(f"{name} = {value:.4g} is not a charge ratio")
    # largest misfit of a step, against the largest step
    misfit = max(np.max(np.abs(design2 @ solution2 - np.diff(second))) / np.max(np.abs(np.diff(second))),
                 np.max(np.abs(design1 @ solution1 - np.diff(first))) / np.max(np.abs(np.diff(first))))
    return {"a_input": gain_in, "a_feedback": feedback, "a_couple": couple, "a_damp": damp}, misfit


def characterise_biquad(folder, header, netlist, vdd):
    includes = [header, netlist, *leaf_includes(netlist), ROOT / "design" / "rovelle_biquad.sp"]
    run_deck(folder, "biquad", "Rovelle biquad for the channel model", includes,
             ROOT / "benches" / "model_biquad.sp", {"vdd": vdd})
    time, node_in, node_int1, node_out, node_vref = read_columns(Path(folder) / "biquad_samples.dat", 5)
    periods = int((time[-1] - CLOCK_TM) // BIQUAD_PERIOD)
    starts = BIQUAD_PERIOD * np.arange(2, periods)
    # Inputs at the end of ph1e, integrators between ph1 and ph2, when both hold.
    sample_in = starts + 4.9 * CLOCK_TM
    sample_hold = starts + 6.5 * CLOCK_TM
    vref = np.interp(sample_hold, time, node_vref)
    inputs = np.interp(sample_in, time, node_in) - np.interp(sample_in, time, node_vref)
    first = np.interp(sample_hold, time, node_int1) - vref
    second = np.interp(sample_hold, time, node_out) - vref
    ratios, misfit = biquad_fit(inputs, first, second)
    # A working biquad follows its difference equations to within its settling, far below a tenth of a step.
    if misfit > 0.1:
        raise ModelError(f"the biquad's samples miss its difference equations by {misfit:.0%} of a step")
    return ratios, misfit


# PARAMETER FILE
def write_parameters(path, values, note):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {note}"] + [f"{name} {values[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The values of a parameter file and its first comment, refusing a garbled, repeated or missing name."""
    values = {}
    lines = Path(path).read_text().splitlines()
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2 or fields[0] in values:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"unreadable or repeated line in {path}: {line}") from None
    missing = [name for name in NAMES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    header = lines[0][1:].strip() if lines and lines[0].startswith("#") else ""
    return values, header


def characterise(folder):
    """Block simulations at the run's corner, written to channel.params in folder."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    values = characterise_amplifier(folder, header, netlist, vdd)
    ratios, misfit = characterise_biquad(folder, header, netlist, vdd)
    values |= ratios
    values["master_hz"] = MASTER_HZ
    path = Path(folder) / "channel.params"
    write_parameters(path, values, f"Written by model/rovelle_model.py from block simulations at {corner}, "
                                   f"{vdd} V, {environment('SIGNOFF_TEMP')} C")
    return path, values, misfit


# MODEL IN ICARUS
def compile_model(folder):
    target = Path(folder) / "channel_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_model(program, params, *arguments, folder=None):
    command = ["vvp", "-n", str(program), f"+params={params}"] + list(arguments)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", text):
        raise ModelError(f"the model failed ({' '.join(command[3:])}):\n{text[-2000:]}")
    return printed(text)


def tone_gain(program, params, band, range52, tone_hz, amplitude_v, settle_s, periods, trim=16, noiseless=True):
    arguments = [f"+band={band}", f"+range52={range52}", f"+trim={trim}", f"+tone_hz={tone_hz!r}",
                 f"+amplitude_v={amplitude_v!r}", f"+settle_s={settle_s!r}", f"+periods={periods}"]
    if noiseless:
        arguments.append("+noiseless")
    gain, = need(run_model(program, params, *arguments), "gain_db")
    return gain


def nominal_corner(band):
    return MASTER_HZ / DIVIDERS[band] / 100.0


def corner_hz(program, params, band, range52=0, steps=18):
    """-3 dB corner against the gain at a twentieth of the nominal corner, by bisection in log frequency."""
    nominal = nominal_corner(band)
    amplitude = 1e-3 if range52 == 0 else 0.25e-3

    def gain(frequency):
        # 4 / fc of settling is some 18 time constants of the Butterworth envelope
        periods = max(2, math.ceil(2.0 * frequency / nominal))
        return tone_gain(program, params, band, range52, frequency, amplitude, 4.0 / nominal, periods)

    target = gain(nominal / 20.0) - 10.0 * math.log10(2.0)
    low, high = nominal / 4.0, nominal * 4.0
    if not gain(low) > target > gain(high):
        raise ModelError(f"the -3 dB point of band {band} is not between {low:.4g} and {high:.4g} Hz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if gain(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
