import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def timing(name):
    path = CASES / f"timing_{name}.log"
    return flow.read_slacks(path.read_text(), path)


# VIOLATIONS
def test_clean_routing_counts_nothing():
    case = CASES / "routed_clean"
    assert flow.count_violations(case, case) == (0, 0)


def test_violations_count_every_drc_entry_and_the_last_antenna_check():
    case = CASES / "routed_dirty"
    assert flow.count_drc(case / "5_route_drc.rpt") == 5
    assert flow.read_route_log(case / "5_2_route.log") == (5, 1)
    assert flow.count_violations(case, case) == (5, 1)


def test_garbled_drc_line_fails():
    case = CASES / "routed_garbled"
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.count_violations(case, case)


def test_missing_antenna_report_fails():
    case = CASES / "routed_missing"
    with pytest.raises(flow.FlowError, match="missing antenna report"):
        flow.count_violations(case, case)


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    shutil.copy(CASES / "routed_dirty" / "5_route_drc.rpt", tmp_path)
    shutil.copy(CASES / "routed_clean" / "5_2_route.log", tmp_path)
    shutil.copy(CASES / "routed_clean" / "drt_antennas.log", tmp_path)
    with pytest.raises(flow.FlowError, match="routing log says 0"):
        flow.count_violations(tmp_path, tmp_path)

    shutil.copy(CASES / "routed_dirty" / "drt_antennas.log", tmp_path)
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="does not agree"):
        flow.count_violations(tmp_path, tmp_path)


# SLACK
def test_slack_is_read_from_the_timing_log():
    assert timing("slow") == {"setup": 664.5604, "hold": 0.4862}
    assert timing("fast") == {"setup": 665.8920, "hold": 0.1931}


def test_worst_corner_is_picked_in_either_order():
    slow, fast = timing("slow"), timing("fast")
    expected = {"setup": 664.5604, "hold": 0.1931}
    assert flow.worst({"slow": slow, "fast": fast}) == expected
    assert flow.worst({"slow": fast, "fast": slow}) == expected
    assert flow.worst({"slow": {"setup": -0.3, "hold": 0.2}, "fast": {"setup": 0.1, "hold": -0.05}}) == {
        "setup": -0.3, "hold": -0.05}


def test_garbled_or_untimed_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed hold"):
        timing("garbled")
    with pytest.raises(flow.FlowError, match="no timed setup path"):
        timing("unconstrained")
    with pytest.raises(flow.FlowError, match="expected one setup_slack_ns"):
        flow.read_slacks("hold_slack_ns = 0.2\n", "text")
