#!/usr/bin/env python3
from devices import Mim, PnpArray, Row, Strip, build_block, device_block, finger_regions, main, resistor_array

PORTS = ["VDD", "VSS", "PD", "VBP", "VBPC", "VBN", "VBNC", "VBT", "VREF_RAW"]
NMOS, NMOS_LVT, PMOS, PMOS_LVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"   # the kit's fixed cell of sky130_fd_pr__pnp_05v5_W3p40L3p40

# RESISTOR SEGMENTS (l of each, as in the schematic)
RB_SEGMENT, RCA_SEGMENT, RC_SEGMENT, RP_SEGMENT = 49.87, 81.89, 100.21, 97.63
R1_SEGMENT, R2_SEGMENT, ROUT_SEGMENT = 91.44, 106.25, 102.81


def strip(regions, gate, width, length, kind, dummies=True):
    return (Strip(0, 0, width, length, list(regions), gate, kind, dummies=dummies), None)


def switch(drain, source, gate, width, length, kind):
    """A single small device with no dummy ends."""
    return strip([drain, source], gate, width, length, kind, dummies=False)


def alternate(common, drains):
    """Regions of fingers that share the common node between every pair: common, d0, common, d1, ..."""
    regions = [common]
    for drain in drains:
        regions += [drain, common]
    return regions


def with_ends(regions):
    """Dummy gates at both ends, each tied to its outer region."""
    return [regions[0]] + regions + [regions[-1]]


def nmos_rows():
    rows = []
    # VBN UNITS
    # The multiplier's diode and its copy at the two ends of one strip, the twelve VBP-branch sinks between them
    # in drain-sharing pairs; the VBPC sink and the core amplifier's tail on a second strip.
    units = with_ends(["sink_b"] + alternate("VSS", ["sink_c"] * 6) + ["sink_a"])
    tails = with_ends(["VBPC", "VSS", "amp_tail"])
    rows.append(Row("vbn_units", [strip(units, "VBN", 4, 8, NMOS), strip(tails, "VBN", 4, 8, NMOS)],
                    ["sink_b", "sink_c", "sink_a", "VBPC", "amp_tail"], ["VBN"], tap="VSS", well=False))

    # VBNC CASCODES
    cascodes = with_ends(alternate("VBP", ["sink_c"] * 6))
    rows.append(Row("vbnc_cascodes", [strip(cascodes, "VBNC", 4, 4, NMOS),
                                      strip(with_ends(["VBN", "sink_b"]), "VBNC", 4, 4, NMOS),
                                      strip(with_ends(["pair_cascode", "sink_a"]), "VBNC", 4, 4, NMOS),
                                      strip(with_ends(["kick", "VSS"]), "VBNC", 1, 2, NMOS)],
                    ["VBP", "sink_c", "VBN", "sink_b", "pair_cascode", "sink_a", "kick"], ["VBNC"],
                    tap="VSS", well=False))

    # CORE AMPLIFIER PAIR
    # ABBA, two fingers a strip on the shared tail.
    amp_a = ("amp_tail", "core_gate", "core_a")
    amp_b = ("amp_tail", "amp_mirror", "core_b")
    pair = [device_block(device, 2, 4, 4, NMOS_LVT) for device in (amp_a, amp_b, amp_b, amp_a)]
    rows.append(Row("amp_pair", pair, ["amp_tail", "core_gate", "amp_mirror"], ["core_a", "core_b"], tap="VSS",
                    well=False))

    # TRIM UNIT GATE
    # The diode at one end, then the mirror's four strings of three as two mirrored pairs of strings, and the
    # release stack of four at the other end, all at the trim unit's gate.
    strings = ["VSS", "trim_string_b", "trim_string_a", "trim_mirror_mid", "trim_string_a", "trim_string_b"]
    release = ["VSS", "release_down3", "release_down2", "release_down1", "release"]
    trim = with_ends(["trim_diode_mid"] + strings + strings + release)
    rows.append(Row("trim", [strip(trim, "trim_gate", 1, 8, NMOS),
                             strip(with_ends(["trim_gate", "trim_diode_mid"]), "trim_gate", 4, 1, NMOS_LVT),
                             strip(with_ends(["VBT", "trim_mirror_mid"]), "trim_gate", 4, 1, NMOS_LVT)],
                    ["trim_diode_mid", "trim_string_a", "trim_string_b", "trim_mirror_mid", "release_down1",
                     "release_down2", "release_down3", "release", "trim_gate", "VBT"], ["trim_gate"],
                    tap="VSS", well=False))

    # START-UP AND POWER-DOWN SWITCHES
    logic = [switch("core_gate", "VSS", "release", 1, 1, NMOS), switch("pair_cascode", "VSS", "kick", 1, 1, NMOS)]
    logic += [switch(net, "VSS", "PD", 0.42, 1, NMOS) for net in ("VBN", "VBNC", "trim_gate", "kick", "release")]
    logic.append(switch("pd_b", "VSS", "PD", 0.42, 0.15, NMOS))
    rows.append(Row("nmos_switches", logic,
                    ["core_gate", "pair_cascode", "VBN", "VBNC", "trim_gate", "kick", "release", "pd_b"],
                    ["release", "kick", "PD"], tap="VSS", well=False))
    return rows


