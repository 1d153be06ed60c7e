from pathlib import Path

import numpy as np
import pytest

from benches.common import BenchError, read_table, run_ngspice
from benches.studies import logic_timing
from benches.studies.logic_timing import DECISION, MODEL_TOLERANCE, RESET, Bit
from hearthlay.checks import wiring
from sar8 import logic
from sizing.adc import SLOW_HOT, TYPICAL

CASES = Path(__file__).parent / "cases"
LOAD = CASES / "logic_timing_load.spice"
VDD = SLOW_HOT.vdd
GRID = 0.005  # ns
CODE = 0b10110010
CLK_FALL = 10.0
# one control a bit, moving this long after the bit's decision
CONTROL_DELAY = 0.3


def level(time, edges, start=0.0):
    """vdd or vss between edges: (mid-edge in ns, rising), each edge 0.1 ns from rail to rail."""
    points, value = [(time[0], start)], start
    for moment, rising in sorted(edges):
        points += [(moment - 0.05, value), (moment + 0.05, VDD if rising else 0.0)]
        value = VDD if rising else 0.0
    points.append((time[-1], value))
    at, values = zip(*points)
    return np.interp(time, at, values)


def conversion(tf, tr, code=CODE, decision=DECISION, runt_after=None, decisions=8, still=()):
    """The waveforms of a conversion whose bit k takes tf[k - 1] and tr[k - 1] (ns), the first Tr counted from
    clk's fall; runt_after puts a 0.3 ns ck pulse 0.5 ns after that bit's outputs fall, and the bits in still move
    no control."""
    time = np.arange(0, 150 + GRID / 2, GRID)
    ck, outputs, controls = [], {"outp": [], "outn": []}, {}
    low = CLK_FALL
    for number in range(1, decisions + 1):
        rise = low + tr[number - 1]
        valid = rise + decision
        fall = valid + tf[number - 1]
        winner = "outp" if code >> (8 - number) & 1 else "outn"
        ck += [(rise, True), (fall, False)]
        outputs[winner] += [(valid, True), (fall + RESET, False)]
        if number < 8 and number not in still:
            controls[number] = [(valid + CONTROL_DELAY, True)]
        low = fall + RESET
        if runt_after == number:
            ck += [(low + 0.5, True), (low + 0.8, False)]
    table = {"time": time * 1e-9, "v(clk)": level(time, [(CLK_FALL, False)], VDD), "v(ck)": level(time, ck)}
    for name, edges in outputs.items():
        table[f"v({name})"] = level(time, edges)
    for number in range(1, 8):
        table[f"v(c{number})"] = level(time, controls.get(number, []))
    for k in range(8):
        table[f"v(d{k})"] = np.full(time.shape, VDD if code >> k & 1 else 0.0)
    return table


GROUPS = {number: [f"c{number}"] for number in range(1, 8)}
TF = [1.0 + 0.05 * k for k in range(8)]
TR = [0.8] + [3.0 + 0.02 * k for k in range(1, 8)]


# loop timing from waveforms

def test_each_bit_follows_the_drawn_waveforms():
    bits, runts = logic_timing.judge_timing(conversion(TF, TR), VDD, CODE, GROUPS)
    assert runts == 0
    assert [bit.number for bit in bits] == list(range(1, 9))
    assert [bit.winner for bit in bits] == ["outp", "outn", "outp", "outp", "outn", "outn", "outp", "outn"]
    for bit, tf, tr in zip(bits, TF, TR):
        assert bit.tf == pytest.approx(tf, abs=1e-6)
        assert bit.tr == pytest.approx(tr, abs=1e-6)
    assert bits[0].wait is None
    for bit, tr in zip(bits[1:], TR[1:]):
        assert bit.wait == pytest.approx(RESET + tr, abs=1e-6)
    for bit, tf, tr in zip(bits[:-1], TF, TR[1:]):
        assert bit.dac == pytest.approx(tf + RESET + tr - CONTROL_DELAY, abs=1e-6)
    assert bits[-1].dac is None


