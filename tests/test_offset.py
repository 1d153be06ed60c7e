from pathlib import Path

import pytest

from benches import common, offset
from benches.studies import offset_check
from sar8 import switching

CASES = Path(__file__).parent / "cases"
NAMES = ["below_0", "above_0", "low_0", "high_0"]


def corner(tmp_path, cell, vdd=1.2):
    return common.Corner(vdd, CASES / "offset_header.sp", CASES / cell, tmp_path)


# the bisection on a behavioural comparator

def test_split_points_match_the_cell_by_hand(tmp_path):
    levels, points = offset.measure(corner(tmp_path, "offset_comparator.sp"), switching.load("split"))
    # 3 mV at 0.6 V, and 10 mV a volt of the 4.45 mV that the single unit adds before decision 8
    assert levels[0] == 0.6
    assert points[:7] == pytest.approx([3e-3] * 7, abs=offset.resolution(1.2))
    assert points[7] == pytest.approx(3e-3 + 10e-3 * 1.2 * 0.95 / 256, abs=offset.resolution(1.2))


def test_plain_points_follow_the_rising_common_mode(tmp_path):
    levels, points = offset.measure(corner(tmp_path, "offset_comparator.sp"), switching.load("plain"))
    hand = [3e-3 + 10e-3 * (level - 0.6) for level in levels]
    assert points == pytest.approx(hand, abs=offset.resolution(1.2))
    value, decision = offset.spread(points, offset.lsb(1.2))
    assert decision == 8
    assert value == pytest.approx(10e-3 * 0.565546875 / (2 * 1.2 / 256), abs=0.01)


def test_a_cell_that_never_decides_fails(tmp_path):
    with pytest.raises(common.BenchError, match=r"no decision within 30 ns at -600 mV"):
        offset.measure(corner(tmp_path, "offset_comparator_undecided.sp"), switching.load("split"))


def test_a_point_past_the_span_never_crosses(tmp_path):
    with pytest.raises(common.BenchError, match=r"does not change sides between -600 and \+600 mV"):
        offset.measure(corner(tmp_path, "offset_comparator_far.sp"), switching.load("split"))


# the spread

def test_spread_at_the_last_decision():
    offsets = [1.0, 1.5, 1.2, 0.9, 1.1, 1.3, 1.4, 3.0]
    assert offset.spread(offsets, 1.0) == (pytest.approx(2.0), 8)
    assert offset.spread([-value for value in offsets], 1.0) == (pytest.approx(2.0), 8)


def test_spread_at_the_second_decision():
    offsets = [1.0, -2.0, 1.2, 0.9, 1.1, 1.3, 1.4, 2.0]
    assert offset.spread(offsets, 1.0) == (pytest.approx(3.0), 2)
    assert offset.spread([-value for value in offsets], 1.0) == (pytest.approx(3.0), 2)


def test_spread_is_counted_in_the_step():
    assert offset.spread([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2.5e-3], 2 * 1.2 / 256) == (pytest.approx(0.2667, abs=1e-4), 8)


def test_spread_of_one_offset_fails():
    with pytest.raises(common.BenchError, match=r"two or more offsets"):
        offset.spread([1.0], 1.0)


# reading the bisection

def test_points_are_read_in_steps_of_the_resolution():
    values = common.read_values(CASES / "offset_values.txt", NAMES + ["below_1", "above_1", "low_1", "high_1"])
    points = offset.switching_points(values, [0.6, 0.60445], 1.2)
    assert points == pytest.approx([111.5 * offset.resolution(1.2), 241 * offset.resolution(1.2)])


def test_an_interval_wider_than_a_step_fails():
    values = dict(below_0=-1.19, above_0=1.19, low_0=110, high_0=112)
    with pytest.raises(common.BenchError, match=r"ends at 110 to 112 steps"):
        offset.switching_points(values, [0.6], 1.2)


def test_ends_that_decide_the_same_way_fail():
    values = dict(below_0=1.19, above_0=1.19, low_0=16384, high_0=16384)
    with pytest.raises(common.BenchError, match=r"does not change sides"):
        offset.switching_points(values, [0.6], 1.2)


def test_an_end_just_short_of_a_decision_fails():
    values = dict(below_0=-0.599, above_0=1.19, low_0=0, high_0=1)
    with pytest.raises(common.BenchError, match=r"no decision within 30 ns at -600 mV"):
        offset.switching_points(values, [0.6], 1.2)


def test_garbled_result_fails():
    with pytest.raises(common.BenchError, match=r"line 2: 'above_0 = 1.l9' is not 'name = number'"):
        common.read_values(CASES / "offset_values_garbled.txt", NAMES)


def test_short_result_fails():
    with pytest.raises(common.BenchError, match=r"lacks high_0"):
        common.read_values(CASES / "offset_values_short.txt", NAMES)


def test_missing_result_fails(tmp_path):
    with pytest.raises(common.BenchError, match=r"is missing"):
        common.read_values(tmp_path / "offsets.txt", NAMES)


def test_bench_exits_non_zero_without_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert offset.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# the reference bisection of the offset check

def test_reference_bisection_finds_the_cell_point(tmp_path):
    point = offset_check.bisect(corner(tmp_path, "offset_comparator.sp"), 0.6, tmp_path / "reference")
    assert point == pytest.approx(3e-3, abs=offset.resolution(1.2))


def test_reference_bisection_refuses_a_cell_past_the_span(tmp_path):
    with pytest.raises(common.BenchError, match=r"not a crossing"):
        offset_check.bisect(corner(tmp_path, "offset_comparator_far.sp"), 0.6, tmp_path / "reference")


def test_offset_check_needs_a_run_folder(tmp_path, capsys):
    assert offset_check.main(["--run", str(tmp_path), "--vdd", "1.2", "--out", str(tmp_path / "out")]) == 1
    assert "holds no header.spice" in capsys.readouterr().err


def run_bench(tmp_path, monkeypatch, capsys, scheme):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "offset_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "offset_comparator.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["--scheme", scheme]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_bench_prints_eight_points_and_the_spread(tmp_path, monkeypatch, capsys):
    values = run_bench(tmp_path, monkeypatch, capsys, "plain")
    assert float(values["offset_1_mv"]) == pytest.approx(3.0, abs=0.04)
    assert float(values["offset_8_mv"]) == pytest.approx(3.0 + 10 * 0.565546875, abs=0.04)
    assert values["offset_spread_decision"] == "8"
    assert float(values["offset_resolution_mv"]) == pytest.approx(1.2 * 2 / 256 / 32 * 1e3, abs=1e-4)


def test_bench_takes_the_chosen_scheme_by_name(tmp_path, monkeypatch, capsys):
    values = run_bench(tmp_path, monkeypatch, capsys, "chosen")
    assert values["common_mode_2_v"] == "0.60000"


def test_each_trial_stops_once_decided(tmp_path):
    deck = offset.deck(corner(tmp_path, "offset_comparator.sp", vdd=1.08), [0.54])
    assert "stop when v(outp) > 0.972 when v(outn) < 0.108" in deck
    assert "stop when v(outn) > 0.972 when v(outp) < 0.108" in deck
    assert deck.index("stop when") < deck.index("tran ")


def test_one_common_mode_is_bisected_alone(tmp_path):
    points = offset.bisect(corner(tmp_path, "offset_comparator.sp"), [0.6], tmp_path / "one")
    assert points == pytest.approx([3e-3], abs=offset.resolution(1.2))
