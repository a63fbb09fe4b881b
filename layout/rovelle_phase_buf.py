#!/usr/bin/env python3
from devices import Row, Strip, build_block, main

PORTS = ["VDD", "VSS", "PD", "CLK", "CLKI", "P1", "P2", "P1E", "P2E", "PH1", "PH1B", "PH2", "PH2B", "PH1E",
         "PH1EB", "PH2E", "PH2EB"]
NMOS, PMOS = "nfet_01v8", "pfet_01v8"


def gate(drain, source, gate_net, width, kind):
    """One single-finger device; a logic gate needs no dummy ends."""
    return (Strip(0, 0, width, 0.15, [drain, source], gate_net, kind, dummies=False), None)


def chain(name, line, line_b, source):
    """Input inverter, the inverter that makes the complement, and the two line drivers. Each line driver sits
    beside its complement with the same sizes, so the true and complement lines are drawn alike."""
    first, second = f"{name}_n", f"{name}_p"
    nmos = [gate(first, "VSS", source, 0.42, NMOS), gate(second, "VSS", first, 0.42, NMOS),
            gate(line, "VSS", first, 0.84, NMOS), gate(line_b, "VSS", second, 0.84, NMOS)]
    pmos = [gate(first, "VDD", source, 1, PMOS), gate(second, "VDD", first, 1, PMOS),
            gate(line, "VDD", first, 2, PMOS), gate(line_b, "VDD", second, 2, PMOS)]
    return nmos, pmos, [first, second, line, line_b], [source, first, second]


def phase_rows():
    # CLOCK INPUT: the NOR of CLK and PD, then the CLKI driver. The NOR's pfets are in series through clk_mid.
    clock_n = [gate("clk_n", "VSS", "CLK", 0.42, NMOS), gate("clk_n", "VSS", "PD", 0.42, NMOS),
               gate("CLKI", "VSS", "clk_n", 0.84, NMOS)]
    clock_p = [gate("clk_mid", "VDD", "PD", 2, PMOS), gate("clk_n", "clk_mid", "CLK", 2, PMOS),
               gate("CLKI", "VDD", "clk_n", 2, PMOS)]
    groups = [(clock_n, clock_p, ["clk_n", "clk_mid", "CLKI"], ["CLK", "PD", "clk_n"]),
              chain("ph1", "PH1", "PH1B", "P1"), chain("ph2", "PH2", "PH2B", "P2"),
              chain("ph1e", "PH1E", "PH1EB", "P1E"), chain("ph2e", "PH2E", "PH2EB", "P2E")]

    # Two pairs of rows: the clock and the main phases, then the early phases.
    rows = []
    for index, members in enumerate((groups[:3], groups[3:])):
        nmos = [item for group in members for item in group[0]]
        pmos = [item for group in members for item in group[1]]
        above = [net for group in members for net in group[2]]
        below = [net for group in members for net in group[3]]
        rows.append(Row(f"nmos{index}", nmos, [net for net in above if net != "clk_mid"], below, tap="VSS",
                        well=False))
        rows.append(Row(f"pmos{index}", pmos, above, below, tap="VDD", well=True))
    return rows


def build(path):
    return build_block("rovelle_phase_buf", phase_rows(), PORTS, path)


if __name__ == "__main__":
    main("rovelle_phase_buf", build, "Draw the phase buffer rovelle_phase_buf as GDS, or draw a GDS as a picture.")
