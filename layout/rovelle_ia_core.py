#!/usr/bin/env python3
from devices import Row, Strip, build_block, device_block, main, resistor_array

# THE CORE
PORTS = ["VDD", "VSS", "INP", "INN", "FB", "VREF", "BALP", "BALN", "VBP", "VBPC"]
R1_SEGMENT = 17.9   # l of each of the two segments of an R1 half
RS_SEGMENT = 17.6   # l of each of the two segments of R_S
RES_SEGMENT = 48.56  # l of every R2 and R_AB segment


def core_rows():
    m1 = ("src_p", "drain_p", "INP")
    m2 = ("src_n", "drain_n", "INN")
    m1c = ("drain_p", "BALP", "INP")
    m2c = ("drain_n", "BALN", "INN")
    m3 = ("src_fb", "BALN", "FB")
    m4 = ("src_ref", "BALP", "VREF")
    m5 = ("sink_n", "BALN", "BALN")
    m6 = ("sink_p", "BALP", "BALN")
    lvt_p, lvt_n, pfet = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
    rows = []

    # BALANCING SINKS
    # Four rows of 32 fingers per device, crossed row by row.
    for k in range(4):
        order = (m5, m6) if k % 2 == 0 else (m6, m5)
        items = [(device_block(device, 32, 20, 2, lvt_n)[0], None) for device in order]
        rows.append(Row(f"sinks{k}", items, ["BALN", "BALP", "sink_n", "sink_p"], ["BALN"], tap="VSS", well=False))

    # RESISTORS
    # Each pair in common centroid (ABBA for R1's halves and the sink resistors), R2 spread evenly through
    # R_AB. R2 and R_AB segments are 0.36 wide so that Magic extracts the generic model, which makes noise.
    r1 = resistor_array(2.0, R1_SEGMENT, 4, [([0, 3], "src_p", "centre", "met2"),
                                              ([1, 2], "centre", "src_n", "met2")])
    rs = resistor_array(1.0, RS_SEGMENT, 4, [([0, 3], "sink_n", "VSS", "met2"),
                                              ([1, 2], "sink_p", "VSS", "met2")])
    r2 = [2 + 5 * k for k in range(5)] + [29 + 5 * k for k in range(5)]
    rab = [k for k in range(52) if k not in r2]
    rlong = resistor_array(0.36, RES_SEGMENT, 52, [(r2, "src_fb", "src_ref", "outer"),
                                                    (rab, "BALP", "BALN", "met2")])
    rows.append(Row("resistors", [(r1, None), (rs, None), (rlong, None)],
                    ["centre", "src_p", "src_n", "sink_n", "sink_p", "src_fb", "src_ref", "BALP", "BALN"],
                    tap="VSS", well=False))

    # FEEDBACK PAIR
    items = [device_block(device, 5, 10, 4, lvt_p, well=device[0]) for device in (m3, m4, m4, m3)]
    rows.append(Row("feedback", items, ["BALN", "BALP", "src_fb", "src_ref"], ["FB", "VREF"]))

    # INPUT CASCODES
    for k in range(4):
        order = (m1c, m2c, m2c, m1c) if k % 2 == 0 else (m2c, m1c, m1c, m2c)
        items = [device_block(device, 25, 10, 1, lvt_p, well=device[0]) for device in order]
        rows.append(Row(f"cascodes{k}", items, ["BALP", "BALN", "drain_p", "drain_n"], ["INP", "INN"]))

    # INPUT PAIR
    for k in range(2):
        order = (m1, m2) if k == 0 else (m2, m1)
        items = [device_block(device, 20, 10, 2, lvt_p, well=device[0]) for device in order]
        rows.append(Row(f"input{k}", items, ["drain_p", "drain_n", "src_p", "src_n"], ["INP", "INN"]))

    # TAILS
    # One n-well on VDD for all three rows. Units of the two sides alternate along each strip, ten a side,
    # with the first side at both ends and in the centre.
    t1, t2 = "tail_in1", "tail_in2"
    drains = [t1, t2] * 5 + [t1]
    order = [net for drain in drains for net in (drain, "VDD")][:-1]
    tails = Strip(0, 0, 2, 2, [t1] + order + [t1], "VBP", pfet)
    rows.append(Row("tails_in", [(tails, None)], [t1, t2], ["VBP"], tap="VDD", well=True))

    order = [net for drain in drains for net in (drain, "centre")][:-1]
    cascodes = Strip(0, 0, 2, 1, [t1] + order + [t1], "VBPC", pfet)
    fb1 = Strip(0, 0, 2, 1, ["tail_fb1", "tail_fb1", "src_fb", "src_fb"], "VBPC", pfet)
    fb2 = Strip(0, 0, 2, 1, ["src_ref", "src_ref", "tail_fb2", "tail_fb2"], "VBPC", pfet)
    rows.append(Row("tail_cascodes", [(cascodes, None), (fb1, None), (fb2, None)],
                    [t1, t2, "centre", "tail_fb1", "src_fb", "tail_fb2", "src_ref"], ["VBPC"],
                    tap="VDD", well=True))

    chain1 = ["stack_fb1a", "stack_fb1b", "stack_fb1c", "tail_fb1", "stack_fb1c", "stack_fb1b", "stack_fb1a"]
    chain2 = [net.replace("fb1", "fb2") for net in chain1]
    order = ["VDD"] + chain1 + ["VDD"] + chain2 + ["VDD"] + chain2 + ["VDD"] + chain1 + ["VDD"]
    stacks = Strip(0, 0, 2, 2, ["VDD"] + order + ["VDD"], "VBP", pfet)
    rows.append(Row("tails_fb", [(stacks, None)],
                    ["stack_fb1a", "stack_fb1b", "stack_fb1c", "tail_fb1",
                     "stack_fb2a", "stack_fb2b", "stack_fb2c", "tail_fb2"], ["VBP"], tap="VDD", well=True))
    return rows




def build(path):
    return build_block("rovelle_ia_core", core_rows(), PORTS, path)


if __name__ == "__main__":
    main("rovelle_ia_core", build, "Draw the input stage rovelle_ia_core as GDS, or draw a GDS as a picture.")
