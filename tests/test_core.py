import copy

import klayout.db as db
import pytest

from hearthlay import structures, tech
from hearthlay.symmetric import SymmetricBlock, SymmetricRow
from hearthlay.shapes import Canvas
from sar8 import cdac, comparator, core, sample, switching

SWITCH = {"n": {"w": 1.2, "l": 0.13}, "p": {"w": 2.4, "l": 0.13, "fingers": 2},
          "driver_n": {"w": 0.3, "l": 0.13}, "driver_p": {"w": 0.6, "l": 0.13}}
NETS = {"a": "a", "b": "b", "en": "en", "enb": "enb", "vss": "vss", "vdd": "vdd"}


def labels(cell):
    layout = cell.layout()
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


@pytest.fixture(scope="module")
def sizes():
    return core.load_sizes()


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = tech.new_layout()
    return core.layout(sizes, layout)


# switch units

def test_switch_units_wire_a_transmission_gate_and_its_driver():
    n_units, p_units = structures.switch_units(SWITCH, NETS)
    switch_n, driver_n = n_units
    switch_p, driver_p = p_units
    assert switch_n.nets == {"d": "b", "g": "en", "s": "a"}
    assert switch_p.nets == {"d": "b", "g": "enb", "s": "a"}
    assert driver_n.nets == {"d": "enb", "g": "en", "s": "vss"}
    assert driver_p.nets == {"d": "enb", "g": "en", "s": "vdd"}
    assert (switch_p.w, switch_p.fingers) == (2.4, 2)


def test_switch_just_under_the_least_width_is_refused_and_at_it_is_kept():
    floor = tech.nm("Act_a") / 1000
    low = copy.deepcopy(SWITCH)
    low["n"]["w"] = round(floor - 0.005, 3)
    with pytest.raises(tech.RuleError, match=r"switch n: .*Act\.a"):
        structures.switch_units(low, NETS)
    low["n"]["w"] = floor
    structures.switch_units(low, NETS)


def test_switch_just_under_the_least_length_is_refused():
    short = copy.deepcopy(SWITCH)
    short["driver_p"]["l"] = 0.125
    with pytest.raises(tech.RuleError, match=r"switch driver_p: "):
        structures.switch_units(short, NETS)


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("driver_n"), r"must be exactly n, p, driver_n, driver_p"),
    (lambda sizes: sizes.update(extra={"w": 1.0, "l": 0.13}), r"must be exactly"),
    (lambda sizes: sizes.update(n={"w": 1.0}), r"switch n = .*takes w, l and fingers"),
    (lambda sizes: sizes.update(p="wide"), r"switch p = 'wide'"),
])
def test_switch_sizes_that_are_missing_or_garbled_are_refused(change, message):
    broken = copy.deepcopy(SWITCH)
    change(broken)
    with pytest.raises(tech.RuleError, match=message):
        structures.switch_units(broken, NETS)


def test_switch_without_a_driver_rail_is_refused():
    nets = dict(NETS)
    del nets["vdd"]
    with pytest.raises(tech.RuleError, match="no net for vdd"):
        structures.switch_units(SWITCH, nets)


def test_a_column_order_that_drops_a_terminal_is_refused():
    layout = tech.new_layout()
    n_units, _ = structures.switch_units(SWITCH, NETS)
    block = SymmetricBlock(Canvas(layout, "bad"), {})
    block.add_row(SymmetricRow("n", "p", "vss", units=n_units, columns={"MNS": "dg"},
                               routes={"MNS": {"g": "up", "s": "up"}, "MND": {"g": "up"}}))
    with pytest.raises(tech.RuleError, match=r"column order 'dg' of MNS is not an order of dsg"):
        block.build(["a", "b", "en"])


# sampling cell

def test_sample_schematic_holds_both_sides(sizes):
    cell = sample.subckt(sizes["sample"])
    assert cell.ports == sample.PORTS
    assert len(cell.instances) == 20
    switches = {instance.name: instance for instance in cell.instances if instance.name.startswith(("MNS", "MPS"))}
    assert switches["MNSP"].nets == ["topp", "gatep", "vinp", "vss"]
    assert switches["MPSN"].nets == ["topn", "gatebn", "vinn", "vdd"]


def test_sample_gate_is_a_nor_of_the_inverted_clock_and_pd(sizes):
    cell = sample.subckt(sizes["sample"])
    nets = {instance.name: instance.nets for instance in cell.instances}
    assert nets["MNAP"][:3] == ["gatep", "clkbp", "vss"] and nets["MNBP"][:3] == ["gatep", "pd", "vss"]
    assert nets["MPAP"][:3] == ["stackp", "clkbp", "vdd"] and nets["MPBP"][:3] == ["gatep", "pd", "stackp"]
    assert nets["MNCP"][:3] == ["clkbp", "clk", "vss"]


