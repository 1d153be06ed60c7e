import argparse
import re
import shutil
from pathlib import Path

import pytest

from hearthlay import tech
from hearthlay.checks import dac
from hearthlay.checks.dac import CheckError

CASES = Path(__file__).parent / "cases"
MODELS = "libs.tech/ngspice/models"
FEMTO = 1e-15
PAIR_SIDES = {"topp": "topp=bpp1:2,bpp2:1", "topn": "topn=bpn1:2,bpn2:1"}


def unit():
    return dac.mim_capacitance(2, 2, dac.mim_model())


def weigh(name, side):
    netlist, mims = dac.read(CASES / name)
    return dac.figures(netlist, mims, dac.side_argument(side), dac.mim_model())


def run(capsys, name, *options):
    code = dac.main([str(CASES / name), *options])
    return code, capsys.readouterr().out


# unreadable netlists

@pytest.mark.parametrize("name, message", [
    ("dac_missing.spice", "no netlist"),
    ("dac_no_w.spice", "x0 has w = None, not a size"),
    ("dac_w_garbled.spice", "x0 has w = '2x', not a size"),
    ("dac_wiring_garbled.spice", "value '1.0e-15x' of Cw0 is not a capacitance"),
    ("dac_no_subckt.spice", "no .subckt line"),
    ("dac_no_mim.spice", "no cap_cmim in dac"),
    ("dac_multiplier.spice", "x1 has m = '2'"),
])
def test_unreadable_netlist_is_an_error(capsys, name, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        dac.read(CASES / name)
    code, out = run(capsys, name, "--side", "topp=bpa:1,bpb:1", "--weight", "0.1")
    assert code == 1
    assert out.startswith("error:") and message in out


@pytest.mark.parametrize("text", ["topp=bpa:1,BPA:2", "topp=bpa:0", "topp=bpa", "bpa:1", "topp=bpa:1.5"])
def test_side_argument_refuses(text):
    with pytest.raises(argparse.ArgumentTypeError):
        dac.side_argument(text)


# groups

@pytest.mark.parametrize("name", ["dac_groups.spice", "dac_groups_reversed.spice"])
@pytest.mark.parametrize("side", ["topp=bpa:3,bpb:1", "topp=bpb:1,bpa:3"])
def test_each_group_has_its_own_total_and_weight(name, side):
    single = unit()
    totals = {"bpa": 3 * single + 0.3 * FEMTO, "bpb": single + 0.7 * FEMTO}
    mean = sum(totals.values()) / 4
    result = weigh(name, side)
    assert result.totals == pytest.approx(totals)
    assert result.weights == pytest.approx({group: total / mean for group, total in totals.items()})
    assert result.model == pytest.approx(single)
    assert result.parasitic == pytest.approx(1.0 * FEMTO)
    assert result.other_mims == pytest.approx(single)


@pytest.mark.parametrize("side", ["topp=bpa:3,bpb:1", "topp=bpb:1,bpa:3"])
def test_groups_pass_in_either_order(capsys, side):
    code, out = run(capsys, "dac_groups.spice", "--side", side, "--weight", "0.1", "--hand", "0.3")
    assert code == 0
    assert "0 faults" in out


def test_units_swapped_between_groups_fail(capsys):
    code, out = run(capsys, "dac_groups.spice", "--side", "topp=bpa:1,bpb:3", "--weight", "0.1")
    assert code == 1
    assert re.search(r"^fail: bpa weighs 2\.93\d\d units against its 1,", out, re.M)
    assert re.search(r"^fail: bpb weighs 1\.06\d\d units against its 3,", out, re.M)


# weights

@pytest.mark.parametrize("name, wiring, error", [
    ("dac_weight_over.spice", 0.8807, 0.101),
    ("dac_weight_under.spice", 0.8627, 0.099),
])
def test_weight_error_at_the_limit(capsys, name, wiring, error):
    single = unit()
    bit = single + wiring * FEMTO
    expected = 4 * bit / (3 * single + bit)
    assert expected - 1 == pytest.approx(error, abs=2e-5)
    result = weigh(name, "topp=bpa:3,bpb:1")
    assert result.weights["bpb"] == pytest.approx(expected)
    assert result.weights["bpa"] == pytest.approx(4 - expected)
    assert result.unit == pytest.approx((3 * single + bit) / 4)
    code, out = run(capsys, name, "--side", "topp=bpa:3,bpb:1", "--weight", "0.1")
    faults = re.findall(r"^fail: (\w+) weighs", out, re.M)
    if error > 0.1:
        assert code == 1 and faults == ["bpa", "bpb"]
    else:
        assert code == 0 and faults == []


# parasitics of the two top plates

@pytest.mark.parametrize("margin, apart", [("over", 0.401), ("under", 0.399)])
@pytest.mark.parametrize("larger", ["p", "n"])
@pytest.mark.parametrize("order", [("topp", "topn"), ("topn", "topp")])
def test_parasitic_pair_at_the_limit(capsys, margin, apart, larger, order):
    name = f"dac_pair_{margin}_{larger}.spice"
    parasitics = {top: weigh(name, side).parasitic / FEMTO for top, side in PAIR_SIDES.items()}
    smaller = "n" if larger == "p" else "p"
    assert parasitics == pytest.approx({f"top{larger}": 1 + apart, f"top{smaller}": 1.0})
    code, out = run(capsys, name, *(f"--side={PAIR_SIDES[top]}" for top in order), "--pair", "0.4")
    assert f"{apart:.3f} fF apart" in out
    fault = f"fail: top plates {order[0]} and {order[1]} differ by {apart:.3f} fF"
    if apart > 0.4:
        assert code == 1 and fault in out
    else:
        assert code == 0 and "fail:" not in out


# hand calculation

def test_group_at_twice_its_units_fails_the_hand_limit(capsys):
    single = unit()
    result = weigh("dac_hand_double.spice", "topp=bpa:3,bpb:1")
    assert result.totals["bpb"] / single == pytest.approx(2)
    assert result.totals["bpa"] / (3 * single) == pytest.approx(1.15)
    code, out = run(capsys, "dac_hand_double.spice", "--side", "topp=bpa:3,bpb:1", "--hand", "0.3")
    assert code == 1
    assert re.findall(r"^fail: (\w+) has", out, re.M) == ["bpb"]
    assert "2.000 times its 1 units" in out


def test_fifteen_percent_of_wiring_passes_the_hand_limit(capsys):
    single = unit()
    result = weigh("dac_hand_wiring.spice", "topp=bpa:3,bpb:1")
    assert result.totals["bpa"] / (3 * single) == pytest.approx(1.15)
    assert result.totals["bpb"] / single == pytest.approx(1.15)
    assert result.weights == pytest.approx({"bpa": 3, "bpb": 1})
    code, out = run(capsys, "dac_hand_wiring.spice", "--side", "topp=bpa:3,bpb:1", "--weight", "0.1", "--hand",
                    "0.3")
    assert code == 0
    assert "fail:" not in out


# the kit's model

def test_typical_model_is_the_kits():
    folder = tech.kit_root() / MODELS
    corners = (folder / "cornerCAP.lib").read_text()
    core = (folder / "capacitors_mod.lib").read_text()
    assert re.search(r"^\.LIB cap_typ\s*\n\.param cap_carea = 1\.5E-15\s*$", corners, re.M)
    assert re.search(r"^\.model cmim_core C \(.*CJ=cap_carea CJSW=40E-18\)", core, re.M)
    assert dac.mim_model("typ") == pytest.approx((1.5e-15, 40e-18))


def test_corners_scale_the_area_term():
    folder = tech.kit_root() / MODELS
    corners = (folder / "cornerCAP.lib").read_text()
    assert re.search(r"^\.LIB cap_bcs\s*\n\.param cap_carea = 0\.9\*1\.5E-15\s*$", corners, re.M)
    assert re.search(r"^\.LIB cap_wcs\s*\n\.param cap_carea = 1\.1\*1\.5E-15\s*$", corners, re.M)
    assert dac.mim_model("bcs") == pytest.approx((0.9 * 1.5e-15, 40e-18))
    assert dac.mim_model("wcs") == pytest.approx((1.1 * 1.5e-15, 40e-18))


def test_unit_capacitance_of_the_model():
    area, perimeter = dac.mim_model()
    assert dac.mim_capacitance(2, 2, (area, perimeter)) == pytest.approx(4 * area + 8 * perimeter)
    assert unit() / FEMTO == pytest.approx(6.32)


def test_unknown_corner_is_refused():
    with pytest.raises(CheckError, match="unknown capacitor corner 'tt'"):
        dac.mim_model("tt")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="kit 'nokit' is not installed"):
        dac.mim_model(kit="nokit")


