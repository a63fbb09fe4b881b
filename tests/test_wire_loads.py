import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wire_loads  # noqa: E402

CASE = (ROOT / "tests/cases/wire_loads_block.sp").read_text()


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("cw_"):
            name, net, ground, value = line.split()
            assert ground == "VSS"
            found[net] = value
    return found


# RULE
def test_rule_takes_trunk_branches_and_routes():
    assert wire_loads.load_ff(0, 0) == pytest.approx(2.0)
    assert wire_loads.load_ff(3, 0) == pytest.approx(5.0)
    assert wire_loads.load_ff(0, 2) == pytest.approx(22.0)
    assert wire_loads.load_ff(1, 1) == pytest.approx(13.0)


def test_each_net_gets_its_own_count():
    # mid: drain, diode drain and gate, four copies of a gate; OUT: four drains and one block pin
    assert capacitors(wire_loads.refresh(CASE)) == {
        "mid": "9f", "IN": "3f", "OUT": "16f", "BIAS": "12f"}


def test_supplies_and_unused_ports_get_none():
    text = wire_loads.refresh(CASE)
    assert "VDD VSS" not in "".join(line for line in text.splitlines() if line.startswith("cw_"))
    assert "SPARE" not in capacitors(text)


# SECTION
def test_section_sits_before_ends_and_is_refreshed_in_place():
    text = wire_loads.refresh(CASE)
    lines = text.splitlines()
    assert lines[-1] == ".ends rovelle_sample"
    assert lines[-2] == wire_loads.END
    assert wire_loads.refresh(text) == text
    stale = text.replace("cw_mid mid VSS 9f", "cw_mid mid VSS 1f")
    assert wire_loads.refresh(stale) == text
    grown = text.replace("* NEXT BLOCK", "xextra mid VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n* NEXT BLOCK")
    assert capacitors(wire_loads.refresh(grown))["mid"] == "10f"


def test_drawn_block_loses_its_section():
    text = wire_loads.refresh(CASE)
    assert wire_loads.refresh(text, drawn={"rovelle_sample"}) == CASE


def test_committed_blocks_carry_the_loads_of_the_rule():
    files = sorted((ROOT / "design").glob("*.sp"))
    assert files
    for path in files:
        text = path.read_text()
        assert wire_loads.refresh(text) == text, f"{path.name}: run tools/wire_loads.py"
        drawn = path.stem in wire_loads.DRAWN
        assert (wire_loads.BEGIN in text) != drawn, path.name


# REFUSALS
@pytest.mark.parametrize("line", [
    "r1 mid OUT 1k",
    "xodd mid OUT nokit_res w=1",
    "xlonely sky130_fd_pr__nfet_01v8",
    "xcopies mid OUT VSS VSS sky130_fd_pr__nfet_01v8 m={n}",
])
def test_unreadable_lines_fail(line):
    with pytest.raises((wire_loads.WireLoadError, ValueError)):
        wire_loads.refresh(CASE.replace("* NEXT BLOCK", line))


def test_broken_structure_fails():
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.refresh(CASE.replace(" VSS IN", " GND IN", 1))
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.refresh(CASE.replace(".ends rovelle_sample", ""))
    twice = wire_loads.refresh(CASE).replace(wire_loads.END, wire_loads.END + "\n" + wire_loads.BEGIN)
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.refresh(twice)


def test_check_fails_on_a_stale_file(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text(CASE)
    assert wire_loads.main(["--check", str(path)]) == 1
    assert path.read_text() == CASE
    assert wire_loads.main([str(path)]) == 0
    assert wire_loads.main(["--check", str(path)]) == 0
    assert wire_loads.main(["--check", str(tmp_path / "absent.sp")]) == 1
