import copy
import re
import subprocess
from pathlib import Path

import pytest

from hearthlay import netlist, tech, xschem
from sar8 import comparator, logic, views

CASES = Path(__file__).parent / "cases"
FOLDER_FOR_NOTHING = Path("/nonexistent")
HANDED = views.handed()
CELLS = {cell.name: cell for cell in HANDED if not isinstance(cell, xschem.Outside)}


def comparator_cell():
    return comparator.subckt(comparator.load_sizes())


@pytest.fixture(scope="module")
def comparator_netlist(tmp_path_factory):
    path = xschem.run_netlist(comparator.NAME, tmp_path_factory.mktemp("netlist"))
    return path.read_text()


def changed(cell, instance_name, **changes):
    other = copy.deepcopy(cell)
    instance = next(instance for instance in other.instances if instance.name == instance_name)
    for key, value in changes.items():
        if key == "nets":
            instance.nets = value
        else:
            instance.params[key] = value
    return other


# written views

def test_every_primitive_and_the_comparator_has_views():
    kinds = {"nmos", "pmos", "ptap", "ntap", "cap_cmim", "ring_p", "ring_n", "pair", "cap_array", "inverters",
             "switch"}
    assert all(any(name.startswith(kind) for name in CELLS) for kind in kinds)
    assert comparator.NAME in CELLS


def test_folder_holds_the_written_views_and_nothing_stale():
    written = {path.stem for path in xschem.FOLDER.glob("*.sch")} | {path.stem for path in xschem.FOLDER.glob("*.sym")}
    assert written == set(CELLS) | {logic.NAME}


def test_logic_symbol_is_current_and_survives_a_rewrite(tmp_path):
    assert logic.SYMBOL.read_text() == logic.symbol(logic.build())
    copy = tmp_path / logic.SYMBOL.name
    copy.write_text(logic.SYMBOL.read_text())
    views.write(tmp_path)
    assert copy.exists()


def test_logic_is_placed_through_its_own_primitive_symbol():
    assert [cell.name for cell in HANDED if isinstance(cell, xschem.Outside)] == [logic.NAME]
    assert "K {type=primitive" in logic.SYMBOL.read_text()
    assert not (xschem.FOLDER / f"{logic.NAME}.sch").exists()


def test_outside_cell_without_its_symbol_is_refused(tmp_path):
    with pytest.raises(tech.RuleError, match=f"outside cell {logic.NAME} has no symbol"):
        views.write(tmp_path)


def test_outside_port_without_a_direction_is_refused():
    with pytest.raises(tech.RuleError, match="port clk has no direction"):
        xschem.Outside("loop", ["vdd", "clk"], {"vdd": "iopin", "clk": "input"})


def test_outside_cell_with_the_wrong_net_count_is_refused():
    loop = xschem.Outside("loop", ["a", "y"], {"a": "ipin", "y": "opin"})
    top = netlist.Subckt("top", ["a", "y"])
    top.add("L", ["a"], "loop")
    with pytest.raises(tech.RuleError, match="1 nets for loop, which has 2 ports"):
        xschem.write_all([loop, top], FOLDER_FOR_NOTHING)


def test_adc_netlist_places_the_loop_and_defines_the_core(tmp_path):
    path = views.netlist("sar8_adc", tmp_path)
    text = path.read_text().replace("\n+", " ")
    assert re.search(rf"^XLOGIC .* {logic.NAME}$", text, re.M)
    assert f".subckt {logic.NAME}" not in text
    assert ".subckt sar8_core" in text


@pytest.mark.parametrize("name", sorted(CELLS))
def test_written_views_are_current(name):
    cell = CELLS[name]
    assert (xschem.FOLDER / f"{name}.sym").read_text() == xschem.symbol_text(cell, HANDED)
    assert (xschem.FOLDER / f"{name}.sch").read_text() == xschem.schematic_text(cell, HANDED)


