#!/usr/bin/env python3
from devices import Row, Strip, build_block, main

PORTS = ["VDD", "VSS", "BALP", "BALN", "VBT", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
UNIT_L = 16.6

# UNIT ARRAY
# Four rows of eight slots, each slot a unit of two fingers on one drain. Every slot of the lower two rows has
# its mirror image through the array's centre in the upper two, and both carry the same bit, so each bit's
# units share one centre. Bit 0 (one unit) faces a dummy slot on VDD.
LOWER = [[4, 3, 4, 2, 4, 3, 4, 1],
         [3, 4, 2, 4, 3, 4, 0, 4]]
DUMMY = None


def unit_plan():
    upper = [[DUMMY if bit == 0 else bit for bit in reversed(LOWER[1])], list(reversed(LOWER[0]))]
    return LOWER + upper


def unit_strip(slots):
    regions = ["VDD", "VDD"]
    for bit in slots:
        regions += ["VDD" if bit is None else f"group{bit}", "VDD"]
    return Strip(0, 0, 0.5, UNIT_L, regions + ["VDD"], "VBT", "pfet_01v8")


def switch(drain, source, gate, width, length, kind):
    return (Strip(0, 0, width, length, [drain, source], gate, kind, dummies=False), None)


def dac_rows():
    rows = []

    # BIT INVERTERS
    nmos = [switch(f"trim{bit}_b", "VSS", f"TRIM{bit}", 0.5, 0.15, "nfet_01v8") for bit in range(5)]
    rows.append(Row("inverters_n", nmos, [f"trim{bit}_b" for bit in range(5)], [f"TRIM{bit}" for bit in range(5)],
                    tap="VSS", well=False))

    # STEERING PAIRS AND INVERTER PFETS
    items = []
    for bit in range(5):
        items.append(switch("BALN", f"group{bit}", f"TRIM{bit}", 0.5, 0.5, "pfet_01v8"))
        items.append(switch("BALP", f"group{bit}", f"trim{bit}_b", 0.5, 0.5, "pfet_01v8"))
        items.append(switch(f"trim{bit}_b", "VDD", f"TRIM{bit}", 1, 0.15, "pfet_01v8"))
    above = ["BALN", "BALP"] + [f"group{bit}" for bit in range(5)] + [f"trim{bit}_b" for bit in range(5)]
    below = [f"TRIM{bit}" for bit in range(5)] + [f"trim{bit}_b" for bit in range(5)]
    rows.append(Row("steering", items, above, below, tap="VDD", well=True))

    for index, slots in enumerate(unit_plan()):
        nets = [f"group{bit}" for bit in sorted({bit for bit in slots if bit is not None})]
        rows.append(Row(f"units{index}", [(unit_strip(slots), None)], nets, ["VBT"], tap="VDD", well=True))
    return rows


def build(path):
    return build_block("rovelle_trim_dac", dac_rows(), PORTS, path)


if __name__ == "__main__":
    main("rovelle_trim_dac", build, "Draw the trim DAC rovelle_trim_dac as GDS, or draw a GDS as a picture.")