def test_figures_sum_tf_and_tr_and_take_the_shortest_windows():
    bits, runts = logic_timing.judge_timing(conversion(TF, TR), VDD, CODE, GROUPS)
    figures = logic_timing.timing_figures(bits, runts, CODE)
    assert figures["loop_sum_ns"] == pytest.approx(sum(TF) + sum(TR), abs=1e-5)
    assert figures["wait_ns"] == pytest.approx(RESET + min(TR[1:]), abs=1e-6)
    assert figures["dac_window_ns"] == pytest.approx(TF[0] + RESET + TR[1] - CONTROL_DELAY, abs=1e-6)
    assert figures["slowest_bit"] == 8
    covers = figures["wait_ns"] >= logic_timing.COMPARATOR_RESET and figures["dac_window_ns"] >= logic_timing.DAC_SETTLE
    assert figures["wait_covers"] == int(covers)


def test_a_runt_of_ck_is_counted_and_cuts_the_wait():
    bits, runts = logic_timing.judge_timing(conversion(TF, TR, runt_after=3), VDD, CODE, GROUPS)
    assert runts == 1
    assert bits[3].wait == pytest.approx(RESET + 0.5, abs=1e-6)
    assert bits[3].tr == pytest.approx(TR[3], abs=1e-6)
    assert bits[2].dac == pytest.approx(TF[2] + RESET + 0.5 - CONTROL_DELAY, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    ({"decision": DECISION + 0.06}, r"decision 1: the comparator's decision took 7.560 ns, not 7.5 ns"),
    ({"decisions": 7}, r"decided 7 times, not 8"),
    ({"code": CODE ^ 0b00100000}, r"decision 3 went to outn, where code 178 gives it to outp"),
    ({"still": (4,)}, r"no control of bit 4 moved after its decision"),
])
def test_a_conversion_that_is_not_the_modelled_one_fails(change, message):
    code = change.pop("code", CODE)
    with pytest.raises(BenchError, match=message):
        logic_timing.judge_timing(conversion(TF, TR, code=code, **change), VDD, CODE, GROUPS)


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_slowest_of_two_unequal_bits_is_picked(slow_first):
    slow = Bit(3, "outp", 40.0, 42.0, 2.2, 3.3)
    fast = Bit(5, "outn", 60.0, 61.9, 1.9, 3.1)
    assert logic_timing.slowest([slow, fast] if slow_first else [fast, slow]) is slow


def test_code_is_read_from_the_outputs_at_the_end():
    assert logic_timing.read_code(conversion(TF, TR), VDD) == CODE


# supply charge, common rise, input charge, sleep

def test_supply_charge_less_the_clock_load_by_hand():
    time = np.arange(0, 330 + GRID / 2, GRID)
    start = logic_timing.MEASURED
    ck = [(start + 60 + 12 * k, True) for k in range(8)] + [(start + 66 + 12 * k, False) for k in range(8)]
    table = {"time": time * 1e-9, "v(clk)": np.zeros(time.shape), "v(ck)": level(time, ck),
             "v(done)": level(time, [(100, True), (start + 1, False), (start + 160, True)]),
             "i(vdd)": np.full(time.shape, -20e-6)}
    for k in range(8):
        table[f"v(d{k})"] = np.full(time.shape, VDD if logic_timing.MID_CODE >> k & 1 else 0.0)
    supply, load = logic_timing.judge_current(table, VDD, logic_timing.MID_CODE)
    assert supply == pytest.approx(20e-6 * 200e-9, rel=1e-6)
    assert load == pytest.approx(8 * logic_timing.CLOCK_LOAD * 1e-15 * VDD, rel=1e-6)


def test_supply_charge_needs_a_finished_first_conversion_and_the_code():
    time = np.arange(0, 330 + GRID / 2, GRID)
    table = {"time": time * 1e-9, "v(ck)": np.zeros(time.shape), "v(done)": level(time, [(200, True)]),
             "i(vdd)": np.full(time.shape, -20e-6)}
    for k in range(8):
        table[f"v(d{k})"] = np.zeros(time.shape)
    with pytest.raises(BenchError, match=r"first conversion was not done"):
        logic_timing.judge_current(table, VDD, 0)
    table["v(done)"] = np.full(time.shape, VDD)
    with pytest.raises(BenchError, match=r"the conversion read 0, not code 128"):
        logic_timing.judge_current(table, VDD, logic_timing.MID_CODE)


def common_table(ck_edges=(), moved=None):
    ports = logic.build().ports
    time = np.arange(0, 35 + GRID / 2, GRID)
    table = {"time": time * 1e-9, "v(ck)": level(time, [(9, True), *ck_edges])}
    for port in ports[7:]:
        table[f"v({port})"] = level(time, [(20, True)] if port == moved else [])
    return table, ports


