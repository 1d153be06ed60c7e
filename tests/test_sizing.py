import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sar8.comparator import load_sizes
from sizing.__main__ import main
from sizing.adc import BITS, SLOW_HOT, Corner, SizingError, WrongSide, common_modes, residue_ranges, step_sizes
from sizing.budget import budget
from sizing.curves import Curve, fit_tcmp, lookup_count, needs_point
from sizing.inputs import input_grid, residues, worst_input
from sizing.report import rewrite_sizes
from sizing.reset import size_reset
from sizing.spice import (DecisionBench, NoDecision, Runner, failures, parse_decision, parse_reset, snap,
                          with_widths)
from sizing import flow
from sizing.flow import starting_sizes
from sizing.tail import LADDER, Search, binding, choose_length, search, size_tail

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# budget

def test_budget_at_the_plan_point():
    plan = budget(0.4)
    assert plan.comparator == pytest.approx(60)
    assert plan.loop == pytest.approx(45) and plan.margin == pytest.approx(45)
    assert plan.loop_per_bit == pytest.approx(45 / 8)


@pytest.mark.parametrize("alpha, comparator, rest", [(0.3, 45, 52.5), (0.5, 75, 37.5)])
def test_budget_splits_what_the_comparator_leaves(alpha, comparator, rest):
    plan = budget(alpha)
    assert (plan.comparator, plan.loop, plan.margin) == pytest.approx((comparator, rest, rest))
    assert plan.comparator + plan.loop + plan.margin == pytest.approx(150)


@pytest.mark.parametrize("alpha", [0, 1, -0.1, 1.01, math.nan, math.inf, "0.4", None, True])
def test_budget_rejects_a_bad_alpha(alpha):
    with pytest.raises(SizingError, match="alpha_cmp"):
        budget(alpha)


@pytest.mark.parametrize("alpha", [0.001, 0.999])
def test_budget_takes_alpha_just_inside_its_limits(alpha):
    assert budget(alpha).comparator == pytest.approx(alpha * 150)


def test_budget_rejects_a_bad_conversion_time():
    with pytest.raises(SizingError, match="t_conv"):
        budget(0.4, 0)


# converter facts

def test_common_modes_follow_the_split_scheme():
    levels = common_modes(1.08)
    assert len(levels) == BITS
    assert levels[:7] == [0.54] * 7
    assert levels[-1] == pytest.approx(0.54 + 0.95 * 1.08 / 256)


def test_grid_residues_never_fall_below_lsb_over_16():
    vdd = 1.08
    lsb = vdd / 128
    grid = input_grid(vdd)
    assert len(grid) == 1024 and grid[0] == pytest.approx(lsb / 16) and grid[-1] == pytest.approx(vdd - lsb / 16)
    walked = np.abs(residues(grid, step_sizes(vdd)))
    for row, (smallest, largest) in zip(walked, residue_ranges(vdd)):
        assert row.min() >= smallest * (1 - 1e-9) and row.max() <= largest


def test_residues_step_against_their_sign():
    walked = residues([0.3], [0.5, 0.25])
    assert walked[:, 0] == pytest.approx([0.3, -0.2, 0.05])


# curves

def flat_with_bump(height):
    """Decision time 1 ns with a triangular bump of the given height at 2^-2 V, between 2^-4 and 2^0 V."""
    calls = []

    def simulate(requests):
        calls.extend(requests)
        return [1.0 + height * max(0.0, 1 - abs(math.log2(difference) + 2) / 2) for _, difference in requests]
    return simulate, calls


@pytest.mark.parametrize("predicted, added", [(101.01, True), (100.99, False), (98.99, True), (99.01, False)])
def test_point_insertion_rule_at_one_percent(predicted, added):
    assert needs_point(predicted, 100.0) is added


def test_fit_adds_points_just_past_one_percent():
    simulate, calls = flat_with_bump(0.0101 / 0.9899 * 1.001)
    curve, = fit_tcmp(simulate, [0.5], [(2**-4, 1.0)], step=2**-4)
    assert curve.simulations == 5 and len(calls) == 5
    assert sorted(curve.knots) == pytest.approx([-4, -3, -2, -1, 0])


