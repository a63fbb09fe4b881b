import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402
import rovelle_bias as bias  # noqa: E402
import rovelle_biquad_sc as biquad_sc  # noqa: E402
import rovelle_gain_div as gain_div  # noqa: E402
import rovelle_ia_core as ia_core  # noqa: E402
import rovelle_ota as ota  # noqa: E402
import rovelle_phase_buf as phase_buf  # noqa: E402
import rovelle_trim_dac as trim_dac  # noqa: E402

core = devices


def area(cell, layer):
    return sum(polygon.area() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]))


def gate_area(cell):
    diffusion = cell.get_polygons(layer=core.DIFF[0], datatype=core.DIFF[1])
    poly = cell.get_polygons(layer=core.POLY[0], datatype=core.POLY[1])
    return sum(polygon.area() for polygon in gdstk.boolean(diffusion, poly, "and"))


def test_strip_draws_its_fingers():
    cell = gdstk.Cell("strip")
    strip = core.Strip(0, 0, 10, 2, core.finger_regions("s", "d", 4), "g", "pfet_01v8_lvt")
    core.draw_strip(cell, strip)
    assert strip.gates == 6                                   # four fingers and two dummies
    assert gate_area(cell) == pytest.approx(6 * 10 * 2)
    assert strip.x1 == pytest.approx(7 * core.SD + 6 * 2)
    assert area(cell, core.DIFF) == pytest.approx(strip.x1 * 10)
    assert area(cell, core.LVTN) > 0 and area(cell, core.NSDM) == 0


def test_nfet_strip_takes_n_implant_and_no_lvt_mark():
    cell = gdstk.Cell("strip")
    core.draw_strip(cell, core.Strip(0, 0, 2, 1, ["a", "b", "a"], "g", "nfet_01v8", dummies=False))
    assert area(cell, core.NSDM) > 0 and area(cell, core.PSDM) == 0 and area(cell, core.LVTN) == 0
    assert gate_area(cell) == pytest.approx(2 * 2 * 1)


def test_finger_regions_start_on_the_source_with_dummy_ends():
    assert core.finger_regions("s", "d", 4) == ["s", "s", "d", "s", "d", "s", "s"]
    assert core.finger_regions("s", "d", 5) == ["s", "s", "d", "s", "d", "s", "d", "d"]


def test_segment_body_is_l_less_the_heads():
    cell = gdstk.Cell("segment")
    top = core.draw_segment(cell, 0, 0, 0.36, 48.56)
    assert top == pytest.approx(2 * core.RES_HEAD + 48.56 - 0.16)
    # the resistor marker covers the body and 0.08 of each head, which Magic reads as l
    assert area(cell, core.POLYRES) == pytest.approx(0.36 * 48.56)
    assert area(cell, core.POLY) == pytest.approx(0.36 * top)


def test_resistor_array_ends_every_chain_on_top():
    array = core.resistor_array(1.0, 10, 4, [([0, 3], "a", "b", "met2"), ([1, 2], "c", "d", "met2")])
    assert array.segments == [None, "a", "c", "d", "b", None]
    assert array.joins == [(1, 4, "bottom", "met2"), (2, 3, "bottom", "met1")]
    array = core.resistor_array(1.0, 10, 4, [([0, 1, 2, 3], "a", "b", "outer")])
    assert array.segments == [None, "a", "", "", "b", None]
    assert [join[2] for join in array.joins] == ["bottom", "top", "bottom"]
    with pytest.raises(AssertionError):
        core.resistor_array(1.0, 10, 3, [([0, 1, 2], "a", "b", "met1")])


def test_core_holds_the_schematic_gate_area(tmp_path):
    cell = ia_core.build(str(tmp_path / "core.gds"))
    lvt = gdstk.boolean(cell.get_polygons(layer=core.LVTN[0], datatype=core.LVTN[1]),
                        gdstk.boolean(cell.get_polygons(layer=core.DIFF[0], datatype=core.DIFF[1]),
                                      cell.get_polygons(layer=core.POLY[0], datatype=core.POLY[1]), "and"),
                        "and")
    drawn = sum(polygon.area() for polygon in lvt)
    # M1, M2, eight input cascodes, M3, M4, M5, M6, and the dummy at each end of every block
    wanted = 2 * 800 + 8 * 500 + 2 * 400 + 2 * 5120
    dummies = 2 * (8 * 20 * 2 + 16 * 10 * 1 + 4 * 10 * 2 + 4 * 10 * 4)
    assert drawn == pytest.approx(wanted + dummies)
    labels = {label.text for label in cell.labels}
    assert labels == set(ia_core.PORTS)


def test_mim_draws_its_capm_and_both_bands(tmp_path):
    cell = devices.build_block("mim", [], ["A", "B"], str(tmp_path / "mim.gds"), mims=[devices.Mim(27, 27, "A", "B")])
    assert area(cell, devices.CAPM) == pytest.approx(27 * 27)
    assert {label.text for label in cell.labels} == {"A", "B"}


