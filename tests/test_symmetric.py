import klayout.db as db
import pytest

from hearthlay import devices, tech
from hearthlay.symmetric import SymmetricBlock, SymmetricRow, Pin
from hearthlay.shapes import Canvas
from hearthlay.structures import Unit

PARTNERS = {"ap": "an", "an": "ap", "bp": "bn", "bn": "bp"}
METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def build(rows, ports, order=()):
    layout = tech.new_layout()
    canvas = Canvas(layout, "top")
    block = SymmetricBlock(canvas, PARTNERS, order=list(order))
    for row in rows:
        block.add_row(row)
    block.build(ports)
    return layout, canvas, block


def nets_of_labels(layout, cell):
    """Sets of labels that the metals and vias join."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*tech.layer(name)), name) for name in METALS}
    for name in METALS:
        extractor.connect(layers[name])
    for lower, upper in zip(METALS, METALS[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal in ("Metal1", "Metal2", "Metal3"):
        text = extractor.make_text_layer(layout.layer(*tech.layer(metal, "text")), metal + "_text")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    return [set(net.name.split(",")) for net in circuit.each_net() if net.name]


def pair_row(routes=None):
    units = [Unit("MA", "nmos", 1.0, 0.13, 1, {"d": "ap", "g": "bp", "s": "vss"}),
             Unit("MB", "nmos", 0.6, 0.13, 1, {"d": "ap", "g": "clk", "s": "vss"})]
    return SymmetricRow("pair", "p", "vss", units=units, routes=routes or {"MA": {"g": "up"}, "MB": {"g": "up"}})


def test_mirrored_row_is_symmetric():
    layout, canvas, _ = build([pair_row()], ["vss", "ap", "an", "bp", "bn", "clk"])
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        shapes = region(layout, canvas.cell, name)
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(db.Trans(db.Trans.M90, 0, 0))).is_empty(), name


def test_partners_on_opposite_sides_share_a_track():
    _, _, block = build([pair_row()], ["vss", "ap", "an", "bp", "bn", "clk"])
    entries = [set(entry) for entry, _ in block.tracks[0]]
    assert {"ap", "an"} in entries
    assert {"clk"} in entries


def test_crossing_partners_take_two_tracks_and_stay_apart():
    latch = [Unit("ML", "nmos", 0.6, 0.13, 1, {"d": "ap", "g": "an", "s": "vss"})]
    other = [Unit("MS", "nmos", 0.6, 0.13, 1, {"d": "ap", "g": "bp", "s": "vss"})]
    rows = [SymmetricRow("low", "p", "vss", units=latch, routes={"ML": {"g": "up"}}),
            SymmetricRow("high", "p", "vss", units=other, flipped=True)]
    layout, canvas, block = build(rows, ["vss", "ap", "an", "bp", "bn"])
    entries = [entry for entry, _ in block.tracks[0]]
    assert ("ap",) in entries and ("an",) in entries
    joined = nets_of_labels(layout, canvas.cell)
    assert not any({"ap", "an"} <= net for net in joined)


@pytest.mark.parametrize("order", [["ap", "bp"], ["bp", "ap"]])
def test_shared_columns_set_the_track_order_whichever_is_preferred(order):
    # the lower row's ap drain and the upper row's bp drain sit on the same column
    low = [Unit("ML", "nmos", 0.6, 0.13, 1, {"d": "ap", "g": "clk", "s": "vss"})]
    high = [Unit("MH", "nmos", 0.6, 0.13, 1, {"d": "bp", "g": "clk", "s": "vss"})]
    rows = [SymmetricRow("low", "p", "vss", units=low, routes={"ML": {"g": "up"}}),
            SymmetricRow("high", "p", "vss", units=high, flipped=True)]
    layout, canvas, block = build(rows, ["vss", "ap", "an", "bp", "bn", "clk"], order)
    tracks = {net: y for entry, y in block.tracks[0] for net in entry}
    assert tracks["ap"] < tracks["bp"]
    joined = nets_of_labels(layout, canvas.cell)
    assert not any({"ap", "bp"} <= net for net in joined)


def test_column_conflicts_in_a_cycle_are_refused():
    block = SymmetricBlock(Canvas(tech.new_layout(), "top"), PARTNERS)
    pins = [Pin("ap", 540, 0, "up", []), Pin("bp", 540, 1, "down", []),
            Pin("bp", 1080, 0, "up", []), Pin("ap", 1080, 1, "down", [])]
    channels = {"ap": {0: [pins[0], pins[3]]}, "bp": {0: [pins[1], pins[2]]}}
    with pytest.raises(tech.RuleError, match=r"channel 0: no track order serves the columns of ap, bp"):
        block.stack(0, channels, [("ap",), ("bp",)])


def test_row_with_units_and_centre_is_refused():
    unit = Unit("M", "nmos", 0.6, 0.13, 1, {"d": "a", "g": "b", "s": "vss"})
    block = SymmetricBlock(Canvas(tech.new_layout(), "top"), PARTNERS)
    with pytest.raises(tech.RuleError, match=r"row mixed: a row holds mirrored units or centre units, not both"):
        block.add_row(SymmetricRow("mixed", "p", "vss", units=[unit], centre=[unit]))
    with pytest.raises(tech.RuleError, match=r"unknown ring kind 'q'"):
        block.add_row(SymmetricRow("bad", "q", "vss", units=[unit]))


def test_unknown_direction_is_refused():
    row = pair_row(routes={"MA": {"g": "sideways"}})
    with pytest.raises(tech.RuleError, match=r"MA.g direction 'sideways' is none of up, down, both, ring"):
        build([row], ["vss"])


def test_net_below_the_bottom_row_is_refused():
    row = pair_row(routes={"MA": {"g": "down"}, "MB": {"g": "up"}})
    with pytest.raises(tech.RuleError, match=r"nets bn, bp route below the bottom row"):
        build([row], ["vss"])


def test_short_centre_lines_keep_their_columns_apart():
    lines = [Unit(f"MT{k}", "nmos", 0.4, 4.0, 1, {"d": "t", "g": "clk", "s": "vss"}, short=True) for k in range(4)]
    row = SymmetricRow("tail", "p", "vss", centre=lines, alternate=True, routes={"MT0": {"g": "up"}})
    layout, canvas, block = build([row], ["vss", "t", "clk"])
    columns = sorted(pin.x for pin in block.pins if pin.net == "t")
    assert columns == [-columns[-1], columns[-1]] and columns[-1] >= 540
    joined = nets_of_labels(layout, canvas.cell)
    assert not any({"t", "clk"} <= net for net in joined)


def test_short_centre_line_too_narrow_for_its_columns_is_refused():
    lines = [Unit("MT0", "nmos", 0.4, 0.5, 1, {"d": "t", "g": "clk", "s": "vss"}, short=True)]
    row = SymmetricRow("tail", "p", "vss", centre=lines, routes={"MT0": {"g": "up"}})
    with pytest.raises(tech.RuleError, match=r"row tail: the clk column at 0 nm lies within 540 nm of another"):
        build([row], ["vss", "t", "clk"])


def test_short_device_keeps_a_long_gate_off_the_field():
    layout = tech.new_layout()
    full, short = devices.mos(layout, "nmos", 0.4, 8.0), devices.mos(layout, "nmos", 0.4, 8.0, short=True)
    field = {}
    for name, device in (("full", full), ("short", short)):
        poly = region(layout, device.cell, "GatPoly")
        active = region(layout, device.cell, "Activ")
        assert (poly & active).area() == 400 * 8000
        field[name] = (poly - active).area()
    assert field["short"] < field["full"] / 2
    assert short.terminals["d"].width() < 1000 and short.terminals["s"].width() < 1000
    with pytest.raises(tech.RuleError, match=r"a short device has one finger, not 2"):
        devices.mos(layout, "nmos", 0.8, 8.0, 2, short=True)


def test_stacked_well_rows_keep_their_wells_apart_or_joined():
    tied = [Unit("MT", "pmos", 0.3, 0.13, 1, {"d": "vdd", "g": "vdd", "s": "vdd"})]
    pair = [Unit("MA", "pmos", 0.3, 0.13, 1, {"d": "ap", "g": "bp", "s": "vdd"})]
    rows = [SymmetricRow("tied", "n", "vdd", units=tied), SymmetricRow("pair", "n", "vdd", units=pair, routes={"MA": {"g": "up"}})]
    layout, canvas, block = build(rows, ["vdd", "ap", "an", "bp", "bn"])
    wells = region(layout, canvas.cell, "NWell")
    assert wells.space_check(tech.nm("NW_b")).is_empty()
    assert wells.notch_check(tech.nm("NW_b")).is_empty()
    gap = block.rings[1].outer.bottom - block.rings[0].outer.top
    assert gap >= tech.nm("NW_b") + 2 * tech.nm("NW_e")
