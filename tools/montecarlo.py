#!/usr/bin/env python3
"""Write the Monte Carlo record from the runs of the montecarlo bench."""

import argparse
import math
import re
import sys
from pathlib import Path

# FIGURES
# (name, words, unit, least, greatest, stretch least). The IA gain limits are the channel's at 500 Hz in the
# 1 kHz band with the biquad's 0.26 dB droop added back, since the bench reads OUT_IA.
DROOP_DB = 0.26
FIGURES = [
    ("gain40_db", "IA gain at 500 Hz, 40 dB range", "dB", 39.2 + DROOP_DB, 40.2 + DROOP_DB, None),
    ("gain52_db", "IA gain at 500 Hz, 52 dB range", "dB", 51.2 + DROOP_DB, 52.2 + DROOP_DB, None),
    ("cmrr_db", "CMRR at 50 Hz, 52 dB range", "dB", 85.0, None, 100.0),
    ("psrr_db", "PSRR at 50 Hz, 52 dB range, input-referred", "dB", 70.0, None, None),
    ("vref_v", "VREF", "V", 0.582, 0.618, None),
    ("step_mv_1v80_27c", "Trim step at the kept code, 1.8 V, 27 C", "mV", None, None, None),
    ("bias_drop_mv", "Drop across R_B, which the beta multiplier's current makes", "mV", None, None, None),
    ("supply_ua", "Supply current of the amplifier, bias and reference buffer", "uA", None, None, None),
]
POINTS = ["1v80_27c", "1v62_0c", "1v98_0c", "1v62_70c", "1v98_70c"]
for point in POINTS:
    words = point.replace("v", ".", 1).replace("_", " V, ").replace("c", " C")
    FIGURES.append((f"untrimmed_mv_{point}", f"Offset before trim, {words}", "mV", -6.4, 6.4, None))
for point in POINTS:
    words = point.replace("v", ".", 1).replace("_", " V, ").replace("c", " C")
    FIGURES.append((f"offset_mv_{point}", f"Offset after trim, {words}", "mV", -0.5, 0.5, None))
SIGMA_LIMITS = {"gain40_db": 0.1, "gain52_db": 0.1}
LINE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(RuntimeError):
    pass


def read_sample(log_path):
    """Figures of one run's log, or None for a run that printed none. A garbled figure is an error."""
    if not log_path.is_file():
        raise RecordError(f"{log_path} is missing")
    figures = {}
    for line in log_path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError as error:
            raise RecordError(f"{log_path}: {line.strip()!r} is not a number") from error
        if not math.isfinite(value):
            raise RecordError(f"{log_path}: {line.strip()!r} is not finite")
        figures[match[1]] = value
    return figures or None


def read_runs(folder):
    """{sample number: figures or None} for every sample folder of the bench."""
    runs = {}
    for path in sorted(Path(folder).glob("spec/montecarlo/*_sample_*")):
        number = int(path.name.rsplit("_", 1)[1])
        runs[number] = read_sample(path / "command.log")
    if not runs:
        raise RecordError(f"no sample runs under {folder}/spec/montecarlo")
    return runs


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    if len(values) < 2:
        raise RecordError("a sigma needs two values")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def worst(values, least, greatest):
    """The value farthest outside (or nearest to) the limits; the largest magnitude where there are none."""
    if least is not None and greatest is not None:
        return max(values, key=lambda value: max(least - value, value - greatest))
    if least is not None:
        return min(values)
    if greatest is not None:
        return max(values)
    return max(values, key=abs)


def outside(values, least, greatest):
    return sum(1 for value in values if (least is not None and value < least)
               or (greatest is not None and value > greatest))