@pytest.mark.parametrize("ck_edges, moved, expected", [
    ((), None, 1),
    (((18, False),), None, 0),
    ((), "cn3_vss", 0),
])
def test_common_rise_is_quiet_only_when_nothing_moves(ck_edges, moved, expected):
    table, ports = common_table(ck_edges, moved)
    verdict, names = logic_timing.judge_common(table, VDD, ports)
    assert verdict == expected
    assert names == (["ck"] if ck_edges else [moved] if moved else [])


def test_common_rise_before_the_loop_is_armed_fails():
    table, ports = common_table(((12, False),))
    with pytest.raises(BenchError, match=r"not armed"):
        logic_timing.judge_common(table, VDD, ports, start=13)


def test_a_negative_sleep_current_fails():
    with pytest.raises(BenchError, match=r"leakage_high = -1e-09 A"):
        logic_timing.judge_sleep({"leakage_low": 5e-8, "leakage_high": -1e-9})
    assert logic_timing.judge_sleep({"leakage_low": 5e-8, "leakage_high": 7e-8}) == 7e-8


# report and verdicts

def test_report_reads_back():
    figures = logic_timing.read_report(CASES / "logic_timing_report.txt")
    assert list(figures) == list(logic_timing.NAMES)
    assert all(passed for passed, _ in logic_timing.checks(figures))


@pytest.mark.parametrize("name, message", [
    ("logic_timing_missing.txt", r"lacks loop_sum_ns"),
    ("logic_timing_garbled.txt", r"'wait_ns = 4.100 ns' is not 'name = number'"),
])
def test_a_missing_or_garbled_result_fails(name, message):
    with pytest.raises(BenchError, match=message):
        logic_timing.read_report(CASES / name)


def test_report_refuses_a_missing_figure():
    figures = logic_timing.read_report(CASES / "logic_timing_report.txt")
    del figures["leakage_na"]
    with pytest.raises(BenchError, match=r"no figure for leakage_na"):
        logic_timing.report(figures)


