import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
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
