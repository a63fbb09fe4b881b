import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
from channel import model  # noqa: E402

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
    return header, netlist, channel.channel_deck(header, netlist, 1.62, range_db, 1000, 500, pd_cycle)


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
    monkeypatch.setattr(channel, "CHANNEL", bare)
    with pytest.raises(model.ModelError, match="vdd"):
        channel.channel_deck("/h.spice", "/n.spice", 1.8, 40, 1000, 500)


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


# MODEL ERROR
def test_gain_error_in_either_order():
    assert channel.gain_error(39.7, 39.6) == pytest.approx(0.1)
    assert channel.gain_error(39.6, 39.7) == pytest.approx(0.1)
    assert channel.gain_error(51.5, 52.0) == pytest.approx(0.5)


@pytest.mark.parametrize("pair", [(39.7, math.nan), (math.inf, 39.7), (39.7, "39.6"), (None, 39.7)])
def test_gain_error_refuses_bad_gains(pair):
    with pytest.raises(model.ModelError):
        channel.gain_error(*pair)


def test_deck_timing_follows_the_deck():
    assert channel.deck_timing(40, 1000) == (2e-3, 1e-3)
    assert channel.deck_timing(52, 150) == (0.5e-3, 8e-3)
    text = channel.CHANNEL.read_text()
    assert ".param amplitude={range_db > 46 ? 0.5m : 2m}" in text
    assert ".param settle={band_hz > 500 ? 1m : 8m}" in text


# MAIN
def run_main(tmp_path, monkeypatch, capsys, pd_cycle, log=LOG, modelled=39.6):
    header, netlist = files(tmp_path)
    for key, value in {"DIR": str(tmp_path), "HEADER": header, "NETLIST": netlist, "VDD": "1.8",
                       "RANGE_DB": "40", "BAND_HZ": "1000", "TONE_HZ": "500", "PD_CYCLE": str(pd_cycle)}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    decks = []

    def fake_ngspice(deck):
        decks.append(deck.read_text())
        return log

    calls = []
    monkeypatch.setattr(model, "run_ngspice", fake_ngspice)
    monkeypatch.setattr(channel, "model_gain", lambda *args: calls.append(args) or modelled)
    channel.main()
    return model.printed(capsys.readouterr().out), decks, calls


def test_main_prints_the_model_error_beside_the_gain(tmp_path, monkeypatch, capsys):
    values, decks, calls = run_main(tmp_path, monkeypatch, capsys, 0)
    assert len(decks) == 1 and ".param pd_cycle=0" in decks[0]
    assert calls == [(tmp_path, 40.0, 1000.0, 500.0)]
    assert values["gain_db"] == pytest.approx(39.7971)
    assert values["model_db"] == pytest.approx(39.6)
    assert values["gain_err_db"] == pytest.approx(0.1971, abs=1e-4)


def test_main_with_a_power_down_cycle_prints_no_model_figures(tmp_path, monkeypatch, capsys):
    values, decks, calls = run_main(tmp_path, monkeypatch, capsys, 1)
    assert ".param pd_cycle=1" in decks[0] and calls == []
    assert values["pd_shift_db"] == pytest.approx(-1.5e-3)
    assert "gain_err_db" not in values and "model_db" not in values


def test_main_fails_on_a_log_without_the_gain(tmp_path, monkeypatch, capsys):
    with pytest.raises(model.ModelError):
        run_main(tmp_path, monkeypatch, capsys, 0, log="vref_err_mv = 0.02\n")
