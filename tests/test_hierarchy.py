import re
from pathlib import Path

import pytest

from hearthlay import netlist, spice, tech, xschem

CASES = Path(__file__).parent / "cases"


def inverter():
    return netlist.inverters_subckt([{"n": {"w": 0.3, "l": 0.13}, "p": {"w": 0.6, "l": 0.13}}])


def buffer(model="inverters_1"):
    cell = netlist.Subckt("buffer", ["a", "y", "vdd", "vss"])
    cell.add("I1", ["a", "mid", "vdd", "vss"], model)
    cell.add("CL", ["mid", "vss"], "cap_cmim", w=1.145, l=1.145, m=1)
    cell.add("I2", ["mid", "y", "vdd", "vss"], model)
    return cell


def handed():
    return [inverter(), buffer()]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    xschem.write_all(handed(), folder)
    path = xschem.run_netlist("buffer", folder / "out", folder=folder)
    return folder, path


def symbol_pins(text):
    return [(name, float(x1) + 2.5, float(y1) + 2.5)
            for x1, y1, name in re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) dir=\w+\}$", text, re.MULTILINE)]


# writer

def test_placed_cell_uses_its_own_symbol_with_a_label_on_each_pin(written):
    folder, _ = written
    schematic = (folder / "buffer.sch").read_text()
    pins = symbol_pins((folder / "inverters_1.sym").read_text())
    assert [name for name, _, _ in pins] == ["in0", "out0", "vdd", "vss"]
    placed = re.findall(r"^C \{inverters_1\.sym\} (\S+) (\S+) 0 0 \{name=(\w+)\}$", schematic, re.MULTILINE)
    assert [name for _, _, name in placed] == ["XI1", "XI2"]

    nets = {"XI1": ["a", "mid", "vdd", "vss"], "XI2": ["mid", "y", "vdd", "vss"]}
    for x, y, name in placed:
        for (port, dx, dy), net in zip(pins, nets[name]):
            start = (int(x) + int(dx), int(y) + int(dy))
            wire = re.search(rf"^N {start[0]} {start[1]} (\S+) (\S+) \{{lab={net}\}}$", schematic, re.MULTILINE)
            assert wire, f"{name} pin {port}: no wire from {start}"
            assert f"C {{lab_pin.sym}} {wire[1]} {wire[2]} " in schematic
    assert "C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CL\n" in schematic


def test_ports_take_the_direction_of_the_placed_pins():
    assert xschem.directions(buffer(), handed()) == {"a": "ipin", "y": "opin", "vdd": "iopin", "vss": "iopin"}


def test_cell_of_devices_only_is_drawn_as_before():
    cell = inverter()
    assert xschem.schematic_text(cell, handed()) == xschem.schematic_text(cell)


def test_unknown_model_is_refused():
    with pytest.raises(tech.RuleError, match=r"instance I1: unknown model 'nokit_inverter', neither a kit device "
                                             r"\(sg13_lv_nmos, .*\) nor a handed cell"):
        xschem.schematic_text(buffer("nokit_inverter"), handed())


def test_placed_cell_not_handed_is_refused(tmp_path):
    with pytest.raises(tech.RuleError, match=r"instance I1: unknown model 'inverters_1'"):
        xschem.write_all([buffer()], tmp_path)
    assert not list(tmp_path.iterdir())


def test_wrong_net_count_on_a_placed_cell_is_refused():
    cell = netlist.Subckt("short", ["a", "y", "vdd"])
    cell.add("I1", ["a", "y", "vdd"], "inverters_1")
    with pytest.raises(tech.RuleError, match=r"instance I1: 3 nets for inverters_1, which has 4 ports"):
        xschem.symbol_text(cell, handed())


def test_parameter_on_a_placed_cell_is_refused():
    cell = buffer()
    cell.instances[0].params["w"] = 1.0
    with pytest.raises(tech.RuleError, match=r"instance I1: parameter 'w' on subcircuit inverters_1, which takes none"):
        xschem.schematic_text(cell, handed())


def test_multiplier_on_a_placed_cell_is_refused():
    with pytest.raises(tech.RuleError, match=r"m on subcircuit inverters_1 of I3: repeat the instance instead"):
        buffer().add("I3", ["a", "y", "vdd", "vss"], "inverters_1", m=2)


def test_cell_that_places_itself_is_refused():
    outer = netlist.Subckt("outer", ["a", "y", "vdd", "vss"])
    outer.add("I1", ["a", "y", "vdd", "vss"], "inner")
    inner = netlist.Subckt("inner", ["a", "y", "vdd", "vss"])
    inner.add("I1", ["a", "y", "vdd", "vss"], "outer")
    with pytest.raises(tech.RuleError, match=r"cell outer places itself: outer > inner > outer"):
        xschem.write_all([outer, inner], "unused")


