#!/usr/bin/env python3
from devices import Mim, Row, Strip, build_block, device_block, finger_regions, main, resistor_array

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBPC"]
NULL_SEGMENT = 22.76  # l of each of the two segments of the nulling resistor


def ota_rows():
    lvt_p, lvt_n, pfet = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
    rows = []

    # MIRROR LOAD AND SECOND STAGE
    # The diode and its copy ABBA on one diffusion, the drive beside them at the same density.
    load = Strip(0, 0, 2, 8, ["mirror", "mirror", "VSS", "first", "VSS", "mirror", "mirror"], "mirror", lvt_n)
    drive = Strip(0, 0, 2, 4, finger_regions("VSS", "OUT", 8), "first", lvt_n)
    rows.append(Row("nmos", [(load, None), (drive, None)], ["mirror", "first", "OUT"], ["mirror", "first"],
                    tap="VSS", well=False))

    # INPUT PAIR
    # ABBA, each finger in an n-well of its own on the tail.
    inp = ("tail", "first", "INP")
    inn = ("tail", "mirror", "INN")
    items = [device_block(device, 1, 5, 4, lvt_p, well="tail") for device in (inp, inn, inn, inp)]
    rows.append(Row("pair", items, ["first", "mirror", "tail"], ["INP", "INN"]))

    # TAIL AND SOURCE UNITS
    # The tail unit at the end of the strip of the four units that it copies, the cascodes beside them.
    units = Strip(0, 0, 2, 2, ["tail", "tail", "VDD", "source_mid", "VDD", "source_mid", "VDD", "VDD"], "VBP",
                  pfet)
    cascodes = Strip(0, 0, 2, 1, finger_regions("source_mid", "OUT", 4), "VBPC", pfet)
    rows.append(Row("pmos", [(units, None), (cascodes, None)], ["tail", "source_mid", "OUT"], ["VBP", "VBPC"],
                    tap="VDD", well=True))

    # NULLING RESISTOR
    null = resistor_array(0.36, NULL_SEGMENT, 2, [([0, 1], "first", "zero", "met1")])
    rows.append(Row("resistor", [(null, None)], ["first", "zero"], tap="VSS", well=False))
    return rows


def build(path):
    return build_block("rovelle_ota", ota_rows(), PORTS, path, mims=[Mim(27, 27, "zero", "OUT")])


if __name__ == "__main__":
    main("rovelle_ota", build, "Draw the two-stage ota rovelle_ota as GDS, or draw a GDS as a picture.")
