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
