import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_counts_from_known_outputs():
    assert logic.parse((CASES / "logic_tb_pass.log").read_text(), "logic failures") == 0
    assert logic.parse((CASES / "logic_reset_tb_pass.log").read_text(), "reset unknowns") == 0


def test_failure_count_is_passed_through():
    text = (CASES / "logic_tb_ph2_early.log").read_text()
    assert logic.parse(text, "logic failures") == 19248
    assert logic.parse("reset unknowns = 2888\n", "reset unknowns") == 2888


def test_missing_line_fails():
    text = (CASES / "logic_tb_pass.log").read_text()
    with pytest.raises(logic.BenchError):
        logic.parse(text.replace("logic failures = 0", ""), "logic failures")
    with pytest.raises(logic.BenchError):
        logic.parse(text, "reset unknowns")


@pytest.mark.parametrize("line", ["logic failures = ", "logic failures = 3x", "logic failures = -1",
                                  "logic failures = 2.5", "logic failures 0", "logic failures = nan",
                                  "logic failures = 0\nlogic failures = 0"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.parse(f"tone 0.10 fc, band 1, 40 dB range: gain 40.000 dB, ideal 40.000 dB\n{line}\n", "logic failures")


@pytest.mark.parametrize("line", ["FATAL: model/rovelle_channel.sv:63: model: cannot open parameter file x",
                                  "ERROR: benches/logic_tb.sv:12: bad"])
def test_reported_errors_fail(line):
    with pytest.raises(logic.BenchError):
        logic.check_log(f"logic failures = 0\n{line}\n")
    logic.check_log("FAIL cycle 46: ph2 rose without a master cycle of non-overlap after ph1\n")


@pytest.mark.parametrize("missing", ["model", "params"])
def test_missing_model_or_parameters_fail(monkeypatch, tmp_path, missing):
    if missing == "model":
        monkeypatch.setattr(logic, "DESIGN", [logic.DESIGN[0], tmp_path / "rovelle_channel.sv"])
    else:
        monkeypatch.setattr(logic, "PARAMS", tmp_path / "rovelle_nominal.params")
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, "logic_tb", "logic failures")


def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "rovelle_channel.sv"
    broken.write_text("module rovelle_channel (input logic clk);\nendmodul\n")
    monkeypatch.setattr(logic, "DESIGN", [logic.DESIGN[0], broken])
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, "logic_tb", "logic failures")


def test_bench_needs_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_testbenches_pass_in_icarus(tmp_path):
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nreset_unknowns = 0\n"
