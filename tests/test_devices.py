import klayout.db as db
import pytest

from hearthlay import devices, netlist, structures, tech
from hearthlay.shapes import Canvas
from signoff_cell import run_checks

PAST_ARRAY = [(1.66, 1.66, 4, 4)]
UNDER_ARRAY = [(1.655, 1.655, 4, 4), (1.66, 1.655, 5, 4), (1.655, 1.66, 4, 5)]
LARGEST_TAP = (4.0, 4.0)


def least_width():
    return tech.rule("Act_a")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_just_under_least_is_refused(kind):
    width = round(least_width() - 0.005, 3)
    with pytest.raises(tech.RuleError, match=rf"w = {width} um.*under the least Activ width 0.15 um \(Act.a\)"):
        devices.mos(tech.new_layout(), kind, width, 0.13)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_just_over_least_is_drawn(kind):
    width = round(least_width() + 0.005, 3)
    device = devices.mos(tech.new_layout(), kind, width, 0.13)
    layout = device.cell.layout()
    active = db.Region(device.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    poly = db.Region(device.cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
    assert (active & poly).bbox().height() == round(width * 1000)


def test_least_width_reads_the_kit():
    assert devices.min_finger_width() == round(least_width() * 1000)


def test_length_off_grid_is_refused():
    with pytest.raises(tech.RuleError, match=r"l = 0.132 um is off the 5 nm grid"):
        devices.mos(tech.new_layout(), "nmos", 1.0, 0.132)


def test_length_under_least_is_refused():
    length = round(tech.rule("Gat_a1") - 0.005, 3)
    with pytest.raises(tech.RuleError, match=r"under the kit's least gate length"):
        devices.mos(tech.new_layout(), "nmos", 1.0, length)


def test_zero_fingers_is_refused():
    with pytest.raises(tech.RuleError, match=r"fingers = 0"):
        devices.mos(tech.new_layout(), "nmos", 1.0, 0.13, 0)


def test_finger_width_off_grid_is_refused():
    with pytest.raises(tech.RuleError, match=r"off the 5 nm grid"):
        devices.mos(tech.new_layout(), "nmos", 1.0, 0.13, 3)


def test_unknown_kind_is_refused():
    with pytest.raises(tech.RuleError, match=r"unknown device kind 'nfet'"):
        devices.mos(tech.new_layout(), "nfet", 1.0, 0.13)
    with pytest.raises(tech.RuleError, match=r"unknown tap kind 'ptie'"):
        devices.tap(tech.new_layout(), "ptie", 0.3, 1.0)


def test_tap_under_least_is_refused():
    with pytest.raises(tech.RuleError, match=r"under the least contacted tap"):
        devices.tap(tech.new_layout(), "ptap", 0.295, 1.0)


def cut_array(device):
    """Columns, rows and the set of gaps between neighbouring cuts each way, from the drawn Cont."""
    cell = device.cell
    boxes = [shape.bbox() for shape in cell.shapes(cell.layout().layer(*tech.layer("Cont"))).each()]
    size = tech.nm("Cnt_a")
    assert all(box.width() == size and box.height() == size for box in boxes)
    lefts, bottoms = sorted({box.left for box in boxes}), sorted({box.bottom for box in boxes})
    assert len(boxes) == len(lefts) * len(bottoms)
    across = {b - a - size for a, b in zip(lefts, lefts[1:])}
    up = {b - a - size for a, b in zip(bottoms, bottoms[1:])}
    return len(lefts), len(bottoms), across, up


def cuts_at_cnt_b(side):
    inside = tech.to_nm(side, "side") - 2 * tech.nm("Cnt_c")
    return (inside + tech.nm("Cnt_b")) // (tech.nm("Cnt_a") + tech.nm("Cnt_b"))


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("w, l, columns, rows", PAST_ARRAY)
def test_tap_past_the_array_limit_is_spaced_by_cnt_b1(kind, w, l, columns, rows):
    limit = round(tech.rule("Cnt_b1_nr"))
    assert cuts_at_cnt_b(w) > limit and cuts_at_cnt_b(l) > limit
    drawn = cut_array(devices.tap(tech.new_layout(), kind, w, l))
    assert drawn == (columns, rows, {tech.nm("Cnt_b1")}, {tech.nm("Cnt_b1")})


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("w, l, columns, rows", UNDER_ARRAY)
def test_tap_within_the_array_limit_keeps_cnt_b(kind, w, l, columns, rows):
    assert min(columns, rows) == round(tech.rule("Cnt_b1_nr"))
    assert (columns, rows) == (cuts_at_cnt_b(w), cuts_at_cnt_b(l))
    drawn = cut_array(devices.tap(tech.new_layout(), kind, w, l))
    assert drawn == (columns, rows, {tech.nm("Cnt_b")}, {tech.nm("Cnt_b")})


def test_tap_without_cnt_b1_fails_clearly(monkeypatch):
    values = {name: value for name, value in tech.rules().items() if name != "Cnt_b1"}
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: values)
    with pytest.raises(tech.KitError, match=r"has no rule Cnt_b1"):
        devices.tap(tech.new_layout(), "ptap", 0.3, 1.0)


def test_taps_pass_signoff_drc(tmp_path):
    sizes = [(w, l) for w, l, _, _ in PAST_ARRAY + UNDER_ARRAY] + [LARGEST_TAP]
    assert max(max(size) for size in sizes) == min(LARGEST_TAP)
    layout = tech.new_layout()
    top = Canvas(layout, "taps")
    for row, kind in enumerate(["ptap", "ntap"]):
        for column, (w, l) in enumerate(sizes):
            tap = devices.tap(layout, kind, w, l)
            top.place(tap.canvas, column * 8000, row * 8000)
        columns, rows, across, up = cut_array(tap)
        assert across == up == {tech.nm("Cnt_b1")} and min(columns, rows) > round(tech.rule("Cnt_b1_nr"))
    run = run_checks(tmp_path, "taps", layout, ["drc"])
    lines = run.stdout.strip().splitlines()
    report = run.stdout + run.stderr
    drc = [line for line in lines if line.split()[:2] in (["PASS", "drc"], ["FAIL", "drc"], ["ERROR", "drc"])]
    assert run.returncode == 0, report
    assert len(drc) == 1 and drc[0].startswith("PASS") and "1 of 1 items passed" in drc[0], report
    assert lines[-1].startswith("SIGNOFF PARTIAL"), report


def test_missing_kit_fails_clearly():
    with pytest.raises(tech.KitError, match=r"kit 'nokit' is not installed"):
        tech.rules("nokit")
    with pytest.raises(tech.KitError, match=r"kit 'nokit' is not installed"):
        tech.layers("nokit")


def test_missing_kit_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match=r"PDK_ROOT is not set"):
        tech.kit_root()