@pytest.mark.parametrize("suffix", ["sym", "sch"])
def test_written_views_say_where_they_come_from(suffix):
    text = (xschem.FOLDER / f"{comparator.NAME}.{suffix}").read_text()
    assert "written by hearthlay/xschem.py, do not edit" in text.splitlines()[1]


def test_symbol_pins_follow_the_port_order():
    text = xschem.symbol_text(comparator_cell())
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)
    assert pins == [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("inp", "in"), ("inn", "in"),
                    ("outp", "out"), ("outn", "out")]
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text


def test_schematic_places_kit_symbols_with_the_subckt_values():
    text = xschem.schematic_text(comparator_cell())
    assert text.count("C {sg13g2_pr/sg13_lv_nmos.sym}") == 8
    assert text.count("C {sg13g2_pr/sg13_lv_pmos.sym}") == 6
    assert "name=MINP\nw=4u\nl=0.15u\nng=4\nm=1\nmodel=sg13_lv_nmos\n" in text
    assert text.count("C {lab_pin.sym}") == 14 * 4


def test_tap_values_are_written_in_metres_for_the_kit_formula():
    text = xschem.schematic_text(netlist.tap_subckt("ptap", 0.78, 1.5))
    assert "name=R1\nw=7.8e-07\nl=1.5e-06\nmodel=ptap1\n" in text


def test_mim_views_put_the_top_plate_on_c0():
    cell = netlist.cap_subckt(1.145, 1.145)
    symbol = xschem.symbol_text(cell)
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", symbol, re.MULTILINE)
    assert pins == [("top", "inout"), ("bottom", "inout")]
    schematic = xschem.schematic_text(cell)
    assert "C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1\nw=1.145e-06\nl=1.145e-06\nm=1\nmodel=cap_cmim\n" in schematic
    assert "N 100 -30 100 -60 {lab=top}" in schematic
    assert "N 100 30 100 60 {lab=bottom}" in schematic


def test_lengths_keep_every_digit():
    cell = netlist.mos_subckt("nmos", 10.005, 0.13)
    assert "name=M1\nw=10.005u\nl=0.13u\n" in xschem.schematic_text(cell)


def test_write_removes_its_own_stale_views_only(tmp_path):
    stale = netlist.mos_subckt("nmos", 3.0, 0.13)
    xschem.write_views(stale, tmp_path)
    other = tmp_path / "other.sch"
    other.write_text("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n")
    xschem.write_all(xschem.primitives(), tmp_path)
    assert not (tmp_path / f"{stale.name}.sch").exists()
    assert not (tmp_path / f"{stale.name}.sym").exists()
    assert other.exists()


def test_write_command_writes_every_view(tmp_path, capsys):
    (tmp_path / logic.SYMBOL.name).write_text(logic.SYMBOL.read_text())
    assert views.main(["write", str(tmp_path)]) == 0
    assert {path.name for path in tmp_path.iterdir()} == {f"{name}.{suffix}" for name in CELLS
                                                          for suffix in ("sym", "sch")} | {logic.SYMBOL.name}
    assert len(capsys.readouterr().out.split()) == 2 * len(CELLS)


# bad cells

def test_unknown_model_is_refused():
    cell = netlist.Subckt("odd", ["d", "g", "s", "b"])
    cell.add("M1", ["d", "g", "s", "b"], "sg13_hv_nmos", w=1.0, l=0.45, ng=1)
    with pytest.raises(tech.RuleError, match=r"instance M1: unknown model 'sg13_hv_nmos'"):
        xschem.schematic_text(cell)


def test_port_on_no_device_is_refused():
    cell = netlist.mos_subckt("nmos", 1.0, 0.13)
    cell.ports.append("spare")
    with pytest.raises(tech.RuleError, match=r"port 'spare' is on no device"):
        xschem.symbol_text(cell)


def test_empty_cell_is_refused():
    with pytest.raises(tech.RuleError, match=r"cell hollow has no devices"):
        xschem.schematic_text(netlist.Subckt("hollow", ["a"]))