def resistor_rows():
    # The bandgap core's R2 halves interleaved in one array, R1 and R_OUT beside them; the multiplier's R_B,
    # the cascode resistor R_CA, R_C and R_P each in straight segments of their own.
    r2 = resistor_array(0.36, R2_SEGMENT, 24, [(list(range(0, 24, 2)), "core_a", "VSS", "outer"),
                                               (list(range(1, 24, 2)), "core_b", "VSS", "met2")])
    r1 = resistor_array(0.36, R1_SEGMENT, 2, [([0, 1], "core_b", "emitter_b", "met1")])
    rout = resistor_array(0.36, ROUT_SEGMENT, 12, [(list(range(12)), "VREF_RAW", "VSS", "met1")])
    rb = resistor_array(0.36, RB_SEGMENT, 2, [([0, 1], "VDD", "pair_source", "met1")])
    rca = resistor_array(0.36, RCA_SEGMENT, 4, [([0, 1, 2, 3], "pair_gate", "pair_cascode", "met1")])
    rc = resistor_array(0.36, RC_SEGMENT, 2, [([0, 1], "VBNC", "VBN", "met1")])
    rp = resistor_array(0.36, RP_SEGMENT, 2, [([0, 1], "vbpc_top", "VBPC", "met1")])
    items = [(array, None) for array in (r2, r1, rout, rb, rca, rc, rp)]
    return [Row("resistors", items, ["core_a", "core_b", "emitter_b", "VREF_RAW", "VDD", "pair_source", "pair_gate",
                                     "pair_cascode", "VBNC", "VBN", "vbpc_top", "VBPC"], tap="VSS", well=False)]


