#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one kit device a set, keeping every capacitor.

Parallel units of a kit bipolar cell (same model and nets) become one instance with m and mult at their count,
as the schematic writes them; the kit's pnp subcircuit divides its mismatch by sqrt(mult). A transistor with all
four pins on one net, a resistor with both ends and its body on one net, and a MIM with both plates on one net
carry no current and hold no charge, so they are left out (the dummies that end arrays).

A set of parallel fingers becomes one instance of the finger with m and mult set to the count, and the
junction areas and perimeters of the set shared out evenly a finger. The kit's MOS subcircuits take the
process corner shift of the threshold from the instance's w and l, so a finger keeps its own shift, and
divide the mismatch draw by sqrt(l w mult), so the set keeps the mismatch of its whole area. Written as one
device of w times the count with nf fingers instead, a set of narrow fingers would take the corner shift
of a wide device (2.5% off in current at ss and ff on 32 fingers of W = 0.5, L = 16.6).
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
BJT_MODEL = re.compile(r"^sky130_fd_pr__[np]np_\w+$")
RES_MODEL = re.compile(r"^sky130_fd_pr__res_\w+$")
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(words, line):
    found = {}
    for word in words:
        name, sep, text = word.partition("=")
        if not sep:
            raise MergeError(f"parameter without a value in: {line}")
        found[name.lower()] = value(text)
    return found


def merge(text):
    """Netlist text with each set of parallel MOS fingers (same model, L, W, gate, bulk and channel nets) as one instance."""
    lines = text.splitlines()
    groups = OrderedDict()
    kept = []
    units = OrderedDict()
    for line in lines:
        words = line.split()
        if (words and words[0].upper().startswith("X") and len(words) == 5 and BJT_MODEL.match(words[4])):
            unit = units.setdefault(tuple(words[1:5]), {"count": 0, "at": len(kept)})
            unit["count"] += 1
            continue
        if words and words[0].upper().startswith("X") and len(words) >= 5 and RES_MODEL.match(words[4]):
            if words[1] == words[2] == words[3]:
                continue
        if words and words[0].upper().startswith("X") and len(words) >= 4 and MIM_MODEL.match(words[3]):
            if words[1] == words[2]:
                continue
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOS_MODEL.match(words[5]):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        if drain == gate == source == bulk:
            continue
        found = parameters(words[6:], line)
        missing = [name for name in ("w", "l", *JUNCTIONS) if name not in found]
        if missing:
            raise MergeError(f"no {', '.join(missing)} in: {line}")
        others = sorted(set(found) - {"w", "l", *JUNCTIONS})
        if others:
            # m, mult or nf on a finger would change what one line stands for; none is merged blindly.
            raise MergeError(f"parameter {', '.join(others)} is not merged, in: {line}")
        first, second = sorted((drain, source))
        key = (model, found["l"], found["w"], gate, bulk, first, second)
        group = groups.setdefault(key, {"fingers": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0, "at": len(kept)})
        group["fingers"] += 1
        near, far = ("d", "s") if drain == first else ("s", "d")
        group["ad"] += found[f"a{near}"]
        group["pd"] += found[f"p{near}"]
        group["as"] += found[f"a{far}"]
        group["ps"] += found[f"p{far}"]
    if not groups:
        raise MergeError("no MOS device in the netlist")

    devices = {}
    for number, (key, group) in enumerate(groups.items()):
        model, length, width, gate, bulk, first, second = key
        fingers = group["fingers"]
        copies = f" m={fingers} mult={fingers}" if fingers > 1 else ""
        share = {name: group[name] / fingers for name in JUNCTIONS}
        devices.setdefault(group["at"], []).append(
            f"Xmerged{number} {first} {gate} {second} {bulk} {model} w={width:.6g} l={length:.6g}{copies} "
            f"ad={share['ad']:.6g} as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g}")
    for number, (key, unit) in enumerate(units.items()):
        *pins, model = key
        copies = f" m={unit['count']} mult={unit['count']}" if unit["count"] > 1 else ""
        devices.setdefault(unit["at"], []).append(f"Xunits{number} {' '.join(pins)} {model}{copies}")
    out = []
    for index, line in enumerate(kept):
        out.extend(devices.get(index, []))
        out.append(line)
    out.extend(devices.get(len(kept), []))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        merged = merge(Path(args.netlist).read_text())
        Path(args.out).write_text(f"* {Path(args.netlist).name} with parallel fingers merged by tools/merge_fingers.py\n"
                                  + merged)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
