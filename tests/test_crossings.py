import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests/cases/crossings"
CONFIG = ROOT / "crossings/rovelle_crossings.toml"


def case(name):
    return (CASES / name).read_text()


def fill(out, table="table_met.md", skip=()):
    for bench, corner, _, _ in crossings.jobs():
        if (bench, corner) in skip:
            continue
        folder = out / bench / corner / "spec"
        folder.mkdir(parents=True)
        shutil.copy(CASES / table, folder / "table.md")


# TABLE
def test_rows_keep_their_figure_and_verdict():
    rows = crossings.read_table(case("table_met.md"))
    assert [(row[1], row[2], row[4]) for row in rows] == [
        ("1.4121", "uVrms", "met"), ("3.25", "uVrms", "missed (stretch)"), ("52.01", "dB", "recorded (stretch)")]
    assert rows[0][3] == "ss_1v98_0c temp=70"
    assert rows[0][5] == "schematic"
    assert crossings.read_table(case("table_missed.md"))[0][4] == "missed"


@pytest.mark.parametrize("name", ["table_unmeasured.md", "table_garbled.md"])
def test_a_row_without_a_figure_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(case(name))


def test_an_empty_or_foreign_table_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_table("")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(case("table_met.md").replace("| Worst |", "| Best |"))


# CONFIGURATION
def test_configuration_holds_every_crossing_through_its_includes():
    corners, rows = crossings.configuration(CONFIG)
    names = {corner["name"] for corner in corners}
    assert set(crossings.CROSSINGS) <= names and set(crossings.SKEWS) <= names
    assert "tt" in names
    assert "stability" in {row["name"] for row in rows}


# RESULTS
def test_every_run_gives_its_rows(tmp_path):
    fill(tmp_path)
    corners, lines, failures = crossings.collect(CONFIG, tmp_path)
    assert failures == []
    assert len(lines) == 3 * len(crossings.jobs())
    assert len(crossings.jobs()) == (len(crossings.BENCHES) * len(crossings.CROSSINGS)
                                     + len(crossings.SKEW_BENCHES) * len(crossings.SKEWS))
    assert "| ota | stability | ff_1v62_70c | noise | 1.4121 | uVrms | ss_1v98_0c temp=70 | met on the schematic |" \
        in lines
    assert "| ota | stability | ss_1v98_0c | noise | 1.4121 | uVrms | temp=70 | met on the schematic |" in lines
    assert any("| noise_stretch | 3.25 |" in line and "missed (stretch)" in line for line in lines)


def test_a_missing_run_fails_and_is_written_down(tmp_path):
    fill(tmp_path, skip={("biquad", "ss_1v98_0c")})
    doc = tmp_path / "crossings.md"
    assert crossings.main(["--config", str(CONFIG), "--out", str(tmp_path), "--doc", str(doc), "--table-only"]) == 1
    assert "| biquad, phase_buf | biquad | ss_1v98_0c | | | | | no figure |" in doc.read_text()


def test_a_complete_set_writes_the_document(tmp_path):
    fill(tmp_path, table="table_missed.md")
    doc = tmp_path / "crossings.md"
    assert crossings.main(["--config", str(CONFIG), "--out", str(tmp_path), "--doc", str(doc), "--table-only"]) == 0
    text = doc.read_text()
    assert text.startswith("# Crossings")
    assert "| ff_1v98_70c_rchigh | ff | 1.98 | 70 | high |" in text
    assert "| fs_1v98_70c | fs | 1.98 | 70 | typical |" in text
    assert text.count("| stability | 41.5 | deg |") == len(crossings.jobs())


def test_a_row_of_no_configuration_fails(tmp_path):
    fill(tmp_path)
    first = tmp_path / "startup" / crossings.CROSSINGS[0] / "spec" / "table.md"
    first.write_text(first.read_text().replace("Input-referred noise", "Output noise"))
    with pytest.raises(crossings.CrossingError):
        crossings.collect(CONFIG, tmp_path)


def test_the_source_is_named_when_given(tmp_path):
    fill(tmp_path, table="table_missed.md")
    doc = tmp_path / "crossings.md"
    assert crossings.main(["--config", str(CONFIG), "--out", str(tmp_path), "--doc", str(doc), "--table-only",
                           "--source", "commit 1a2b3c4"]) == 0
    assert ", from commit 1a2b3c4. The wire" in doc.read_text()
    assert crossings.main(["--config", str(CONFIG), "--out", str(tmp_path), "--doc", str(doc), "--table-only"]) == 0
    assert " from commit" not in doc.read_text()