def pmos_rows():
    rows = []
    # VBP UNITS
    # The twelve units that VBP copies into every tail, the VBPC diode (a unit) and the release stack of eight.
    units = with_ends(alternate("VDD", ["unit_mid"] * 6))
    stack = with_ends(["VDD"] + [f"release_up{k}" for k in range(1, 8)] + ["release"])
    rows.append(Row("vbp_units", [strip(units, "VBP", 2, 2, PMOS),
                                  strip(with_ends(["VDD", "vbpc_top"]), "vbpc_top", 2, 2, PMOS),
                                  strip(stack, "VBP", 0.5, 8, PMOS)],
                    ["unit_mid", "vbpc_top"] + [f"release_up{k}" for k in range(1, 8)] + ["release"],
                    ["VBP", "vbpc_top"], tap="VDD", well=True))

    # CASCODES
    cascodes = with_ends(alternate("unit_mid", ["VBP"] * 6))
    rows.append(Row("cascodes", [strip(cascodes, "VBPC", 2, 1, PMOS),
                                 strip(with_ends(["pair_drain_a", "pair_gate", "pair_drain_a"]), "pair_cascode", 8,
                                       1, PMOS_LVT),
                                 strip(with_ends(["pair_drain_b", "VBNC", "pair_drain_b"]), "pair_cascode", 8, 1,
                                       PMOS_LVT),
                                 switch("kick", "kick_src", "VBNC", 0.42, 8, PMOS),
                                 switch("kick_src", "pair_gate", "PD", 0.42, 1, PMOS)],
                    ["unit_mid", "VBP", "pair_drain_a", "pair_gate", "pair_drain_b", "VBNC", "kick", "kick_src"],
                    ["VBPC", "pair_cascode", "VBNC", "PD"], tap="VDD", well=True))

    # BANDGAP SOURCES AND AMPLIFIER LOAD
    # Source pairs in the order O A B A B B A B A O, so each of the core's branches and the output have their
    # centre at the middle of the strip; the trim unit's source at one end. The load's diode pairs at both ends
    # of its strip, its copy between them.
    order = ["VREF_RAW", "core_a", "core_b", "core_a", "core_b", "core_b", "core_a", "core_b", "core_a", "VREF_RAW"]
    sources = with_ends(["trim_gate"] + alternate("VDD", order))
    load = with_ends(alternate("VDD", ["amp_mirror", "core_gate", "core_gate", "amp_mirror"]))
    rows.append(Row("core_sources", [strip(sources, "core_gate", 2, 8, PMOS)],
                    ["trim_gate", "core_a", "core_b", "VREF_RAW"], ["core_gate"], tap="VDD", well=True))
    rows.append(Row("amp_load", [strip(load, "amp_mirror", 2, 8, PMOS)], ["amp_mirror", "core_gate"],
                    ["amp_mirror"], tap="VDD", well=True))

    # VBT AND POWER-DOWN SWITCHES
    # The eighteen VBT fingers in three rows of six, one above the other, so that the block stays narrow.
    vbt = with_ends(alternate("VDD", ["VBT"] * 3))
    logic = [switch(net, "VDD", "pd_b", 0.42, 1, PMOS) for net in ("pair_gate", "VBP", "VBPC", "core_gate", "VBT")]
    logic.append(switch("pd_b", "VDD", "PD", 0.42, 0.15, PMOS))
    rows.append(Row("vbt0", [strip(vbt, "VBT", 0.5, 16, PMOS)] + logic,
                    ["VBT", "pair_gate", "VBP", "VBPC", "core_gate", "pd_b"], ["VBT", "pd_b", "PD"], tap="VDD",
                    well=True))
    for index in (1, 2):
        rows.append(Row(f"vbt{index}", [strip(vbt, "VBT", 0.5, 16, PMOS)], ["VBT"], ["VBT"], tap="VDD", well=True))
    return rows


def pair_rows():
    # BETA MULTIPLIER PAIR
    # Nine blocks of sixteen fingers of 8 um: the unit device in the centre, the K = 8 device's eight around it,
    # each block in an n-well of its own (VDD for the unit, the common source for the K device).
    unit = ("VDD", "pair_drain_a", "pair_gate")
    k_block = ("pair_source", "pair_drain_b", "pair_gate")
    rows = []
    for index, centre in enumerate((k_block, unit, k_block)):
        items = [device_block(device, 16, 8, 2, PMOS_LVT, well=device[0]) for device in (k_block, centre, k_block)]
        rows.append(Row(f"pair{index}", items, ["pair_drain_a", "pair_drain_b", "pair_source", "VDD"],
                        ["pair_gate"]))
    return rows


# PNP ARRAY
# Q1 in the centre of a 5 x 5 array, the 24 units of Q2 around it.
PNP_PLAN = [["emitter_b"] * 5, ["emitter_b"] * 5, ["emitter_b", "emitter_b", "core_a", "emitter_b", "emitter_b"],
            ["emitter_b"] * 5, ["emitter_b"] * 5]


def build(path):
    rows = nmos_rows() + resistor_rows() + pmos_rows() + pair_rows()
    return build_block("rovelle_bias", rows, PORTS, path, arrays=[PnpArray(PNP, PNP_PLAN, "emitter_b")],
                       mims=[Mim(22, 22, "VREF_RAW", "VSS"), Mim(50, 50, "VDD", "core_gate")])


if __name__ == "__main__":
    main("rovelle_bias", build, "Draw the bias and bandgap core rovelle_bias as GDS, or draw a GDS as a picture.")