def test_garbled_rule_file_fails(tmp_path, monkeypatch):
    folder = tmp_path / "nokit" / "libs.tech/klayout/tech/drc/rule_decks"
    folder.mkdir(parents=True)
    (folder / "sg13g2_tech_default.json").write_text("{ not json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=r"not the kit's rule file"):
        tech.rules("nokit")


def test_mim_floor_is_the_larger_of_width_and_area():
    side = tech.mim_floor()
    assert side >= tech.nm("Mim_a")
    assert side * side >= tech.rule("Mim_f") * 1e6
    assert (side - tech.GRID) ** 2 < tech.rule("Mim_f") * 1e6 or side - tech.GRID < tech.nm("Mim_a")
    assert side == 1145


def test_mos_terminals_and_fingers():
    layout = tech.new_layout()
    device = devices.mos(layout, "nmos", 2.0, 0.15, 2)
    poly = db.Region(device.cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
    active = db.Region(device.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    gates = poly & active
    assert gates.count() == 2
    assert all(gate.bbox().width() == 150 and gate.bbox().height() == 1000 for gate in gates.each())
    assert set(device.terminals) == {"d", "g", "s"}
    assert device.terminals["d"].bottom > active.bbox().top
    assert device.terminals["s"].top < active.bbox().bottom


def test_pair_order_and_bad_input():
    units = structures.pair_units("nmos", 4.0, 0.15, 2, 2, {"d": "da"}, {"d": "db"}, "ABBA")
    assert [unit.name[0] for unit in units] == list("ABBA")
    assert all(unit.w == 2.0 for unit in units)
    units = structures.pair_units("nmos", 4.0, 0.15, 2, 2, {"d": "da"}, {"d": "db"}, "ABAB")
    assert [unit.name[0] for unit in units] == list("ABAB")
    with pytest.raises(tech.RuleError, match=r"even count of units"):
        structures.pair_units("nmos", 3.0, 0.15, 1, 3, {}, {}, "ABBA")
    with pytest.raises(tech.RuleError, match=r"unknown pair style 'AABB'"):
        structures.pair_units("nmos", 4.0, 0.15, 1, 2, {}, {}, "AABB")


@pytest.mark.parametrize("fingers", [1, 2])
def test_pair_refusal_names_the_width_a_side(fingers):
    least = devices.min_finger_width()
    units = 2
    under = round((least - tech.GRID) * units * fingers / 1000, 3)
    split = rf"w = {under} um a side over {units} units of {fingers} fingers? gives {(least - tech.GRID) / 1000:g} um a finger"
    with pytest.raises(tech.RuleError, match=split + r", under the least Activ width"):
        structures.pair_units("nmos", under, 0.15, fingers, units, {}, {})
    with pytest.raises(tech.RuleError, match=split):
        structures.pair(tech.new_layout(), "nmos", under, 0.15, fingers, units)
    over = round((least + tech.GRID) * units * fingers / 1000, 3)
    layout = tech.new_layout()
    canvas, _ = structures.pair(layout, "nmos", over, 0.15, fingers, units)
    gates = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly")))) & \
        db.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    assert gates.count() == 2 * units * fingers
    assert {gate.bbox().height() for gate in gates.each()} == {least + tech.GRID}


def test_pair_refusal_message_reads_whole():
    with pytest.raises(tech.RuleError) as refusal:
        structures.pair_units("nmos", 0.28, 0.15, 1, 2, {}, {})
    assert str(refusal.value) == ("w = 0.28 um a side over 2 units of 1 finger gives 0.14 um a finger, under the least "
                                  "Activ width 0.15 um (Act.a)")


def test_ring_is_one_closed_loop():
    layout = tech.new_layout()
    guard = structures.ring(layout, "p", db.Box(0, 0, 4000, 3000), "vss", "test")
    active = db.Region(guard.canvas.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ")))).merged()
    assert active.count() == 1
    assert next(active.each()).holes() == 1
    with pytest.raises(tech.RuleError, match=r"unknown ring kind 'x'"):
        structures.ring(layout, "x", db.Box(0, 0, 4000, 3000), "vss", "bad")


def test_subckt_refuses_m_on_own_cells():
    cell = netlist.Subckt("top", ["a"])
    with pytest.raises(tech.RuleError, match=r"m on subcircuit"):
        cell.add("X1", ["a"], "sar8_comparator", m=2)


def test_pair_draws_its_units_in_a_closed_ring(tmp_path):
    from hearthlay.checks import rings

    layout = tech.new_layout()
    canvas, _ = structures.pair(layout, "nmos", 4.0, 0.15, 2, 2, "ABBA", name="pair_test")
    gates = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly")))) & \
        db.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    assert gates.count() == 8
    assert set(canvas.ports) == {"da", "db", "ga", "gb", "s", "b"}
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    assert rings.check_layout(path) == ([], 1)


def test_via_stack_from_cont_to_top_metal_keeps_the_kit_rules():
    from hearthlay import shapes

    layout = tech.new_layout()
    canvas = shapes.Canvas(layout, "stack")
    canvas.via(0, 6, 0, 0)
    top = db.Region(canvas.cell.shapes(canvas.index("TopMetal1"))).bbox()
    cut = db.Region(canvas.cell.shapes(canvas.index("TopVia1"))).bbox()
    assert cut.width() == tech.nm("TV1_a")
    assert top.width() >= tech.nm("TM1_a")
    assert (top.width() - cut.width()) // 2 >= tech.nm("TV1_d")
    metal5 = db.Region(canvas.cell.shapes(canvas.index("Metal5"))).bbox()
    assert (metal5.width() - cut.width()) // 2 >= tech.nm("TV1_c")
    assert db.Region(canvas.cell.shapes(canvas.index("Cont"))).bbox().width() == tech.nm("Cnt_a")
    with pytest.raises(tech.RuleError, match=r"via stack from 3 to 2"):
        canvas.via(3, 2, 0, 0)
    canvas.via(5, 7, 0, 5000)
    upper = db.Region(canvas.cell.shapes(canvas.index("TopMetal2"))).bbox()
    via = db.Region(canvas.cell.shapes(canvas.index("TopVia2"))).bbox()
    assert via.width() == tech.nm("TV2_a")
    assert upper.width() >= tech.nm("TM2_a")
    assert (upper.width() - via.width()) // 2 >= tech.nm("TV2_d")
    assert db.Region(canvas.cell.shapes(canvas.index("TopMetal1"))).bbox().top - 5000 >= (
        via.width() // 2 + tech.nm("TV2_c"))
    with pytest.raises(tech.RuleError, match=r"via stack from 0 to 8"):
        canvas.via(0, 8, 0, 0)


def test_device_shorthands_match_mos():
    layout = tech.new_layout()
    assert devices.nmos(layout, 1.0, 0.13).params["model"] == "sg13_lv_nmos"
    assert devices.pmos(layout, 1.0, 0.13).params["model"] == "sg13_lv_pmos"
    assert devices.ptap(layout, 0.3, 1.0).kind == "ptap"
    assert devices.ntap(layout, 0.3, 1.0).kind == "ntap"


def test_spice_runner_fails_clearly_without_the_kit(monkeypatch, tmp_path):
    from hearthlay import spice

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match=r"kit 'ihp-sg13g2' is not installed"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_spice_failures_keep_failed_measures_for_the_parser():
    from hearthlay import spice

    log = "meas tran x find v(a) at=1n failed!\nError: measure  x  :no such vector\nError: no such vector v(b)\n"
    assert spice.failures(log) == ["Error: no such vector v(b)"]


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1MEG", 1e6), ("3a", 3e-18), ("-4e-3u", -4e-9),
                                         (".5", 0.5), ("1x", None), ("1fF", None), ("inf", None), ("", None)])
def test_spice_numbers_take_their_scale_and_refuse_the_rest(text, value):
    from hearthlay import spice

    found = spice.number(text)
    assert found == (None if value is None else pytest.approx(value, rel=1e-12))
