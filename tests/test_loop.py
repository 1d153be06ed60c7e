import math
from pathlib import Path

import pytest

from benches import loop, loop_model, loop_noise, loop_offsets, loop_weights, noise
from benches.common import BenchError
from sar8 import switching

CASES = Path(__file__).parent / "cases"
VDD = 1.2


@pytest.fixture(scope="module")
def scheme():
    return switching.load()


# temperature

def test_temperature_is_read_in_celsius():
    assert loop.temperature({"SIGNOFF_TEMP": "27"}) == pytest.approx(300.15)
    assert loop.temperature({"SIGNOFF_TEMP": "-40"}) == pytest.approx(233.15)


@pytest.mark.parametrize("text, message", [("", "SIGNOFF_TEMP is not set"), ("warm", "'warm' is not a number"),
                                           ("-273.15", "at or below absolute zero"), ("nan", "at or below")])
def test_bad_temperature_fails(text, message):
    with pytest.raises(BenchError, match=message):
        loop.temperature({"SIGNOFF_TEMP": text})


def test_temperature_just_above_absolute_zero_passes():
    assert loop.temperature({"SIGNOFF_TEMP": "-273.14"}) == pytest.approx(0.01)


# inputs

def given(scheme, points=None, vn=0.0, capacitance=353e-15, kelvin=300.15, weights=None):
    weights = weights or loop_model.ideal_weights(scheme)
    return loop.inputs(weights, points or [0.0] * scheme.decisions, vn, capacitance, kelvin, scheme, VDD)


def test_plate_noise_is_kt_over_c(scheme):
    # 1.380649e-23 x 300.15 / 353 fF
    assert given(scheme).plate_noise == pytest.approx(108.35e-6, rel=1e-3)


@pytest.mark.parametrize("count", [7, 9])
def test_switching_points_of_another_count_fail(scheme, count):
    with pytest.raises(BenchError, match="common mode"):
        given(scheme, points=[0.0] * count)


@pytest.mark.parametrize("vn", [-1e-4, math.nan])
def test_bad_comparator_noise_fails(scheme, vn):
    with pytest.raises(BenchError, match="comparator noise"):
        given(scheme, vn=vn)


def test_missing_weight_fails(scheme):
    weights = loop_model.ideal_weights(scheme)
    del weights["cn3_vdd"]
    with pytest.raises(BenchError, match="no weight for cn3_vdd"):
        given(scheme, weights=weights)


# figures