def test_sample_sizes_that_are_missing_are_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[sample.switch]\nn = { w = 1.2, l = 0.13 }\n")
    with pytest.raises(tech.RuleError, match=r"\[sample\] holds switch; it needs exactly switch, gate and clock"):
        sample.load_sizes(path)
    path.write_text("[comparator]\n")
    with pytest.raises(tech.RuleError, match=r"no readable \[sample\] table"):
        sample.load_sizes(path)
    with pytest.raises(tech.RuleError, match="no sizes file"):
        sample.load_sizes(tmp_path / "none.toml")


def test_sample_layout_labels_every_port(sizes):
    canvas, _ = sample.layout(sizes["sample"], tech.new_layout())
    assert labels(canvas.cell) == set(sample.PORTS)


def test_sample_input_and_top_plate_tracks_are_apart(sizes):
    _, block = sample.layout(sizes["sample"], tech.new_layout())
    tracks = [entry for entry, _ in block.tracks[0]]
    assert tracks[0] == ("vinp", "vinn") and tracks[-1] == ("topp", "topn")


# core

def test_core_ports_follow_the_switching_list(sizes):
    scheme = sizes["scheme"]
    found = core.ports(scheme)
    assert found[:7] == ["vdd", "vss", "vinp", "vinn", "clk", "pd", "ck"]
    assert found[-2:] == ["outp", "outn"]
    assert found[7:-2] == cdac.ports(scheme)[4:]


def test_core_places_each_cell_once_on_its_ports(sizes):
    cell = core.subckt(sizes)
    by_model = {instance.model: instance for instance in cell.instances}
    assert set(by_model) == {cdac.NAME, sample.NAME, comparator.NAME}
    assert by_model[comparator.NAME].nets == ["vdd", "vss", "ck", "topp", "topn", "outp", "outn"]
    assert len(by_model[cdac.NAME].nets) == len(cdac.ports(sizes["scheme"]))
    assert by_model[sample.NAME].nets[-2:] == ["topp", "topn"]
    assert all(not instance.params for instance in cell.instances)


@pytest.mark.parametrize("switch, message", [("boot", "sar8_sample_boot is not drawn yet"),
                                             ("nokit", "switch = 'nokit'; the core takes plain or boot")])
def test_core_refuses_a_switch_it_cannot_place(switch, message):
    with pytest.raises(tech.RuleError, match=message):
        core.load_sizes(switch=switch)


def test_core_labels_every_port_and_only_in_its_own_cell(sizes, drawn):
    assert labels(drawn.cell) == set(core.ports(sizes["scheme"]))
    for child in drawn.cell.each_child_cell():
        assert not labels(drawn.layout.cell(child))


def test_core_top_plate_risers_are_mirror_images(drawn):
    layout = drawn.layout
    metal = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.layer("TopMetal2"))))
    metal.merge()
    boxes = sorted(polygon.bbox() for polygon in metal.each())
    assert len(boxes) == 2
    left, right = boxes
    assert (left.left, left.bottom, left.right, left.top) == (-right.right, right.bottom, -right.left, right.top)
    assert right.width() >= tech.nm("TM2_a")


def test_core_check_names_the_dac_nets_as_the_extraction_does(sizes):
    sides = core.sides(sizes["scheme"])
    assert sides[0].startswith("topp=xdac_bpp1_vss:32,")
    assert sides[1].startswith("topn=xdac_bpn1_vss:32,")
    assert len(sides[0].split(",")) == len(cdac.switched(switching.load()))


@pytest.mark.parametrize("clk, pd, on", [(1.2, 0.0, True), (0.0, 0.0, False), (1.2, 1.2, False), (0.0, 1.2, False)])
def test_sample_gates_conduct_only_while_clk_is_high_and_pd_low(tmp_path, sizes, clk, pd, on):
    from benches.common import read_values, run_ngspice
    from sizing.adc import TYPICAL
    from sizing.spice import header

    cell = sample.subckt(sizes["sample"])
    deck = "\n".join([
        "* sampling gates", header(TYPICAL).rstrip(), cell.text().rstrip(),
        "vdd vdd 0 1.2", f"vclk clk 0 {clk}", f"vpd pd 0 {pd}", "vinp vinp 0 0.6", "vinn vinn 0 0.6",
        "vtopp topp 0 0.59", "vtopn topn 0 0.61",
        "xsample vdd 0 clk pd vinp vinn topp topn sar8_sample",
        ".control", "set num_threads=1", "op",
        "let gate = v(xsample.gatep)", "let gateb = v(xsample.gatebn)", "let current = abs(i(vtopp))",
        "print gate gateb current > gates.txt", "quit", ".endc", ".end", ""])
    (path,) = run_ngspice(tmp_path, deck, ["gates.txt"])
    values = read_values(path, ("gate", "gateb", "current"))
    if on:
        assert values["gate"] > 1.1 and values["gateb"] < 0.1 and values["current"] > 1e-6
    else:
        assert values["gate"] < 0.1 and values["gateb"] > 1.1 and values["current"] < 1e-9
