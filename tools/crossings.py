#!/usr/bin/env python3
"""Run each block's shortest testbench at the crossings of the specification's ranges and tabulate the rows."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CROSSINGS = ["ss_1v62_0c", "ss_1v98_0c", "ff_1v62_70c", "ff_1v98_70c", "ss_1v62_0c_rclow", "ff_1v98_70c_rchigh"]
SKEWS = ["sf_1v62_0c", "sf_1v98_70c", "fs_1v62_0c", "fs_1v98_70c"]

# BENCHES AND THEIR BLOCKS
# Longest first, so that the two runs at a time finish together. trim runs two trimmed mismatch samples,
# the fewest that signoff sim takes, because its rows hold mismatch samples only and --samples 0 leaves them out.
BENCHES = {
    "biquad": ("biquad, phase_buf", []),
    "stability": ("ota", []),
    "trim": ("trim_dac", ["--samples", "2"]),
    "noise": ("ia_core, gain_div, trim_dac", []),
    "ia_ac": ("ia_core, gain_div, trim_dac", []),
    "startup": ("bias", []),
    "startup_offset": ("bias", []),
}

# The process skews also run the 1 kHz band channel in both ranges and the trimmed mismatch samples of psrr,
# where the balancing ota's headroom shows first.
SKEW_BENCHES = {
    "channel_1k": ("every block", []),
    "psrr": ("ia_core, ota, gain_div, trim_dac", ["--samples", "10"]),
    "stability": ("ota", []),
    "ia_ac": ("ia_core, gain_div, trim_dac", []),
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATES = {"met": "met", "missed": "missed", "measured": "recorded"}


class CrossingError(RuntimeError):
    pass


def configuration(path, seen=()):
    """Corners and rows of a configuration and every file it includes."""
    path = Path(path)
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    with path.open("rb") as file:
        data = tomllib.load(file)
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = configuration(include, seen + (path,))
        corners += more_corners
        rows += more_rows
    return corners, rows


def read_table(text):
    """Rows of a signoff spec/table.md as (about, figure, unit, where, state, netlist)."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise CrossingError("no rows in the table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise CrossingError(f"unexpected table header {header}")
    rows = []
    for line in lines[2:]:
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        if len(cells) != len(header):
            raise CrossingError(f"short table line {line!r}")
        status = re.fullmatch(r"(met|missed|measured) on the (.+?)( \(stretch\))?", cells["Status"])
        if not status:
            raise CrossingError(f"{cells['Row']}: no figure ({cells['Status']})")
        try:
            float(cells["Worst"])
        except ValueError:
            raise CrossingError(f"{cells['Row']}: figure {cells['Worst']!r} is not a number") from None
        state = STATES[status[1]] + (" (stretch)" if status[3] else "")
        rows.append((cells["Row"], cells["Worst"], cells["Unit"], cells["Where"], state, status[2]))
    return rows


def jobs():
    """(bench, corner, blocks, extra arguments) of every run, the skews' long runs first."""
    return ([(bench, corner, blocks, extra) for bench, (blocks, extra) in SKEW_BENCHES.items() for corner in SKEWS]
            + [(bench, corner, blocks, extra) for bench, (blocks, extra) in BENCHES.items() for corner in CROSSINGS])


def run(config, out, parallel):
    def simulate(job):
        bench, corner, _, extra = job
        folder = Path(out) / bench / corner
        folder.parent.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "2", "--out", str(folder)]
        with open(f"{folder}.log", "w") as log:
            subprocess.run(command + extra, stdout=log, stderr=subprocess.STDOUT)

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        list(pool.map(simulate, jobs()))


def collect(config, out):
    """Lines of the results table, and the runs that gave no figure."""
    corners, rows = configuration(config)
    names = {row["about"]: row["name"] for row in rows if "about" in row}
    known = {corner["name"] for corner in corners}
    missing = [corner for corner in CROSSINGS + SKEWS if corner not in known]
    if missing:
        raise CrossingError(f"{config} has no corner {', '.join(missing)}")
    lines, failures = [], []
    for bench, corner, blocks, _ in sorted(jobs(), key=lambda job: (job[0] not in BENCHES, job[0])):
        table = Path(out) / bench / corner / "spec" / "table.md"
        try:
            found = read_table(table.read_text())
        except (OSError, CrossingError) as error:
            failures.append(f"{bench} at {corner}: {error}")
            lines.append(f"| {blocks} | {bench} | {corner} | | | | | no figure |")
            continue
        for about, figure, unit, where, state, netlist in found:
            if about not in names:
                raise CrossingError(f"{table}: row {about!r} is in no configuration")
            where = re.sub(rf"^{re.escape(corner)}\b\s*", "", where)
            lines.append(f"| {blocks} | {bench} | {corner} | {names[about]} | {figure} | {unit} | "
                         f"{where} | {state} on the {netlist} |")
    return corners, lines, failures


def document(corners, lines, day, source=""):
    by_name = {corner["name"]: corner for corner in corners}
    origin = f", from {source}" if source else ""
    text = [
        "# Crossings",
        "",
        "We run each block's shortest testbench once at the crossings of the specification's ranges: slow "
        "transistors at 0 C and fast ones at 70 C, each at both ends of the supply, and the passives at the "
        "corner opposite the transistors. The process skews sf and fs (the kit's names) run at 1.62 V and "
        "0 C and at 1.98 V and 70 C, with the 1 kHz band channel in both ranges and ten trimmed mismatch "
        "samples of PSRR among their testbenches. CI does not run these corners. The drawn leaves (ia_core, "
        "ota, gain_div, trim_dac) are simulated from their extractions with parallel fingers merged, and the "
        "other blocks from their schematics with junction areas and the estimated wire loads of "
        f"tools/wire_loads.py. The figures were written by `make crossings` on {day.isoformat()}{origin}. The wire "
        "loads are fixed capacitors, so they do not follow the capacitor corner.",
        "",
        "| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name in CROSSINGS + SKEWS:
        corner = by_name[name]
        text.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"{corner.get('res', 'typical')} |")
    text += [
        "",
        "A state is met or missed against the row's limit, and recorded for a row without one. Rows with "
        "an `at` sweep or mismatch samples give their worst point, which Where names, and the trim rows "
        "hold two trimmed samples. The trim rows sweep the supply themselves, so both supply ends of one "
        "process give the same trim figures.",
        "",
        "| Blocks | Testbench | Crossing | Row | Figure | Unit | Where | State |",
        "|---|---|---|---|---|---|---|---|",
    ]
    return "\n".join(text + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True, help="folder for the run folders")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--parallel", type=int, default=2, help="runs at a time, each on 2 cores")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in --out")
    parser.add_argument("--source", default="", help="what was run, for example 'commit 1a2b3c4'")
    args = parser.parse_args(argv)
    try:
        if not args.table_only:
            run(args.config, args.out, args.parallel)
        corners, lines, failures = collect(args.config, args.out)
    except (OSError, ValueError, tomllib.TOMLDecodeError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(document(corners, lines, datetime.date.today(), args.source))
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