def summarise(runs):
    """One dict a figure: count, mean, sigma, least, greatest, worst, outside, below stretch, missing samples."""
    rows = []
    for name, words, unit, least, greatest, stretch in FIGURES:
        values = [figures[name] for figures in runs.values() if figures and name in figures]
        missing = len(runs) - len(values)
        if len(values) < 2:
            raise RecordError(f"{name}: only {len(values)} of {len(runs)} samples have it")
        rows.append({
            "name": name, "words": words, "unit": unit, "least": least, "greatest": greatest,
            "count": len(values), "missing": missing, "mean": mean(values), "sigma": sigma(values),
            "min": min(values), "max": max(values), "worst": worst(values, least, greatest),
            "outside": outside(values, least, greatest),
            "below_stretch": None if stretch is None else sum(1 for value in values if value < stretch),
            "stretch": stretch, "sigma_limit": SIGMA_LIMITS.get(name),
        })
    return rows


def limit_text(row):
    if row["least"] is not None and row["greatest"] is not None:
        return f"{row['least']:g} to {row['greatest']:g}"
    if row["least"] is not None:
        return f"at least {row['least']:g}"
    if row["greatest"] is not None:
        return f"at most {row['greatest']:g}"
    return "reported"


def document(runs, rows, source, plot_name):
    failed = sorted(number for number, figures in runs.items() if figures is None)
    lines = [
        "# Monte Carlo record",
        "",
        f"The montecarlo bench ran {len(runs)} fixed-seed mismatch samples at tt (1.8 V, 27 C), the first ten of "
        f"them the draw that the sign-off's rows use. The record comes from {source}. "
        "Every drawn leaf that the amplifier holds is its extraction: the input stage, the ota, the gain divider, the "
        "trim DAC and the bias. Each sample was trimmed at 1.8 V and 27 C as production does, kept its code, and was then read "
        "in both ranges at the trim point and at the four corners of supply and temperature. Every figure here is "
        "from that run of the transistor-level circuit.",
        "",
        "| Figure | Limit | Mean | Sigma | Least | Greatest | Outside the limit | Unit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        count = f"{row['outside']} of {row['count']}" if limit_text(row) != "reported" else "-"
        if row["below_stretch"] is not None:
            count += f" ({row['below_stretch']} below the stretch {row['stretch']:g})"
        lines.append(f"| {row['words']} | {limit_text(row)} | {row['mean']:.4g} | {row['sigma']:.3g} | "
                     f"{row['min']:.4g} | {row['max']:.4g} | {count} | {row['unit']} |")
    lines += ["", "The IA gain limits are the channel's at 500 Hz in the 1 kHz band with the biquad's droop of "
              f"{DROOP_DB} dB added back, because the bench reads OUT_IA ahead of the biquad.", ""]
    for row in rows:
        if row["sigma_limit"] is not None:
            verdict = "within" if row["sigma"] <= row["sigma_limit"] else "above"
            lines.append(f"- {row['words']}: a sigma of {row['sigma']:.3f} dB, {verdict} the "
                         f"{row['sigma_limit']} dB that the gain_sigma row holds on ten samples.")
    if failed:
        lines.append(f"- Samples that printed no figures, kept in the record as failed: "
                     f"{', '.join(str(number) for number in failed)}.")
    else:
        lines.append("- Every sample ran to the end and printed all its figures.")
    lines += ["", f"![IA gain of every sample in both ranges](img/{plot_name})", ""]
    return "\n".join(lines)


def plot(runs, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, name, title in ((axes[0], "gain40_db", "40 dB range"), (axes[1], "gain52_db", "52 dB range")):
        values = [figures[name] for figures in runs.values() if figures and name in figures]
        axis.hist(values, bins=20, color="0.35")
        axis.set_title(f"IA gain at 500 Hz, {title}", fontsize=9)
        axis.set_xlabel("dB")
        axis.set_ylabel("samples")
    figure.suptitle(f"{len(runs)} mismatch samples at tt, {source.replace('`', '')}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--source", required=True, help="the run that made the record, for its text")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder)
        rows = summarise(runs)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(document(runs, rows, args.source, Path(args.plot).name))
    plot(runs, args.plot, args.source)
    print(f"wrote {args.doc} and {args.plot} from {len(runs)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
