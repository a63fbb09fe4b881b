import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import break_loop  # noqa: E402
import cells2spice  # noqa: E402
import results  # noqa: E402

AMPLIFIER = """
.subckt amp VDD VSS IN OUT
xdrive gate IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xload gate gate VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
xsource OUT gate VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 $ driven side
.ends
"""


def test_break_splits_the_net_between_drivers_and_loads():
    header, body = break_loop.subcircuit(AMPLIFIER, "amp")
    text = break_loop.split(header, body, "gate", {"xdrive"}, "amp_broken_gate")
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_broken_gate VDD VSS IN OUT GATE_DRIVE GATE_LOAD"
    assert "xdrive gate_drive IN VSS VSS" in text
    assert "xload gate_load gate_load VDD VDD" in text
    assert "xsource OUT gate_load VDD VDD" in text
    assert " gate " not in text


def test_break_refuses_a_wrong_driver_or_a_port():
    header, body = break_loop.subcircuit(AMPLIFIER, "amp")
    with pytest.raises(break_loop.BreakError):
        break_loop.split(header, body, "gate", {"xnone"}, "x")
    with pytest.raises(break_loop.BreakError):
        break_loop.split(header, body, "OUT", {"xsource"}, "x")
    with pytest.raises(break_loop.BreakError):
        break_loop.subcircuit(AMPLIFIER, "absent")


EXTRACTED = """
.subckt amp VDD VSS IN OUT
X0 gate IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Xmerged1 VDD gate gate VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=2
X2 OUT gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C3 gate VSS 2.1f
.ends
"""


def test_drivers_of_an_extraction_are_found_by_their_gates():
    header, body = break_loop.subcircuit(EXTRACTED, "amp")
    assert break_loop.drivers_by_gate(body, "gate", {"IN"}) == {"X0"}
    # the diode's gate is on the net itself, and a gate that drives nothing there fails
    assert break_loop.drivers_by_gate(body, "gate", {"IN", "gate"}) == {"X0", "Xmerged1"}
    with pytest.raises(break_loop.BreakError):
        break_loop.drivers_by_gate(body, "gate", {"IN", "OUT"})
    text = break_loop.split(header, body, "gate", {"X0"}, "amp_broken_gate")
    assert "X0 gate_drive IN VSS VSS" in text
    assert "C3 gate_load VSS 2.1f" in text
    assert "X2 OUT gate_load VDD VDD" in text


def test_break_command_takes_gates_and_fails_on_a_missing_file(tmp_path):
    source = tmp_path / "amp.spice"
    source.write_text(EXTRACTED)
    out = tmp_path / "broken.sp"
    assert break_loop.main([str(source), "amp", "gate", "--gates", "IN", "--out", str(out)]) == 0
    assert "X0 gate_drive IN" in out.read_text()
    assert break_loop.main([str(tmp_path / "absent.spice"), "amp", "gate", "--gates", "IN", "--out", str(out)]) == 1
    assert break_loop.main([str(source), "amp", "gate", "--gates", "nowhere", "--out", str(out)]) == 1


KIT = """
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 HI LO VGND VNB VPB VPWR
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "netnames": {"inner": {"bits": [5], "hide_name": 0}},
        "cells": cells,
    }}}


def test_cells_take_the_kit_pin_order_and_supplies():
    cells = {"g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [4], "B": [3], "A": [2]}}}
    text = cells2spice.convert(design(cells), "top", KIT, ["a", "b", "y"])
    assert text.splitlines()[0] == ".subckt top_cells A B Y VDD VSS"
    assert "x0 A B VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1" in text


def test_cells_carry_their_wire_loads():
    cells = {"g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [5], "B": [3], "A": [2]}},
             "g2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [4], "B": [5], "A": [5]}}}
    lines = cells2spice.convert(design(cells), "top", KIT, ["a", "b", "y"]).splitlines()
    assert lines[-1] == ".ends"
    assert "cw_inner inner VSS 5f" in lines
    assert "cw_a A VSS 3f" in lines
    assert not [line for line in lines if line.startswith(("cw_vdd", "cw_vss"))]


def test_cells_refuse_unknown_cells_and_open_inputs():
    unknown = {"g1": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [2]}}}
    with pytest.raises(cells2spice.NetlistError):
        cells2spice.convert(design(unknown), "top", KIT, ["a", "b", "y"])
    open_input = {"g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [4], "A": [2]}}}
    with pytest.raises(cells2spice.NetlistError):
        cells2spice.convert(design(open_input), "top", KIT, ["a", "b", "y"])
    with pytest.raises(cells2spice.NetlistError):
        cells2spice.convert(design({}), "top", KIT, ["a", "nope"])


def test_tie_cell_may_leave_its_other_output_open():
    tie = {"t1": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"LO": [5]}}}
    text = cells2spice.convert(design(tie), "top", KIT, ["a", "b", "y"])
    assert "x0 unused0_hi inner VSS VSS VDD VDD sky130_fd_sc_hd__conb_1" in text


RUN_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise | at most 5 | 1.44 | uVrms | tt temp=70 | 1.41 | 1.44 | met on the schematic |
"""