def test_wrong_net_count_is_refused():
    cell = netlist.Subckt("short", ["d", "g", "s"])
    cell.add("M1", ["d", "g", "s"], "sg13_lv_nmos", w=1.0, l=0.13)
    with pytest.raises(tech.RuleError, match=r"instance M1: 3 nets for sg13_lv_nmos, which has 4 pins"):
        xschem.schematic_text(cell)


def test_unknown_parameter_is_refused():
    cell = netlist.Subckt("fingered", ["d", "g", "s", "b"])
    cell.add("M1", ["d", "g", "s", "b"], "sg13_lv_nmos", w=1.0, l=0.13, nf=2)
    with pytest.raises(tech.RuleError, match=r"instance M1: parameter 'nf' is not one of w, l, ng, m"):
        xschem.schematic_text(cell)


def test_mim_with_a_mos_parameter_is_refused():
    cell = netlist.Subckt("fingered_mim", ["top", "bottom"])
    cell.add("C1", ["top", "bottom"], "cap_cmim", w=1.145, l=1.145, ng=2)
    with pytest.raises(tech.RuleError, match=r"instance C1: parameter 'ng' is not one of w, l, m for cap_cmim"):
        xschem.schematic_text(cell)


def test_mim_with_three_nets_is_refused():
    cell = netlist.Subckt("three_plates", ["top", "middle", "bottom"])
    cell.add("C1", ["top", "middle", "bottom"], "cap_cmim", w=1.145, l=1.145)
    with pytest.raises(tech.RuleError, match=r"instance C1: 3 nets for cap_cmim, which has 2 pins"):
        xschem.symbol_text(cell)


@pytest.mark.parametrize("w, l, message", [
    (1.135, 1.5, r"cap_cmim w = 1.135 um is under .* 1.14 um \(MIM.a\)"),
    (1.14, 1.14, r"cap_cmim w = 1.14 um by l = 1.14 um is 1.2996 um2, under .* 1.3 um2 \(MIM.f\)"),
])
def test_mim_under_the_rules_is_refused(w, l, message):
    with pytest.raises(tech.RuleError, match=message):
        netlist.cap_subckt(w, l)


def test_mim_just_over_the_least_area_is_taken():
    cell = netlist.cap_subckt(1.14, 1.145)
    assert cell.name == "cap_cmim_w1140_l1145"
    assert cell.text().splitlines()[1] == "XC1 top bottom cap_cmim w=1.14u l=1.145u m=1"


def test_bus_net_is_refused():
    cell = netlist.Subckt("bus", ["d", "g", "s", "b"])
    cell.add("M1", ["d[0]", "g", "s", "b"], "sg13_lv_nmos", w=1.0, l=0.13)
    with pytest.raises(tech.RuleError, match=r"net 'd\[0\]' is not a plain SPICE name"):
        xschem.schematic_text(cell)


def test_missing_width_is_refused():
    cell = netlist.Subckt("narrow", ["t", "b"])
    cell.add("R1", ["t", "b"], "ptap1", l=0.78)
    with pytest.raises(tech.RuleError, match=r"instance R1: ptap1 needs w"):
        xschem.schematic_text(cell)


def test_port_directions():
    kinds = xschem.directions(comparator_cell())
    assert kinds == {"vdd": "iopin", "vss": "iopin", "clk": "ipin", "inp": "ipin", "inn": "ipin",
                     "outp": "opin", "outn": "opin"}


# xschem netlists against the subckt

@pytest.mark.parametrize("name", sorted(CELLS))
def test_xschem_netlist_describes_the_subckt(name, tmp_path):
    path = xschem.run_netlist(name, tmp_path)
    assert path == tmp_path / f"{name}.spice"
    xschem.check_netlist_file(CELLS[name], path, HANDED)


