import re
from pathlib import Path

import pytest

from benches.common import BenchError
from benches.studies import wiring as study
from hearthlay import tech
from hearthlay.checks import wiring
from sar8 import adc

CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"


def run(capsys, name, *options):
    code = wiring.main([str(CASES / name), "--pair", "dip", "din", *options])
    return code, capsys.readouterr().out


# sums

def test_per_net_sums_by_hand():
    netlist = wiring.read(CASES / "wiring_hand.spice")
    sums = {net: value / FEMTO for net, value in wiring.per_net(netlist).items()}
    assert sums == pytest.approx({"dip": 5, "din": 4, "vss": 8.5, "vdd": 4.5})
    assert wiring.total(netlist) / FEMTO == pytest.approx(11)


def test_continuation_line_joins_its_device():
    netlist = wiring.read(CASES / "wiring_hand.spice")
    device = netlist.devices[1]
    assert device.nodes == ["din", "dip", "vss", "vss"]
    assert device.parameters == {"w": "1u", "l": "0.13u"}


@pytest.mark.parametrize("name", ["wiring_dip_larger.spice", "wiring_din_larger.spice"])
def test_larger_net_is_the_reference_in_either_order(capsys, name):
    code, out = run(capsys, name, "--match", "20.01")
    assert code == 0
    assert "20.00 % apart" in out
    code, out = run(capsys, name, "--match", "19.99")
    assert code == 1
    assert "fail: pair dip/din differs by 20.00 %, over 19.99 %" in out


# limits

def test_pair_just_past_one_percent_fails(capsys):
    code, out = run(capsys, "wiring_pair_over.spice", "--match", "1")
    assert code == 1
    assert "fail: pair dip/din differs by 1.01 %" in out


def test_pair_just_under_one_percent_passes(capsys):
    code, out = run(capsys, "wiring_pair_under.spice", "--match", "1", "--total", "60")
    assert code == 0
    assert "0.99 % apart" in out and "fail" not in out


def test_total_just_past_the_limit_fails(capsys):
    code, out = run(capsys, "wiring_total_over.spice", "--match", "1", "--total", "60")
    assert code == 1
    assert out.count("fail:") == 1
    assert "fail: total wiring 60.01 fF is over 60 fF" in out
    code, _ = run(capsys, "wiring_total_over.spice", "--match", "1", "--total", "60.02")
    assert code == 0


# bad input

def test_missing_file_fails(tmp_path, capsys):
    code = wiring.main([str(tmp_path / "absent.spice"), "--total", "60"])
    out = capsys.readouterr().out
    assert code == 1
    assert re.search(r"error: no netlist .*absent\.spice", out)


@pytest.mark.parametrize("name, message", [
    ("wiring_garbled.spice", r"line 3: value '9\.9x1f' of Cw1 is not a capacitance"),
    ("wiring_short_line.spice", r"line 3: 'Cw1 din 9\.9f' is not 'Cname net net value'"),
    ("wiring_no_ends.spice", r"the \.subckt on line 1 has no \.ends"),
    ("wiring_no_subckt.spice", r"no \.subckt line"),
])
def test_bad_netlist_fails(capsys, name, message):
    with pytest.raises(wiring.CheckError, match=message):
        wiring.read(CASES / name)
    code, out = run(capsys, name, "--match", "1")
    assert code == 1
    assert out.startswith("error:")


def test_pair_naming_an_absent_net_fails(capsys):
    code = wiring.main([str(CASES / "wiring_hand.spice"), "--pair", "outp", "outn"])
    out = capsys.readouterr().out
    assert code == 1
    assert "pair outp/outn names outp, which is not a net of cell" in out


def test_negative_limit_is_refused(capsys):
    with pytest.raises(SystemExit):
        wiring.main([str(CASES / "wiring_hand.spice"), "--match", "-1"])
    assert "'-1' is not a non-negative number" in capsys.readouterr().err


# device capacitance

def junction_device():
    return study.devices_of(wiring.read(CASES / "wiring_junction.spice"))


def test_backwards_device_gives_its_source_figures_to_its_drain():
    values = study.read_op(CASES / "wiring_op_values.txt", junction_device())
    sums = study.own_capacitance(junction_device(), values, ["outp", "clk"])
    assert sums["outp"] / FEMTO == pytest.approx(0.6 + 0.2 + 0.7)
    assert sums["clk"] / FEMTO == pytest.approx(0.1 + 0.2 + 0.3)
    values["vds_0"] = 1.2
    sums = study.own_capacitance(junction_device(), values, ["outp", "clk"])
    assert sums["outp"] / FEMTO == pytest.approx(0.4 + 0.3 + 0.5)


def test_missing_op_result_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        study.read_op(tmp_path / "op.txt", junction_device())


def test_garbled_op_result_fails():
    with pytest.raises(BenchError, match=r"line 6: .* is not 'name = number'"):
        study.read_op(CASES / "wiring_op_garbled.txt", junction_device())


def test_net_without_device_fails():
    values = study.read_op(CASES / "wiring_op_values.txt", junction_device())
    with pytest.raises(BenchError, match="no device terminal on inn"):
        study.own_capacitance(junction_device(), values, ["outp", "inn"])


def kit_parameter(name):
    """The first, nmos, value of name in the kit's lv parameters, at its typical multiplier of 1."""
    text = tech.kit_file(PARAMETERS).read_text()
    return float(re.search(rf"\b{name}\s*=\s*'?([0-9.eE+-]+)", text)[1])


def test_drain_junction_at_zero_bias_matches_the_kit(tmp_path):
    # JUNCAP2 splits the perimeter into the gate edge (W) and the STI edge (PD - W). The device is off,
    # so its overlap (about 0.15 fF) is most of what the model adds to the junction.
    width, area, perimeter = 0.3e-6, 5e-12, 10e-6
    hand = (kit_parameter("cjorbot") * area + kit_parameter("cjorsti") * (perimeter - width)
            + kit_parameter("cjorgat") * width) / FEMTO
    assert hand == pytest.approx(5.14, abs=0.01)
    netlist = wiring.read(CASES / "wiring_junction.spice")
    measured = study.measure(netlist, ["outp"], tmp_path / "op")["outp"] / FEMTO
    assert measured == pytest.approx(hand, rel=0.1)


# the ADC's bias

def test_adc_bias_refuses_a_netlist_without_one_of_its_ports(tmp_path):
    ports = [port for port in adc.PORTS if port != "pd"]
    path = tmp_path / "sar8_adc.spice"
    path.write_text(f".subckt sar8_adc {' '.join(ports)}\nX1 cp1_vss clk vss vss sg13_lv_nmos w=1u l=0.13u\n"
                    "Cw1 cp1_vss vss 1f\n.ends\n")
    netlist = wiring.read(path)
    with pytest.raises(BenchError, match=r"sar8_adc\.spice: sar8_adc has no port pd$"):
        study.deck(netlist, study.devices_of(netlist), 1.2)


def test_adc_bias_drives_every_input_and_leaves_the_outputs():
    sources = study.adc_bias(1.2)
    assert set(sources) == set(adc.PORTS) - set(adc.CODE) - {"done"}
    assert (sources["clk"], sources["pd"], sources["vinp"], sources["vinn"]) == (1.2, 0.0, 0.6, 0.6)
