import math
from pathlib import Path

import pytest

from benches.common import BenchError
from benches.studies import mirror
from hearthlay import spice

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "mirror_study_extracted.spice"
KIT = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
GOOD = {"vg": 0.55, "iout": 1.2e-6, "vg_step": 0.551, "iout_step": 1.212e-6}


def write_run(folder, first, second):
    (folder / "first.txt").write_text(first)
    (folder / "second.txt").write_text(second)


def extracted(old=None, new=None):
    text = EXTRACTED.read_text()
    if old is None:
        return text
    assert old in text
    return text.replace(old, new)


def found(errors):
    return {"diode": 1, "output": 4, "w": 0.15, "l": 1.0, "typical": {"error": 0.08, "gm_id": 15.0},
            "samples": [{"error": error} for error in errors]}


def hand_pelgrom(gm_id):
    area = 0.15 * 1.0
    threshold = gm_id * 0.0039 / math.sqrt(area)
    mobility = 0.005 / math.sqrt(area)
    width = 4e-9 / 0.15e-6
    length = 2e-9 / 1.0e-6
    return math.sqrt(threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2) * math.sqrt(1 / 1 + 1 / 4)


# printed values

def test_run_values_come_from_both_files(tmp_path):
    write_run(tmp_path, "vg = 5.500000e-01\niout = 1.200000e-06\n",
              "vg_step = 5.510000e-01\niout_step = 1.212000e-06\n")
    assert mirror.read_run(tmp_path) == pytest.approx(GOOD)


@pytest.mark.parametrize("missing", ["first.txt", "second.txt"])
def test_a_missing_run_file_fails(tmp_path, missing):
    write_run(tmp_path, "vg = 0.55\niout = 1.2e-6\n", "vg_step = 0.551\niout_step = 1.212e-6\n")
    (tmp_path / missing).unlink()
    with pytest.raises(BenchError, match=rf"{missing} is missing"):
        mirror.read_run(tmp_path)


@pytest.mark.parametrize("first, second, message", [
    ("vg = 0.55\n", "vg_step = 0.551\niout_step = 1.212e-6\n", r"first.txt lacks iout"),
    ("vg = 0.55\niout = 1.2e-6\n", "iout_step = 1.212e-6\n", r"second.txt lacks vg_step"),
    ("vg = 0.55\niout = nan\n", "vg_step = 0.551\niout_step = 1.212e-6\n", r"'iout = nan' is not 'name = number'"),
    ("vg = 0.55\niout 1.2e-6\n", "vg_step = 0.551\niout_step = 1.212e-6\n", r"'iout 1.2e-6' is not 'name = number'"),
])
def test_a_missing_or_garbled_value_fails(tmp_path, first, second, message):
    write_run(tmp_path, first, second)
    with pytest.raises(BenchError, match=message):
        mirror.read_run(tmp_path)


# ratio error and gm / Id

def test_figures_at_a_hand_made_point():
    result = mirror.figures(GOOD, 4, 0.3e-6)
    assert result["error"] == pytest.approx(0.0, abs=1e-12)
    assert result["gm_id"] == pytest.approx(math.log(1.01) / 0.001)
    assert mirror.figures(GOOD | {"iout": 1.26e-6}, 4, 0.3e-6)["error"] == pytest.approx(0.05)
    assert mirror.figures(GOOD | {"iout": 1.14e-6}, 4, 0.3e-6)["error"] == pytest.approx(-0.05)


