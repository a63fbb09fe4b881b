import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import montecarlo  # noqa: E402


def write_run(folder, number, figures):
    run = folder / "spec" / "montecarlo" / f"tt_sample_{number}"
    run.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in figures.items()) if figures else "error: ngspice ended\n"
    (run / "command.log").write_text(text)


def full(offset):
    """Every figure of the bench, each the same on a sample except for a shift."""
    return {name: (least if least is not None else 1.0) + offset
            for name, _, _, least, _, _ in montecarlo.FIGURES}


# STATISTICS
def test_sigma_and_mean_of_a_known_set():
    assert montecarlo.mean([1, 2, 3, 4]) == 2.5
    assert montecarlo.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))


def test_worst_in_both_orders():
    assert montecarlo.worst([0.5, 5.0], 2.0, 4.0) == 0.5
    assert montecarlo.worst([5.0, 0.5], 2.0, 4.0) == 0.5
    assert montecarlo.worst([90.0, 86.0], 85.0, None) == 86.0
    assert montecarlo.worst([86.0, 90.0], 85.0, None) == 86.0
    assert montecarlo.worst([0.3, -0.45], None, None) == -0.45
    assert montecarlo.worst([-0.45, 0.3], None, None) == -0.45


def test_outside_counts_both_sides():
    assert montecarlo.outside([-0.6, -0.4, 0.4, 0.7], -0.5, 0.5) == 2
    assert montecarlo.outside([84.0, 86.0], 85.0, None) == 1


# READING
def test_reads_every_sample_and_keeps_a_failed_one(tmp_path):
    write_run(tmp_path, 1, full(0.0))
    write_run(tmp_path, 2, full(0.2))
    write_run(tmp_path, 3, None)
    runs = montecarlo.read_runs(tmp_path)
    assert sorted(runs) == [1, 2, 3] and runs[3] is None
    rows = {row["name"]: row for row in montecarlo.summarise(runs)}
    assert rows["cmrr_db"]["count"] == 2 and rows["cmrr_db"]["missing"] == 1
    assert rows["cmrr_db"]["mean"] == pytest.approx(85.1)
    assert rows["cmrr_db"]["below_stretch"] == 2
    text = montecarlo.document(runs, list(rows.values()), "a test", "plot.png")
    assert "kept in the record as failed: 3" in text
    assert "40 dB range: a sigma of 0.141 dB, above the 0.1 dB" in text


def test_garbled_figure_fails(tmp_path):
    figures = full(0.0)
    figures["gain40_db"] = "abc"
    write_run(tmp_path, 1, figures)
    with pytest.raises(montecarlo.RecordError):
        montecarlo.read_runs(tmp_path)


def test_missing_log_and_missing_runs_fail(tmp_path):
    with pytest.raises(montecarlo.RecordError):
        montecarlo.read_runs(tmp_path)
    (tmp_path / "spec" / "montecarlo" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(montecarlo.RecordError):
        montecarlo.read_runs(tmp_path)


def test_a_figure_that_no_sample_printed_fails(tmp_path):
    for number in (1, 2):
        figures = full(0.1 * number)
        del figures["psrr_db"]
        write_run(tmp_path, number, figures)
    with pytest.raises(montecarlo.RecordError):
        montecarlo.summarise(montecarlo.read_runs(tmp_path))