def test_two_cells_of_one_name_are_refused():
    other = inverter()
    other.instances[0].params["w"] = 0.5
    with pytest.raises(tech.RuleError, match=r"two different cells named inverters_1 are handed"):
        xschem.symbol_text(buffer(), handed() + [other])


# xschem's netlist and the check

def test_netlist_holds_the_top_cell_then_the_placed_one(written):
    _, path = written
    found = xschem.read_subckts(path.read_text(), str(path))
    assert [(name, ports) for name, ports, _ in found] == [("buffer", ["a", "y", "vdd", "vss"]),
                                                           ("inverters_1", ["in0", "out0", "vdd", "vss"])]
    assert found[0][2]["XI2"] == ("inverters_1", ["mid", "y", "vdd", "vss"], {})
    assert xschem.read_netlist(path.read_text(), str(path))[0] == "buffer"


def test_netlist_describes_the_cell_and_the_placed_one(written):
    _, path = written
    xschem.check_netlist_file(buffer(), path, handed())


def test_differing_placed_definition_is_refused(written):
    _, path = written
    other = inverter()
    other.instances[0].params["w"] = 0.4
    with pytest.raises(xschem.NetlistError, match=r"does not match buffer: \.subckt inverters_1: "
                                                  r"instance XMN0: w = 3e-07 where 4e-07 is expected"):
        xschem.check_netlist_file(buffer(), path, [other, buffer()])


def test_differing_top_instance_is_refused(written):
    _, path = written
    cell = buffer()
    cell.instances[2].nets = ["y", "mid", "vdd", "vss"]
    with pytest.raises(xschem.NetlistError, match=r"instance XI2 pin 1: net mid where y is expected"):
        xschem.check_netlist_file(cell, path, handed())


@pytest.mark.parametrize("case, message", [
    ("xschem_hierarchy_missing.spice", r"does not match buffer: \.subckt inverters_1 is missing$"),
    ("xschem_hierarchy_extra.spice", r"does not match buffer: \.subckt ring_p is not expected$"),
])
def test_missing_or_extra_definition_is_refused(case, message):
    with pytest.raises(xschem.NetlistError, match=message):
        xschem.check_netlist_file(buffer(), CASES / case, handed())


def test_placed_cell_left_out_of_the_check_is_refused(written):
    _, path = written
    with pytest.raises(tech.RuleError, match=r"instance I1: unknown model 'inverters_1'"):
        xschem.check_netlist_file(buffer(), path)


@pytest.mark.parametrize("case, message", [
    ("xschem_hierarchy_nested.spice", r"xschem_hierarchy_nested.spice:5: \.subckt inverters_1 inside \.subckt buffer"),
    ("xschem_hierarchy_twice.spice", r"xschem_hierarchy_twice.spice:10: a second \.subckt inverters_1"),
    ("xschem_hierarchy_ends.spice", r"xschem_hierarchy_ends.spice:5: \.ends inverters_1 closes \.subckt buffer"),
])
def test_unreadable_hierarchy_fails(case, message):
    with pytest.raises(xschem.NetlistError, match=message):
        xschem.check_netlist_file(buffer(), CASES / case, handed())


def test_ngspice_reads_the_netlist_with_the_kit_models(written, tmp_path):
    _, path = written
    models = spice.kit_ngspice() / "models"
    deck = f"""* buffer from its xschem netlist
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
{path.read_text()}
Vdd vdd 0 1.2
Vss vss 0 0
Va a 0 1.2
Xdut a y vdd vss buffer
.control
op
print v(y) v(xdut.mid)
.endc
.end
"""
    code, log = spice.run(deck, tmp_path / "run")
    assert code == 0 and not spice.failures(log), log[-2000:]
    values = dict(re.findall(r"^v\((\S+)\) = (\S+)$", log, re.MULTILINE))
    assert set(values) == {"y", "xdut.mid"}, log[-2000:]
    assert float(values["y"]) == pytest.approx(1.2, abs=1e-3)
    assert float(values["xdut.mid"]) == pytest.approx(0, abs=1e-3)


def test_checked_netlist_command(tmp_path, capsys):
    from sar8 import views

    assert views.main(["netlist", "sar8_comparator", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == str(tmp_path / "sar8_comparator.spice")
    assert views.main(["netlist", "nocell", str(tmp_path)]) == 1
    assert "error: unknown cell 'nocell'" in capsys.readouterr().err


def test_stale_hierarchical_views_are_removed(tmp_path):
    xschem.write_all(handed(), tmp_path)
    xschem.write_all([inverter()], tmp_path)
    assert {path.name for path in tmp_path.iterdir()} == {"inverters_1.sym", "inverters_1.sch"}
