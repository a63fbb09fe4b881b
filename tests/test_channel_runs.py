import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import channel_runs  # noqa: E402
from channel_runs import model  # noqa: E402

HEADER = """* tt band_hz=1000.0 range_db=40.0
.param mismatch_factor=1
.include /kit/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
.param band_hz=1000.0
.param range_db=40.0
"""
CELLS = """* The cells of bench channel
.subckt rovelle_ota VDD VSS
r1 VDD VSS 10k
.ends rovelle_ota
"""
LOG = "gain_db = 3.9797100654e+01\nvref_err_mv = 2.2575e-02\ngain_before_db = 39.8\npd_shift_db = -1.5e-03\n"


def files(folder, header=HEADER, cells=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return str(folder / "header.spice"), str(folder / "cells.spice")


def deck(folder, range_db=40, pd_cycle=0, **changes):
    header, netlist = files(folder, **changes)
    return header, netlist, channel_runs.channel_deck(header, netlist, 1.62, range_db, 1000, 500, pd_cycle)


# DECK
def test_channel_deck_sets_setting_and_paths(tmp_path):
    header, netlist, text = deck(tmp_path, 52, 1)
    assert ".param vdd=1.62 range_db=52 band_hz=1000 tone_hz=500" in text
    assert ".param pd_cycle=1" in text
    assert ".include ../" not in text and "$ROOT" not in text
    assert text.splitlines()[1:3] == [f".include {header}", f".include {netlist}"]


def test_channel_deck_needs_its_setting_lines(tmp_path, monkeypatch):
    bare = tmp_path / "channel.sp"
    bare.write_text("title\n.param pd_cycle=0\n.tran 1u 1m\n")
    monkeypatch.setattr(channel_runs, "CHANNEL", bare)
    with pytest.raises(model.ModelError, match="vdd"):
        channel_runs.channel_deck("/h.spice", "/n.spice", 1.8, 40, 1000, 500)


# KEY
def test_key_ignores_comments_and_the_rows_conditions(tmp_path):
    first = channel_runs.run_key(*deck(tmp_path / "channel" / "a"))
    plain = HEADER.replace("* tt band_hz=1000.0 range_db=40.0\n", "").replace(".param band_hz=1000.0\n", "")
    plain = plain.replace(".param range_db=40.0\n", "")
    second = channel_runs.run_key(*deck(tmp_path / "agreement" / "tt", header=plain,
                                        cells=CELLS.replace("channel", "agreement")))
    assert first == second


@pytest.mark.parametrize("change", [
    {"cells": CELLS.replace("10k", "11k")},
    {"header": HEADER.replace("tt.spice", "ss.spice")},
    {"header": HEADER.replace("seed=1", "seed=2")},
    {"range_db": 52},
    {"pd_cycle": 1},
])
def test_key_follows_what_is_simulated(tmp_path, change):
    assert channel_runs.run_key(*deck(tmp_path / "a")) != channel_runs.run_key(*deck(tmp_path / "b", **change))


def test_key_refuses_a_deck_without_the_runs_files(tmp_path):
    header, netlist, text = deck(tmp_path)
    with pytest.raises(model.ModelError):
        channel_runs.run_key(header, netlist, text.replace(f".include {netlist}", ".include other.spice"))


# SHARED RUNS
class FakeNgspice:
    def __init__(self, fail=False):
        self.decks = []
        self.fail = fail

    def __call__(self, deck):
        self.decks.append(deck)
        if self.fail:
            raise model.ModelError("ngspice failed")
        deck.with_suffix(".log").write_text(LOG)


def test_one_run_serves_both_benches(tmp_path):
    fake = FakeNgspice()
    spec = tmp_path / "spec"
    first = spec / "channel" / "tt_range_db_40"
    second = spec / "agreement" / "tt"
    assert channel_runs.shared_log(str(first), *deck(first), run=fake) == LOG
    assert channel_runs.shared_log(str(second), *deck(second), run=fake) == LOG
    assert len(fake.decks) == 1 and fake.decks[0].parent.parent == spec / "channel_runs"
    assert (second / "channel.log").read_text() == LOG


def test_other_settings_run_apart(tmp_path):
    fake = FakeNgspice()
    spec = tmp_path / "spec"
    channel_runs.shared_log(str(spec / "channel" / "a"), *deck(spec / "channel" / "a"), run=fake)
    channel_runs.shared_log(str(spec / "channel" / "b"), *deck(spec / "channel" / "b", range_db=52), run=fake)
    assert len(fake.decks) == 2


def test_a_failed_run_is_run_again_and_fails_again(tmp_path):
    spec = tmp_path / "spec"
    failing = FakeNgspice(fail=True)
    for name in ("channel", "agreement"):
        with pytest.raises(model.ModelError):
            channel_runs.shared_log(str(spec / name / "tt"), *deck(spec / name / "tt"), run=failing)
    assert len(failing.decks) == 2


# FIGURES
def test_figures_in_order_with_their_signs():
    assert channel.figures(LOG, False) == [("gain_db", pytest.approx(39.797100654)),
                                           ("vref_err_mv", pytest.approx(0.022575))]
    assert channel.figures(LOG, True)[2:] == [("gain_before_db", 39.8), ("pd_shift_db", -1.5e-3)]


@pytest.mark.parametrize("log, pd_cycle", [
    ("vref_err_mv = 0.02\n", False),
    ("gain_db = 39.8\nvref_err_mv = 0.02\n", True),
    ("gain_db = nan\nvref_err_mv = 0.02\n", False),
    ("", False),
])
def test_figures_refuse_a_log_without_them(log, pd_cycle):
    with pytest.raises(model.ModelError):
        channel.figures(log, pd_cycle)


def test_setting_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE_DB", "52.0")
    monkeypatch.delenv("SIGNOFF_PD_CYCLE", raising=False)
    assert channel.setting("range_db") == 52.0
    assert channel.setting("pd_cycle", 0.0) == 0.0
    monkeypatch.delenv("SIGNOFF_TONE_HZ", raising=False)
    with pytest.raises(model.ModelError):
        channel.setting("tone_hz")
    monkeypatch.setenv("SIGNOFF_TONE_HZ", "five hundred")
    with pytest.raises(model.ModelError):
        channel.setting("tone_hz")
