import itertools

import klayout.db as db
import pytest

from hearthlay import netlist, structures, tech


def offsets(counts):
    order, exact = structures.mirror_order(counts)
    return structures.mirror_offsets(order), order, exact


def largest(found):
    return max(abs(value) for value in found.values())


def count_lists(groups, least, most):
    for counts in itertools.product(range(1, most + 1), repeat=groups):
        if least <= sum(counts) <= most:
            yield list(counts)


@pytest.mark.parametrize("counts, expected", [
    ([1, 1], {1: 1.0}),
    ([1, 4], {1: 0.0}),
    ([1, 1, 2], {1: 1.0, 2: 0.5}),
    ([1, 3], {1: 2 / 3}),
    ([1, 3, 3], {1: 0.0, 2: 0.0}),
])
def test_centroid_offsets(counts, expected):
    found, order, exact = offsets(counts)
    assert {index: abs(value) for index, value in found.items()} == pytest.approx(expected)
    assert exact
    assert sorted(order) == sorted(index for index, count in enumerate(counts) for _ in range(count))


def test_one_to_four_puts_the_diode_in_the_middle():
    order, _ = structures.mirror_order([1, 4])
    assert order == [1, 1, 0, 1, 1]


def test_search_beats_the_image_pairs():
    counts = [1, 3, 3]
    order, exact = structures.mirror_order(counts)
    image = structures.image_order(counts)
    assert structures.placement_score(order, counts) < structures.placement_score(image, counts)
    assert structures.placement_score(order, counts) == (0.0, 0.0)
    assert exact


@pytest.mark.parametrize("counts", [[1, 1], [1, 1, 2]])
def test_counts_without_a_shared_centroid(counts):
    found, _, exact = offsets(counts)
    assert largest(found) > 0
    assert exact


@pytest.mark.parametrize("counts", [*count_lists(2, 2, 7), *count_lists(3, 3, 7)], ids=str)
def test_order_is_the_nearest_of_all_permutations(counts):
    found, order, exact = offsets(counts)
    least = min(largest(structures.mirror_offsets(list(permutation)))
                for permutation in set(itertools.permutations(order)))
    assert largest(found) == pytest.approx(least, abs=1e-9)
    assert exact


@pytest.mark.parametrize("counts, named", [
    ([0, 1], r"the diode has 0 units"),
    ([1, 0], r"output 1 has 0 units"),
    ([-1, 2], r"the diode has -1 units"),
    ([1, -2], r"output 1 has -2 units"),
    ([True, 1], r"the diode has True units"),
    ([1, True], r"output 1 has True units"),
    ([1, 2.0], r"output 1 has 2.0 units"),
    ([1.5, 2], r"the diode has 1.5 units"),
    ([2], r"mirror counts \[2\]: a mirror lists the diode's units and at least one output's"),
])
def test_bad_counts_are_refused(counts, named):
    with pytest.raises(tech.RuleError, match=named):
        structures.mirror_order(counts)
    with pytest.raises(tech.RuleError, match=named):
        structures.mirror(tech.new_layout(), "nmos", 0.15, 1.0, counts)


@pytest.mark.parametrize("counts", [[1, 1], [1, 4], [1, 1, 2], [2, 3, 1], [1, 3, 3]], ids=str)
def test_mirror_units(counts):
    order, exact, units = structures.mirror_units("nmos", 0.15, 1.0, counts)
    assert len(units) == sum(counts) + 2
    assert [units[0].name, units[-1].name] == ["MDUMMY1", "MDUMMY2"]
    for dummy in (units[0], units[-1]):
        assert dummy.nets == {"d": "s", "g": "s", "s": "s"}
    inner = units[1:-1]
    for unit, index in zip(inner, order):
        if index == 0:
            assert unit.nets == {"d": "g", "g": "g", "s": "s"}
        else:
            assert unit.nets == {"d": f"d{index}", "g": "g", "s": "s"}
    drains = ["g"] + [f"d{index}" for index in range(1, len(counts))]
    assert [sum(1 for unit in inner if unit.nets["d"] == drain) for drain in drains] == counts
    assert all(unit.w == 0.15 and unit.l == 1.0 for unit in units)


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for item in cell.begin_shapes_rec(index).each():
            if item.shape().is_text():
                found.add(item.shape().text.string)
    return found