def test_fit_keeps_points_just_under_one_percent():
    simulate, calls = flat_with_bump(0.0099 / 1.0099)
    curve, = fit_tcmp(simulate, [0.5], [(2**-4, 1.0)], step=2**-4)
    assert curve.simulations == 3 and sorted(curve.knots) == pytest.approx([-4, -2, 0])


def test_fit_meets_a_log_linear_comparator_everywhere():
    def simulate(requests):
        return [2.0 - 0.1 * math.log2(difference) + 0.002 * math.log2(difference) ** 2 for _, difference in requests]
    curves = fit_tcmp(simulate, [0.54, 0.81], [(2**-11, 1.0), (2**-11, 0.5)], step=2**-10)
    for curve in curves:
        xs = np.linspace(math.log2(curve.smallest), math.log2(curve.largest), 301)
        exact = np.array(simulate([(0, 2.0**x) for x in xs]))
        assert np.all(np.abs(curve(2.0**xs) - exact) <= 0.01 * exact)
        assert curve.saved == curve.lookup - curve.simulations > 0


def test_lookup_counts_the_lsb_over_8_grid():
    vdd = 1.08
    counts = [lookup_count(smallest, largest, vdd / 1024) for smallest, largest in residue_ranges(vdd)]
    assert counts == [1024, 512, 256, 128, 64, 32, 16, 8]


@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0, 0.0, "0.4", None, True])
def test_fit_fails_on_a_garbled_result(value):
    with pytest.raises(SizingError, match="must be a positive finite number of ns"):
        fit_tcmp(lambda requests: [1.0] * (len(requests) - 1) + [value], [0.5], [(2**-4, 1.0)], step=2**-4)


@pytest.mark.parametrize("answer", [None, [], [1.0], [1.0, 1.0, 1.0], "1.0 1.0"])
def test_fit_fails_on_a_missing_result(answer):
    with pytest.raises(SizingError, match="one decision time for each"):
        fit_tcmp(lambda requests: answer, [0.5], [(2**-4, 1.0)], step=2**-4)


def test_fit_fails_when_a_segment_never_converges():
    def simulate(requests):
        return [1.0 if difference < 0.3 else 2.0 for _, difference in requests]
    with pytest.raises(SizingError, match="still misses 1%"):
        fit_tcmp(simulate, [0.5], [(2**-4, 1.0)], step=2**-4)


def test_curve_refuses_to_extrapolate():
    curve = Curve(0.5, 2**-4, 1.0, {-4.0: 1.0, 0.0: 2.0})
    assert curve(0.25) == pytest.approx(1.5)
    with pytest.raises(SizingError, match="outside the curve's range"):
        curve(2.0)


# slowest input

class Table:
    """A one-decision curve that looks up each input's decision time."""

    def __init__(self, times):
        self.times = times

    def __call__(self, differences):
        return np.array([self.times[round(float(value), 9)] for value in np.abs(differences)])


@pytest.mark.parametrize("inputs", [[0.5, 0.3], [0.3, 0.5]])
def test_worst_input_tie_goes_to_the_smaller_input(inputs):
    found = worst_input([Table({0.3: 2.0, 0.5: 2.0})], [], inputs)
    assert found.input == 0.3 and found.total == 2.0


@pytest.mark.parametrize("inputs", [[0.5, 0.3, 0.1], [0.1, 0.3, 0.5]])
def test_worst_input_longer_sum_wins_first_or_last(inputs):
    found = worst_input([Table({0.1: 1.0, 0.3: 1.0, 0.5: 1.5})], [], inputs)
    assert found.input == 0.5 and found.total == 1.5


def test_worst_input_sums_over_decisions():
    first = Table({0.3: 1.0, 0.4: 1.0})
    second = Table({0.2: 3.0, 0.1: 2.0})
    found = worst_input([first, second], [0.5], [0.3, 0.4])
    assert found.input == 0.3 and found.total == 4.0 and found.residues == pytest.approx((0.3, -0.2))


def test_worst_input_needs_one_curve_a_decision():
    with pytest.raises(SizingError, match="each decision needs its curve"):
        worst_input([Table({})], [0.5], [0.3])


# tail search

def lookup_time(times):
    return lambda width, corner: times[round(width * 1000)]


