import copy

import klayout.db as db
import pytest

from hearthlay import devices, tech
from hearthlay.shapes import Canvas
from hearthlay.structures import Unit, ring
from hearthlay.symmetric import SymmetricBlock, SymmetricRow
from sar8 import comparator

PARTNERS = {"ap": "an", "an": "ap"}

# kind, w and l in um, and the rule that refuses the size or None where it is drawn
TAPS = [
    ("ptap", 0.3, 0.3, "Act.d"),
    ("ptap", 0.4, 0.4, "pSD.k"),
    ("ptap", 0.44, 0.44, None),
    ("ptap", 0.3, 0.63, "pSD.k"),
    ("ptap", 0.3, 0.635, None),
    ("ptap", 0.3, 0.4, "Act.d"),
    ("ptap", 0.35, 0.35, "pSD.k"),
    ("ntap", 0.3, 0.3, "Act.d"),
    ("ntap", 0.35, 0.35, None),
    ("ntap", 0.3, 0.4, "Act.d"),
    ("ntap", 0.3, 0.41, None),
]

# kind, inside width and height in nm, and the rule that refuses it or None
RINGS = [
    ("n", 385, 385, "Act.e"),
    ("n", 390, 390, None),
    ("p", 550, 550, "pSD.l"),
    ("p", 560, 560, None),
    ("p", 360, 3000, "pSD.b"),
    ("p", 370, 3000, None),
    ("p", 370, 860, "pSD.l"),
    ("p", 370, 870, None),
    ("n", 210, 710, "Act.e"),
    ("n", 210, 715, None),
    ("n", 205, 3000, "Act.b"),
]


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


def escaped(rule):
    return rule.replace(".", r"\.")


@pytest.mark.parametrize("kind, w, l, rule", TAPS)
def test_tap_floor(kind, w, l, rule):
    layout = tech.new_layout()
    if rule is None:
        tap = devices.tap(layout, kind, w, l)
        active = region(layout, tap.cell, "Activ")
        assert active.bbox() == db.Box(0, 0, round(w * 1000), round(l * 1000))
        return
    with pytest.raises(tech.RuleError, match=rf"^{kind} w = {w} um by l = {l} um .*\({escaped(rule)}\)$"):
        devices.tap(layout, kind, w, l)


def test_ntap_has_no_implant_floor():
    devices.tap(tech.new_layout(), "ntap", 0.35, 0.35)
    with pytest.raises(tech.RuleError, match=r"ptap w = 0.35 um by l = 0.35 um .*\(pSD\.k\)"):
        devices.tap(tech.new_layout(), "ptap", 0.35, 0.35)


@pytest.mark.parametrize("kind, width, height, rule", RINGS)
def test_ring_floor(kind, width, height, rule):
    layout = tech.new_layout()
    inner = db.Box(0, 0, width, height)
    if rule is None:
        guard = ring(layout, kind, inner, "vss", "name")
        assert guard.inner == inner
        assert guard.canvas.cell.name == "ring_name"
        return
    inside = rf"^ring name \({kind}\): inside {width / 1000:g} by {height / 1000:g} um "
    with pytest.raises(tech.RuleError, match=inside + rf".*\({escaped(rule)}\)$"):
        ring(layout, kind, inner, "vss", "name")


def test_narrow_p_ring_names_the_implant_opening():
    with pytest.raises(tech.RuleError) as refusal:
        ring(tech.new_layout(), "p", db.Box(0, 0, 360, 3000), "vss", "name")
    assert str(refusal.value) == ("ring name (p): inside 0.36 by 3 um leaves a pSD opening 0.3 by 2.94 um inside its "
                                  "0.03 um margin (pSD.c1), narrower than the least pSD space 0.31 um (pSD.b)")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_short_gate_floor(kind):
    with pytest.raises(tech.RuleError, match=rf"^short {kind} l = 0.295 um .*neck 0.3 um .*Gat\.d, Cnt\.f"):
        devices.mos(tech.new_layout(), kind, 0.15, 0.295, short=True)
    layout = tech.new_layout()
    device = devices.mos(layout, kind, 0.15, 0.3, short=True)
    gate = region(layout, device.cell, "GatPoly") & region(layout, device.cell, "Activ")
    assert gate.bbox().width() == 300


