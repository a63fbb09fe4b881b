#!/usr/bin/env python3
"""Datasheet plots of the Rovelle channel, drawn from a signoff sim run of its benches with plot_data=1."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
IMAGES = ROOT / "doc" / "img"

HALF_POWER_DB = 10 * math.log10(2)
NOISE_BAND_HZ = (0.5, 150.0)
STARTUP_RAMP_S = 10e-6
STARTUP_BAND = 0.1
VREF_V = 0.6
BIQUAD_CORNER_HZ = 1000.0

# Files that the benches write into their run folders when plot_data=1
DATA = {
    "ia_gain": ("ia_ac", ["ia_gain_40.dat", "ia_gain_52.dat"]),
    "ia_noise": ("noise", ["ia_noise.dat"]),
    "startup": ("startup", ["startup_10e-6.dat"]),
    "biquad": ("biquad", ["biquad_tones.dat"]),
}


class PlotError(RuntimeError):
    pass


# MEASUREMENTS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"no simulation result {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path}: {len(lines)} lines, too few for a result")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in {header}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise PlotError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: line {number} is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return {name: columns[name] for name in names}


def interpolate(x, y, at):
    for index in range(1, len(x)):
        if x[index - 1] <= at <= x[index]:
            span = x[index] - x[index - 1]
            if span == 0:
                return y[index]
            return y[index - 1] + (y[index] - y[index - 1]) * (at - x[index - 1]) / span
    raise PlotError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")


def crossing(points, level):
    """First (frequency, gain) step in points that falls through level, interpolated in dB against log frequency."""
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 > level >= g1:
            share = (g0 - level) / (g0 - g1)
            return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    return None


def corner(frequency, gain_db, reference_hz, upward=True):
    """Frequency where the gain first falls half-power below its value at reference_hz, on one side of it."""
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise PlotError(f"reference {reference_hz:g} Hz is outside the sweep")
    level = interpolate(frequency, gain_db, reference_hz) - HALF_POWER_DB
    points = [(f, g) for f, g in zip(frequency, gain_db) if (f >= reference_hz) == upward]
    if not upward:
        points.reverse()
    found = crossing(points, level)
    if found is None:
        side = "above" if upward else "below"
        raise PlotError(f"gain never falls {HALF_POWER_DB:.2f} dB {side} {reference_hz:g} Hz")
    return found


def lowpass_corner(frequency, gain_db):
    """Half-power frequency of a low-pass from gains at a few tones, read between the two that bracket it.

    10^(-g/10) - 1 is taken as a power of frequency there, which is exact for a Butterworth response of any
    order and corner, and so does not bias the reading as a straight line in dB would.
    """
    points = list(zip(frequency, gain_db))
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 > -HALF_POWER_DB >= g1:
            if g0 >= 0:
                raise PlotError(f"no loss at {f0:g} Hz next to the corner, so the reading would not hold")
            excess0, excess1 = 10 ** (-g0 / 10) - 1, 10 ** (-g1 / 10) - 1
            share = math.log(excess0) / (math.log(excess0) - math.log(excess1))
            return f0 * (f1 / f0) ** share
    raise PlotError("the gain never crosses -3 dB between the tones")


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) over [low, high], taking it as a power law between points."""
    # wrdata rounds the sweep's end points, so they are matched to within a part per million
    if not (frequency[0] * (1 - 1e-6) <= low < high <= frequency[-1] * (1 + 1e-6)):
        raise PlotError(f"band {low:g} to {high:g} Hz is outside the sweep")
    power = 0.0
    for f0, f1, d0, d1 in zip(frequency, frequency[1:], density, density[1:]):
        if f1 <= low or f0 >= high:
            continue
        if d0 <= 0 or d1 <= 0 or f1 <= f0:
            raise PlotError(f"noise density or frequency not positive and rising near {f0:g} Hz")
        slope = math.log(d1 * d1 / (d0 * d0)) / math.log(f1 / f0)
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        start = d0 * d0 * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            power += start * a * math.log(b / a)
        else:
            power += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return math.sqrt(power)


def settle_time(time, values, target, tolerance):
    """Time of the last sample outside target +/- tolerance; an end outside the band is an error."""
    if not time:
        raise PlotError("empty waveform")
    outside = [t for t, v in zip(time, values) if abs(v - target) > tolerance]
    if abs(values[-1] - target) > tolerance:
        raise PlotError(f"ends at {values[-1]:g}, outside {target:g} +/- {tolerance:g}")
    return max(outside) if outside else time[0]