def test_results_table_goes_between_the_markers():
    document = "# Title\n\nintro\n<!-- RESULTS BEGIN -->\nold\n<!-- RESULTS END -->\n\n## Next\n"
    text = results.insert(document, "From the run.\n\n" + results.table(RUN_TABLE))
    assert "old" not in text
    assert "| Noise | at most 5 | 1.44 |" in text
    assert text.startswith("# Title\n\nintro\n<!-- RESULTS BEGIN -->\nFrom the run.")
    assert text.endswith("<!-- RESULTS END -->\n\n## Next\n")


def test_results_refuse_a_missing_table_or_markers():
    with pytest.raises(results.ResultsError):
        results.table("no table here\n")
    with pytest.raises(results.ResultsError):
        results.insert("# no markers\n", "x")
    with pytest.raises(results.ResultsError):
        results.insert("<!-- RESULTS END -->\n<!-- RESULTS BEGIN -->\n", "x")


VIEW_CONFIG = """
[[spec]]
name = "noise"
about = "Noise"
figure = "noise.vn"

[[spec]]
name = "q"
about = "Biquad Q"
figure = "biquad.q"

[[spec]]
name = "corner"
about = "Corner"
figure = "model.fc"

[[spec]]
name = "failures"
about = "Failures"
figure = "logic.failures"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "a Verilog simulator"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
"""

VIEW_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise | at most 5 | 1.44 | uVrms | tt | 1.41 | 1.44 | met on the schematic |
| Biquad Q | no limit | 0.707 |  | tt | 0.707 | 0.708 | measured on the schematic |
| Corner | at least 950 |  | Hz |  |  |  | not measured |
| Failures | at most 0 | 0 |  | tt | 0 | 0 | met |
"""


def view_run(tmp_path, noise_cells, biquad_cells):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "c.toml").write_text(VIEW_CONFIG)
    for bench, cells in (("noise", noise_cells), ("biquad", biquad_cells)):
        for point, text in cells.items():
            folder = tmp_path / "run" / "spec" / bench / point
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(text)
    return results.row_benches(tmp_path / "c.toml"), tmp_path / "run"


EXTRACTED_CELLS = "* The cells of bench noise\n* core, extracted by the project\n* core\n.subckt core A B\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench biquad\n* ota\n.subckt ota A B\n.ends\n"


def test_results_view_names_the_extracted_cell_row_by_row(tmp_path):
    benches, run = view_run(tmp_path, {"tt": EXTRACTED_CELLS, "ss": EXTRACTED_CELLS}, {"tt": SCHEMATIC_CELLS})
    no_circuit = results.circuitless(tmp_path / "c.toml")
    assert no_circuit == {"logic"}
    lines = results.with_views(results.table(VIEW_TABLE), benches, run, no_circuit).splitlines()
    assert lines[0].endswith("| Status | View |")
    assert lines[2].endswith("| extracted: core; other blocks schematic |")
    assert lines[3].endswith("| measured on the schematic | schematic |")
    assert lines[4].endswith("| not measured | not run |")
    assert lines[5].endswith("| met | no circuit: logic or its flow |")


def test_results_view_refuses_mixed_missing_or_garbled_runs(tmp_path):
    # The two views differ between points, in both orders of the points' names.
    for name, first, second in (("one", EXTRACTED_CELLS, SCHEMATIC_CELLS), ("two", SCHEMATIC_CELLS, EXTRACTED_CELLS)):
        benches, run = view_run(tmp_path / name, {"a": first, "b": second}, {"tt": SCHEMATIC_CELLS})
        with pytest.raises(results.ResultsError):
            results.with_views(results.table(VIEW_TABLE), benches, run, {"logic"})
    # A measured row whose bench left no cells.spice.
    benches, run = view_run(tmp_path / "missing", {}, {"tt": SCHEMATIC_CELLS})
    with pytest.raises(results.ResultsError):
        results.with_views(results.table(VIEW_TABLE), benches, run, {"logic"})
    # A cells.spice without its header.
    benches, run = view_run(tmp_path / "garbled", {"tt": "garbage\n"}, {"tt": SCHEMATIC_CELLS})
    with pytest.raises(results.ResultsError):
        results.with_views(results.table(VIEW_TABLE), benches, run, {"logic"})
    # A row that the configuration does not hold.
    benches, run = view_run(tmp_path / "unknown", {"tt": EXTRACTED_CELLS}, {"tt": SCHEMATIC_CELLS})
    with pytest.raises(results.ResultsError):
        results.with_views(results.table(VIEW_TABLE.replace("| Noise |", "| Other |")), benches, run, {"logic"})