@pytest.mark.parametrize("leaf", [ia_core, ota, gain_div, trim_dac, bias, biquad_sc, phase_buf])
def test_every_leaf_labels_its_ports_and_draws_no_narrow_resistor(leaf, tmp_path):
    cell = leaf.build(str(tmp_path / "leaf.gds"))
    assert {label.text for label in cell.labels} == set(leaf.PORTS)
    for polygon in cell.get_polygons(layer=devices.POLYRES[0], datatype=devices.POLYRES[1]):
        (x0, _), (x1, _) = polygon.bounding_box()
        assert x1 - x0 >= 0.36 - 1e-6


def centre_of(positions):
    return sum(positions) / len(positions)


def test_divider_units_share_the_string_centre():
    array = gain_div.string_array()
    centre = (len(array.segments) - 1) / 2
    assert array.segments[0] is None and array.segments[-1] is None
    assert [(index, net) for index, net in enumerate(array.segments) if net] == [
        (12, "tap4"), (15, "tap16"), (16, "VREF"), (17, "tap16"), (20, "tap4"), (32, "OUT")]
    # every segment on a join lies in one of the three chains; each chain is symmetric about the centre
    unit1 = [16, 17]
    units2to4 = [13, 14, 15, 18, 19, 20]
    rest = list(range(1, 13)) + list(range(21, 33))
    for chain in (unit1, units2to4, rest):
        assert centre_of(chain) == pytest.approx(centre)
    joined = {index for join in array.joins for index in join[:2]}
    assert joined == set(unit1) | set(units2to4) | set(rest)


def test_trim_units_hold_their_bit_weights_about_one_centre():
    plan = trim_dac.unit_plan()
    slots = {}
    for row, bits in enumerate(plan):
        for column, bit in enumerate(bits):
            slots.setdefault(bit, []).append((row, column))
    assert {bit: len(places) for bit, places in slots.items()} == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16, None: 1}
    for bit in (1, 2, 3, 4):
        assert centre_of([row for row, _ in slots[bit]]) == pytest.approx(1.5)
        assert centre_of([column for _, column in slots[bit]]) == pytest.approx(3.5)
    (row, column), = slots[0]
    assert slots[None] == [(3 - row, 7 - column)]


def test_two_mims_get_bands_of_their_own(tmp_path):
    cell = devices.build_block("mims", [], ["A", "B", "C", "D"], str(tmp_path / "mims.gds"),
                               mims=[devices.Mim(10, 10, "A", "B"), devices.Mim(10, 10, "C", "D")])
    bands = [polygon.bounding_box() for polygon in cell.get_polygons(layer=devices.MET2[0], datatype=devices.MET2[1])
             if polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] > 5]
    rows = sorted({round(box[0][1], 3) for box in bands})
    assert len(rows) == 4


def slots(plan, key):
    return [(r, c) for r, row in enumerate(plan) for c, found in enumerate(row) if found == key]


def test_biquad_units_hold_their_counts_and_integrators_share_the_array_centre():
    plan = biquad_sc.unit_plan()
    counts = {key: len(slots(plan, key)) for key in ("h1", "h2", "h1f", "h2f", "in", "fb", "cp", "dp")}
    assert counts == {"h1": 22, "h2": 10, "h1f": 1, "h2f": 1, "in": 1, "fb": 1, "cp": 1, "dp": 1}
    centre = ((len(plan) - 1) / 2, (len(plan[0]) - 1) / 2)
    for key in ("h1", "h2"):
        found = slots(plan, key)
        assert (centre_of([r for r, _ in found]), centre_of([c for _, c in found])) == pytest.approx(centre)
    # the ring is all dummies
    assert all(key is None for key in plan[0] + plan[-1] + [row[0] for row in plan] + [row[-1] for row in plan])


def test_bias_q1_sits_in_the_centre_of_the_pnp_array():
    plan = bias.PNP_PLAN
    assert len(plan) == 5 and all(len(row) == 5 for row in plan)
    assert slots(plan, "core_a") == [(2, 2)]
    assert len(slots(plan, "emitter_b")) == 24


def test_mim_rows_keep_a_shield_only_between_two_lines():
    caps = {"a": (5, "S1", "O1"), "b": (5, "S2", "O2"), None: (5, "VSS", "VSS")}
    order = ["S1", "O1", "VSS", "O2", "S2", "VSS", "X"]
    array = devices.MimArray([["a", "b"], ["a", "a"], ["a", None]], caps, 8, order)
    assert array.row_lines(["a", "b"]) == ["S1", "O1", "VSS", "O2", "S2"]
    assert array.row_lines(["a", "a"]) == ["S1", "O1"]
    # a dummy needs a VSS line even where no shield stays
    assert array.row_lines(["a", None]) == ["S1", "O1", "VSS"]
    with pytest.raises(SystemExit):
        devices.MimArray([["a"]], caps, 8, ["S1"]).row_lines(["a"])


def test_biquad_summing_trunks_sit_beside_their_own_outputs_only():
    order = biquad_sc.TRUNK_ORDER
    for summing, allowed in (("SUM1", {"top1", "INT1", "VREF", "VSS"}), ("SUM2", {"top2", "OUT", "VREF", "VSS"})):
        index = order.index(summing)
        assert set(order[max(0, index - 1):index] + order[index + 1:index + 2]) <= allowed