def butterworth_db(frequency, corner_hz):
    return -10 * math.log10(1 + (frequency / corner_hz) ** 4)


def decade_points(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# RUNS

class Run:
    """One bench's run folder in the output of signoff sim, with the conditions and views it ran at."""

    def __init__(self, out, bench, files):
        out = Path(out)
        folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/run.sp"))
        if len(folders) != 1:
            raise PlotError(f"{out / 'spec' / bench}: {len(folders)} runs of bench {bench}, not one")
        self.bench = bench
        self.folder = folders[0]
        self.paths = [self.folder / name for name in files]
        self.label = f"signoff sim {bench}, {conditions(self.folder / 'run.sp')}, {view(out, self.folder)}"

    def data(self, index, names):
        return read_wrdata(self.paths[index], names)


def conditions(deck):
    """Corner, supply and temperature from the first line that signoff writes into a run's deck."""
    first = deck.read_text(errors="replace").splitlines()[:1]
    match = re.fullmatch(r"\* run at (\S+), ([0-9.]+) V, (-?[0-9.]+) C", first[0].strip()) if first else None
    if not match:
        raise PlotError(f"{deck}: no corner, supply and temperature on its first line")
    return f"{match[1]} {match[2]} V {match[3]} C"


def view(out, folder):
    """'schematic', or the cells of this run that signoff took from an extraction."""
    cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", (folder / "cells.spice").read_text(errors="replace")))
    netlists = Path(out) / "netlists"
    extracted = sorted(cell for cell in cells if (netlists / f"{cell}.spice").exists())
    if not cells or not extracted and not any((netlists / f"{cell}.schematic.spice").exists() for cell in cells):
        raise PlotError(f"{folder}: no netlist of its cells in {netlists}")
    return f"{', '.join(extracted)} extracted, rest schematic" if extracted else "schematic"


# PLOTS

def figure(name, value, unit):
    print(f"{name} = {value:.6g}  ({unit})")


def new_axes(title, height=3.4):
    fig, axes = plt.subplots(figsize=(6.4, height), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axes


def plain_ticks(axis, ticks):
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())


def save(fig, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(IMAGES / name, dpi=100, metadata={"Software": None})
    plt.close(fig)


def plot_ia_gain(run):
    fig, axes = new_axes(f"Amplifier gain, electrodes to OUT_IA - VREF, trim code 16\n{run.label}")
    for index, (range_db, style) in enumerate(((40, "-"), (52, "--"))):
        data = run.data(index, ["frequency", "gain"])
        frequency, gain = data["frequency"], data["gain"]
        mid = interpolate(frequency, gain, 500.0)
        high = corner(frequency, gain, 500.0, upward=True)
        low = corner(frequency, gain, 500.0, upward=False)
        figure(f"ia_gain_{range_db}_db_at_500hz", mid, "dB")
        figure(f"ia_low_corner_{range_db}_hz", low, "Hz")
        figure(f"ia_bandwidth_{range_db}_khz", high / 1e3, "kHz")
        axes.semilogx(frequency, gain, style, color="black", linewidth=1.2,
                      label=f"GAIN {'high' if range_db > 46 else 'low'}: {mid:.2f} dB at 500 Hz, "
                            f"-3 dB at {low:.2f} Hz and {high / 1e3:.1f} kHz")
    axes.set_xlim(0.1, 1e5)
    axes.set_ylim(0, 60)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, loc="lower center")
    save(fig, "ia_gain.png")


def plot_ia_noise(run):
    data = run.data(0, ["frequency", "inoise_spectrum"])
    frequency, density = data["frequency"], data["inoise_spectrum"]
    total = band_rms(frequency, density, *NOISE_BAND_HZ)
    at_1k = interpolate(frequency, density, 1000.0)
    figure("ia_noise_band_uvrms", total * 1e6, "uVrms, 0.5 to 150 Hz")
    figure("ia_noise_density_1khz_nv", at_1k * 1e9, "nV/rtHz")
    fig, axes = new_axes(f"Input-referred noise density, 52 dB range\n{run.label}")
    axes.axvspan(*NOISE_BAND_HZ, color="0.88", label=f"0.5 to 150 Hz: {total * 1e6:.2f} uVrms")
    axes.loglog(frequency, [value * 1e9 for value in density], color="black", linewidth=1.2)
    axes.set_xlim(0.5, 1e4)
    axes.set_ylim(10, 1000)
    plain_ticks(axes.yaxis, [10, 20, 50, 100, 200, 500, 1000])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/\u221aHz)")
    axes.legend(fontsize=7, loc="upper right")
    save(fig, "ia_noise.png")


