#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices from ngspice DC sweeps."""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
}
PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [0, 27, 70]
WIDTH_UM = 2.0
VDS = 0.9
VGS_STEP = 0.01
COLUMNS = ["l_um", "vgs_v", "id_ua_per_um", "gm_id", "gm_gds", "vdsat_v", "vth_v"]
QUANTITIES = ["id", "gm", "gds", "vdsat", "vth"]


class SweepError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise SweepError(f"no kit library at {library}")
    return library


def probe(device, index):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def deck(device, process, temp, data_file):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths"]
    area = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [
        f"gm/ID sweep of {device}, {process}, {temp} C",
        f".lib {kit_library()} {process}",
        f".temp {temp}",
        f"vd d 0 {polarity * VDS}",
        "vg g 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} W={WIDTH_UM} L={length} nf=1 "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"
        )
    saves = [f"{probe(device, index)}[{name}]" for index in range(len(lengths)) for name in QUANTITIES]
    stop = polarity * 1.8
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {polarity * VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(device, text, temp):
    """Rows of the table from ngspice's wrdata output; any gap or garbage is an error."""
    lengths = DEVICES[device]["lengths"]
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) < 10:
        raise SweepError(f"{device}: sweep has {len(lines)} lines")
    header = lines[0]
    expected = 1 + len(lengths) * len(QUANTITIES)
    if len(header) != expected:
        raise SweepError(f"{device}: header has {len(header)} columns, expected {expected}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != expected:
            raise SweepError(f"{device}: line {number} has {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise SweepError(f"{device}: line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{device}: line {number} is not finite")
        vgs = abs(values[0])
        for index, length in enumerate(lengths):
            block = dict(zip(QUANTITIES, values[1 + index * len(QUANTITIES):1 + (index + 1) * len(QUANTITIES)]))
            current = abs(block["id"])
            if current < 1e-15 or vgs < 0.05:
                continue
            gm = abs(block["gm"])
            gds = abs(block["gds"])
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs, 4),
                "id_ua_per_um": current * 1e6 / WIDTH_UM,
                "gm_id": gm / current,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "vdsat_v": abs(block["vdsat"]),
                "vth_v": abs(block["vth"]),
            })
    if not rows:
        raise SweepError(f"{device}: no conducting point in the sweep")
    return rows


def table_path(folder, device, process, temp):
    return Path(folder) / f"{device}_{process}_{temp}C.csv"


def sweep(device, process, temp, folder):
    folder = Path(folder)
    work = folder / "work"
    work.mkdir(parents=True, exist_ok=True)
    stem = f"{device}_{process}_{temp}C"
    data_file = work / f"{stem}.data"
    deck_file = work / f"{stem}.sp"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(deck(device, process, temp, data_file.resolve()))
    result = subprocess.run(["ngspice", "-b", str(deck_file)], capture_output=True, text=True)
    (work / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data_file.exists():
        raise SweepError(f"{stem}: ngspice failed (exit {result.returncode}), see {work / (stem + '.log')}")
    rows = parse(device, data_file.read_text(), temp)
    write_table(table_path(folder, device, process, temp), rows)
    return stem, len(rows)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise SweepError(f"no table {path}; run make gmid")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise SweepError(f"{path}: columns {reader.fieldnames}")
        try:
            return [{key: float(value) for key, value in row.items()} for row in reader]
        except (TypeError, ValueError) as error:
            raise SweepError(f"{path}: {error}") from None


def lookup(rows, length, gm_id):
    """The row at the swept length nearest to length whose gm/ID is nearest to the one asked."""
    lengths = sorted({row["l_um"] for row in rows})
    nearest = min(lengths, key=lambda value: abs(value - length))
    candidates = [row for row in rows if row["l_um"] == nearest]
    return min(candidates, key=lambda row: abs(row["gm_id"] - gm_id))


def build(folder, jobs):
    tasks = [(device, process, temp) for device in DEVICES for process in PROCESSES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for stem, count in pool.map(lambda task: sweep(*task, folder), tasks):
            print(f"{stem}: {count} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    sub = parser.add_subparsers(dest="command")
    sweep_cmd = sub.add_parser("sweep")
    sweep_cmd.add_argument("--jobs", type=int, default=2)
    find = sub.add_parser("lookup")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("--process", default="tt", choices=PROCESSES)
    find.add_argument("--temp", type=int, default=27, choices=TEMPERATURES)
    find.add_argument("--l", type=float, required=True)
    find.add_argument("--gmid", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "lookup":
            row = lookup(read_table(table_path(args.out, args.device, args.process, args.temp)), args.l, args.gmid)
            print(" ".join(f"{key}={row[key]:.4g}" for key in COLUMNS))
        else:
            build(args.out, getattr(args, "jobs", 2))
    except SweepError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
