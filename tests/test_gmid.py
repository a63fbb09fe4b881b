import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gmid  # noqa: E402

TABLES = ROOT / "build" / "gmid"


def sweep_text(device, rows):
    lengths = gmid.DEVICES[device]["lengths"]
    header = ["v(g)"] + [f"{name}{index}" for index in range(len(lengths)) for name in gmid.QUANTITIES]
    lines = [" ".join(header)]
    for vgs, current, gm in rows:
        block = [current, gm, gm / 100, 0.05, 0.4] * len(lengths)
        lines.append(" ".join(str(value) for value in [vgs, *block]))
    return "\n".join(lines) + "\n"


def known_rows():
    return [(0.1 * step, 1e-9 * 2 ** step, 25e-9 * 2 ** step) for step in range(1, 12)]


def test_parse_gives_gm_over_id_and_density():
    rows = gmid.parse("nfet_01v8", sweep_text("nfet_01v8", known_rows()), 27)
    first = [row for row in rows if row["l_um"] == 0.15][0]
    assert first["gm_id"] == pytest.approx(25.0)
    assert first["id_ua_per_um"] == pytest.approx(2e-9 * 1e6 / gmid.WIDTH_UM)
    assert first["gm_gds"] == pytest.approx(100.0)


def test_pfet_sweep_reads_magnitudes():
    negative = [(-vgs, -current, gm) for vgs, current, gm in known_rows()]
    rows = gmid.parse("pfet_01v8", sweep_text("pfet_01v8", negative), 27)
    assert all(row["gm_id"] == pytest.approx(25.0) for row in rows)
    assert all(row["vgs_v"] > 0 for row in rows)


def test_garbled_sweep_fails():
    text = sweep_text("nfet_01v8", known_rows()).replace("0.4", "zz", 1)
    with pytest.raises(gmid.SweepError):
        gmid.parse("nfet_01v8", text, 27)


def test_short_or_missing_sweep_fails(tmp_path):
    lines = sweep_text("nfet_01v8", known_rows()).splitlines()
    with pytest.raises(gmid.SweepError):
        gmid.parse("nfet_01v8", "\n".join(lines[:3]), 27)
    cut = lines[:]
    cut[5] = " ".join(cut[5].split()[:-2])
    with pytest.raises(gmid.SweepError):
        gmid.parse("nfet_01v8", "\n".join(cut), 27)
    with pytest.raises(gmid.SweepError):
        gmid.read_table(tmp_path / "absent.csv")


def test_lookup_picks_length_then_gm_id():
    rows = [
        {"l_um": 1.0, "gm_id": 20.0, "vgs_v": 0.4},
        {"l_um": 2.0, "gm_id": 20.0, "vgs_v": 0.5},
        {"l_um": 2.0, "gm_id": 10.0, "vgs_v": 0.7},
    ]
    assert gmid.lookup(rows, 2.2, 11.0)["vgs_v"] == 0.7
    assert gmid.lookup(rows, 0.9, 11.0)["vgs_v"] == 0.4


@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
@pytest.mark.parametrize("process", gmid.PROCESSES)
@pytest.mark.parametrize("temp", gmid.TEMPERATURES)
def test_built_tables_stay_below_one_over_ut(device, process, temp):
    rows = gmid.read_table(gmid.table_path(TABLES, device, process, temp))
    limit = 1 / gmid.thermal_voltage(temp)
    peak = max(row["gm_id"] for row in rows)
    assert peak < limit
    # weak inversion reaches at least half of the limit, so the sweep did cover it
    assert peak > 0.5 * limit
