import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Xmerged")}


def params(words):
    return {name: float(value) for name, _, value in (word.partition("=") for word in words[6:])}


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    wide = [words for words in merged.values() if params(words).get("m") == 3]
    assert len(wide) == 1
    found = params(wide[0])
    # one finger of the set, copied three times: the kit takes its corner shift from w and l of the finger
    assert found["w"] == pytest.approx(20)
    assert found["mult"] == 3
    assert "nf" not in found
    assert found["l"] == pytest.approx(2)
    # drain and source swapped on one finger: its areas follow its nets, not its pin order; each copy has a third
    assert (found["ad"], found["as"]) == (pytest.approx((4.5 + 4.5 + 4.5) / 3, rel=1e-5), pytest.approx((2 + 3 + 2) / 3, rel=1e-5))


def test_other_width_and_dummy_stay_apart():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert len(merged) == 3
    widths = sorted(params(words)["w"] * params(words).get("m", 1) for words in merged.values())
    assert widths == [pytest.approx(2), pytest.approx(20), pytest.approx(60)]
    singles = [words for words in merged.values() if "m" not in params(words)]
    assert len(singles) == 2 and all("mult" not in params(words) for words in singles)


def test_resistors_and_capacitors_are_kept():
    text = merge_fingers.merge(CASE.read_text())
    assert "X5 A B VSS sky130_fd_pr__res_high_po" in text
    assert "Cw0 A B 2.975e-13" in text
    assert text.count("\nX0 ") == 0


def test_suffixes():
    assert merge_fingers.value("2.7588k") == pytest.approx(2758.8)
    assert merge_fingers.value("594") == pytest.approx(594)
    assert merge_fingers.value("1.5u") == pytest.approx(1.5e-6)


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=x pd=1 as=1 ps=1 w=2 l=2\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt pd=1 as=1 ps=1 w=2 l=2\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing\nR1 A B 1k\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1


def test_fingers_after_the_last_other_line_are_kept():
    text = ("Xa D G S B sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1 as=2 pd=3 ps=4\n"
            "Xb S G D B sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1 as=2 pd=3 ps=4\n")
    merged = devices(merge_fingers.merge(text))
    assert len(merged) == 1
    found = params(next(iter(merged.values())))
    assert (found["m"], found["mult"], found["w"]) == (2, 2, pytest.approx(10))


def test_a_finger_with_a_multiplier_or_finger_count_is_refused():
    for extra in ("m=2", "nf=2", "mult=2"):
        text = f"Xa D G S B sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1 as=2 pd=3 ps=4 {extra}\n.ends\n"
        with pytest.raises(merge_fingers.MergeError):
            merge_fingers.merge(text)


def test_a_transistor_on_one_net_is_left_out_and_one_with_its_bulk_apart_is_kept():
    text = ("Xa VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=1 as=1 pd=3 ps=3\n"
            "Xb A A A VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=1 as=1 pd=3 ps=3\n")
    merged = devices(merge_fingers.merge(text))
    assert [words[1:5] for words in merged.values()] == [["A", "A", "A", "VDD"]]


def test_parallel_pnp_units_become_one_instance_and_others_stay_apart():
    units = "".join(f"X{k} VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40\n" for k in range(24))
    text = ("Xm D G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=3 ps=3\n" + units
            + "Xq1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40\n")
    lines = [line.split() for line in merge_fingers.merge(text).splitlines() if "pnp" in line]
    assert sorted(line[1:] for line in lines) == [
        ["VSS", "VSS", "E", "sky130_fd_pr__pnp_05v5_W3p40L3p40", "m=24", "mult=24"],
        ["VSS", "VSS", "E1", "sky130_fd_pr__pnp_05v5_W3p40L3p40"]]


def test_dummy_resistors_and_mims_on_one_net_are_left_out_and_others_kept():
    text = ("Xm D G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=3 ps=3\n"
            "Xr1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.36 l=50\n"
            "Xr2 A A VSS sky130_fd_pr__res_high_po w=0.36 l=50\n"
            "Xr3 A B VSS sky130_fd_pr__res_high_po w=0.36 l=50\n"
            "Xc1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n"
            "Xc2 A VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n")
    names = [line.split()[0] for line in merge_fingers.merge(text).splitlines()]
    assert "Xr1" not in names and "Xc1" not in names
    assert {"Xr2", "Xr3", "Xc2"} <= set(names)
