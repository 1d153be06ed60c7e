from pathlib import Path

import klayout.db as db
import pytest

from hearthlay import devices, netlist, structures, tech
from hearthlay.checks import rings
from hearthlay.shapes import Canvas
from sar8 import cdac, switching
from signoff_cell import run_checks

ROOT = Path(__file__).resolve().parents[1]
SPLIT = [32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1, 1]


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))


def signoff_drc_lvs(tmp_path, name, layout, schematic):
    """signoff's drc and lvs on one cell: (passed, report)."""
    run = run_checks(tmp_path, name, layout, ["drc", "lvs"], schematic)
    lines = run.stdout.strip().splitlines()
    verdicts = [line for line in lines if line.split()[:2] in (["PASS", "drc"], ["PASS", "lvs"])]
    return run.returncode == 0 and len(verdicts) == 2, run.stdout + run.stderr


# cap_cmim

def test_mim_just_under_mim_a_is_refused_and_at_it_is_drawn():
    with pytest.raises(tech.RuleError, match=r"w = 1.135 um is under the least MIM width 1.14 um \(MIM.a\)"):
        devices.cap_cmim(tech.new_layout(), 1.135, 2.0)
    device = devices.cap_cmim(tech.new_layout(), 1.14, 1.145)
    assert region(device.cell, "MIM").bbox() == db.Box(0, 0, 1140, 1145)


def test_mim_just_under_mim_f_is_refused_and_just_over_is_drawn():
    assert 1.14 * 1.14 < tech.rule("Mim_f") < 1.14 * 1.145
    with pytest.raises(tech.RuleError, match=r"1.2996 um2, under the least MIM area 1.3 um2 \(MIM.f\)"):
        devices.cap_cmim(tech.new_layout(), 1.14, 1.14)
    devices.cap_cmim(tech.new_layout(), 1.145, 1.14)


def test_mim_over_mim_g_is_refused():
    with pytest.raises(tech.RuleError, match=r"over the largest MIM area 5625 um2 \(MIM.g\)"):
        devices.cap_cmim(tech.new_layout(), 76.0, 76.0)


def test_mim_off_grid_is_refused():
    with pytest.raises(tech.RuleError, match=r"off the 5 nm grid"):
        devices.cap_cmim(tech.new_layout(), 1.142, 1.145)


@pytest.mark.parametrize("side", [1.145, 3.0, 10.0])
def test_mim_keeps_the_kit_rules(side):
    device = devices.cap_cmim(tech.new_layout(), side, side)
    r = tech.mim_rules()
    mim = region(device.cell, "MIM").bbox()
    vias = region(device.cell, "Vmim")
    assert vias.count() >= 1
    assert all(via.bbox().width() == r["via"] for via in vias.each())
    assert (vias.bbox().enlarged(r["via_enclosure"], r["via_enclosure"])).inside(mim)
    assert mim.enlarged(r["bottom_enclosure"], r["bottom_enclosure"]) == region(device.cell, "Metal5").bbox()
    top = region(device.cell, "TopMetal1").bbox()
    assert min(top.width(), top.height()) >= r["top_width"]
    assert vias.bbox().enlarged(r["top_via_enclosure"], r["top_via_enclosure"]).inside(top)
    assert device.params == {"model": "cap_cmim", "w": side, "l": side}
    assert set(device.terminals) == {"top", "bottom"}


def test_mim_rules_come_from_the_kit():
    r = tech.mim_rules()
    assert r["width"] == tech.nm("Mim_a") and r["least_area"] == round(tech.rule("Mim_f") * 1e6)
    assert r["via4_space"] == 810


def test_magic_rule_of_a_missing_kit_fails_clearly():
    with pytest.raises(tech.KitError, match=r"kit 'nokit' is not installed"):
        tech.magic_spacing("mimcap", "via4/m5", "nokit")


def test_magic_rule_that_the_deck_lacks_fails_clearly():
    with pytest.raises(tech.KitError, match=r"no spacing rule from mimcap to via9"):
        tech.magic_spacing("mimcap", "via9")


# common-centroid placement

def test_split_list_centroids():
    places = structures.centroid_placement(SPLIT, 8, 16)
    every = [place for group in places.values() for place in group]
    assert len(every) == len(set(every)) == 128
    for index, count in enumerate(SPLIT):
        group = places[index]
        assert len(group) == count
        row = sum(r for r, _ in group) / count - 3.5
        column = sum(c for _, c in group) / count - 7.5
        if count > 1:
            assert (row, column) == (0, 0)
        else:
            assert abs(row) == abs(column) == 0.5


def test_plain_list_centroids():
    counts = [64, 32, 16, 8, 4, 2, 1, 1]
    places = structures.centroid_placement(counts, 8, 16)
    for index, count in enumerate(counts[:6]):
        group = places[index]
        assert sum(r for r, _ in group) / count == 3.5 and sum(c for _, c in group) / count == 7.5