def test_xschem_netlist_of_a_switch_and_mim_array(tmp_path):
    cell = netlist.Subckt("sample_hold", ["vin", "clk", "hold", "vss"])
    cell.add("M1", ["hold", "clk", "vin", "vss"], "sg13_lv_nmos", w=1.0, l=0.13, ng=1, m=1)
    cell.add("C1", ["hold", "vss"], "cap_cmim", w=1.145, l=1.145, m=32)
    assert xschem.directions(cell) == {"vin": "iopin", "clk": "ipin", "hold": "iopin", "vss": "iopin"}
    xschem.write_views(cell, tmp_path)
    path = xschem.run_netlist(cell.name, tmp_path / "out", folder=tmp_path)
    xschem.check_netlist_file(cell, path)
    _, _, devices = xschem.read_netlist(path.read_text(), str(path))
    assert devices["XC1"] == ("cap_cmim", ["hold", "vss"],
                              {"w": pytest.approx(1.145e-6), "l": pytest.approx(1.145e-6), "m": 32})


def test_comparator_netlist_has_every_transistor(comparator_netlist):
    name, ports, devices = xschem.read_netlist(comparator_netlist, "comparator")
    assert name == comparator.NAME
    assert ports == comparator.PORTS
    assert len(devices) == 14
    assert devices["XMINP"] == ("sg13_lv_nmos", ["dip", "inp", "tail", "vss"],
                                {"w": pytest.approx(4e-6), "l": pytest.approx(0.15e-6), "ng": 4, "m": 1})


def test_swapped_port_nets_are_caught(comparator_netlist):
    cell = changed(comparator_cell(), "MINP", nets=["dip", "inn", "tail", "vss"])
    with pytest.raises(xschem.NetlistError, match=r"instance XMINP pin 2: net inp where inn is expected"):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_swapped_internal_nets_are_caught(comparator_netlist):
    cell = changed(comparator_cell(), "MRP", nets=["din", "clk", "vdd", "vdd"])
    with pytest.raises(xschem.NetlistError, match=r"instance XMR[NP] pin 1: net di[np] where the net matching di[np]"):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_renamed_internal_net_is_the_same_circuit(comparator_netlist):
    cell = comparator_cell()
    for instance in cell.instances:
        instance.nets = ["middle" if net == "tail" else net for net in instance.nets]
    xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_renamed_port_is_caught(comparator_netlist):
    cell = comparator_cell()
    cell.ports = ["vdd", "vss", "clock", "inp", "inn", "outp", "outn"]
    for instance in cell.instances:
        instance.nets = ["clock" if net == "clk" else net for net in instance.nets]
    with pytest.raises(xschem.NetlistError, match=r"ports vdd vss clk .* where vdd vss clock .* are expected"):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_width_just_past_equal_is_caught(comparator_netlist):
    cell = changed(comparator_cell(), "MINN", w=4.005)
    with pytest.raises(xschem.NetlistError, match=r"instance XMINN: w = 4e-06 where 4.005e-06 is expected"):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


@pytest.mark.parametrize("key", ["l", "ng", "m"])
def test_changed_size_is_caught(comparator_netlist, key):
    tail = next(instance for instance in comparator_cell().instances if instance.name == "MTAIL")
    drawn = tail.params[key] * (1e-6 if key == "l" else 1)
    value = {"l": tail.params["l"] + 0.01, "ng": tail.params["ng"] + 1, "m": 2}[key]
    expected = value * (1e-6 if key == "l" else 1)
    cell = changed(comparator_cell(), "MTAIL", **{key: value})
    message = re.escape(f"XMTAIL: {key} = {drawn:g} where {expected:g} is expected")
    with pytest.raises(xschem.NetlistError, match=message):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_changed_model_is_caught(comparator_netlist):
    cell = comparator_cell()
    next(instance for instance in cell.instances if instance.name == "MCN").model = "sg13_lv_pmos"
    with pytest.raises(xschem.NetlistError, match=r"XMCN: model sg13_lv_nmos where sg13_lv_pmos is expected"):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_missing_and_extra_devices_are_caught(comparator_netlist):
    cell = comparator_cell()
    cell.instances = [instance for instance in cell.instances if instance.name != "MCP"]
    cell.add("MEXTRA", ["clkb", "clk", "vss", "vss"], "sg13_lv_nmos", w=0.6, l=0.13, ng=1, m=1)
    with pytest.raises(xschem.NetlistError, match=r"instance XMEXTRA is missing; instance XMCP is not expected"):
        xschem.check_netlist(cell, comparator_netlist, "comparator")