def verdict(figures, name):
    found = [passed for passed, text in logic_timing.checks(figures) if text.startswith(name)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("value, passed", [(45.001, False), (44.999, True)])
def test_loop_sum_turns_at_the_budget(value, passed):
    figures = logic_timing.read_report(CASES / "logic_timing_report.txt")
    figures["loop_sum_ns"] = value
    assert verdict(figures, "loop_sum_ns") is passed


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold", "ss_cold"])
def test_a_common_rise_of_zero_fails(corner):
    figures = logic_timing.read_report(CASES / "logic_timing_report.txt")
    figures[f"common_rise_{corner}"] = 0
    assert verdict(figures, f"common_rise_{corner}") is False
    assert sum(not passed for passed, _ in logic_timing.checks(figures)) == 1


@pytest.mark.parametrize("name, value, passed", [
    ("wait_ns", 1.927, False), ("wait_ns", 1.929, True),
    ("dac_window_ns", 2.161, False), ("dac_window_ns", 2.163, True),
    ("ck_runts", 1, False),
    ("current_mid_ua", 25.01, False), ("current_full_ua", 24.99, True),
    ("leakage_na", 100.01, False), ("leakage_na", 99.99, True),
])
def test_each_budget_turns_where_it_should(name, value, passed):
    figures = logic_timing.read_report(CASES / "logic_timing_report.txt")
    figures[name] = value
    assert verdict(figures, name) is passed


# hand calculation of the input capacitance

def test_liberty_pin_capacitance_in_its_unit():
    text = (CASES / "logic_timing_cells.lib").read_text()
    assert logic_timing.liberty_capacitance(text, "sg13g2_buf_2", "A") == pytest.approx(2.45e-15)
    assert logic_timing.liberty_capacitance(text, "sg13g2_nand2_1", "B") == pytest.approx(3.01e-15)
    femto = text.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    assert logic_timing.liberty_capacitance(femto, "sg13g2_nand2_1", "A") == pytest.approx(0.00289e-15)


@pytest.mark.parametrize("cell, pin, message", [
    ("sg13g2_xor2_1", "A", r"no cell sg13g2_xor2_1"),
    ("sg13g2_buf_2", "B", r"cell sg13g2_buf_2 has no pin B"),
    ("sg13g2_buf_2", "X", r"pin X of sg13g2_buf_2 has no capacitance"),
])
def test_a_missing_liberty_entry_fails(cell, pin, message):
    with pytest.raises(BenchError, match=message):
        logic_timing.liberty_capacitance((CASES / "logic_timing_cells.lib").read_text(), cell, pin)


def test_hand_input_adds_the_buffer_pin_to_the_wiring():
    netlist = wiring.read(LOAD)
    text = (CASES / "logic_timing_cells.lib").read_text()
    hand = logic_timing.hand_input("outp", logic.build(), netlist, text)
    assert hand == pytest.approx(2.45e-15 + 12e-15 + 2e-15)


@pytest.mark.parametrize("ratio, agrees", [(2.0, False), (0.5, False), (1.39, True), (1 / 1.39, True)])
def test_agreement_catches_a_factor_of_two(ratio, agrees):
    assert logic_timing.agreement(ratio * 10e-15, 10e-15) is agrees


# simulations of known loads

def test_input_charge_gives_the_known_wiring(tmp_path):
    ports = logic.build().ports
    for side, expected in (("outp", 14e-15), ("outn", 9e-15)):
        deck = logic_timing.input_deck(LOAD, TYPICAL, ports, side)
        (path,) = run_ngspice(tmp_path / side, deck, ["input.txt"])
        table = read_table(path, ["time", *logic_timing.input_columns(side)])
        assert logic_timing.judge_input(table, TYPICAL.vdd, side) == pytest.approx(expected, rel=0.01)


def test_sleep_current_gives_the_known_leak(tmp_path):
    job = logic_timing.Job("sleep", logic_timing.sleep_deck(LOAD, logic_timing.SLEEP, logic.build().ports),
                           ["low.txt", "high.txt"])
    run_ngspice(tmp_path, job.deck, job.outputs)
    assert logic_timing.judge_sleep(job.read(tmp_path)) == pytest.approx(1.32 / 26.4e6, rel=1e-3)


def test_behavioural_comparator_answers_ck_by_the_code(tmp_path):
    rises = [2 + 12 * k for k in range(8)]
    points = [(0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + 0.4, 1), (rise + 9.4, 1), (rise + 9.8, 0)]
    lines = ["* behavioural comparator", "vck ck 0 " + logic_timing.pwl(points, VDD),
             *logic_timing.comparator(VDD, CODE), ".control", "set wr_singlescale", "set wr_vecnames",
             "tran 10p 100n 0 0.1n", "wrdata outputs.txt v(ck) v(outp) v(outn)", "quit", ".endc", ".end", ""]
    (path,) = run_ngspice(tmp_path, "\n".join(lines), ["outputs.txt"])
    table = read_table(path, ["time", "v(ck)", "v(outp)", "v(outn)"])
    time = table["time"] / 1e-9
    for k, rise in enumerate(rises):
        winner = "outp" if CODE >> (7 - k) & 1 else "outn"
        up = logic_timing.crossings(time, table[f"v({winner})"], VDD / 2, True)
        down = logic_timing.crossings(time, table[f"v({winner})"], VDD / 2, False)
        assert logic_timing.first_after(up, rise) == pytest.approx(rise + 0.2 + DECISION, abs=MODEL_TOLERANCE)
        assert logic_timing.first_after(down, rise) == pytest.approx(rise + 9.6 + RESET, abs=MODEL_TOLERANCE)
    for name in ("outp", "outn"):
        assert len(logic_timing.crossings(time, table[f"v({name})"], VDD / 2, True)) == bin(
            CODE if name == "outp" else ~CODE & 0xFF).count("1")


# the command

def test_a_netlist_of_another_cell_fails_before_any_run(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(LOAD.read_text().replace("sar8_logic", "sar8_other"))
    assert logic_timing.main([str(other), "--out", str(tmp_path / "out")]) == 1
    assert "holds sar8_other, not sar8_logic" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert logic_timing.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("line, listed", [("current_mid_ua 27.042 uA against the logic's 25 uA share", True),
                                          ("current_full_ua 27.988 uA against the logic's 25 uA share", True),
                                          ("loop_sum_ns, the sum of Tf + Tr over 8 bits", False),
                                          ("common_rise_typical = 0: a common rise to vdd/2 moved ck", False)])
def test_only_the_listed_misses_are_open(line, listed):
    assert logic_timing.listed(line) is listed