def plot_startup(run):
    data = run.data(0, ["time", "vdd_v", "vref_v", "drop"])
    time, vref, drop = data["time"], data["vref_v"], data["drop"]
    final_drop = drop[-1]
    # The bench counts a final drop below 30 mV as a multiplier that never started
    if final_drop < 0.03:
        raise PlotError(f"R_B ends at {final_drop * 1e3:.1f} mV, so the beta multiplier never started")
    t_vref = settle_time(time, vref, VREF_V, STARTUP_BAND * VREF_V)
    t_bias = settle_time(time, drop, final_drop, STARTUP_BAND * final_drop)
    settle = max(t_vref, t_bias, STARTUP_RAMP_S) - STARTUP_RAMP_S
    figure("startup_settle_us", settle * 1e6, "us after the ramp")
    figure("startup_vref_final_v", vref[-1], "V")
    figure("startup_vref_peak_v", max(vref), "V")
    figure("startup_rb_final_mv", final_drop * 1e3, "mV")

    microseconds = [t * 1e6 for t in time]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.set_title(f"Start-up after a 10 us supply ramp\n{run.label}", fontsize=9)
    top.plot(microseconds, data["vdd_v"], color="0.6", linewidth=1.0, label="VDD")
    top.plot(microseconds, vref, color="black", linewidth=1.2, label="VREF")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=7, loc="lower right")
    bottom.plot(microseconds, [value * 1e3 for value in drop], color="black", linewidth=1.2,
                label="across R_B, the beta multiplier's current")
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time (\u00b5s)")
    bottom.legend(fontsize=7, loc="lower right")
    for axes in (top, bottom):
        axes.axvline((STARTUP_RAMP_S + settle) * 1e6, color="black", linestyle=":", linewidth=1.0)
        axes.grid(True, linewidth=0.4, alpha=0.5)
    bottom.set_xlim(0, 100)
    save(fig, "startup.png")


def plot_biquad(run):
    data = run.data(0, ["frequency", "gain_db"])
    tones, measured = data["frequency"], data["gain_db"]
    for frequency, gain in zip(tones, measured):
        figure(f"biquad_gain_{frequency:g}hz_db", gain, "dB")
    # The passband gain is unity by the capacitor ratios, so the corner is read at -3 dB absolute
    fc = lowpass_corner(tones, measured)
    figure("biquad_corner_hz", fc, "Hz")

    ideal_frequency = decade_points(200, 5000, 40)
    fig, axes = new_axes(f"Biquad, 1 kHz band, block transient at {len(measured)} tones\n{run.label}")
    axes.semilogx(ideal_frequency, [butterworth_db(f, BIQUAD_CORNER_HZ) for f in ideal_frequency],
                  color="0.5", linewidth=1.2, label="second-order Butterworth, 1 kHz")
    axes.semilogx(tones, measured, "o", color="black", markersize=5,
                  label=f"transient, -3 dB at {fc:.0f} Hz")
    axes.axhline(-HALF_POWER_DB, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(200, 5000)
    plain_ticks(axes.xaxis, [200, 500, 1000, 2000, 5000])
    axes.set_ylim(-30, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, OUT / IN (dB)")
    axes.legend(fontsize=7, loc="lower left")
    save(fig, "biquad.png")


PLOTS = {
    "ia_gain": plot_ia_gain,
    "ia_noise": plot_ia_noise,
    "startup": plot_startup,
    "biquad": plot_biquad,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of a signoff sim run of the benches with --at plot_data=1")
    parser.add_argument("plots", nargs="*", help=f"plots to make, all by default: {', '.join(PLOTS)}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    try:
        for name in args.plots or list(PLOTS):
            bench, files = DATA[name]
            PLOTS[name](Run(args.out, bench, files))
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