def test_same_value_in_other_notation_is_equal():
    cell = netlist.mos_subckt("nmos", 1.0, 0.13, 2)
    text = f".subckt {cell.name} d g s b\nXM1 d g s b sg13_lv_nmos w=1e-6 l=130n ng=2\n.ends\n"
    xschem.check_netlist(cell, text, "notation")


# unreadable netlists

@pytest.mark.parametrize("case, message", [
    ("xschem_garbled.spice", r"xschem_garbled.spice:5: unexpected line 'MINN din"),
    ("xschem_truncated.spice", r"xschem_truncated.spice: .subckt sar8_comparator has no .ends"),
    ("xschem_bad_width.spice", r"xschem_bad_width.spice:3 w: '1x' is not a number"),
    ("xschem_top_not_subckt.spice", r"xschem_top_not_subckt.spice:3: instance XM1 outside any .subckt"),
])
def test_unreadable_netlist_fails(case, message):
    path = CASES / case
    with pytest.raises(xschem.NetlistError, match=message):
        xschem.check_netlist(comparator_cell(), path.read_text(), str(path))


def test_empty_netlist_fails():
    with pytest.raises(xschem.NetlistError, match=r"empty.spice: no .subckt line"):
        xschem.check_netlist(comparator_cell(), "", "empty.spice")


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(xschem.NetlistError, match=r"no netlist .*absent.spice"):
        xschem.check_netlist_file(comparator_cell(), tmp_path / "absent.spice")


# xschem runs

def test_netlist_of_an_unknown_symbol_fails(tmp_path):
    with pytest.raises(xschem.NetlistError, match=r"problem on .*xschem_unknown_symbol.sch: .*Symbol not found: sg13g2_pr/nokit_nmos.sym"):
        xschem.run_netlist("xschem_unknown_symbol", tmp_path, folder=CASES)
    assert not (tmp_path / "xschem_unknown_symbol.spice").exists()


def test_netlist_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(xschem.NetlistError, match=r"no schematic .*nocell.sch for cell 'nocell'"):
        xschem.run_netlist("nocell", tmp_path)


def test_netlist_without_top_subckt_fails(tmp_path):
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(xschem.RCFILE.read_text().replace("set top_is_subckt 1", "set top_is_subckt 0"))
    with pytest.raises(xschem.NetlistError, match=r"nmos_w1000_l130_f2.spice:\d+: instance XM1 outside any .subckt"):
        xschem.run_netlist("nmos_w1000_l130_f2", tmp_path / "out", rcfile=rcfile)


def test_netlist_with_a_missing_kit_fails(tmp_path):
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(xschem.RCFILE.read_text().replace(tech.KIT, "nokit"))
    with pytest.raises(xschem.NetlistError, match=r"(?s)xschem exited 1 .*kit nokit has no libs.tech/xschem/xschemrc"):
        xschem.run_netlist("nmos_w1000_l130_f2", tmp_path / "out", rcfile=rcfile)


def test_netlist_with_a_broken_rcfile_fails(tmp_path):
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(xschem.RCFILE.read_text() + "\nnokit_setup\n")
    with pytest.raises(xschem.NetlistError, match=r"(?s)xschem reported a problem .*invalid command name \"nokit_setup\""):
        xschem.run_netlist("nmos_w1000_l130_f2", tmp_path / "out", rcfile=rcfile)


