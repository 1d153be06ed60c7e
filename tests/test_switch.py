import copy
import re
import tomllib

import klayout.db as db
import pytest

from hearthlay import gallery, netlist, structures, tech, xschem
from hearthlay.devices import MODELS
from signoff_cell import run_checks

TYPICAL = {"n": {"w": 1.2, "l": 0.13}, "p": {"w": 2.4, "l": 0.13, "fingers": 2},
           "driver_n": {"w": 0.3, "l": 0.13}, "driver_p": {"w": 0.6, "l": 0.13}}
PORTS = ["a", "b", "en", "vdd", "vss"]
STEP = tech.GRID / 1000


def sized(role, **change):
    sizes = copy.deepcopy(TYPICAL)
    sizes[role].update(change)
    return sizes


def length_rule(role):
    return "Gat_a1" if role.endswith("n") else "Gat_a2"


def refused(sizes, message):
    layout = tech.new_layout()
    with pytest.raises(tech.RuleError, match=message):
        structures.switch(layout, sizes)
    assert layout.cells() == 0


@pytest.fixture(scope="module")
def typical():
    layout = tech.new_layout()
    return structures.switch(layout, TYPICAL, name="switch_typical")


# floors of every role

@pytest.mark.parametrize("role", structures.SWITCH_ROLES)
def test_width_just_under_act_a_is_refused_and_at_it_is_drawn(role):
    floor = tech.nm("Act_a") / 1000
    under = round(floor - STEP, 3)
    refused(sized(role, w=under, fingers=1),
            rf"^switch {role}: w = {under} um over 1 finger gives {under:g} um a finger, under the least Activ "
            rf"width {floor:g} um \(Act\.a\)")
    drawn = structures.switch(tech.new_layout(), sized(role, w=floor, fingers=1))
    assert drawn.sizes[role] == (floor, TYPICAL[role]["l"], 1)


@pytest.mark.parametrize("role", structures.SWITCH_ROLES)
def test_length_just_under_the_least_gate_length_is_refused_and_at_it_is_drawn(role):
    rule = length_rule(role)
    floor = tech.rule(rule)
    under = round(floor - STEP, 3)
    refused(sized(role, l=under),
            rf"^switch {role}: l = {under} um is under the kit's least gate length {floor} um "
            rf"\({re.escape(rule.replace('_', '.'))}\)")
    structures.switch(tech.new_layout(), sized(role, l=floor))


@pytest.mark.parametrize("role", structures.SWITCH_ROLES)
def test_no_fingers_is_refused_and_one_is_drawn(role):
    refused(sized(role, fingers=0), rf"^switch {role}: fingers = 0: a device has a whole number of fingers, at least 1")
    drawn = structures.switch(tech.new_layout(), sized(role, fingers=1))
    assert drawn.sizes[role][2] == 1


def test_off_grid_width_is_refused():
    refused(sized("p", w=2.403), r"^switch p: w = 2.403 um over 2 fingers gives 1.2015 um a finger, off the 5 nm grid")


# bad sizes

@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.update(driver=sizes.pop("driver_n")),
     r"^switch: sizes driver, driver_p, n, p must be exactly n, p, driver_n, driver_p \(no driver_n; unknown driver\)"),
    (lambda sizes: sizes.pop("driver_p"),
     r"^switch: sizes driver_n, n, p must be exactly n, p, driver_n, driver_p \(no driver_p\)"),
    (lambda sizes: sizes.update(nmos=sizes.pop("n"), pmos=sizes.pop("p")),
     r"^switch: sizes .* \(no n or p; unknown nmos and pmos\)"),
    (lambda sizes: sizes.update(p="wide"), r"^switch p = 'wide': a device takes w, l and fingers"),
    (lambda sizes: sizes.update(n={"w": 1.2}), r"^switch n = \{'w': 1.2\}: a device takes w, l and fingers"),
    (lambda sizes: sizes.update(n={"w": 1.2, "l": 0.13, "width": 2}), r"^switch n = .*: a device takes w, l"),
    (lambda sizes: sizes["n"].update(w="1.2"), r"^switch n: w = '1.2' is not a length in um"),
    (lambda sizes: sizes["driver_p"].update(l=None), r"^switch driver_p: l = None is not a length in um"),
    (lambda sizes: sizes["driver_n"].update(fingers="two"), r"^switch driver_n: fingers = 'two': a device has"),
])
def test_wrong_missing_or_garbled_sizes_are_refused(change, message):
    sizes = copy.deepcopy(TYPICAL)
    change(sizes)
    refused(sizes, message)


def test_sizes_that_are_not_a_table_are_refused():
    refused([1.2, 2.4], r"^switch: sizes \[1.2, 2.4\] must be exactly n, p, driver_n, driver_p")
    with pytest.raises(tech.RuleError, match=r"^switch: sizes none must be exactly .* \(no n or p or driver_n"):
        netlist.switch_subckt({})


# drawn cell

def test_rows_hold_the_gate_and_its_driver(typical):
    assert [unit.name for unit in typical.n_units] == ["MND", "MNS"]
    assert [unit.name for unit in typical.p_units] == ["MPD", "MPS"]
    assert [ring.kind for ring in typical.block.rings] == ["p", "n"]
    assert [ring.net for ring in typical.block.rings] == ["vss", "vdd"]
    assert typical.block.rings[0].outer.top < typical.block.rings[1].outer.bottom


