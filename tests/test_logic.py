import re
from collections import Counter

import pytest

from hearthlay import tech
from sar8 import cdac, logic, switching

SCHEMES = ["split", "plain"]
INPUTS = ["clk", "pd", "outp", "outn"]
CODE = [f"d{k}" for k in range(7, -1, -1)]
DRIVEN = ("Y", "X", "Q", "Q_N", "L_HI", "L_LO")


def table(bits, fixed):
    return {"units": 128, "fixed": fixed, "input_common_mode": 0.5, "array_gain": 0.95,
            "scheme": {"short": [{"weight": w, "vss": s, "vdd": d} for w, s, d in bits]}}


def small():
    built = logic.Logic(["clk"], ["y"])
    built.add("sg13g2_inv_1", "inverter", A="clk", Y="y")
    return built


def driver(built, net):
    found = [instance for instance in built.instances
             if any(pin in DRIVEN and value == net for pin, value in instance.pins.items())]
    assert len(found) == 1, net
    return found[0]


# ports

@pytest.mark.parametrize("name", SCHEMES)
def test_the_controls_follow_the_dac_ports(name):
    scheme = switching.load(name)
    ports = [port for port, *_ in logic.controls(scheme)]
    assert cdac.ports(scheme)[:4] == ["vdd", "vss", "topp", "topn"]
    assert ports == cdac.ports(scheme)[4:]
    for port, bit, side, level in logic.controls(scheme):
        assert port == f"c{side}{bit}_{level}"


def test_split_has_vdd_controls_and_plain_has_none():
    split = [port for port, *_ in logic.controls(switching.load("split"))]
    plain = [port for port, *_ in logic.controls(switching.load("plain"))]
    assert len(split) == 26 and len(plain) == 14
    assert [port for port in split if port.endswith("_vdd")] == \
        [f"c{side}{bit}_vdd" for side in "pn" for bit in range(1, 7)]
    assert all(port.endswith("_vss") for port in plain)
    assert split != plain


@pytest.mark.parametrize("name", SCHEMES)
def test_the_ports_of_the_loop(name):
    scheme = switching.load(name)
    built = logic.build(scheme)
    controls = [port for port, *_ in logic.controls(scheme)]
    assert built.inputs == INPUTS
    assert built.outputs == ["ck", *controls, *CODE, "done"]
    assert built.supplies == ["vdd", "vss"]
    assert built.ports == ["vdd", "vss", *INPUTS, "ck", *controls, *CODE, "done"]


def test_the_chosen_scheme_is_built_by_default():
    assert logic.build().outputs == logic.build(switching.load("split")).outputs


# cells and budget

@pytest.mark.parametrize("name", SCHEMES)
def test_every_instance_is_a_kit_cell_and_the_loop_checks(name):
    built = logic.build(switching.load(name))
    cells = logic.kit_cells()
    assert all(instance.cell in cells for instance in built.instances)
    names = [instance.name for instance in built.instances]
    assert len(names) == len(set(names))
    assert logic.check(built) is built


@pytest.mark.parametrize("name", SCHEMES)
def test_the_transistor_count_is_the_sum_of_the_cells(name):
    built = logic.build(switching.load(name))
    cells = logic.kit_cells()
    uses = Counter(instance.cell for instance in built.instances)
    total = sum(count * cells[cell][1] for cell, count in uses.items())
    assert logic.transistors(built) == total
    assert 0 < total <= logic.LIMIT == 600


def test_kit_cells_count_their_devices():
    cells = logic.kit_cells()
    assert cells["sg13g2_nand2_1"] == (["Y", "A", "B", "VDD", "VSS"], 4)
    assert cells["sg13g2_inv_1"][1] == 2


def test_a_wrong_kit_is_refused():
    with pytest.raises(tech.KitError, match=r"kit 'nokit'"):
        logic.kit_cells("nokit")


def test_a_limit_just_under_the_count_fails_and_at_it_passes(tmp_path, monkeypatch):
    count = logic.transistors(logic.build())
    monkeypatch.setattr(logic, "LIMIT", count - 1)
    with pytest.raises(tech.RuleError, match=rf"sar8_logic holds {count} transistors, over the {count - 1} that its "
                                             r"budget allows"):
        logic.write(tmp_path / "under")
    assert not (tmp_path / "under").exists()
    monkeypatch.setattr(logic, "LIMIT", count)
    assert logic.write(tmp_path / "at")[1] == count


