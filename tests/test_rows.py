import re
from collections import Counter

import klayout.db as db
import pytest

from hearthlay import route, rows, tech

SITE = (480, 3780)
MIXED = [("clear", "sg13g2_nor2_1"), ("step1", "sg13g2_dfrbpq_1"), ("valid", "sg13g2_xor2_1"),
         ("wait1", "sg13g2_dlygate4sd3_1"), ("awake", "sg13g2_inv_1"), ("set1", "sg13g2_nand2_1"),
         ("buffer", "sg13g2_buf_2"), ("step2", "sg13g2_dfrbpq_1"), ("tie", "sg13g2_tiehi"),
         ("set2", "sg13g2_nand2_1"), ("code", "sg13g2_buf_1"), ("ready", "sg13g2_nand3_1")]
TINY = [("nand", "sg13g2_nand2_1"), ("inv", "sg13g2_inv_1"), ("buf", "sg13g2_buf_1")]
TINY_NETS = {"a": [("nand", "A")], "b": [("nand", "B")], "n1": [("nand", "Y"), ("inv", "A"), ("buf", "A")],
             "y": [("inv", "Y")], "z": [("buf", "X")]}


def widths():
    cells, _ = rows.macros()
    return {name: macro.width for name, macro in cells.items()}


def by_row(placement):
    found = {}
    for cell in placement.cells:
        found.setdefault(cell.y // placement.site[1], []).append(cell)
    return found


# the kit's cells and site

def test_the_site_and_the_cells_come_from_the_kit_lef():
    cells, site = rows.macros()
    assert site == SITE
    assert cells["sg13g2_nand2_1"] == rows.Macro("sg13g2_nand2_1", 1920, 3780)
    assert [cells[name].width for name in rows.FILLS] == [3840, 1920, 960, 480]


def test_a_wrong_kit_is_refused():
    with pytest.raises(tech.KitError, match=r"kit 'nokit'"):
        rows.macros("nokit")


# placement

@pytest.mark.parametrize("count", [1, 2, 3, 5])
def test_placed_cells_sit_on_the_site_grid_in_abutting_rows(count):
    placement = rows.place(MIXED, rows=count)
    assert 1 <= placement.rows <= count
    assert placement.site == SITE
    assert placement.width % SITE[0] == 0
    assert placement.height == placement.rows * SITE[1]
    for cell in placement.cells:
        assert cell.x % SITE[0] == 0 and cell.y % SITE[1] == 0, cell
        assert cell.flipped == (cell.y // SITE[1] % 2 == 1), cell
    assert sorted(by_row(placement)) == list(range(placement.rows))


@pytest.mark.parametrize("count", [1, 2, 3, 5])
def test_each_row_is_filled_to_the_row_width(count):
    width = widths()
    placement = rows.place(MIXED, rows=count)
    for row, cells in by_row(placement).items():
        cells = sorted(cells, key=lambda cell: cell.x)
        assert sum(width[cell.cell] for cell in cells) == placement.width, row
        assert cells[0].x == 0
        for left, right in zip(cells, cells[1:]):
            assert right.x == left.x + width[left.cell], (left, right)


def test_the_instances_keep_their_order_and_names_are_unique():
    placement = rows.place(MIXED, rows=3)
    names = [cell.name for cell in placement.cells]
    assert len(names) == len(set(names))
    placed = [(cell.name, cell.cell) for cell in placement.cells if not cell.cell.startswith("sg13g2_fill")]
    assert placed == MIXED
    fills = Counter(cell.cell for cell in placement.cells if cell.cell.startswith("sg13g2_fill"))
    assert set(fills) <= set(rows.FILLS)


def test_a_row_width_in_microns_sets_the_row():
    placement = rows.place(MIXED, width=19.2)
    assert placement.width == 19200
    assert placement.rows == 4
    assert [cell.y for cell in placement.cells if cell.name in ("wait1", "step2", "ready")] == \
        [SITE[1], 2 * SITE[1], 3 * SITE[1]]


def test_a_row_narrower_than_the_widest_cell_is_refused():
    with pytest.raises(rows.RowError, match=r"instance step1 \(sg13g2_dfrbpq_1, 12.96 um\) is wider than the row of "
                                            r"9.6 um"):
        rows.place(MIXED, width=9.6)


def test_a_row_width_off_the_site_grid_is_refused():
    with pytest.raises(rows.RowError, match=r"row width 20.0 um is no whole number of 0.48 um sites"):
        rows.place(MIXED, width=20.0)


def test_a_cell_the_lef_does_not_hold_is_refused():
    with pytest.raises(rows.RowError, match=r"instance odd is a sg13g2_nosuch_1, which the kit's LEF does not hold"):
        rows.place([*MIXED, ("odd", "sg13g2_nosuch_1")], rows=2)


@pytest.mark.parametrize("count", [0, -1, True])
def test_a_row_count_that_is_no_whole_positive_number_is_refused(count):
    with pytest.raises(rows.RowError, match=rf"rows = {count!r}: give a row width in um or a whole number of rows"):
        rows.place(MIXED, rows=count)


def test_a_list_that_needs_more_rows_than_given_is_refused():
    # 12.96 um flops two to a row of 26.4 um take three rows
    flops = [(f"step{k}", "sg13g2_dfrbpq_1") for k in range(1, 6)]
    assert rows.place(flops, width=26.4).rows == 3
    with pytest.raises(rows.RowError, match=r"5 cells take 3 rows of 26.4 um, over 2"):
        rows.place(flops, width=26.4, rows=2)


# fill cells

@pytest.mark.parametrize("gap, chosen", [
    (480, ["sg13g2_fill_1"]),
    (960, ["sg13g2_fill_2"]),
    (2400, ["sg13g2_fill_4", "sg13g2_fill_1"]),
    (3840, ["sg13g2_fill_8"]),
    (8640, ["sg13g2_fill_8", "sg13g2_fill_8", "sg13g2_fill_2"]),
    (9120, ["sg13g2_fill_8", "sg13g2_fill_8", "sg13g2_fill_2", "sg13g2_fill_1"]),
    (0, []),
])
def test_fills_cover_a_gap_widest_first(gap, chosen):
    cells, site = rows.macros()
    assert rows.fills(gap, site, cells) == chosen
    assert sum(cells[name].width for name in chosen) == gap


@pytest.mark.parametrize("gap", [200, 500, 4340])
def test_a_gap_off_the_sites_is_refused_naming_it(gap):
    cells, site = rows.macros()
    with pytest.raises(rows.RowError, match=rf"a gap of {gap} nm is no whole number of 480 nm sites"):
        rows.fills(gap, site, cells)


# pins

@pytest.mark.parametrize("count", [1, 4, 9, 20])
def test_pins_lie_on_the_pitch_inside_the_width_in_port_order(count):
    placement = rows.place(MIXED, rows=3)
    ports = [f"p{k}" for k in range(count)]
    places = rows.pin_places(placement, ports)
    assert list(places) == ports
    xs = list(places.values())
    assert all(x % 480 == 0 and 0 < x < placement.width for x in xs)
    assert all(right - left >= 480 for left, right in zip(xs, xs[1:]))


def test_every_track_can_take_a_pin():
    placement = rows.Placement(SITE, 4800, 1)
    places = rows.pin_places(placement, [f"p{k}" for k in range(9)])
    assert list(places.values()) == [480 * k for k in range(1, 10)]
    assert rows.pin_places(placement, []) == {}


def test_too_many_pins_for_the_width_are_refused():
    placement = rows.Placement(SITE, 4800, 1)
    with pytest.raises(rows.RowError, match=r"10 pins do not fit along a top edge of 4.8 um \(9 Metal2 tracks\)"):
        rows.pin_places(placement, [f"p{k}" for k in range(10)])


# def

def small_def():
    placement = rows.place(MIXED, width=19.2)
    connections = {"clk": [("clear", "A"), ("step1", "CLK"), ("step2", "CLK")], "pd": [("clear", "B")],
                   "clear_n": [("clear", "Y"), ("step1", "RESET_B"), ("step2", "RESET_B")],
                   "one": [("tie", "L_HI"), ("step1", "D")], "q": [("step1", "Q"), ("step2", "D")],
                   "done": [("step2", "Q")]}
    return placement, connections, rows.def_text("sar8_tiny", placement, connections, ["clk", "pd"], ["done"])


def section(text, name):
    found = re.search(rf"^{name} (\d+) ;\n(.*?)^END {name}$", text, re.M | re.S)
    assert found, name
    return int(found[1]), [line.strip() for line in found[2].splitlines() if line.strip().startswith("- ")]


def test_the_def_names_the_design_and_its_rows():
    placement, _, text = small_def()
    assert re.search(r"^DESIGN sar8_tiny ;$", text, re.M)
    assert text.rstrip().endswith("END DESIGN")
    found = re.findall(r"^ROW row_(\d+) CoreSite 0 (\d+) (N|FS) DO (\d+) BY 1 STEP 480 0 ;$", text, re.M)
    assert [int(row) for row, *_ in found] == list(range(placement.rows)) == [0, 1, 2, 3]
    assert [int(y) for _, y, *_ in found] == [k * 3780 for k in range(4)]
    assert [orientation for _, _, orientation, _ in found] == ["N", "FS", "N", "FS"]
    assert {int(sites) * 480 for *_, sites in found} == {placement.width}


def test_the_def_places_every_cell():
    placement, _, text = small_def()
    count, lines = section(text, "COMPONENTS")
    assert count == len(lines) == len(placement.cells)
    parsed = [re.fullmatch(r"- (\S+) (\S+) \+ FIXED \( (-?\d+) (-?\d+) \) (N|FS) ;", line) for line in lines]
    assert all(parsed), lines
    assert [(found[1], found[2], int(found[3]), int(found[4]), found[5] == "FS") for found in parsed] == \
        [(cell.name, cell.cell, cell.x, cell.y, cell.flipped) for cell in placement.cells]


def test_the_def_has_a_pin_for_each_port():
    placement, _, text = small_def()
    count, lines = section(text, "PINS")
    assert count == len(lines) == 3
    found = [re.match(r"- (\S+) \+ NET \1 \+ DIRECTION (\w+) ", line) for line in lines]
    directions = {entry[1]: entry[2] for entry in found}
    assert directions == {"clk": "INPUT", "pd": "INPUT", "done": "OUTPUT"}
    for line in lines:
        x, y = map(int, re.search(r"\+ FIXED \( (-?\d+) (-?\d+) \) N ;$", line).groups())
        assert 0 < x < placement.width and y > placement.height
        assert f"LAYER {rows.PIN_LAYER} " in line


def test_the_def_carries_the_supplies_and_every_net_once():
    _, connections, text = small_def()
    count, lines = section(text, "SPECIALNETS")
    assert count == 2
    assert lines == ["- VDD ( * VDD ) + USE POWER ;", "- VSS ( * VSS ) + USE GROUND ;"]
    count, lines = section(text, "NETS")
    names = [line.split()[1] for line in lines]
    assert count == len(names) == len(set(names))
    assert sorted(names) == sorted(connections)
    for line in lines:
        net = line.split()[1]
        ends = re.findall(r"\( (\S+) (\S+) \)", line)
        expected = [("PIN", net)] if net in ("clk", "pd", "done") else []
        assert ends == expected + connections[net], line


# layer map

def test_the_layer_map_holds_every_routing_layer_and_pin_label(tmp_path):
    path = rows.layer_map(tmp_path / "layers.map")
    lines = path.read_text().splitlines()
    for name in rows.ROUTING:
        drawing = tech.layer(name)
        assert f"{name} NET,SPNET,VIA,PIN,LEFPIN,FILL {drawing[0]} {drawing[1]}" in lines
    metals = [name for name in rows.ROUTING if name.startswith("Metal")]
    assert metals == [f"Metal{k}" for k in range(1, 6)]
    for name in metals:
        pin, text = tech.layer(name, "pin"), tech.layer(name, "text")
        assert f"{name} PIN {pin[0]} {pin[1]}" in lines
        assert f"NAME {name}/PIN {text[0]} {text[1]}" in lines
    assert len([line for line in lines if line.startswith("NAME ")]) == len(metals)
    assert len(lines) == len(rows.ROUTING) + 2 * len(metals)


# routing

def test_a_missing_def_is_refused(tmp_path, monkeypatch):
    # a stand-in openroad, never run, so the path check passes
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "openroad"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    missing = tmp_path / "placed.def"
    with pytest.raises(route.RouteError, match=rf"no placed DEF {re.escape(str(missing))}"):
        route.route_rows(missing, tmp_path / "route")


def test_routing_without_openroad_is_refused(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    placed = tmp_path / "placed.def"
    placed.write_text("")
    with pytest.raises(route.RouteError, match=r"openroad is not on the path"):
        route.route_rows(placed, tmp_path / "route")


def test_a_tiny_placement_routes_and_merges(tmp_path):
    placement = rows.place(TINY, rows=2)
    placed = tmp_path / "placed.def"
    placed.write_text(rows.def_text("tiny", placement, TINY_NETS, ["a", "b"], ["y", "z"]))
    routed = route.route_rows(placed, tmp_path / "route")
    assert routed == (tmp_path / "route" / "routed.def").resolve()
    text = routed.read_text()
    _, lines = section(text, "NETS")
    assert {line.split()[1] for line in lines} == set(TINY_NETS)
    assert text.count("+ ROUTED") == len(TINY_NETS)

    gds = rows.merge("tiny", routed, tmp_path / "tiny.gds", tmp_path, placement)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("tiny")
    assert not layout.cell("sg13g2_nand2_1").bbox().empty()

    def labels(name):
        index = layout.find_layer(*tech.layer(name, "text"))
        return {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}

    assert labels("Metal1") == {"vdd", "vss"}
    assert labels("Metal2") == {"a", "b", "y", "z"}