def test_tail_search_meets_the_budget_exactly_at_a_step():
    times = {600: 9.0, 1100: 6.0, 1600: 4.0, 1500: 4.5, 1400: 4.8, 1300: 5.0, 1200: 5.5}
    found = search(5.0, lookup_time(times), 0.6, 0.5, 0.1, 3.0)
    assert found.width == pytest.approx(1.3)
    assert list(found.tried) == [600, 1100, 1600, 1500, 1400, 1300, 1200]


def test_tail_search_just_past_the_budget_takes_the_next_step():
    times = {600: 9.0, 1100: 6.0, 1600: 4.0, 1500: 4.5, 1400: 4.8, 1300: 5.0001, 1200: 5.5}
    assert search(5.0, lookup_time(times), 0.6, 0.5, 0.1, 3.0).width == pytest.approx(1.4)


def test_tail_search_smallest_width_already_meets():
    found = search(5.0, lookup_time({600: 4.0}), 0.6, 0.5, 0.1, 3.0)
    assert found.width == pytest.approx(0.6) and list(found.tried) == [600]


def test_tail_search_fails_naming_budget_and_widest_width():
    with pytest.raises(SizingError, match=r"up to 2 um meets the comparator budget of 5 ns"):
        search(5.0, lambda width, corner: 6.0, 0.6, 1.0, 0.1, 2.0)


def test_tail_search_fails_on_a_garbled_sum():
    with pytest.raises(SizingError, match="summed decision time nan"):
        search(5.0, lambda width, corner: math.nan, 0.6, 0.5, 0.1, 3.0)


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_tail_keeps_the_wider_corner(order):
    need = {"hot": 1.0, "cold": 2.0}
    corners = [Corner(name, "ss", 1.08, 0) for name in order]
    width, searches = size_tail(5.0, lambda width, corner: 5.0 * need[corner.name] / width, corners, 0.5, 0.5, 0.1, 4.0)
    assert width == pytest.approx(2.0)
    assert {search.corner.name: search.width for search in searches} == pytest.approx({"hot": 1.0, "cold": 2.0})


# tail length

HOT, COLD_CORNER = Corner("hot", "ss", 1.08, 125), Corner("cold", "ss", 1.08, -40)


def ladder_time(times, wrong=()):
    """times[length] is the summed time at the smallest width; a length in wrong decides the wrong way."""
    def summed(width, length, corner):
        if (length, corner.name) in wrong:
            raise WrongSide(f"wrong way at {length:g} um")
        value = times[length]
        return value[corner.name] if isinstance(value, dict) else value
    return summed


def test_ladder_takes_the_first_rung_when_it_already_misses():
    length, rungs = choose_length(60.0, ladder_time({0.5: 61.0, 1.0: 90.0}), (0.5, 1.0), [HOT], 1.2)
    assert length == 0.5 and [rung.length for rung in rungs] == [0.5]


def test_ladder_takes_the_shortest_rung_that_misses():
    times = {0.5: 10.0, 1.0: 20.0, 2.0: 60.0, 4.0: 60.001, 8.0: 200.0}
    length, rungs = choose_length(60.0, ladder_time(times), (0.5, 1.0, 2.0, 4.0, 8.0), [HOT], 1.2)
    assert length == 4.0 and [rung.length for rung in rungs] == [0.5, 1.0, 2.0, 4.0]


def test_ladder_takes_the_last_rung_when_only_it_misses():
    times = {0.5: 10.0, 1.0: 20.0, 2.0: 40.0, 4.0: 59.0, 8.0: 61.0}
    length, rungs = choose_length(60.0, ladder_time(times), (0.5, 1.0, 2.0, 4.0, 8.0), [HOT, COLD_CORNER], 1.2)
    assert length == 8.0 and len(rungs) == 5 and rungs[-1].times == {"hot": 61.0, "cold": 61.0}


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_ladder_misses_at_either_corner(order):
    times = {0.5: {"hot": 30.0, "cold": 40.0}, 1.0: {"hot": 50.0, "cold": 70.0}, 2.0: {"hot": 70.0, "cold": 90.0}}
    corners = [Corner(name, "ss", 1.08, 0) for name in order]
    length, rungs = choose_length(60.0, ladder_time(times), (0.5, 1.0, 2.0), corners, 1.2)
    assert length == 1.0 and rungs[-1].times == {"hot": 50.0, "cold": 70.0}