def test_large_groups_reach_every_column():
    places = structures.centroid_placement(SPLIT, 8, 16)
    for index in range(4):
        assert {column for _, column in places[index]} == set(range(16))


def test_odd_array_puts_an_odd_group_on_the_centre():
    places = structures.centroid_placement([3, 2, 2, 1, 1], 3, 3)
    assert (1, 1) in places[0]
    for index in range(3):
        group = places[index]
        assert sum(r for r, _ in group) / len(group) == 1 and sum(c for _, c in group) / len(group) == 1


def test_odd_array_puts_a_single_on_the_centre():
    places = structures.centroid_placement([4, 2, 2, 1], 3, 3)
    assert places[3] == [(1, 1)]


def test_counts_that_do_not_fill_the_array_are_refused():
    with pytest.raises(tech.RuleError, match=r"counts adding up to 127 units do not fill an array of 8 by 16"):
        structures.centroid_placement(SPLIT[:-1], 8, 16)
    with pytest.raises(tech.RuleError, match=r"counts adding up to 127 units do not fill an array of 8 rows"):
        structures.array_shape(127, 8)


def test_counts_that_cannot_share_a_centroid_are_refused():
    with pytest.raises(tech.RuleError, match=r"odd counts over 1, which cannot share the array's centre of an even"):
        structures.centroid_placement([3, 3, 2], 2, 4)
    with pytest.raises(tech.RuleError, match=r"groups 0, 1 have odd counts over 1"):
        structures.centroid_placement([3, 3, 2, 1], 3, 3)


@pytest.mark.parametrize("count", [0, -2, 1.5, True])
def test_a_count_that_is_not_a_whole_unit_is_refused(count):
    with pytest.raises(tech.RuleError, match=r"group 1: count .* is not a whole number of units"):
        structures.centroid_placement([2, count], 1, 2)


def test_shape_is_the_most_nearly_square():
    assert structures.array_shape(128) == (8, 16)
    assert structures.array_shape(9) == (3, 3)
    with pytest.raises(tech.RuleError, match=r"rows = 0"):
        structures.array_shape(8, 0)


# cap_array

def test_a_column_with_more_groups_than_lines_is_refused():
    with pytest.raises(tech.RuleError, match=r"column 0 of the array holds 7 groups, more than the 6 bit lines"):
        structures.cap_array(tech.new_layout(), [2] * 7, rows=14)


def test_array_draws_units_dummies_and_a_track_a_group():
    layout = tech.new_layout()
    array = structures.cap_array(layout, [2, 1, 1], ["a", "b", "c"], rows=2)
    units, dummies = 4, 2 * 2 + 2 * 2
    assert region(array.canvas.cell, "MIM").count() == units + dummies
    assert region(array.canvas.cell, "Vmim").count() == units + dummies
    assert set(array.tracks) == {"a", "b", "c"}
    assert len({y for y, _, _ in array.tracks.values()}) == 3
    assert len(array.ties) == 4
    assert array.centre("a") == (0, 0)


def test_array_refuses_names_that_do_not_match_the_counts():
    with pytest.raises(tech.RuleError, match=r"2 names for 3 groups"):
        structures.cap_array(tech.new_layout(), [2, 1, 1], ["a", "b"], rows=2)
    with pytest.raises(tech.RuleError, match=r"repeat a name"):
        structures.cap_array(tech.new_layout(), [2, 1, 1], ["a", "a", "b"], rows=2)


def test_small_array_passes_signoff_drc_and_lvs(tmp_path):
    layout = tech.new_layout()
    array = structures.cap_array(layout, [2, 1, 1], ["a", "b", "c"], rows=2, name="array_inner")
    top = Canvas(layout, "array")
    top.place(array.canvas)
    sheet = array.top
    top.pin("TopMetal1", "top", sheet.left, sheet.top - 1640, sheet.left + 1640, sheet.top)
    for name, (y, left, _) in array.tracks.items():
        top.pin("Metal4", name, left, y - 100, left + 400, y + 100)
    schematic = netlist.cap_array_subckt([2, 1, 1], ["a", "b", "c"], name="array").text()
    passed, report = signoff_drc_lvs(tmp_path, "array", layout, schematic)
    assert passed, report


def test_array_schematic_holds_each_group_once():
    cell = netlist.cap_array_subckt([2, 1, 1])
    assert cell.ports == ["top", "g0", "g1", "g2"]
    assert [instance.params["m"] for instance in cell.instances] == [2, 1, 1]
    with pytest.raises(tech.RuleError, match=r"do not name each of the 3 groups once"):
        netlist.cap_array_subckt([2, 1, 1], ["a", "a", "b"])
    with pytest.raises(tech.RuleError, match=r"group g1: count 0 is not a whole number"):
        netlist.cap_array_subckt([2, 0, 1])
    with pytest.raises(tech.RuleError, match=r"MIM.a"):
        netlist.cap_array_subckt([2, 1, 1], w=1.0)


