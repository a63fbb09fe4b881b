#!/usr/bin/env python3
"""Datasheet plots from the channel model: gain against frequency with the transistor points, and the trim transfer."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "tools"))
import model_part  # noqa: E402
import plots  # noqa: E402
import rovelle_model as model  # noqa: E402
import rovelle_trim as trim  # noqa: E402

AMPLITUDE_V = {0: 1e-3, 1: 0.25e-3}  # range52: input amplitude, inside the linear range
EEG_RUN = "tt_band_hz_150_range_db_52_tone_hz_100"
# The channel bench's runs at tt in the 1 kHz band; each also holds the model's parameters from its corner.
ECG_RUN = "tt_band_hz_1000_range_db_{}_tone_hz_500"


def figures(path):
    """name = value lines of a run's log."""
    return model.printed(Path(path).read_text(errors="replace"))


def transistor_points(run):
    """(band, range52, frequency, gain_db) measured on transistors at tt in a sign-off run."""
    channel = run / "spec" / "channel"
    points = [(1, int(range_db == 52), 500.0, figures(channel / ECG_RUN.format(range_db) / "command.log")["gain_db"])
              for range_db in (40, 52)]
    eeg = channel / EEG_RUN / "command.log"
    if eeg.exists():
        points.append((0, 1, 100.0, figures(eeg)["gain_db"]))
    return points


def plot_channel_gain(run, out, label):
    params = run / "spec" / "channel" / ECG_RUN.format(40) / "channel.params"
    if not params.exists():
        raise model.ModelError(f"{params} is missing")
    program = model.compile_model(out)
    fig, axes = plots.new_axes(f"Channel gain, model at tt with its block simulations, and transistor points\n{label}",
                               height=3.8)
    for band in (0, 1):
        corner = model.nominal_corner(band)
        frequencies = plots.decade_points(corner / 20, corner * 4, 12)
        for range52, style in ((0, "-"), (1, "--")):
            gains = [model.tone_gain(program, params, band, range52, frequency, AMPLITUDE_V[range52], 4 / corner,
                                     max(2, math.ceil(2 * frequency / corner)))
                     for frequency in frequencies]
            axes.semilogx(frequencies, gains, style, color="black" if band else "0.5", linewidth=1.2,
                          label=f"model, {'1 kHz' if band else '150 Hz'} band, {52 if range52 else 40} dB range")
    for band, range52, frequency, gain in transistor_points(run):
        axes.semilogx([frequency], [gain], "o", color="black", markersize=5)
    axes.plot([], [], "o", color="black", markersize=5, label="whole circuit on transistors")
    axes.set_xlim(7, 4000)
    plots.plain_ticks(axes.xaxis, [10, 30, 100, 300, 1000, 3000])
    axes.set_ylim(20, 56)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, OUT / electrodes (dB)")
    axes.legend(fontsize=7, loc="lower left")
    plots.save(fig, "channel_gain.png")


def plot_trim_transfer(run, label):
    params = run / "spec" / "model" / "tt" / "channel.params"
    values, _ = model.read_parameters(params)
    gain = model.closed_loop_gain(values, 1)
    step = values["trim_step_v"]
    planted = [index * 0.25e-3 for index in range(-28, 29)]
    before, after, refused = [], [], []
    with tempfile.TemporaryDirectory() as folder:
        program = model_part.compile_model(folder)
        for offset in planted:
            part = model_part.ModelPart(program, params, offset)
            try:
                result = trim.search(part.read, rising=False, gain=gain)
            except trim.TrimError:
                refused.append(offset)
                continue
            before.append(result["untrimmed_v"] * 1e3)
            after.append(result["offset_v"] * 1e3)
    fig, axes = plots.new_axes(f"Production trim on the model at tt, 52 dB range, {len(planted)} planted offsets\n"
                               f"{label}")
    axes.plot(before, after, "o", color="black", markersize=3, label="offset after trim")
    for offset in refused:
        axes.axvline(offset * 1e3, color="0.8", linewidth=2)
    axes.axvline(math.nan, color="0.8", linewidth=2, label="refused: beyond the trim range")
    for level in (step / 2, -step / 2):
        axes.axhline(level * 1e3, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("offset before trim, reported by the search (mV)")
    axes.set_ylabel("input offset after trim (mV)")
    axes.set_xlim(-7.2, 7.2)
    axes.set_ylim(-0.4, 0.4)
    axes.legend(fontsize=7, loc="upper left")
    plots.save(fig, "trim_transfer.png")
    print(f"trim: {len(before)} trimmed, largest residual {max(abs(value) for value in after):.3f} mV, "
          f"{len(refused)} refused beyond {min(abs(value) for value in refused) * 1e3:.2f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder that holds spec/model/tt and the channel bench's runs at tt")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        with tempfile.TemporaryDirectory() as out:
            plot_channel_gain(run, out, args.label)
        plot_trim_transfer(run, args.label)
    except (model.ModelError, trim.TrimError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