def test_ladder_fails_when_no_rung_misses():
    with pytest.raises(SizingError, match=r"no tail length up to 8 um makes the smallest width 1.2 um miss the "
                                          r"comparator budget of 60 ns: the summed decision time there is at most 59 ns"):
        choose_length(60.0, ladder_time(dict.fromkeys((0.5, 1.0, 2.0, 4.0, 8.0), 59.0)), (0.5, 1.0, 2.0, 4.0, 8.0),
                      [HOT], 1.2)


def test_ladder_passes_a_rung_that_decides_the_wrong_way():
    times = {0.5: 70.0, 1.0: 70.0}
    length, rungs = choose_length(60.0, ladder_time(times, wrong={(0.5, "cold")}), (0.5, 1.0), [HOT, COLD_CORNER], 1.2)
    assert length == 1.0 and rungs[0].times == {"hot": 70.0, "cold": None} and "wrong way" in rungs[0].wrong["cold"]


def test_ladder_fails_when_its_last_rung_decides_the_wrong_way():
    with pytest.raises(SizingError, match=r"at 1 um it decides the wrong way \(hot: wrong way at 1 um\)"):
        choose_length(60.0, ladder_time({0.5: 10.0}, wrong={(1.0, "hot")}), (0.5, 1.0), [HOT], 1.2)


@pytest.mark.parametrize("lengths", [(), (1.0, 0.5), (0.5, 0.5), (0.0, 1.0)])
def test_ladder_needs_rising_positive_lengths(lengths):
    with pytest.raises(SizingError, match="needs positive lengths in rising order"):
        choose_length(60.0, ladder_time({}), lengths, [HOT], 1.2)


