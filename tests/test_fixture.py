import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ia_fixture  # noqa: E402


def test_ratio_of_known_responses():
    assert ia_fixture.ratio_db(398.0, 398.0e-4) == pytest.approx(80.0)
    assert ia_fixture.ratio_db(398.0e-4, 398.0) == pytest.approx(-80.0)
    assert ia_fixture.ratio_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf, None, "1"])
def test_ratio_refuses_unusable_readings(bad):
    with pytest.raises(ia_fixture.PartError):
        ia_fixture.ratio_db(1.0, bad)
    with pytest.raises(ia_fixture.PartError):
        ia_fixture.ratio_db(bad, 1.0)


def test_bench_needs_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ia_fixture.PartError):
        ia_fixture.write_deck(tmp_path)


def test_part_deck_pulls_the_shared_fixture(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    (tmp_path / "cells.spice").write_text("")
    text = ia_fixture.write_deck(tmp_path, planted_v=3e-3).read_text()
    assert f".include {ROOT / 'benches' / 'ia_fixture.sp'}" in text.splitlines()
    assert "vdd=1.62" in text and "planted=0.003" in text and "range52=1" in text
    assert not any(line.lower().startswith(("xia ", "cload", "xload")) for line in text.splitlines())


def test_leaves_missing_from_the_netlist_come_from_their_schematics(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "cells.spice").write_text(".SUBCKT rovelle_trim_dac VDD VSS\n.ends\n.subckt rovelle_ota_spare A\n.ends\n")
    lines = ia_fixture.write_deck(tmp_path).read_text().splitlines()
    included = [line.split("/")[-1] for line in lines if line.startswith(".include") and "/design/" in line]
    assert included == ["rovelle_bias.sp", "rovelle_ota.sp", "rovelle_ia_core.sp", "rovelle_gain_div.sp",
                        "rovelle_ia.sp"]
    every = "".join(f".subckt {leaf} A\n.ends\n" for leaf in ia_fixture.LEAVES)
    assert ia_fixture.schematic_includes(every) == []


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ia_fixture.PartError):
        ia_fixture.write_deck(tmp_path)


def test_fixture_loads_the_output_with_2pf_of_mim():
    lines = [line.split() for line in (ROOT / "benches" / "ia_fixture.sp").read_text().splitlines()]
    loads = [words for words in lines if words and words[0].lower() == "xload"]
    assert len(loads) == 1
    assert loads[0][1:4] == ["OUT_IA", "0", "sky130_fd_pr__cap_mim_m3_1"]
    sizes = dict(word.split("=") for word in loads[0][4:])
    # 2 fF/um2 on the drawn size plus the kit's 0.15 um of edge growth at the typical corner
    assert 2e-15 * (float(sizes["w"]) + 0.15) * (float(sizes["l"]) + 0.15) == pytest.approx(2e-12, rel=0.005)
    assert not any(words and words[0].lower().startswith("c") and "OUT_IA" in words[1:3] for words in lines)


@pytest.mark.parametrize("deck", ["ia_ac.sp", "recovery.sp"])
def test_amplifier_decks_include_the_fixture(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    assert ".include ia_fixture.sp" in lines
    assert not [line for line in lines if line.lower().startswith(("xia ", "xload ", "xbias ", "vsupply "))]


def test_trim_bench_runs_as_a_script_beside_the_procedure(tmp_path):
    # benches/trim.py lies first on sys.path when run, so the procedure module must not share its name
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], capture_output=True, text=True,
                            env=environment, cwd=tmp_path, timeout=60)
    assert result.returncode == 1
    assert "is not set; run this bench through signoff" in result.stderr


PARAMS = {"vdd": 1.8, "range52": 1, "b4": 1, "b3": 0, "b2": 0, "b1": 1, "b0": 0, "sup_ac": 0, "cm_ac": 0,
          "dm_ac": 0.5}


def test_source_values_follow_the_deck():
    values = ia_fixture.source_values(PARAMS | {"vdd": 1.62, "range52": 0})
    assert values[("vsupply", "dc")] == pytest.approx(1.62)
    assert values[("vgain", "dc")] == 0.0
    assert values[("vtrim4", "dc")] == pytest.approx(1.62) and values[("vtrim1", "dc")] == pytest.approx(1.62)
    assert values[("vtrim3", "dc")] == 0.0
    assert values[("vdmp", "acmag")] == pytest.approx(0.25) and values[("vdmn", "acmag")] == pytest.approx(0.25)
    deck = ia_fixture.FIXTURE.read_text() + ia_fixture.ELECTRODE_SIGNAL
    names = {line.split()[0].lower() for line in deck.splitlines() if line[:1].lower() == "v"}
    assert {source for source, _ in values} <= names


def test_alterations_send_only_what_changed():
    applied = {}
    first = ia_fixture.alterations(PARAMS, applied)
    assert "alter vsupply dc=1.8" in first and "alter vgain dc=1.8" in first and "alter vtrim3 dc=0" in first
    assert len(first) == len(ia_fixture.source_values(PARAMS))
    assert ia_fixture.alterations(PARAMS, applied) == []
    lower = ia_fixture.alterations(PARAMS | {"vdd": 1.62}, applied)
    assert sorted(lower) == ["alter vgain dc=1.62", "alter vsupply dc=1.62", "alter vtrim1 dc=1.62",
                             "alter vtrim4 dc=1.62"]
    assert ia_fixture.alterations(PARAMS | {"vdd": 1.62, "cm_ac": 1}, applied) == ["alter vcmsig acmag=1"]


def test_alterations_need_every_parameter():
    with pytest.raises(KeyError):
        ia_fixture.alterations({k: v for k, v in PARAMS.items() if k != "range52"}, {})


class FakeSession:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_part_refuses_an_unknown_parameter():
    part = object.__new__(ia_fixture.Part)
    part.session, part.params, part.temp, part.applied = FakeSession(), dict(PARAMS), 27.0, {}
    with pytest.raises(ia_fixture.PartError):
        part.set(pin_ac=1)
    assert part.session.commands == [] and part.params == PARAMS
    part.set(temp=70, code=0)
    assert part.session.commands[-1] == "option temp=70" and part.params["b4"] == 0
    assert "alter vtrim4 dc=0" in part.session.commands