@pytest.mark.parametrize("name", ["iout", "iout_step"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_an_output_that_does_not_sink_fails(name, value):
    with pytest.raises(BenchError, match=rf"{name} = .*: the output sinks current"):
        mirror.figures(GOOD | {name: value}, 4, 0.3e-6)


@pytest.mark.parametrize("vg_step", [0.55, 0.549])
def test_a_gate_that_does_not_rise_fails(vg_step):
    with pytest.raises(BenchError, match=r"a diode's gate rises"):
        mirror.figures(GOOD | {"vg_step": vg_step}, 4, 0.3e-6)


# spread over samples

@pytest.mark.parametrize("errors, worst, worst_error", [
    ([0.1, -0.3], 2, -0.3),
    ([-0.3, 0.1], 1, -0.3),
    ([0.3, -0.1], 1, 0.3),
    ([-0.1, 0.3], 2, 0.3),
])
def test_spread_picks_the_largest_magnitude(errors, worst, worst_error):
    result = mirror.spread(errors)
    assert result["mean"] == pytest.approx(sum(errors) / 2)
    assert result["sigma"] == pytest.approx(0.4 / math.sqrt(2))
    assert result["worst"] == worst
    assert result["worst_error"] == pytest.approx(worst_error)


@pytest.mark.parametrize("errors, message", [
    ([], r"0 samples"),
    ([0.1], r"1 samples"),
    ([0.1, math.nan], r"not finite"),
    ([math.inf, 0.1], r"not finite"),
])
def test_too_few_or_bad_samples_fail(errors, message):
    with pytest.raises(BenchError, match=message):
        mirror.spread(errors)


# report

@pytest.mark.parametrize("errors, worst, worst_error", [
    ([0.1, -0.3], 2, "-30.000"),
    ([-0.3, 0.1], 1, "-30.000"),
])
def test_report_names_the_worst_sample(errors, worst, worst_error):
    text = mirror.report(found(errors), KIT)
    lines = dict(line.split(" = ") for line in text.splitlines()[1:])
    assert lines["worst_sample"] == str(worst)
    assert lines["worst_error_pct"] == worst_error
    assert lines["ratio_error_pct"] == "8.000"
    assert lines["samples"] == "2"
    assert lines["sigma_pct"] == f"{0.4 / math.sqrt(2) * 100:.3f}"
    assert lines["pelgrom_sigma_pct"] == f"{hand_pelgrom(15.0) * 100:.3f}"


# hand calculation

def test_pelgrom_follows_the_hand_calculation():
    result = mirror.pelgrom(KIT, 0.15, 1.0, 14.57, 1, 4)
    assert result == pytest.approx(hand_pelgrom(14.57), rel=1e-9)
    assert result == pytest.approx(0.1674, abs=5e-5)


def test_pelgrom_averages_over_the_unit_counts():
    single = mirror.pelgrom(KIT, 0.15, 1.0, 14.57, 1, 1)
    assert mirror.pelgrom(KIT, 0.15, 1.0, 14.57, 4, 4) == pytest.approx(single / 2)
    assert mirror.pelgrom(KIT, 0.15, 1.0, 14.57, 1, 4) == pytest.approx(single * math.sqrt(1.25 / 2))


@pytest.mark.parametrize("factor, passed", [
    (2.0, False),
    (0.5, False),
    (1.49, True),
    (1 / 1.49, True),
    (1.51, False),
    (1 / 1.51, False),
])
def test_a_factor_of_two_is_caught(factor, passed):
    hand = mirror.pelgrom(KIT, 0.15, 1.0, 14.57, 1, 4)
    assert mirror.agreement(factor * hand, hand, 1.5)[0] is passed


# verdict

@pytest.mark.parametrize("sigma, passed", [
    (0.149, True),
    (0.151, False),
    (0.1 / 1.49, True),
    (0.1 / 1.51, False),
])
def test_agreement_either_way(sigma, passed):
    result, verdict = mirror.agreement(sigma, 0.1, 1.5)
    assert result is passed
    assert verdict.startswith(f"sigma / pelgrom = {sigma / 0.1:.3f}, ")
    assert ("within" if passed else "outside") in verdict


@pytest.mark.parametrize("agree", [1.0, 0.5, math.nan])
def test_an_agreement_of_one_or_less_fails(agree):
    with pytest.raises(BenchError, match=r"a factor either way is more than 1"):
        mirror.agreement(0.1, 0.1, agree)


@pytest.mark.parametrize("sigma, hand", [(0.1, 0.0), (0.1, -0.1), (0.1, math.nan), (math.nan, 0.1)])
def test_agreement_needs_a_ratio(sigma, hand):
    with pytest.raises(BenchError, match=r"no ratio to judge"):
        mirror.agreement(sigma, hand, 1.5)


# kit parameters

def test_kit_mismatch_reads_the_installed_kit():
    assert mirror.kit_mismatch("nmos") == pytest.approx(KIT)


def test_a_wrong_kit_fails():
    with pytest.raises(spice.SpiceError, match=r"'nokit' is not installed"):
        mirror.kit_mismatch("nmos", kit="nokit")


def test_a_wrong_device_kind_fails():
    with pytest.raises(BenchError, match=r"no number for sg13g2_lv_nokind_delvto_mm"):
        mirror.kit_mismatch("nokind")


# extracted units

def test_units_skip_the_dummies():
    assert mirror.units(extracted()) == pytest.approx((1, 4, 0.15, 1.0))


@pytest.mark.parametrize("old, new, message", [
    ("X2 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u",
     "X2 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.3u", r"not of one size"),
    ("X4 g g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u",
     "X4 g g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u", r"not of one size"),
    ("X3 d1 g s b", "X3 d2 g s b", r"neither a diode unit nor an output unit"),
    ("X3 d1 g s b", "X3 d1 s s b", r"neither a diode unit nor an output unit"),
    ("X1 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u",
     "X1 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u", r"lacks w or l"),
])
def test_units_that_do_not_make_a_mirror_fail(old, new, message):
    with pytest.raises(BenchError, match=message):
        mirror.units(extracted(old, new))


def test_a_mirror_without_output_units_fails():
    text = "\n".join(line for line in extracted().splitlines() if not line.startswith(("X1 ", "X2 ", "X3 ", "X6 ")))
    with pytest.raises(BenchError, match=r"1 diode units and 0 output units"):
        mirror.units(text)


def test_a_mirror_without_a_diode_fails():
    text = "\n".join(line for line in extracted().splitlines() if not line.startswith("X4 "))
    with pytest.raises(BenchError, match=r"0 diode units and 4 output units"):
        mirror.units(text)


# simulation inputs

def test_a_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(BenchError, match=r"no extracted netlist"):
        mirror.simulate(tmp_path / "nowhere.spice", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_netlist_without_a_subckt_fails_before_ngspice(tmp_path):
    lines = [line for line in extracted().splitlines() if not line.startswith((".subckt", ".ends"))]
    (tmp_path / "flat.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=r"holds no .subckt"):
        mirror.simulate(tmp_path / "flat.spice", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_main_reports_a_missing_netlist(tmp_path, capsys):
    code = mirror.main([str(tmp_path / "nowhere.spice"), "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.err.startswith("mirror: no extracted netlist")
    assert captured.out == ""