def test_extra_cells_over_the_budget_fail(tmp_path, monkeypatch):
    built = logic.build()
    count = logic.transistors(built)
    extra = 0
    while count + extra <= logic.LIMIT:
        built.add("sg13g2_inv_1", f"spare_gate{extra // 2}", A="clk", Y=f"spare{extra // 2}")
        extra += 2
    logic.check(built)
    monkeypatch.setattr(logic, "build", lambda scheme=None: built)
    with pytest.raises(tech.RuleError, match=rf"holds {count + extra} transistors, over the 600"):
        logic.write(tmp_path)


# schemes

def test_a_scheme_of_six_bits_is_refused():
    # 64 to 2 with two fixed units still fill the side of 128
    bits = [(weight, weight // 2, weight // 2) for weight in (64, 32, 16, 8, 4, 2)]
    scheme = switching.parse(table(bits, fixed=2), "short")
    assert len(scheme.bits) == 6
    with pytest.raises(tech.RuleError, match=r"scheme short switches 6 bits; the loop stores 8 decisions and "
                                             r"switches after the first 7"):
        logic.check_scheme(scheme)
    with pytest.raises(tech.RuleError, match=r"switches 6 bits"):
        logic.build(scheme)


def test_a_list_short_of_the_side_is_refused():
    bits = [(weight, weight // 2, weight // 2) for weight in (64, 32, 16, 8, 4, 2)]
    with pytest.raises(switching.SchemeError, match=r"scheme short holds 126 switched units and 1 fixed, not the "
                                                    r"128 units of a side"):
        switching.parse(table(bits, fixed=1), "short")


def test_the_chosen_schemes_pass():
    for name in SCHEMES:
        scheme = switching.load(name)
        assert logic.check_scheme(scheme) is scheme


# check

def test_a_small_logic_checks():
    assert logic.check(small()).instances[0].name == "inverter"


def test_an_instance_placed_twice_is_refused():
    built = small()
    with pytest.raises(tech.RuleError, match=r"instance inverter is placed twice"):
        built.add("sg13g2_inv_1", "inverter", A="clk", Y="z")


def test_an_unknown_cell_is_refused():
    built = small()
    built.add("sg13g2_nosuch_1", "odd", A="clk", Y="z")
    with pytest.raises(tech.RuleError, match=r"odd is a sg13g2_nosuch_1, which the kit does not hold"):
        logic.check(built)


def test_a_missing_pin_is_refused():
    built = logic.Logic(["clk"], ["y"])
    built.add("sg13g2_nand2_1", "gate", A="clk", Y="y")
    with pytest.raises(tech.RuleError, match=r"gate \(sg13g2_nand2_1\) ties \['A', 'Y'\], not \['A', 'B', 'Y'\]"):
        logic.check(built)


def test_a_net_driven_twice_is_refused():
    built = small()
    built.add("sg13g2_buf_1", "buffer", A="clk", X="y")
    with pytest.raises(tech.RuleError, match=r"net y is driven by inverter and buffer"):
        logic.check(built)


def test_a_net_read_but_never_driven_is_refused():
    built = small()
    built.add("sg13g2_nand2_1", "gate", A="clk", B="floating", Y="z")
    with pytest.raises(tech.RuleError, match=r"net floating is read but never driven"):
        logic.check(built)


def test_an_output_not_driven_is_refused():
    built = logic.Logic(["clk"], ["y", "z"])
    built.add("sg13g2_inv_1", "inverter", A="clk", Y="y")
    with pytest.raises(tech.RuleError, match=r"output z is not driven"):
        logic.check(built)


def test_an_input_not_read_is_refused():
    built = logic.Logic(["clk", "pd"], ["y"])
    built.add("sg13g2_inv_1", "inverter", A="clk", Y="y")
    with pytest.raises(tech.RuleError, match=r"input pd is not read"):
        logic.check(built)


# netlists

def test_the_verilog_holds_every_port_and_instance():
    built = logic.build()
    text = logic.verilog(built)
    lines = text.splitlines()
    assert lines[0] == "// written by python3 -m sar8.logic, do not edit"
    assert lines[1] == f"module sar8_logic ({', '.join(built.inputs + built.outputs)});"
    assert lines[-1] == "endmodule"
    assert re.findall(r"^  input (\S+);$", text, re.M) == built.inputs
    assert re.findall(r"^  output (\S+);$", text, re.M) == built.outputs
    found = re.findall(r"^  (sg13g2_\S+) (\S+) \((.*)\);$", text, re.M)
    assert [(cell, name) for cell, name, _ in found] == [(instance.cell, instance.name) for instance in built.instances]
    for (_, _, pins), instance in zip(found, built.instances):
        assert pins == ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())


def test_the_verilog_declares_every_inner_net_as_a_wire():
    built = logic.build()
    wires = re.findall(r"^  wire (\S+);$", logic.verilog(built), re.M)
    nets = {net for instance in built.instances for net in instance.pins.values()}
    assert set(wires) == nets - set(built.inputs) - set(built.outputs)
    assert "armed" in wires and "clear_n" in wires


def test_the_spice_ports_and_pin_order():
    built = logic.build()
    cells = logic.kit_cells()
    lines = logic.spice(built).splitlines()
    assert lines[0] == "* written by python3 -m sar8.logic, do not edit"
    assert lines[1].split() == [".subckt", "sar8_logic", "vdd", "vss", *INPUTS, *built.outputs]
    assert lines[-1] == ".ends sar8_logic"
    rows = [line.split() for line in lines[2:-1]]
    assert len(rows) == len(built.instances)
    for words, instance in zip(rows, built.instances):
        order = cells[instance.cell][0]
        assert words[0] == f"X{instance.name}" and words[-1] == instance.cell
        assert words[1:-1] == [{"VDD": "vdd", "VSS": "vss"}.get(pin) or instance.pins[pin] for pin in order]


def test_a_nand2_line_by_hand():
    assert logic.kit_cells()["sg13g2_nand2_1"][0] == ["Y", "A", "B", "VDD", "VSS"]
    lines = logic.spice(logic.build()).splitlines()
    assert "Xset_gatep1 setp1_n token1 heldp vdd vss sg13g2_nand2_1" in lines
    assert "Xstored_gate done rp8_n rn8_n vdd vss sg13g2_nand2_1" in lines


# latch nets

def test_the_split_latch_nets():
    built = logic.build(switching.load("split"))
    named = {instance.name: instance for instance in built.instances}
    assert named["latch_gatep1"].pins["Y"] == "cp1_vdd"
    assert named["hold_gatep1"].pins["Y"] == "cn1_vss"
    assert named["latch_gatep1"].pins["B"] == "cn1_vss" and named["hold_gatep1"].pins["B"] == "cp1_vdd"
    assert named["hold_gatep7"].pins["Y"] == "cn7_vss"
    assert named["latch_gatep7"].pins["Y"] == "d1"
    assert named["latch_gatep8"].pins["Y"] == "d0"


def test_d7_is_a_buffer_of_the_first_decision():
    built = logic.build(switching.load("split"))
    code = driver(built, "d7")
    assert code.cell.startswith("sg13g2_buf_")
    assert code.pins["A"] == "cp1_vdd"
    assert driver(built, "cp1_vdd").name == "latch_gatep1"


def test_done_is_a_nand_of_the_last_bit_inverses():
    built = logic.build()
    stored = driver(built, "done")
    assert stored.cell == "sg13g2_nand2_1"
    assert sorted(stored.pins.values()) == ["done", "rn8_n", "rp8_n"]
    assert driver(built, "rp8_n").name == "hold_gatep8"
    assert driver(built, "rn8_n").name == "hold_gaten8"


# command line

def test_main_writes_both_netlists(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path)]) == 0
    verilog, spice = tmp_path / "sar8_logic.v", tmp_path / "sar8_logic.spice"
    assert verilog.read_text() == logic.verilog(logic.build())
    assert spice.read_text() == logic.spice(logic.build())
    assert re.search(r"sar8_logic: \d+ cells, \d+ transistors", capsys.readouterr().out)


def test_main_refuses_an_unknown_scheme(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path), "--scheme", "nosuch"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ")
    assert "no scheme 'nosuch'" in err
    assert not list(tmp_path.iterdir())


# symbol

def test_the_symbol_places_inputs_left_and_outputs_right():
    built = logic.build()
    text = logic.symbol(built)
    assert text.splitlines()[1] == "* written by python3 -m sar8.logic, do not edit"
    pins = re.findall(r"^B 5 (\S+) \S+ \S+ \S+ \{name=(\S+) dir=(\w+)\}$", text, re.M)
    assert [name for _, name, _ in pins] == built.ports
    sides = {name: (float(x) < 0, direction) for x, name, direction in pins}
    for port in built.supplies:
        assert sides[port] == (True, "inout")
    for port in built.inputs:
        assert sides[port] == (True, "in")
    for port in built.outputs:
        assert sides[port] == (False, "out")
