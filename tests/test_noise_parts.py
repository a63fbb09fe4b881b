import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_parts  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise_parts"


def write_raw(path, vectors, values=None):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    numbers = [repr(vectors[name]) for name in names] if values is None else values
    lines.append(" 0\t" + numbers[0])
    lines += [f"\t{number}" for number in numbers[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def vectors(m1=3e-6, null=4e-6):
    return {
        "inoise_total": (m1 ** 2 + null ** 2) ** 0.5,
        "onoise_total": 1.0,
        "inoise_total.m.xia.xcore.x1.msky130_fd_pr__pfet_01v8_lvt": m1,
        "inoise_total.m.xia.xcore.x1.msky130_fd_pr__pfet_01v8_lvt.1overf": m1 * 0.9,
        "inoise_total.m.xia.xcore.x2.msky130_fd_pr__pfet_01v8_lvt": 0.0,
        "inoise_total_r.xia.xota.xnull.rbody": null * 0.6,
        "inoise_total_r.xia.xota.xnull.rhead": null * 0.8,
        "inoise_total_r.xia.xota.xnull.rbody_thermal": null * 0.6,
    }


def run(tmp_path, values):
    raw = write_raw(tmp_path / "noise_parts.raw", values)
    return noise_parts.report(raw, CASES / "cells.spice", CASES / "schematic.sp")


def test_groups_in_order_of_size(tmp_path):
    lines = run(tmp_path, vectors(m1=3e-6, null=4e-6))
    assert lines[0] == "contrib xia.xota.xnull 4.000 uVrms"
    assert lines[1] == "contrib xia.xcore.xm1 3.000 uVrms"
    assert lines[2] == "contrib xia.xcore.dummies 0.000 uVrms"


def test_swapped_sizes_swap_order(tmp_path):
    lines = run(tmp_path, vectors(m1=4e-6, null=3e-6))
    assert lines[0] == "contrib xia.xcore.xm1 4.000 uVrms"
    assert lines[1] == "contrib xia.xota.xnull 3.000 uVrms"


def test_extracted_devices_take_schematic_names():
    schematic = noise_parts.read_subckt((CASES / "schematic.sp").read_text(), "rovelle_ia_core")
    drawn = noise_parts.read_subckt((CASES / "cells.spice").read_text(), "rovelle_ia_core")
    labels = noise_parts.core_labels(schematic, drawn)
    assert labels["x1"] == "xm1"
    assert labels["x2"] == "dummies"
    assert labels["x3"] == "xm2"            # drain and source swapped
    assert labels["x4"] == labels["x5"] == "xr2"
    assert labels["x6"] == "xr1p"
    assert labels["x0"] == "xtail_in1/xtail_in2"


def test_schematic_names_itself():
    schematic = noise_parts.read_subckt((CASES / "schematic.sp").read_text(), "rovelle_ia_core")
    labels = noise_parts.core_labels(schematic, schematic)
    assert labels["xm1"] == "xm1" and labels["xr2_2"] == "xr2" and labels["xtail_in2_1"] == "xtail_in2"


def test_parts_that_do_not_add_up_fail(tmp_path):
    values = vectors()
    values["inoise_total"] *= 2
    with pytest.raises(noise_parts.PartsError, match="add up"):
        run(tmp_path, values)


def test_missing_total_fails(tmp_path):
    values = vectors()
    del values["inoise_total"]
    with pytest.raises(noise_parts.PartsError, match="no inoise_total"):
        run(tmp_path, values)


def test_garbled_raw_fails(tmp_path):
    values = vectors()
    numbers = [repr(value) for value in values.values()]
    raw = write_raw(tmp_path / "short.raw", values, numbers[:-1])
    with pytest.raises(noise_parts.PartsError, match="values"):
        noise_parts.report(raw, CASES / "cells.spice", CASES / "schematic.sp")
    raw = write_raw(tmp_path / "text.raw", values, numbers[:-1] + ["nan?"])
    with pytest.raises(noise_parts.PartsError):
        noise_parts.report(raw, CASES / "cells.spice", CASES / "schematic.sp")


def test_unknown_core_device_fails(tmp_path):
    values = vectors()
    values["inoise_total.m.xia.xcore.x9.msky130_fd_pr__pfet_01v8_lvt"] = 0.0
    with pytest.raises(noise_parts.PartsError, match="x9"):
        run(tmp_path, values)


def test_missing_raw_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["noise_parts.py", "--raw", str(tmp_path / "none.raw"),
                                      "--cells", str(CASES / "cells.spice"),
                                      "--schematic", str(CASES / "schematic.sp")])
    assert noise_parts.main() == 1
