#!/usr/bin/env python3
from devices import Mim, Row, Strip, build_block, main, resistor_array

PORTS = ["VDD", "VSS", "OUT", "VREF", "FB", "GAIN", "BALP"]
HALF_UNIT = 50.85  # l of each of the two halves of a 100 kOhm unit


def string_array():
    """Thirty-two halves in one row. Unit 1, units 2 to 4 and units 5 to 16 each lie symmetric about the
    centre, so a linear gradient moves neither tap."""
    first = [15, 16]
    middle = [14, 13, 12, 17, 18, 19]
    rest = list(range(11, -1, -1)) + list(range(20, 32))
    return resistor_array(0.36, HALF_UNIT, 32, [(first, "VREF", "tap16", "met2"),
                                                 (middle, "tap16", "tap4", "met2"),
                                                 (rest, "tap4", "OUT", "met2")])


def switch(drain, source, gate, width, kind):
    return (Strip(0, 0, width, 0.15, [drain, source], gate, kind, dummies=False), None)


def divider_rows():
    rows = [Row("string", [(string_array(), None)], ["VREF", "tap16", "tap4", "OUT"], tap="VSS", well=False)]

    # INVERTER AND TAP SWITCHES
    nmos = [switch("gain_b", "VSS", "GAIN", 0.5, "nfet_01v8"), switch("FB", "tap4", "gain_b", 1, "nfet_01v8"),
            switch("FB", "tap16", "GAIN", 1, "nfet_01v8")]
    rows.append(Row("nmos", nmos, ["gain_b", "FB", "tap4", "tap16"], ["GAIN", "gain_b"], tap="VSS", well=False))
    pmos = [switch("gain_b", "VDD", "GAIN", 1, "pfet_01v8"), switch("FB", "tap4", "GAIN", 1, "pfet_01v8"),
            switch("FB", "tap16", "gain_b", 1, "pfet_01v8")]
    rows.append(Row("pmos", pmos, ["gain_b", "FB", "tap4", "tap16"], ["GAIN", "gain_b"], tap="VDD", well=True))
    return rows


def build(path):
    return build_block("rovelle_gain_div", divider_rows(), PORTS, path, mims=[Mim(27, 27, "BALP", "OUT")])


if __name__ == "__main__":
    main("rovelle_gain_div", build, "Draw the gain divider rovelle_gain_div as GDS, or draw a GDS as a picture.")
