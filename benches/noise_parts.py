#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CORE = "xia.xcore"
MOS_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RES_SOURCES = ("_1overf", "_thermal")
BJT_SOURCES = ("_1overf", "_ib", "_ic", "_rb", "_rc", "_re")


class PartsError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise PartsError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) < 2:
            raise PartsError(f"{path}: garbled variable line '{line}'")
        name = fields[1]
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append(match.group(1) if match else name)
    numbers = " ".join(lines[end + 1:]).split()
    if len(numbers) != len(names) + 1:
        raise PartsError(f"{path}: {len(names)} variables but {len(numbers) - 1} values")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise PartsError(f"{path}: {error}")
    return dict(zip(names, values))


def device_totals(vectors):
    """Each device's own input-referred noise power, keyed by its instance path."""
    power = defaultdict(float)
    for name, value in vectors.items():
        parts = name.split(".")
        if name.startswith("inoise_total.m."):
            if parts[-1] in MOS_SOURCES:
                continue
            path = parts[2:-1]
        elif name.startswith("inoise_total_r."):
            if name.endswith(RES_SOURCES):
                continue
            path = parts[1:-1]
        elif name.startswith("inoise_total_q."):
            if name.endswith(BJT_SOURCES):
                continue
            path = parts[1:-1]
        else:
            continue
        power[".".join(path)] += value ** 2
    return power


# CORE DEVICES BY THEIR NETS
def read_subckt(text, name):
    """Instances of one subcircuit: name, nets and model (the last word without '=')."""
    devices = []
    inside = False
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0].lower(), plain[:-1], plain[-1]))
    if not devices:
        raise PartsError(f"no devices found in subcircuit {name}")
    return devices


def unit_base(name):
    return re.sub(r"_\d+$", "", name)


def resistor_chains(devices):
    """Resistors in series through nets that touch nothing else, as a map from instance to chain ends."""
    touches = defaultdict(int)
    for _, nets, model in devices:
        count = 2 if "res" in model else len(nets)
        for net in nets[:count]:
            touches[net] += 1
    resistors = {name: nets[:2] for name, nets, model in devices if "res" in model}
    parent = {name: name for name in resistors}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    by_net = defaultdict(list)
    for name, nets in resistors.items():
        for net in nets:
            by_net[net].append(name)
    for net, names in by_net.items():
        if len(names) == 2 and touches[net] == 2:
            parent[root(names[0])] = root(names[1])
    ends = defaultdict(set)
    for name, nets in resistors.items():
        for net in nets:
            if not (len(by_net[net]) == 2 and touches[net] == 2):
                ends[root(name)].add(net)
    return {name: frozenset(ends[root(name)]) for name in resistors}


def core_labels(schematic, drawn):
    """Schematic group name of every device in the drawn (or schematic) core, found by its nets."""
    known = {net for _, nets, _ in drawn for net in nets}
    wild = {net for _, nets, _ in schematic for net in nets} - known

    def same(drawn_net, schematic_net):
        return drawn_net == schematic_net or (drawn_net not in known or drawn_net.startswith("net_")) and \
            schematic_net in wild

    schematic_chains = resistor_chains(schematic)
    drawn_chains = resistor_chains(drawn)
    labels = {}
    for name, nets, model in drawn:
        if len(set(nets[:2 if "res" in model else 3])) == 1:
            labels[name] = "dummies"
            continue
        if "res" in model:
            ends = sorted(drawn_chains[name])
            found = set()
            for other, _, _ in schematic:
                other_ends = schematic_chains.get(other)
                if other_ends is not None and len(other_ends) == len(ends) and any(
                        all(same(a, b) for a, b in zip(ends, order))
                        for order in itertools.permutations(sorted(other_ends))):
                    found.add(unit_base(other))
        else:
            drain, gate, source, bulk = nets[:4]
            found = set()
            for other, other_nets, other_model in schematic:
                if other_model != model:
                    continue
                other_drain, other_gate, other_source, other_bulk = other_nets[:4]
                if not (same(gate, other_gate) and same(bulk, other_bulk)):
                    continue
                if (same(drain, other_drain) and same(source, other_source)) or \
                        (same(drain, other_source) and same(source, other_drain)):
                    found.add(unit_base(other))
        if not found:
            raise PartsError(f"core device {name} ({model} on {' '.join(nets)}) matches no schematic device")
        labels[name] = "/".join(sorted(found))
    return labels


def groups(powers, labels):
    power = defaultdict(float)
    for path, value in powers.items():
        parts = path.split(".")
        if path.startswith(CORE + "."):
            if parts[2] not in labels:
                raise PartsError(f"{path}: no core device {parts[2]} in the netlist")
            group = f"{CORE}.{labels[parts[2]]}"
        else:
            group = ".".join(parts[:-1] + [re.sub(r"_?\d+$", "", parts[-1])])
        power[group] += value
    return {group: math.sqrt(value) for group, value in power.items()}


def report(raw, cells, schematic, count=10):
    vectors = read_raw(raw)
    if "inoise_total" not in vectors:
        raise PartsError(f"{raw}: no inoise_total")
    total = vectors["inoise_total"]
    powers = device_totals(vectors)
    if not powers:
        raise PartsError(f"{raw}: no device contributions")
    summed = math.sqrt(sum(powers.values()))
    if abs(summed - total) > 0.01 * total:
        raise PartsError(f"device contributions add up to {summed:.4g} V, not the total {total:.4g} V")
    drawn = read_subckt(Path(cells).read_text(), "rovelle_ia_core")
    reference = read_subckt(Path(schematic).read_text(), "rovelle_ia_core")
    shares = groups(powers, core_labels(reference, drawn))
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    lines = [f"contrib {group} {value * 1e6:.3f} uVrms" for group, value in ranked[:count]]
    rest = math.sqrt(max(0.0, sum(value ** 2 for _, value in ranked[count:])))
    lines.append(f"contrib {len(ranked) - count} smaller groups {rest * 1e6:.3f} uVrms")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Group the integrated input-referred noise of noise.sp by device.")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--raw", default=os.path.join(folder, "noise_parts.raw"))
    parser.add_argument("--cells", default=os.path.join(folder, "cells.spice"))
    parser.add_argument("--schematic", default="design/rovelle_ia_core.sp")
    args = parser.parse_args()
    try:
        for line in report(args.raw, args.cells, args.schematic):
            print(line)
    except (OSError, PartsError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
