#!/usr/bin/env python3
from devices import MimArray, Row, Strip, build_block, main

PORTS = ["VDD", "VSS", "IN", "INT1", "OUT", "VREF", "SUM1", "SUM2", "PH1", "PH1B", "PH2", "PH2B", "PH1E",
         "PH1EB", "PH2E", "PH2EB"]
UNIT = 6.92          # w and l of the 100 fF unit
PITCH = 8.6          # slot pitch; 1.28 um between plates, 1.68 um between capm
CAPS = {
    "h1": (UNIT, "SUM1", "INT1"), "h1f": (4.93, "SUM1", "INT1"),      # first integrating capacitor, 22.515 units
    "h2": (UNIT, "SUM2", "OUT"), "h2f": (6.02, "SUM2", "OUT"),        # second, 10.761 units
    "in": (UNIT, "top1", "in_bottom"), "fb": (UNIT, "top1", "feedback_bottom"),
    "cp": (UNIT, "top2", "couple_bottom"), "dp": (UNIT, "top2", "damp_bottom"),
    None: (UNIT, "VSS", "VSS"),
}

# UNIT ARRAY
# Five rows of eight inside a ring of dummies, bottom up. Every slot has its image through the array's centre
# carrying the same capacitor, so both integrating capacitors have their centre there. The four switched units,
# one of each, and the two fractional units sit in the middle pairs beside the centre: input faces feedback,
# coupling faces damping, the first fraction faces the second. Two dummies (None) fill the last pair.
INNER = [["h1", "h2", "h1", "h1", None, "h1", "h1", "h2"],
         ["h1", "h1", "h2", "cp", "h1f", "h1", "h2", "h1"],
         ["h2", "h1", "h1", "in", "fb", "h1", "h1", "h2"],
         ["h1", "h2", "h1", "h2f", "dp", "h2", "h1", "h1"],
         ["h2", "h1", "h1", None, "h1", "h1", "h2", "h1"]]


# LINES AND TRUNKS
# Each summing node's line and trunk lie beside its own integrator's output (which only adds to its integrating
# capacitor), its top-plate node and quiet nets, and VSS shields part the first integrator's nets, the second's
# and the driven bottom plates. Drawn without them, the channel lines coupled INT1 to SUM2 by 21 fF and OUT to
# SUM1 by 19 fF, a fifth of a unit each.
LINE_ORDER = ["in_bottom", "feedback_bottom", "VSS", "top1", "SUM1", "INT1", "VSS", "OUT", "SUM2", "top2", "VSS",
              "couple_bottom", "damp_bottom"]
TRUNK_ORDER = ["PH1", "PH1B", "PH2", "PH2B", "PH1E", "PH1EB", "PH2E", "PH2EB", "VDD", "IN", "in_bottom",
               "feedback_bottom", "couple_bottom", "damp_bottom", "VSS", "top1", "SUM1", "INT1", "VREF", "OUT", "SUM2",
               "top2"]


def unit_plan():
    ring = [None] * (len(INNER[0]) + 2)
    return [ring] + [[None] + row + [None] for row in INNER] + [ring]


def switch(drain, source, gate, kind, length):
    return (Strip(0, 0, 1, length, [drain, source], gate, kind, dummies=False), None)


# SWITCHES
# Each transmission gate's nfet and pfet at the same place in their rows. (plate side, other side, phase)
SWITCHES = [("top1", "VREF", "PH1E"), ("top1", "SUM1", "PH2E"), ("top2", "VREF", "PH1E"), ("top2", "SUM2", "PH2E"),
            ("in_bottom", "IN", "PH1"), ("in_bottom", "VREF", "PH2"),
            ("feedback_bottom", "VREF", "PH1"), ("feedback_bottom", "OUT", "PH2"),
            ("couple_bottom", "INT1", "PH1"), ("couple_bottom", "VREF", "PH2"),
            ("damp_bottom", "VREF", "PH1"), ("damp_bottom", "OUT", "PH2")]


def switch_rows():
    nets = []
    for plate, other, _ in SWITCHES:
        for net in (plate, other):
            if net not in nets:
                nets.append(net)
    nmos = [switch(plate, other, phase, "nfet_01v8_lvt", 0.15) for plate, other, phase in SWITCHES]
    pmos = [switch(plate, other, phase + "B", "pfet_01v8_lvt", 0.35) for plate, other, phase in SWITCHES]
    return [Row("nmos", nmos, nets, ["PH1E", "PH2E", "PH1", "PH2"], tap="VSS", well=False),
            Row("pmos", pmos, nets, ["PH1EB", "PH2EB", "PH1B", "PH2B"], tap="VDD", well=True)]


def build(path):
    return build_block("rovelle_biquad_sc", switch_rows(), PORTS, path,
                       arrays=[MimArray(unit_plan(), CAPS, PITCH, LINE_ORDER)], trunk_order=TRUNK_ORDER)


if __name__ == "__main__":
    main("rovelle_biquad_sc", build, "Draw the biquad's capacitors and switches rovelle_biquad_sc as GDS, or draw a GDS as a "
         "picture.")