def test_ideal_loop_gives_the_textbook_quantiser(scheme):
    figures, lines = loop.report(scheme, VDD, given(scheme, capacitance=1.0, kelvin=1e-30))
    # 6.02 x 8 + 1.76 dB at full scale, less 1 dB for the level
    assert figures.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 1.0, abs=0.3)
    assert figures.dnl_lsb < 0.01 and figures.inl_lsb < 0.01
    found = dict(line.split(" = ") for line in lines)
    assert float(found["full_scale_v"]) == pytest.approx(2 * VDD * 0.95)
    assert float(found["lsb_mv"]) == pytest.approx(2 * VDD * 0.95 / 256 * 1e3, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_spread_is_printed_in_the_loop_lsb_either_way(scheme, sign):
    step = 2 * VDD * 0.95 / 256
    points = [0.0] + [sign * 0.3 * step] * 7
    _, lines = loop.report(scheme, VDD, given(scheme, points=points))
    found = dict(line.split(" = ") for line in lines)
    assert found["offset_spread_lsb"] == "0.3000"
    assert found["offset_spread_decision"] == "2"


def test_offset_spread_picks_the_larger_change_in_either_order(scheme):
    step = 2 * VDD * 0.95 / 256
    for points in ([0.0, 0.1 * step, 0.0, 0.0, 0.0, 0.0, 0.0, -0.4 * step],
                   [0.0, -0.4 * step, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1 * step]):
        _, lines = loop.report(scheme, VDD, given(scheme, points=points))
        assert "offset_spread_lsb = 0.4000" in lines


# the command

def fake_measurements(monkeypatch, scheme, weights=None, broken=None):
    weights = weights or loop_model.ideal_weights(scheme, 0.9)

    def measured_weights(header, netlist, vdd, folder, scheme):
        if broken == "weights":
            raise BenchError(f"{folder}/weights/weights.txt line 3: 'cp1_vss_toggled = 0,6' is not 'name = number'")
        sides = {}
        for side in ("p", "n"):
            mine = {control: weight for control, weight in weights.items() if control[1] == side}
            steps = {control: loop_weights.direction(control) * weight * vdd for control, weight in mine.items()}
            sides[side] = loop_weights.Side(0.6, steps, {c: -step for c, step in steps.items()}, mine, 0.007, 0.9)
        return loop_weights.Measured(vdd, sides, 2.5)

    def measured_offsets(header, netlist, vdd, folder, scheme, steps=loop_offsets.STEPS):
        if broken == "offsets":
            raise BenchError(f"{folder}/offsets/offsets.txt lacks low_1")
        levels = scheme.common_modes(vdd)
        return loop_offsets.Measured(levels, [0.1e-3] * len(levels), [11, 2], 3.0)

    def measured_noise(header, netlist, vdd, folder, scheme, points):
        if broken == "noise":
            raise BenchError(f"{folder}/noise/first_noise/split.txt is missing; the simulation wrote no table")
        decisions = [noise.Decision(name, 0.6, stage_one=0.13e-3, latch=0.25e-3) for name in ("first", "last")]
        return loop_noise.Measured(decisions, 6.0)

    monkeypatch.setattr(loop_weights, "measure", measured_weights)
    monkeypatch.setattr(loop_offsets, "measure", measured_offsets)
    monkeypatch.setattr(loop_noise, "measure", measured_noise)
    monkeypatch.setattr(loop, "plate_capacitance", lambda netlist, scheme: 353e-15)


def signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "offset_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "loop_offsets_core.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_bench_prints_the_figures_and_its_cost(tmp_path, monkeypatch, capsys, scheme):
    signoff_environment(tmp_path, monkeypatch)
    fake_measurements(monkeypatch, scheme)
    assert loop.main([]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("sndr_db", "dnl_lsb", "inl_lsb", "offset_spread_lsb", "core_vn_rms_mv", "loop_cpu_s"):
        assert name in found
    assert float(found["sndr_db"]) > 45
    assert found["comparator_noise_mv"] == f"{math.hypot(0.13, 0.25):.4f}"
    assert found["loop_cpu_s"] == "11.50"


@pytest.mark.parametrize("broken, text", [("weights", "is not 'name = number'"), ("offsets", "lacks low_1"),
                                          ("noise", "split.txt is missing")])
def test_bench_with_a_bad_result_exits_non_zero(tmp_path, monkeypatch, capsys, scheme, broken, text):
    signoff_environment(tmp_path, monkeypatch)
    fake_measurements(monkeypatch, scheme, broken=broken)
    assert loop.main([]) == 1
    printed = capsys.readouterr()
    assert text in printed.err
    assert "sndr_db" not in printed.out


def test_bench_without_a_temperature_exits_non_zero(tmp_path, monkeypatch, capsys, scheme):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_TEMP")
    fake_measurements(monkeypatch, scheme)
    assert loop.main([]) == 1
    assert "SIGNOFF_TEMP is not set" in capsys.readouterr().err


def test_bench_names_the_missing_code_of_a_deleted_msb_unit(tmp_path, monkeypatch, capsys, scheme):
    # one unit gone from the p side's MSB vss half: 31 of 127 against 32 of 128
    weights = {}
    for control, weight in loop_model.ideal_weights(scheme, 1.0).items():
        total = scheme.units - (control[1] == "p")
        weights[control] = weight * scheme.units / total
    weights["cp1_vss"] = 31 / 127
    signoff_environment(tmp_path, monkeypatch)
    fake_measurements(monkeypatch, scheme, weights=weights)
    assert loop.main([]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["dnl_lsb"]) >= 1 - 1e-6
    assert found["missing_codes"] == "1"
    # the code below 128 has no width (tests/test_loop_model.py, the hand calculation)
    assert found["dnl_code"] == "127"