def test_bank_schematic_has_an_inverter_a_size():
    cell = netlist.inverters_subckt([SIZE, SIZE])
    assert cell.ports == ["in0", "in1", "out0", "out1", "vdd", "vss"]
    assert [instance.nets for instance in cell.instances[:2]] == [["out0", "in0", "vss", "vss"],
                                                                  ["out0", "in0", "vdd", "vdd"]]
    with pytest.raises(tech.RuleError, match=r"at least one inverter"):
        netlist.inverters_subckt([])
    with pytest.raises(tech.RuleError, match=r"inverter 0 p = None"):
        netlist.inverters_subckt([{"n": SIZE["n"]}])


# inverter bank

SIZE = {"n": {"w": 0.3, "l": 0.13}, "p": {"w": 0.6, "l": 0.13, "fingers": 1}}


def test_bank_refuses_bad_sizes():
    with pytest.raises(tech.RuleError, match=r"at least one inverter"):
        structures.inverters(tech.new_layout(), [])
    with pytest.raises(tech.RuleError, match=r"inverter 0: .* needs exactly an n and a p size"):
        structures.inverters(tech.new_layout(), [{"n": SIZE["n"]}])
    with pytest.raises(tech.RuleError, match=r"inverter 1 p = .* takes w, l and fingers"):
        structures.inverters(tech.new_layout(), [SIZE, {"n": SIZE["n"], "p": {"w": 0.6}}])
    with pytest.raises(tech.RuleError, match=r"under the least Activ width"):
        structures.inverters(tech.new_layout(), [{"n": {"w": 0.145, "l": 0.13}, "p": SIZE["p"]}])


def test_bank_has_a_pin_each_way_an_inverter_in_closed_rings(tmp_path):
    layout = tech.new_layout()
    bank = structures.inverters(layout, [SIZE, {"n": {"w": 1.0, "l": 0.13, "fingers": 2}, "p": SIZE["p"]}])
    assert len(bank.inputs) == len(bank.outputs) == 2
    assert [ring.kind for ring in bank.rings] == ["p", "n"]
    assert all(stub.top < bank.rings[0].outer.bottom for stub in bank.inputs)
    assert all(pad.bottom > bank.rings[1].outer.top for pad in bank.outputs)
    path = tmp_path / "bank.gds"
    layout.write(str(path))
    assert rings.check_layout(path) == ([], 2)


# sar8_cdac

def test_split_groups_and_ports():
    scheme = switching.load("split")
    names = [(name, units) for name, _, _, units in cdac.groups(scheme)]
    assert names[0] == ("b1_vss", 32) and names[1] == ("b1_vdd", 32) and names[-1] == ("fixed", 1)
    assert sum(units for _, units in names) == scheme.units
    ports = cdac.ports(scheme)
    assert ports[:4] == ["vdd", "vss", "topp", "topn"]
    assert len(ports) == 4 + 2 * 13 and "cp7_vss" in ports and "cn1_vdd" in ports


def test_plain_list_gives_its_own_groups():
    scheme = switching.load("plain")
    assert [(name, units) for name, _, _, units in cdac.switched(scheme)] == [
        (f"b{bit}_vss", 2 ** (7 - bit)) for bit in range(1, 8)]


def test_schematic_holds_each_side_whole():
    sizes = cdac.load_sizes()
    cell = cdac.subckt(sizes)
    for side in "pn":
        mims = [instance for instance in cell.instances if instance.model == "cap_cmim" and
                instance.nets[0] == f"top{side}"]
        assert sum(instance.params["m"] for instance in mims) == 128
        assert {instance.params["w"] for instance in mims} == {1.145}
    assert len([instance for instance in cell.instances if instance.model.startswith("sg13_lv_")]) == 2 * 2 * 13


def test_sizes_without_a_driver_are_refused(tmp_path):
    text = (ROOT / "sar8" / "sizes.toml").read_text()
    start = text.index("[cdac.driver.b3_vdd]")
    end = text.index("[cdac.driver.b4_vss]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(tech.RuleError, match=r"cdac.driver.b3_vdd needs an n and a p size"):
        cdac.load_sizes(path)


def test_plain_list_draws_a_clean_dac(tmp_path):
    sizes = cdac.load_sizes(scheme=switching.load("plain"))
    layout = tech.new_layout()
    cdac.layout(sizes, layout)
    passed, report = signoff_drc_lvs(tmp_path, cdac.NAME, layout, cdac.subckt(sizes).text())
    assert passed, report