def test_gate_column_lies_between_a_and_b(typical):
    for index, gate in ((0, "en"), (1, "enb")):
        pins = [pin for pin in typical.block.pins if pin.row == index]
        a = next(pin.x for pin in pins if pin.net == "a")
        b = next(pin.x for pin in pins if pin.net == "b")
        between = [pin.net for pin in pins if min(a, b) < pin.x < max(a, b)]
        assert between == [gate]


def test_a_and_b_tracks_lie_at_the_ends_of_each_channel(typical):
    for tracks in typical.block.tracks.values():
        names = [net for net, _ in tracks]
        assert names[0] == "a" and names[-1] == "b"
        assert names[-2] in ("vss", "vdd")


def test_every_port_is_labelled_on_a_metal_pin(typical):
    canvas = typical.canvas
    assert typical.ports == PORTS
    assert sorted(canvas.ports) == sorted(PORTS)
    layout = canvas.layout
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in canvas.cell.shapes(layout.layer(*tech.layer(metal, "text"))).each():
            found.setdefault(shape.text.string, []).append((metal, shape.text.x, shape.text.y))
    assert sorted(found) == sorted(PORTS)
    for net, places in found.items():
        assert len(places) == 1, net
        metal, x, y = places[0]
        pins = db.Region(canvas.cell.shapes(layout.layer(*tech.layer(metal, "pin"))))
        assert any(polygon.inside(db.Point(x, y)) for polygon in pins.each()), net


def test_default_name_carries_every_size():
    name = structures.switch_name(TYPICAL)
    assert name == "switch_n1200x130_p2400x130f2_dn300x130_dp600x130"
    assert structures.switch(tech.new_layout(), TYPICAL).canvas.cell.name == name
    assert netlist.switch_subckt(TYPICAL).name == name


# netlist

def test_netlist_holds_exactly_the_drawn_devices_and_ports(typical):
    cell = netlist.switch_subckt(TYPICAL, "switch_typical")
    assert cell.ports == PORTS
    drawn = set()
    for units, body in ((typical.n_units, "vss"), (typical.p_units, "vdd")):
        for unit in units:
            params = unit.device.params
            drawn.add((unit.name, params["model"], unit.nets["d"], unit.nets["g"], unit.nets["s"], body, params["w"],
                       params["l"], params["ng"]))
    listed = {(instance.name, instance.model, *instance.nets, instance.params["w"], instance.params["l"],
               instance.params["ng"]) for instance in cell.instances}
    assert listed == drawn
    assert len(cell.instances) == 4
    assert {instance.params["m"] for instance in cell.instances} == {1}
    assert {instance.model for instance in cell.instances} == set(MODELS.values())


def test_netlist_wires_a_transmission_gate_and_its_inverter():
    lines = netlist.switch_subckt(TYPICAL, "tg").text().splitlines()
    assert lines == [
        ".subckt tg a b en vdd vss",
        "XMNS b en a vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1",
        "XMND enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
        "XMPS b enb a vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1",
        "XMPD enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
        ".ends tg",
    ]


def test_netlist_refuses_what_the_layout_refuses():
    with pytest.raises(tech.RuleError, match=r"^switch driver_n: l = 0.125 um is under .* \(Gat\.a1\)"):
        netlist.switch_subckt(sized("driver_n", l=0.125))


def test_views_list_the_typical_switch():
    names = [cell.name for cell in xschem.primitives()]
    assert structures.switch_name(TYPICAL) in names
    cell = next(cell for cell in xschem.primitives() if cell.name.startswith("switch_"))
    assert xschem.directions(cell) == {"a": "iopin", "b": "opin", "en": "ipin", "vdd": "iopin", "vss": "iopin"}


# gallery

def test_gallery_lists_the_switch_cases():
    cases = {entry.name: entry for entry in gallery.CASES if entry.primitive == "switch"}
    assert sorted(cases) == ["lib_switch_large", "lib_switch_least", "lib_switch_typical"]
    assert cases["lib_switch_typical"].size == TYPICAL
    floor = {"w": tech.nm("Act_a") / 1000, "l": tech.rule("Gat_a1")}
    assert cases["lib_switch_least"].size == {role: floor for role in structures.SWITCH_ROLES}
    config = tomllib.loads(gallery.CONFIG.read_text())
    listed = {cell["name"]: cell for cell in config["cell"]}
    for name in cases:
        assert listed[name]["ports"] == " ".join(PORTS)
        assert listed[name]["row"] is False


def test_least_switch_passes_drc_and_lvs(tmp_path):
    entry = next(entry for entry in gallery.CASES if entry.name == "lib_switch_least")
    layout = tech.new_layout()
    _, cell, _ = gallery.draw(entry, layout)
    run = run_checks(tmp_path, entry.name, layout, ["drc", "lvs"], cell.text())
    report = run.stdout + run.stderr
    lines = run.stdout.strip().splitlines()
    verdicts = [line for line in lines if line.split()[:2] in (["PASS", "drc"], ["PASS", "lvs"])]
    assert run.returncode == 0, report
    assert len(verdicts) == 2, report