def test_mirror_one_to_four_is_drawn_with_a_shared_centroid():
    layout = tech.new_layout()
    mirror = structures.mirror(layout, "nmos", 0.15, 1.0, [1, 4])
    cell = mirror.canvas.cell
    assert {"g", "d1", "s", "b"} <= labels(layout, cell)

    active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
    gates = sorted((active & poly).each(), key=lambda gate: gate.bbox().center().x)
    assert len(gates) == 7
    assert all(gate.bbox().width() == 1000 and gate.bbox().height() == 150 for gate in gates)

    centres = [gate.bbox().center().x for gate in gates[1:-1]]
    assert mirror.order == [1, 1, 0, 1, 1]
    diode = [x for x, index in zip(centres, mirror.order) if index == 0]
    outputs = [x for x, index in zip(centres, mirror.order) if index == 1]
    assert diode == [centres[2]]
    assert abs(sum(outputs) / len(outputs) - diode[0]) <= 5
    assert mirror.offsets() == {1: 0.0}


def test_mirror_subcircuit_has_every_unit():
    cell = netlist.mirror_subckt("nmos", 0.15, 1.0, [1, 1, 2])
    assert cell.ports == ["g", "d1", "d2", "s", "b"]
    assert len(cell.instances) == 6
    assert [cell.instances[0].name, cell.instances[-1].name] == ["MDUMMY1", "MDUMMY2"]
    assert all(instance.params.get("m", 1) == 1 for instance in cell.instances)
    assert {instance.model for instance in cell.instances} == {"sg13_lv_nmos"}
    assert all(instance.nets[3] == "b" for instance in cell.instances)
    text = cell.text()
    assert text.splitlines()[0] == ".subckt mirror_nmos_w150_l1000_1_1_2 g d1 d2 s b"
    assert "m=2" not in text


def test_unit_under_act_a_is_refused():
    named = r"^mirror unit: w = 0.145 um .*\(Act\.a\)"
    with pytest.raises(tech.RuleError, match=named):
        structures.mirror_units("nmos", 0.145, 1.0, [1, 4])
    with pytest.raises(tech.RuleError, match=named):
        structures.mirror(tech.new_layout(), "nmos", 0.145, 1.0, [1, 4])
    with pytest.raises(tech.RuleError, match=named):
        netlist.mirror_subckt("nmos", 0.145, 1.0, [1, 4])


MIRROR_NETS = [{"d": "bias", "g": "bias", "s": "vss"}, {"d": "tail", "g": "bias", "s": "vss"}]


def test_mirror_side_merges_runs_from_the_axis_outward():
    side = structures.mirror_side("nmos", 0.15, 1.0, [2, 8], MIRROR_NETS, ["MDIODE", "MSRC"])
    assert [(unit.name, unit.fingers, unit.w) for unit in side] == [("MDIODE", 1, 0.15), ("MSRC", 4, 0.6),
                                                                      ("MDUMMY", 1, 0.15)]
    assert side[1].nets == {"d": "tail", "g": "bias", "s": "vss"}
    assert side[-1].nets == {"d": "vss", "g": "vss", "s": "vss"}


def test_mirror_side_numbers_a_group_that_returns():
    side = structures.mirror_side("nmos", 0.15, 1.0, [4, 4], MIRROR_NETS, ["MD", "MS"])
    assert [unit.name for unit in side] == ["MD1", "MS1", "MD2", "MS2", "MDUMMY"]
    assert sum(unit.fingers for unit in side[:-1]) == 4


def test_mirror_side_takes_its_dummy_nets():
    side = structures.mirror_side("nmos", 0.15, 1.0, [2, 8], MIRROR_NETS, ["MD", "MS"],
                                  dummy={"d": "gnd", "g": "gnd", "s": "gnd"})
    assert side[-1].nets == {"d": "gnd", "g": "gnd", "s": "gnd"}


@pytest.mark.parametrize("counts, match", [([1, 4], r"group 0 has an odd count"), ([2, 3], r"group 1 has an odd count"),
                                           ([2, 0], r"output 1 has 0 units")])
def test_mirror_side_refuses_what_cannot_split(counts, match):
    with pytest.raises(tech.RuleError, match=match):
        structures.mirror_side("nmos", 0.15, 1.0, counts, MIRROR_NETS, ["MD", "MS"])


def test_mirror_side_refuses_missing_nets_and_small_units():
    with pytest.raises(tech.RuleError, match=r"need 2 nets and names, not 1 and 2"):
        structures.mirror_side("nmos", 0.15, 1.0, [2, 8], MIRROR_NETS[:1], ["MD", "MS"])
    with pytest.raises(tech.RuleError, match=r"^mirror unit: w = 0.145 um"):
        structures.mirror_side("nmos", 0.145, 1.0, [2, 8], MIRROR_NETS, ["MD", "MS"])