def test_ladder_fails_on_a_garbled_sum():
    with pytest.raises(SizingError, match=r"summed decision time nan at tail 1.2 um by 0.5 um at hot"):
        choose_length(60.0, ladder_time({0.5: math.nan}), (0.5,), [HOT], 1.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_binding_is_the_wider_search(order):
    found = [Search(HOT, 2.0, {2000: 59.0}), Search(COLD_CORNER, 2.4, {2400: 58.0})]
    assert binding([found[k] for k in order]).corner.name == "cold"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_binding_of_equal_widths_lies_nearest_the_budget(order):
    found = [Search(HOT, 2.0, {2000: 59.5}), Search(COLD_CORNER, 2.0, {2000: 58.0})]
    assert binding([found[k] for k in order]).corner.name == "hot"


# balance

class OffsetRunner:
    """A comparator with offset (V) at every common mode: outp wins above it; undecided inside dead (V)."""

    def __init__(self, offset, dead=0.0):
        self.offset, self.dead, self.asked = offset, dead, []

    def run(self, kind, jobs):
        results = []
        for deck, _ in jobs:
            plus = float(re.search(r"^Vinp inp 0 (\S+)", deck, re.M)[1])
            minus = float(re.search(r"^Vinn inn 0 (\S+)", deck, re.M)[1])
            difference = plus - minus
            self.asked.append(difference)
            if abs(difference - self.offset) <= self.dead:
                winner = None
            else:
                winner = "outp" if difference > self.offset else "outn"
            results.append({"run": "runs/x", "result": {"tcmp": 1.0, "loser": 0.1, "winner": winner}})
        return results


@pytest.mark.parametrize("offset", [4.25e-3, -4.25e-3, 0.0])
def test_balance_finds_the_offset(offset):
    bench = DecisionBench(OffsetRunner(offset), load_sizes(CASES / "sizing_sizes.toml"), SLOW_HOT)
    found = bench.balance([0.54, 1.0], 0.0675, 1e-5)
    assert found == pytest.approx({0.54: offset, 1.0: offset}, abs=1e-5)


def test_balance_shifts_the_differences():
    runner = OffsetRunner(4e-3)
    bench = DecisionBench(runner, load_sizes(CASES / "sizing_sizes.toml"), SLOW_HOT)
    bench.balances = {0.54: 4e-3}
    bench([(0.54, 1e-3), (1.0, 1e-3)])
    assert runner.asked == pytest.approx([5e-3, 1e-3])


def test_balance_takes_an_undecided_middle_as_the_balance():
    bench = DecisionBench(OffsetRunner(2e-3, dead=1e-3), load_sizes(CASES / "sizing_sizes.toml"), SLOW_HOT)
    found = bench.balance([0.54], 0.0675, 1e-6)
    assert abs(found[0.54] - 2e-3) <= 1e-3


@pytest.mark.parametrize("offset", [0.07, -0.07])
def test_balance_outside_its_span_decides_the_wrong_way(offset):
    bench = DecisionBench(OffsetRunner(offset), load_sizes(CASES / "sizing_sizes.toml"), SLOW_HOT)
    with pytest.raises(WrongSide, match=r"at common mode 0.54 V and slow_hot the decision does not change sides"):
        bench.balance([0.54], 0.0675, 1e-5)


def test_balance_with_an_undecided_end_is_no_decision():
    bench = DecisionBench(OffsetRunner(0.0, dead=0.1), load_sizes(CASES / "sizing_sizes.toml"), SLOW_HOT)
    with pytest.raises(NoDecision, match="no decision within 200 ns"):
        bench.balance([0.54], 0.0675, 1e-5)


# reset switches

def test_reset_widens_stage_one_again_after_stage_two():
    def settle(reset1, reset2):
        return 0.9 / reset1 + 2.0 * reset2, 1.0 / reset2
    found = size_reset(2.5, settle, 0.3, 0.1, 4.0)
    order = [widths for widths, _ in found.steps]
    grew = ["reset1" if b["reset1"] > a["reset1"] else "reset2" for a, b in zip(order, order[1:])]
    assert grew[0] == "reset1" and "reset2" in grew
    assert "reset1" in grew[grew.index("reset2"):]
    times = found.steps[-1][1]
    assert max(times) <= 2.5 and found.widths == order[-1]


def test_reset_passes_at_the_smallest_widths():
    found = size_reset(2.0, lambda reset1, reset2: (1.0, 2.0), 0.3, 0.1, 4.0)
    assert found.widths == {"reset1": 0.3, "reset2": 0.3} and len(found.steps) == 1


def test_reset_fails_at_the_widest_width():
    with pytest.raises(SizingError, match="reset2 reached its widest width 0.5 um and stage 2 still settles"):
        size_reset(2.0, lambda reset1, reset2: (1.0, math.inf), 0.3, 0.1, 0.5)


@pytest.mark.parametrize("times", [(1.0,), (1.0, math.nan), (1.0, "2"), None])
def test_reset_fails_on_a_garbled_settling_time(times):
    with pytest.raises(SizingError, match="settling times"):
        size_reset(2.0, lambda reset1, reset2: times, 0.3, 0.1, 4.0)


# simulation results

def test_decision_log_is_read():
    found = parse_decision(case("sizing_decision.txt"), None, "run")
    assert found.pop("winner") == "outp"
    assert found == pytest.approx({"tcmp": 0.307353, "loser": 0.4358352})


def test_decision_winner_follows_the_sign_of_the_lead():
    text = case("sizing_decision.txt").replace("lead_end = 7.215562e-01", "lead_end = -7.215562e-01")
    assert parse_decision(text, None, "run")["winner"] == "outn"


def test_decision_without_a_lead_fails():
    text = case("sizing_decision.txt").replace("lead_end = 7.215562e-01", "")
    with pytest.raises(SizingError, match="no number for lead_end"):
        parse_decision(text, None, "run")


def test_undecided_run_is_no_decision_not_an_error():
    text = case("sizing_decision_undecided.txt")
    assert failures(text) == []
    assert parse_decision(text, None, "run") == {"tcmp": None, "loser": None, "winner": None}


@pytest.mark.parametrize("name, message", [("sizing_decision_no_tcmp.txt", "no number for tcmp"),
                                           ("sizing_decision_garbled.txt", "no number for tcmp")])
def test_decision_log_without_a_time_fails(name, message):
    with pytest.raises(SizingError, match=message):
        parse_decision(case(name), None, "run")


def test_ngspice_error_is_found():
    assert failures(case("sizing_decision_error.txt"))


def test_reset_nodes_are_read():
    found = parse_reset(None, case("sizing_reset_nodes.txt"), "run", 1.08)
    assert found == pytest.approx({"stage1": 0.35, "stage2": 0.55, "outputs_low": 0.1})


def held(level):
    """The reset case with dip at level (V) in the last row before clk falls."""
    lines = case("sizing_reset_nodes.txt").split("\n")
    words = lines[4].split()
    words[2] = f"{level:.8e}"
    lines[4] = " " + "  ".join(words)
    return "\n".join(lines)


def test_reset_from_a_discharged_stage_one_just_under_the_limit():
    assert parse_reset(None, held(0.099 * 1.08), "run", 1.08)["stage1"] == pytest.approx(0.35)


def test_reset_from_a_partial_stage_one_fails():
    with pytest.raises(SizingError, match=r"stage one still holds 0\.108 V when clk falls"):
        parse_reset(None, held(0.1001 * 1.08), "run", 1.08)


@pytest.mark.parametrize("name, data, message", [
    ("missing", None, "wrote no nodes.txt"),
    ("columns", case("sizing_reset_columns.txt"), "columns"),
    ("garbled", case("sizing_reset_garbled.txt"), "unreadable line"),
])
def test_reset_nodes_garbled_or_missing_fail(name, data, message):
    with pytest.raises(SizingError, match=message):
        parse_reset(None, data, "run", 1.08)


def test_undecided_simulation_stops_the_fit():
    class Stub:
        requested = ran = 0

        def run(self, kind, jobs):
            return [{"run": "runs/x", "result": {"tcmp": None, "loser": None, "winner": None}} for _ in jobs]
    bench = DecisionBench(Stub(), load_sizes(CASES / "sizing_sizes.toml"), SLOW_HOT)
    with pytest.raises(NoDecision, match="no decision within 200 ns"):
        fit_tcmp(bench, [0.54], [(2**-4, 1.0)], step=2**-4)


def test_garbled_cache_fails(tmp_path):
    (tmp_path / "cache.json").write_text("{not json")
    with pytest.raises(SizingError, match="not readable JSON"):
        Runner(tmp_path)


# sizes file

def test_snap_puts_each_finger_on_the_grid():
    assert snap(0.611, 2) == pytest.approx(0.62)
    assert snap(0.61, 2) == pytest.approx(0.61)
    assert snap(0.0, 2) == pytest.approx(0.6)
    assert snap(4.0, 2, 2) == pytest.approx(4.0)
    assert snap(1.001, 1) == pytest.approx(1.005)


def test_sizes_are_rewritten_in_place():
    original = case("sizing_sizes.toml")
    changes = {"tail": {"w": 1.3, "l": 2.0}, "reset1": {"w": 0.35}, "reset2": {"w": 0.3}}
    text = rewrite_sizes(original, changes)
    assert text.startswith("# written by python3 -m sizing")
    assert text.count("\n") == original.count("\n")
    written, before = tomllib.loads(text)["comparator"], tomllib.loads(original)["comparator"]
    assert written["tail"] == dict(before["tail"], w=1.3, l=2.0)
    assert written["reset1"]["w"] == 0.35 and written["reset2"]["w"] == 0.3
    assert {key: value for key, value in written.items() if key not in ("tail", "reset1", "reset2")} == \
        {key: value for key, value in before.items() if key not in ("tail", "reset1", "reset2")}
    assert rewrite_sizes(text, changes) == text


def test_a_finger_line_gets_the_width_over_the_fingers(tmp_path):
    original = case("sizing_sizes.toml").replace("[comparator.tail]\nw = 2.0\nl = 0.5\nfingers = 2\n",
                                                  "[comparator.tail]\nfinger = 0.3\nl = 0.5\nfingers = 4\n")
    text = rewrite_sizes(original, {"tail": {"w": 2.4, "l": 8.0}})
    assert "[comparator.tail]\nfinger = 0.6\nl = 8.0\nfingers = 4\n" in text
    (tmp_path / "sizes.toml").write_text(text)
    assert load_sizes(tmp_path / "sizes.toml")["tail"] == {"w": 2.4, "l": 8.0, "fingers": 4}


def test_sizes_without_a_width_line_fail():
    text = case("sizing_sizes.toml").replace("[comparator.tail]\nw = 2.0\n", "[comparator.tail]\n")
    with pytest.raises(SizingError, match="no w line for comparator.tail"):
        rewrite_sizes(text, {"tail": {"w": 1.3}})


def test_sizes_without_a_length_line_fail():
    text = case("sizing_sizes.toml").replace("[comparator.tail]\nw = 2.0\nl = 0.5\n", "[comparator.tail]\nw = 2.0\n")
    with pytest.raises(SizingError, match="no l line for comparator.tail"):
        rewrite_sizes(text, {"tail": {"w": 1.3, "l": 2.0}})


def test_with_widths_leaves_the_original_alone():
    sizes = load_sizes(CASES / "sizing_sizes.toml")
    changed = with_widths(sizes, {"tail": 1.0})
    assert changed["tail"]["w"] == 1.0 and sizes["tail"]["w"] == 2.0


# transistor level

def test_curve_predicts_a_simulation_it_was_not_fitted_on(tmp_path):
    sizes = load_sizes(CASES / "sizing_sizes.toml")
    vdd = SLOW_HOT.vdd
    with Runner(tmp_path, workers=4) as runner:
        bench = DecisionBench(runner, sizes, SLOW_HOT)
        curve, = fit_tcmp(bench, [common_modes(vdd)[-1]], [residue_ranges(vdd)[-1]], SLOW_HOT.lsb / 8)
        knots, _ = curve.points()
        x = knots[0] + 0.3 * (knots[1] - knots[0])
        predicted = float(curve(2.0**x))
        simulated, = bench([(curve.common_mode, 2.0**x)])
        assert runner.ran == curve.simulations + 1 <= 8
    assert predicted == pytest.approx(simulated, rel=0.01)


def test_command_refuses_a_bad_alpha_before_simulating(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(case("sizing_sizes.toml"))
    assert main(["--alpha", "1.5", "--sizes", str(sizes), "--doc", str(tmp_path / "sizing.rst"),
                 "--build", str(tmp_path / "build")]) == 1
    assert "alpha_cmp = 1.5" in capsys.readouterr().err
    assert sizes.read_text() == case("sizing_sizes.toml") and not (tmp_path / "build").exists()


def test_command_fails_on_a_missing_sizes_file(tmp_path, capsys):
    assert main(["--sizes", str(tmp_path / "none.toml"), "--build", str(tmp_path / "build")]) == 1
    assert "no sizes file" in capsys.readouterr().err


def test_starting_sizes_forget_the_last_result():
    sizes = load_sizes()
    other = load_sizes()
    other["tail"].update(w=other["tail"]["w"] * 3, l=other["tail"]["l"] + 9.5)
    other["reset1"]["w"] *= 2
    assert starting_sizes(sizes) == starting_sizes(other)
    assert starting_sizes(other)["tail"]["l"] == LADDER[0]


@pytest.mark.parametrize("ladder", ["1,0.5", "0,1", "2,2"])
def test_command_refuses_a_bad_ladder_before_simulating(tmp_path, capsys, ladder):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((Path(__file__).parent.parent / "sar8" / "sizes.toml").read_text())
    before = sizes.read_text()
    assert main(["--ladder", ladder, "--sizes", str(sizes), "--doc", str(tmp_path / "sizing.rst"),
                 "--build", str(tmp_path / "build")]) == 1
    assert "tail length ladder" in capsys.readouterr().err
    assert sizes.read_text() == before and not (tmp_path / "build").exists()


def test_command_refuses_a_garbled_ladder(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["--ladder", "0.5,one", "--build", str(tmp_path / "build")])
    assert "tail length ladder '0.5,one'" in capsys.readouterr().err


def test_a_failed_run_names_its_id(tmp_path, monkeypatch):
    def refuse(outcome, folder, workers):
        raise SizingError("reset and tail widths still moved after 3 rounds")

    monkeypatch.setattr(flow, "steps", refuse)
    sizes = Path(__file__).parent.parent / "sar8" / "sizes.toml"
    expected = flow.run_id(0.4, starting_sizes(load_sizes(sizes)))
    with pytest.raises(SizingError, match=rf"^run {expected}: reset and tail widths still moved after 3 rounds$"):
        flow.size_comparator(0.4, sizes, tmp_path / "build")