def test_netlist_ignores_a_foreign_pdk_variable(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    path = xschem.run_netlist("ptap_w780_l780", tmp_path)
    xschem.check_netlist(CELLS["ptap_w780_l780"], path.read_text(), str(path))


def test_netlist_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.KitError, match=r"PDK_ROOT is not set"):
        xschem.run_netlist("ptap_w780_l780", tmp_path)


@pytest.mark.parametrize("home", ["empty", "unset", "blank"])
def test_netlist_runs_with_a_bare_home(tmp_path, monkeypatch, home):
    folder = tmp_path / "home"
    folder.mkdir()
    if home == "empty":
        monkeypatch.setenv("HOME", str(folder))
    elif home == "unset":
        monkeypatch.delenv("HOME", raising=False)
    else:
        monkeypatch.setenv("HOME", "")
    path = xschem.run_netlist("nmos_w1000_l130_f2", tmp_path / "out")
    xschem.check_netlist(CELLS["nmos_w1000_l130_f2"], path.read_text(), str(path))
    assert (folder / ".xschem").is_dir() == (home == "empty")


def test_port_order_comes_from_the_schematic_folder(tmp_path):
    cell = netlist.mos_subckt("nmos", 1.0, 0.13, 2)
    cell.ports = ["b", "s", "g", "d"]
    xschem.write_views(cell, tmp_path)
    path = xschem.run_netlist(cell.name, tmp_path / "out", folder=tmp_path)
    assert xschem.read_netlist(path.read_text(), str(path))[1] == ["b", "s", "g", "d"]


def test_netlist_command(tmp_path, capsys):
    assert xschem.main(["netlist", "ring_n", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == str(tmp_path / "ring_n.spice")
    assert xschem.main(["netlist", "nocell", str(tmp_path)]) == 1
    assert "error: no schematic" in capsys.readouterr().err


def finished(returncode, log=""):
    return subprocess.CompletedProcess(["xschem"], returncode, stdout="", stderr=log)


def test_nonzero_exit_fails_even_with_a_netlist(tmp_path):
    output = tmp_path / "nmos_w1000_l130_f2.spice"
    output.write_text(CELLS["nmos_w1000_l130_f2"].text())
    with pytest.raises(xschem.NetlistError, match=r"xschem exited 10 on cell.sch: Error: undriven node: d"):
        xschem.check_run(finished(10, "Error: undriven node: d"), "cell.sch", output, "nmos_w1000_l130_f2")


def test_run_without_output_fails(tmp_path):
    with pytest.raises(xschem.NetlistError, match=r"xschem wrote no .*absent.spice"):
        xschem.check_run(finished(0), "cell.sch", tmp_path / "absent.spice", "absent")


def test_device_marked_missing_fails(tmp_path):
    output = tmp_path / "nmos_w1000_l130_f2.spice"
    output.write_text(".subckt nmos_w1000_l130_f2 d g s b\n*  M1 -  nokit_nmos  IS MISSING !!!!\n.ends\n")
    with pytest.raises(xschem.NetlistError, match=r"marks a device as missing: \*  M1 -  nokit_nmos  IS MISSING"):
        xschem.check_run(finished(0), "cell.sch", output, "nmos_w1000_l130_f2")


def test_netlist_of_another_cell_fails(tmp_path):
    output = tmp_path / "nmos_w1000_l130_f2.spice"
    output.write_text(CELLS["pmos_w2000_l130_f2"].text())
    with pytest.raises(xschem.NetlistError, match=r".subckt pmos_w2000_l130_f2 where nmos_w1000_l130_f2 is expected"):
        xschem.check_run(finished(0), "cell.sch", output, "nmos_w1000_l130_f2")


def test_good_run_passes(tmp_path):
    output = tmp_path / "nmos_w1000_l130_f2.spice"
    output.write_text(CELLS["nmos_w1000_l130_f2"].text())
    xschem.check_run(finished(0, "Sourcing xschemrc init file"), "cell.sch", output, "nmos_w1000_l130_f2")