def test_kit_without_model_files(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="the kit has no .*cornerCAP.lib"):
        dac.mim_model(kit="nokit")


def test_garbled_corner_library(tmp_path, monkeypatch):
    folder = tmp_path / "nokit" / MODELS
    folder.mkdir(parents=True)
    shutil.copy(tech.kit_root() / MODELS / "capacitors_mod.lib", folder)
    shutil.copy(CASES / "dac_corner_garbled.lib", folder / "cornerCAP.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match=re.escape("'1.5E-15*x' is not a number or a product of numbers")):
        dac.mim_model(kit="nokit")


def test_main_without_the_kit(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, out = run(capsys, "dac_groups.spice", "--side", "topp=bpa:3,bpb:1", "--weight", "0.1")
    assert code == 1
    assert out.startswith("error: kit 'ihp-sg13g2' is not installed")


# kit parameters

def test_product_of_numbers():
    assert dac.product("0.9*1.5E-15", "cap_carea") == pytest.approx(1.35e-15)
    assert dac.product("40E-18", "CJSW") == pytest.approx(40e-18)


@pytest.mark.parametrize("text", ["abc", "1.5E-15*", "0.9*abc"])
def test_product_refuses(text):
    with pytest.raises(CheckError, match="is not a number or a product of numbers"):
        dac.product(text, "cap_carea")
