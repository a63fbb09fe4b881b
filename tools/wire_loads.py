#!/usr/bin/env python3
"""Write the estimated wire load of every net into each schematic block that is not drawn."""

import argparse
import re
import sys
from pathlib import Path

# WIRE RULE
# A net is a 20 um trunk of metal 1 or 2, plus a 10 um branch to each kit device or cell pin on it and a
# 100 um route to each pin of one of our own blocks placed beside it. The PDK's extraction rules give metal 1
# of 0.3 um width 26 aF/um2 to substrate and 41 aF/um fringe on each edge (metal 2: 18 and 38), about
# 0.09 fF/um, and we round up to 0.1 fF/um for the coupling to neighbouring wires.
FF_PER_UM = 0.1
TRUNK_UM = 20
DEVICE_UM = 10
BLOCK_UM = 100

SUPPLIES = {"0", "vdd", "vss"}  # held by the supplies, so a load there changes nothing
DRAWN = {"rovelle_ia_core", "rovelle_ota", "rovelle_gain_div", "rovelle_trim_dac", "rovelle_phase_buf",
         "rovelle_biquad_sc", "rovelle_bias"}  # their extractions carry their own wiring, and LVS refuses a C element
DEVICE_PREFIX = "sky130_fd_"
BLOCK_PREFIX = "rovelle_"

BEGIN = "* WIRE LOADS"
NOTE = "* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit"
END = "* END OF WIRE LOADS"


class WireLoadError(RuntimeError):
    pass


def load_ff(devices, blocks):
    return round(FF_PER_UM * (TRUNK_UM + DEVICE_UM * devices + BLOCK_UM * blocks), 3)


def logical_lines(body):
    joined = []
    for line in body:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def terminals(body):
    """Pins on each net, as [kit device pins, own block pins], in the order the nets first appear."""
    counts = {}
    for line in logical_lines(body):
        text = re.sub(r"\s\$.*", "", line).strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0][0] not in "xX":
            raise WireLoadError(f"can't count the pins of {text!r}")
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise WireLoadError(f"can't count the pins of {text!r}")
        *nodes, model = positional
        copies = int(params.get("m", "1"))
        if model.lower().startswith(DEVICE_PREFIX):
            kind = 0
        elif model.lower().startswith(BLOCK_PREFIX):
            kind = 1
        else:
            raise WireLoadError(f"{words[0]} is a {model}, neither a kit device nor one of our blocks")
        for node in nodes:
            counts.setdefault(node, [0, 0])[kind] += copies
    return counts


def loads(header, body):
    ports = header.split()[2:]
    if "VSS" not in ports:
        raise WireLoadError(f"{header.split()[1]} has no VSS port for its wire loads")
    lines = [BEGIN, NOTE]
    names = set()
    for net, (devices, blocks) in terminals(body).items():
        if net.lower() in SUPPLIES:
            continue
        name = f"cw_{net.lower()}"
        if name in names:
            raise WireLoadError(f"two nets give the name {name}")
        names.add(name)
        lines.append(f"{name} {net} VSS {load_ff(devices, blocks):g}f")
    lines.append(END)
    return lines


def strip_section(body):
    """The body without its generated section, and where that section stood."""
    starts = [index for index, line in enumerate(body) if line.strip() == BEGIN]
    if not starts:
        return body, None
    ends = [index for index, line in enumerate(body) if line.strip() == END]
    if len(starts) > 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise WireLoadError("the wire load markers are not one begin and one end")
    return body[:starts[0]] + body[ends[0] + 1:], starts[0]


def refresh(text, drawn=DRAWN):
    out, header, body = [], None, []
    for line in text.splitlines():
        if re.match(r"(?i)\.subckt\s", line):
            if header is not None:
                raise WireLoadError("a .subckt inside a .subckt")
            header, body = line, []
            out.append(line)
        elif re.match(r"(?i)\.ends\b", line) and header is not None:
            body, place = strip_section(body)
            name = header.split()[1].lower()
            if name in drawn:
                if place is not None and place > 0 and not body[place - 1].strip():
                    del body[place - 1]
            else:
                section = loads(header, body)
                if place is None:
                    place = len(body)
                    if body and body[-1].strip():
                        section = [""] + section
                body = body[:place] + section + body[place:]
            out += body + [line]
            header = None
        elif header is not None:
            body.append(line)
        else:
            out.append(line)
    if header is not None:
        raise WireLoadError(f"{header.split()[1]} has no .ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--check", action="store_true", help="change nothing; fail if a file is out of date")
    args = parser.parse_args(argv)
    stale = []
    for file in args.files:
        path = Path(file)
        try:
            text = path.read_text()
            fresh = refresh(text)
        except (OSError, ValueError, WireLoadError) as error:
            print(f"wire_loads: {file}: {error}", file=sys.stderr)
            return 1
        if fresh != text:
            stale.append(file)
            if not args.check:
                path.write_text(fresh)
    if args.check and stale:
        print(f"wire_loads: out of date: {' '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