def test_short_gate_floor_reads_the_kit():
    assert tech.short_gate_floor() == round((tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d")) * 1000)
    assert tech.short_gate_floor() == 300


@pytest.mark.parametrize("key, rule", [("active", "Act_d"), ("active_hole", "Act_e"), ("implant", "pSD_k"),
                                       ("implant_hole", "pSD_l")])
def test_area_floors_equal_the_rule_file(key, rule):
    assert tech.area_rules()[key] == round(tech.rule(rule) * 1e6)


@pytest.mark.parametrize("key, rule", [("implant_margin", "pSD_c1"), ("implant_space", "pSD_b")])
def test_implant_margins_equal_the_rule_file(key, rule):
    assert tech.area_rules()[key] == round(tech.rule(rule) * 1000)


def test_kit_without_a_rule_file_is_refused():
    with pytest.raises(tech.KitError, match=r"kit 'nokit' is not installed"):
        tech.area_rules("nokit")


def test_rule_file_without_a_floor_is_refused(monkeypatch):
    values = {name: value for name, value in tech.rules().items() if name != "pSD_k"}
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: values)
    with pytest.raises(tech.KitError, match=r"lacks pSD_k"):
        tech.area_rules()


def test_tap_floor_follows_the_rule_file(monkeypatch):
    with pytest.raises(tech.RuleError, match=r"\(pSD\.k\)"):
        devices.tap(tech.new_layout(), "ptap", 0.4, 0.4)
    values = dict(tech.rules(), pSD_k=0.2)
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: values)
    devices.tap(tech.new_layout(), "ptap", 0.4, 0.4)


# dog-bone fingers

def test_least_finger_and_contacted_width():
    assert devices.min_finger_width() == tech.nm("Act_a") == 150
    assert devices.contacted_width() == tech.nm("Cnt_a") + 2 * tech.nm("Cnt_c") == 300


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_under_act_a_is_refused(kind):
    with pytest.raises(tech.RuleError, match=r"w = 0.145 um .*under the least Activ width 0.15 um \(Act\.a\)"):
        devices.mos(tech.new_layout(), kind, 0.145, 0.13)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w, fingers", [(0.15, 1), (0.2, 1), (0.295, 1), (0.3, 2)])
def test_dog_bone_widens_round_each_contact(kind, w, fingers):
    layout = tech.new_layout()
    device = devices.mos(layout, kind, w, 0.13, fingers)
    finger = round(w * 1000) // fingers
    active = region(layout, device.cell, "Activ").merged()
    gates = region(layout, device.cell, "GatPoly") & active
    cuts = region(layout, device.cell, "Cont") & active
    assert gates.count() == fingers
    assert {gate.bbox().height() for gate in gates.each()} == {finger}
    assert cuts.count() == fingers + 1
    for cut in cuts.each():
        box = cut.bbox()
        column = active & db.Region(db.Box(box.left, active.bbox().bottom, box.right, active.bbox().top))
        assert column.bbox().height() == devices.contacted_width()
        for gate in gates.each():
            gap = max(gate.bbox().left - box.right, box.left - gate.bbox().right)
            assert gap >= tech.nm("Gat_d") + tech.nm("Cnt_c") == 140
    assert active.enclosing_check(cuts, tech.nm("Cnt_c")).is_empty()


def test_contacted_finger_is_one_rectangle():
    layout = tech.new_layout()
    device = devices.mos(layout, "nmos", 0.3, 0.13)
    shapes = list(device.cell.shapes(layout.layer(*tech.layer("Activ"))).each())
    assert len(shapes) == 1 and shapes[0].is_box()
    assert shapes[0].box.height() == 300


def test_dog_bone_pmos_implant_and_well_enclose_the_bones():
    layout = tech.new_layout()
    device = devices.mos(layout, "pmos", 0.15, 0.13)
    active = region(layout, device.cell, "Activ").merged()
    assert active.bbox().height() > 150
    for name, rule in (("pSD", "pSD_c"), ("NWell", "NW_c")):
        cover = region(layout, device.cell, name).merged()
        assert (active - cover).is_empty(), name
        assert cover.enclosing_check(active, tech.nm(rule)).is_empty(), name
    assert tech.nm("pSD_c") == 180 and tech.nm("NW_c") == 310


# refusals that name the device

def build_block(row, ports):
    block = SymmetricBlock(Canvas(tech.new_layout(), "top"), PARTNERS)
    block.add_row(row)
    block.build(ports)


def test_mirrored_unit_under_act_a_names_the_unit():
    unit = Unit("MINP1", "nmos", 0.145, 0.13, 1, {"d": "ap", "g": "bias", "s": "vss"})
    row = SymmetricRow("pair", "p", "vss", units=[unit])
    with pytest.raises(tech.RuleError, match=r"^MINP1: w = 0.145 um .*\(Act\.a\)"):
        build_block(row, ["vss", "ap", "an", "bias"])


def test_centre_unit_off_grid_names_the_unit():
    unit = Unit("MTAIL1", "nmos", 0.152, 0.13, 1, {"d": "tail", "g": "bias", "s": "vss"})
    row = SymmetricRow("tail", "p", "vss", centre=[unit])
    with pytest.raises(tech.RuleError, match=r"^MTAIL1: w = 0.152 um .*off the 5 nm grid"):
        build_block(row, ["vss", "tail", "bias"])


def test_comparator_tail_off_grid_names_the_tail():
    sizes = copy.deepcopy(comparator.load_sizes())
    sizes["tail"]["w"] = round(sizes["tail"]["w"] + 0.001, 6)
    with pytest.raises(tech.RuleError, match=r"^MTAIL: w = .* off the 5 nm grid"):
        comparator.tail_lines(sizes)
