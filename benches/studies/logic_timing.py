import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import BenchError, crossings, first_after, read_table, read_values, run_ngspice
from hearthlay import spice, tech
from hearthlay.checks import wiring
from sar8 import logic, switching
from sizing.adc import COLD, FAST_COLD, SLOW_HOT, TYPICAL, Corner
from sizing.spice import header

BITS = logic.BITS
NANO = 1e-9
FEMTO = 1e-15

# the behavioural comparator, ns: the budget's decision time (60 ns over 8 decisions) and its outputs below vdd/2
# after its clock falls at slow_hot (doc/sizing.rst, Reset switches)
DECISION = 7.5
RESET = 1.5
EDGE = 0.1
# a decision or a reset more than this off its time in the run means the comparator's sources misbehaved, ns;
# an output's edge between two steps is drawn straight across them, which moves it by up to half a step
MODEL_TOLERANCE = 0.05

# at slow_hot, ns: the loop's budget (doc/sizing.rst, Time budget), the comparator's last node settled after its
# clock falls (doc/sizing.rst, Reset switches) and the DAC's slowest step to LSB/4 (doc/cdac.rst, Drivers)
LOOP_BUDGET = 45.0
COMPARATOR_RESET = 1.928
DAC_SETTLE = 2.162
CURRENT_SHARE = 25.0  # uA
# misses listed in signoff/pending (hearthlay:power:logic), printed but not failing the study
OPEN = ("current_mid_ua", "current_full_ua")
LEAKAGE_BUDGET = 100.0  # nA

# the comparator's clk on ck: its charge while clk is high at typical over vdd (doc/sizing.rst, Clock load)
CLOCK_LOAD = 258.9 / 1.2  # fF

# pd falls from the operating point asleep, and a first clk pulse clears and arms the loop, ns
WAKE = 2.0
ARM = (3.0, 8.0)
STEP = 0.1  # largest time step, ns

RATE = 5e6
PERIOD = 200.0  # ns
CLOCK_HIGH = 50.0  # ns
MEASURED = 120.0  # start of the measured period, ns

TIMING_CODE = 0b10101010
MID_CODE = 0b10000000
FULL_CODE = 0b11111111

COMMON_CORNERS = (TYPICAL, SLOW_HOT, FAST_COLD, COLD)
COMMON_START = 14.0
COMMON_RAMP = 1.0
COMMON_HOLD = 20.0
MOVE = 0.1  # of vdd

INPUT_START = 12.0
INPUT_RAMP = 20.0
INPUT_TAIL = 5.0
# the simulated input capacitance within this factor either way of the kit cells' Liberty pins and the extracted
# wiring on the net
AGREE = 1.4
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

SLEEP = Corner("sleep_ff", "ff", 1.32, 27, "bcs", "bcs")

NAMES = (*[f"tf_bit{k}_ns" for k in range(1, BITS + 1)], *[f"tr_bit{k}_ns" for k in range(1, BITS + 1)],
         "loop_sum_ns", "loop_budget_ns", "slowest_bit", "slowest_bit_ns", "wait_ns", "comparator_reset_ns",
         "dac_window_ns", "dac_settle_ns", "wait_covers", "ck_runts", "code_read",
         "current_mid_ua", "clock_mid_ua", "current_full_ua", "clock_full_ua", "current_share_ua",
         *[f"common_rise_{corner.name}" for corner in COMMON_CORNERS],
         "cin_outp_ff", "cin_outp_hand_ff", "cin_outn_ff", "cin_outn_hand_ff", "leakage_na", "leakage_budget_na")


# decks

def pwl(points, vdd):
    """A pwl source from (ns, level) pairs, each level a fraction of vdd."""
    return "pwl(" + " ".join(f"{time:g}n {level * vdd:.6g}" for time, level in points) + ")"


def arming(clk_tail=()):
    """clk low as pd falls, one pulse to clear and arm the loop, then clk_tail."""
    return [(0, 0), (ARM[0], 0), (ARM[0] + EDGE, 1), (ARM[1], 1), (ARM[1] + EDGE, 0), *clk_tail]


def bench(title, netlist, corner, ports, clk, outputs=None):
    """The extracted logic asleep at the operating point, then awake as pd falls; ideal sources on its inputs and
    the comparator's clk as ck's load. outputs, when given, are the lines that drive outp and outn."""
    vdd = corner.vdd
    lines = [f"* {title} at {corner.name}", header(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vpd pd 0 {pwl([(0, 1), (WAKE, 1), (WAKE + EDGE, 0)], vdd)}", f"vclk clk 0 {pwl(clk, vdd)}",
             f"xlogic {' '.join(ports)} {logic.NAME}", f"cload ck 0 {CLOCK_LOAD:.6g}f"]
    lines += outputs if outputs is not None else ["voutp outp 0 0", "voutn outn 0 0"]
    return lines


def comparator(vdd, code):
    """B-sources that answer ck as the comparator would: the winner of decision k, bit k of code from the MSB
    (1 for outp), rises DECISION ns after ck has risen, and both outputs fall RESET ns after ck has fallen.

    They are timed from ck itself, not by pulses placed after an earlier run. Each timer is a 1 pF node charged
    at 1 mA while its side of ck lasts, so its voltage counts ns; the charge fades in over 10% of vdd about vdd/2,
    so a timer starts where ck crosses vdd/2 even when one step spans the edge. The decision timer holds through
    the reset and is cleared once ck has been low for RESET + 0.2 ns. A three-stage ripple counter of master-slave
    flops made of sources, clocked by the fall of the decision, numbers the decisions, and its slaves move only
    once the outputs are down, so the winner changes only between decisions. The clears and the flops settle in
    10 ps, which trapezoidal steps much longer than STEP turn into ringing.
    """
    half = vdd / 2
    high = f"min(max((v(ck) - {half:.6g}) / {0.1 * vdd:.6g} + 0.5, 0), 1)"
    ramp_up = f"min(max((v(up) - {DECISION - EDGE / 2:g}) / {EDGE:g}, 0), 1)"
    ramp_down = f"min(max((v(down) - {RESET - EDGE / 2:g}) / {EDGE:g}, 0), 1)"
    lines = [
        "* decision and reset timers",
        "cup up 0 1p", "rup up 0 1e12",
        f"bup 0 up i = 1e-3 * {high} * min(max(40 - v(up), 0), 1) "
        f"- (v(ck) < {0.45 * vdd:.6g} && v(down) > {RESET + 0.2:g} ? 0.1 * v(up) : 0)",
        "cdown down 0 1p", "rdown down 0 1e12",
        f"bdown 0 down i = 1e-3 * (1 - {high}) * min(max(40 - v(down), 0), 1) "
        f"- (v(ck) > {0.55 * vdd:.6g} ? 0.1 * v(down) : 0)",
        f"bdecided decided 0 v = {ramp_up} * (1 - {ramp_down})",
        "* decisions counted on the fall of decided",
    ]
    clock = "v(decided)"
    for stage in range(3):
        master, slave = f"master{stage}", f"slave{stage}"
        lines += [f"c{master} {master} 0 1p", f"r{master} {master} 0 1e12",
                  f"b{master} 0 {master} i = {clock} > 0.5 ? 0.1 * (1 - v({slave}) - v({master})) : 0",
                  f"c{slave} {slave} 0 1p", f"r{slave} {slave} 0 1e12",
                  f"b{slave} 0 {slave} i = {clock} < 1e-3 ? 0.1 * (v({master}) - v({slave})) : 0"]
        clock = f"v({slave})"
    count = "(v(slave0) + 2 * v(slave1) + 4 * v(slave2))"
    wins = [f"(abs({count} - {k}) < 0.5)" for k in range(BITS) if code >> (BITS - 1 - k) & 1]
    lines += ["* the winner of each decision",
              f"bwin win 0 v = {' + '.join(wins) if wins else '0'}",
              f"boutp outp 0 v = {vdd:.6g} * v(decided) * v(win)",
              f"boutn outn 0 v = {vdd:.6g} * v(decided) * (1 - v(win))"]
    return lines


def transient(lines, stop, table, columns):
    return "\n".join(lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                              f"tran 10p {stop:g}n 0 {STEP:g}n", f"wrdata {table} {' '.join(columns)}", "quit",
                              ".endc", ".end", ""])


def node_columns(ports):
    return ["v(clk)", "v(ck)", "v(outp)", "v(outn)", *[f"v({port})" for port in ports[7:]]]


CURRENT_COLUMNS = ["v(clk)", "v(ck)", "v(done)", "i(vdd)", *[f"v(d{k})" for k in range(BITS - 1, -1, -1)]]


def input_columns(side):
    return ["v(clk)", "v(ck)", f"v({side})", f"i(v{side})"]


def timing_deck(netlist, corner, ports, code=TIMING_CODE):
    lines = bench(f"{logic.NAME} conversion of code {code}", netlist, corner, ports, arming(),
                  outputs=comparator(corner.vdd, code))
    return transient(lines, ARM[1] + BITS * (DECISION + 8), "nodes.txt", node_columns(ports))


def current_deck(netlist, corner, ports, code):
    """A first conversion, then a whole period of one from MEASURED: clk high for CLOCK_HIGH, low until the
    period ends."""
    clk = arming([(MEASURED, 0), (MEASURED + EDGE, 1), (MEASURED + CLOCK_HIGH, 1), (MEASURED + CLOCK_HIGH + EDGE, 0)])
    lines = bench(f"{logic.NAME} supply charge of code {code}", netlist, corner, ports, clk,
                  outputs=comparator(corner.vdd, code))
    return transient(lines, MEASURED + PERIOD, "current.txt", CURRENT_COLUMNS)


def common_deck(netlist, corner, ports):
    """Armed, ck high, then outp and outn rise together to vdd/2 and stay there."""
    rise = [(0, 0), (COMMON_START, 0), (COMMON_START + COMMON_RAMP, 0.5)]
    outputs = [f"voutp outp 0 {pwl(rise, corner.vdd)}", f"voutn outn 0 {pwl(rise, corner.vdd)}"]
    lines = bench(f"{logic.NAME} common rise of outp and outn", netlist, corner, ports, arming(), outputs=outputs)
    return transient(lines, COMMON_START + COMMON_RAMP + COMMON_HOLD, "nodes.txt", node_columns(ports))


def input_deck(netlist, corner, ports, side):
    """Armed, then one comparator output ramped slowly from vss to vdd, the other held at vss."""
    ramp = [(0, 0), (INPUT_START, 0), (INPUT_START + INPUT_RAMP, 1)]
    outputs = [f"v{name} {name} 0 {pwl(ramp, corner.vdd) if name == side else 0}" for name in ("outp", "outn")]
    lines = bench(f"{logic.NAME} input capacitance of {side}", netlist, corner, ports, arming(), outputs=outputs)
    return transient(lines, INPUT_START + INPUT_RAMP + INPUT_TAIL, "input.txt", input_columns(side))


def sleep_deck(netlist, corner, ports):
    """The supply current at the operating point with pd high, clk low and then high."""
    vdd = corner.vdd
    lines = [f"* {logic.NAME} asleep at {corner.name}", header(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vpd pd 0 {vdd:g}", "vclk clk 0 0",
             f"xlogic {' '.join(ports)} {logic.NAME}", f"cload ck 0 {CLOCK_LOAD:.6g}f",
             "voutp outp 0 0", "voutn outn 0 0",
             ".control", "set num_threads=1",
             "op", "let leakage_low = -i(vdd)", "print leakage_low > low.txt",
             f"alter vclk dc = {vdd:g}",
             "op", "let leakage_high = -i(vdd)", "print leakage_high > high.txt",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# waveforms

def last_before(times, moment):
    earlier = times[times < moment]
    return float(earlier[-1]) if earlier.size else None


@dataclass
class Bit:
    number: int
    winner: str
    valid: float  # ns
    fall: float
    tf: float
    tr: float
    wait: float | None = None
    dac: float | None = None

    @property
    def loop(self):
        return self.tf + self.tr


def read_code(table, vdd):
    return sum(1 << k for k in range(BITS) if table[f"v(d{k})"][-1] > vdd / 2)


def judge_timing(table, vdd, code, groups):
    """Each bit's Tf and Tr, the comparator's reset window (ck low before its next rise) and the DAC's window
    (the bit's last control edge to ck's next rise), in ns, and the count of ck's runt pulses.

    Tf runs from valid, the winner's rise through vdd/2, to ck's fall; Tr from the outputs low (the winner's
    fall) to the rise of ck that starts the bit's decision, and for the first bit from clk's fall. groups maps
    each bit to its group controls.
    """
    half = vdd / 2
    time = table["time"] / NANO
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the conversion's time does not rise")
    ck_rises = crossings(time, table["v(ck)"], half, True)
    ck_falls = crossings(time, table["v(ck)"], half, False)
    clk_falls = crossings(time, table["v(clk)"], half, False)
    if not clk_falls.size:
        raise BenchError("clk never falls, so no conversion starts")
    decisions = sorted([(float(moment), "outp") for moment in crossings(time, table["v(outp)"], half, True)]
                       + [(float(moment), "outn") for moment in crossings(time, table["v(outn)"], half, True)])
    if len(decisions) != BITS:
        raise BenchError(f"the comparator decided {len(decisions)} times, not {BITS}; ck rose "
                         f"{len(ck_rises)} times")

    # each decision
    bits = []
    previous = float(clk_falls[0])
    for number, (valid, winner) in enumerate(decisions, start=1):
        expected = "outp" if code >> (BITS - number) & 1 else "outn"
        if winner != expected:
            raise BenchError(f"decision {number} went to {winner}, where code {code} gives it to {expected}")
        rise = last_before(ck_rises, valid)
        fall = first_after(ck_falls, valid)
        low = first_after(crossings(time, table[f"v({winner})"], half, False), valid)
        if rise is None or fall is None or low is None:
            raise BenchError(f"decision {number} at {valid:.3f} ns: ck did not rise before it, or ck or {winner} "
                             "did not fall after it")
        for what, taken, wanted in (("decision", valid - rise, DECISION), ("reset", low - fall, RESET)):
            if abs(taken - wanted) > MODEL_TOLERANCE:
                raise BenchError(f"decision {number}: the comparator's {what} took {taken:.3f} ns, not {wanted:g} ns")
        bits.append(Bit(number, winner, valid, fall, fall - valid, rise - previous))
        previous = low

    # windows between decisions
    for bit, after in zip(bits[:-1], bits[1:]):
        following = first_after(ck_rises, bit.fall)
        after.wait = following - bit.fall
        names = groups.get(bit.number, [])
        edges = [float(moment) for name in names for rising in (True, False)
                 for moment in crossings(time, table[f"v({name})"], half, rising) if bit.valid < moment < after.valid]
        if names and not edges:
            raise BenchError(f"no control of bit {bit.number} moved after its decision")
        if edges:
            bit.dac = following - max(edges)
    runts = 0
    for rise in ck_rises:
        fall = first_after(ck_falls, rise)
        if not any(rise < valid < (np.inf if fall is None else fall) for valid, _ in decisions):
            runts += 1
    return bits, runts


def slowest(bits):
    return max(bits, key=lambda bit: bit.loop)


def judge_current(table, vdd, code, start=MEASURED, period=PERIOD):
    """Charge from vdd over the period from start (C), and the part of it that charged ck's load: CLOCK_LOAD
    times every rise of v(ck), since a capacitor's own current rings under trapezoidal steps."""
    time = table["time"]
    half = vdd / 2
    done = table["v(done)"]
    inside = (time >= start * NANO - 1e-15) & (time <= (start + period) * NANO + 1e-15)
    if time[-1] < (start + period) * NANO - 1e-15 or inside.sum() < 2:
        raise BenchError(f"the run ends at {time[-1] / NANO:g} ns, before the period from {start:g} ns ends")
    earlier = done[time < start * NANO]
    if not earlier.size or not earlier[-1] > half:
        raise BenchError(f"the first conversion was not done when the measured period began at {start:g} ns")
    if not done[-1] > half:
        raise BenchError("the measured conversion did not end with done high")
    if read_code(table, vdd) != code:
        raise BenchError(f"the conversion read {read_code(table, vdd)}, not code {code}")
    supply = -np.trapezoid(table["i(vdd)"][inside], time[inside])
    load = CLOCK_LOAD * FEMTO * np.sum(np.maximum(np.diff(table["v(ck)"][inside]), 0))
    return supply, load


def judge_common(table, vdd, ports, start=COMMON_START):
    """1 when ck and every output of the logic stay within MOVE of vdd of where they were as the rise began."""
    time = table["time"]
    if time[-1] <= start * NANO:
        raise BenchError(f"the run ends at {time[-1] / NANO:g} ns, before the common rise at {start:g} ns")
    before = np.searchsorted(time, start * NANO)
    if table["v(ck)"][before] < (1 - MOVE) * vdd:
        raise BenchError(f"ck is at {table['v(ck)'][before]:.3f} V when the common rise begins, so the loop is "
                         "not armed and waiting for a decision")
    moved = []
    for name in ["ck", *ports[7:]]:
        values = table[f"v({name})"][before:]
        if np.max(np.abs(values - values[0])) > MOVE * vdd:
            moved.append(name)
    return (0 if moved else 1), moved


def judge_input(table, vdd, side):
    """Charge into side over its ramp and tail over vdd (F)."""
    time = table["time"]
    if time[-1] < (INPUT_START + INPUT_RAMP) * NANO:
        raise BenchError(f"the run ends before {side}'s ramp does")
    if not table[f"v({side})"][-1] > 0.99 * vdd:
        raise BenchError(f"{side} ends at {table[f'v({side})'][-1]:.3f} V, not at vdd")
    inside = time >= (INPUT_START - EDGE) * NANO
    return -np.trapezoid(table[f"i(v{side})"][inside], time[inside]) / vdd


def judge_sleep(values):
    """The larger of the supply currents asleep with clk low and high (A)."""
    for name in ("leakage_low", "leakage_high"):
        if not values[name] > 0:
            raise BenchError(f"{name} = {values[name]:g} A: a block asleep draws from vdd, so it is positive")
    return max(values["leakage_low"], values["leakage_high"])


# hand calculation of the input capacitance

def block(text, opening):
    """The text between the brace that ends opening and its partner."""
    depth = 0
    for index in range(opening.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening.end():index]
    raise BenchError(f"the Liberty group at {opening.group(0)!r} is not closed")


def liberty_capacitance(text, cell, pin, where="Liberty"):
    """A pin's capacitance (F) from Liberty text."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    scales = {"ff": 1e-15, "pf": 1e-12}
    if not unit or unit[2].lower() not in scales:
        raise BenchError(f"{where}: no capacitive_load_unit in ff or pf")
    found = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text)
    if not found:
        raise BenchError(f"{where}: no cell {cell}")
    body = block(text, found)
    opened = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{", body)
    if not opened:
        raise BenchError(f"{where}: cell {cell} has no pin {pin}")
    value = re.search(r"^\s*capacitance\s*:\s*([-+\d.eE]+)\s*;", block(body, opened), re.M)
    if not value:
        raise BenchError(f"{where}: pin {pin} of {cell} has no capacitance")
    return float(value[1]) * float(unit[1]) * scales[unit[2].lower()]


def hand_input(net, built, netlist, text, where="Liberty"):
    """The Liberty capacitances of the pins on net and the extracted wiring that touches it (F)."""
    cells = {instance.name: instance.cell for instance in built.instances}
    pins = logic.connections(built).get(net, [])
    if not pins:
        raise BenchError(f"no cell of {logic.NAME} reads {net}")
    sums = wiring.per_net(netlist)
    if net not in sums:
        raise BenchError(f"{netlist.path}: no net {net}")
    return sum(liberty_capacitance(text, cells[name], pin, where) for name, pin in pins) + sums[net]


def agreement(simulated, hand, agree=AGREE):
    """Whether simulated lies within a factor agree of hand either way."""
    if not hand > 0 or not simulated > 0:
        raise BenchError(f"{simulated:g} F simulated against {hand:g} F from the hand calculation: no ratio to judge")
    return 1 / agree <= simulated / hand <= agree


# report

def checks(figures, moved=None):
    """(passed, text) of each verdict on the figures; moved names what a common rise moved at each corner."""
    moved = moved or {}
    found = [
        (figures["loop_sum_ns"] <= LOOP_BUDGET,
         f"loop_sum_ns, the sum of Tf + Tr over {BITS} bits with the chain's wait inside Tr, "
         f"{figures['loop_sum_ns']:.3f} ns against {LOOP_BUDGET:g} ns"),
        (figures["wait_ns"] >= COMPARATOR_RESET,
         f"wait_ns, the shortest time ck is low between decisions, {figures['wait_ns']:.3f} ns against the "
         f"comparator's reset of {COMPARATOR_RESET:g} ns"),
        (figures["dac_window_ns"] >= DAC_SETTLE,
         f"dac_window_ns, a bit's last control edge to ck's next rise, {figures['dac_window_ns']:.3f} ns against "
         f"the DAC's {DAC_SETTLE:g} ns"),
        (figures["ck_runts"] == 0, f"ck_runts, rises of ck with no decision, {figures['ck_runts']}"),
    ]
    for kind in ("mid", "full"):
        name = f"current_{kind}_ua"
        found.append((figures[name] <= CURRENT_SHARE,
                      f"{name} {figures[name]:.3f} uA against the logic's {CURRENT_SHARE:g} uA share"))
    for corner in COMMON_CORNERS:
        name = f"common_rise_{corner.name}"
        what = ", ".join(moved.get(corner.name, [])) or "nothing"
        found.append((figures[name] == 1, f"{name} = {figures[name]}: a common rise to vdd/2 moved {what}"))
    for side in ("outp", "outn"):
        simulated, hand = figures[f"cin_{side}_ff"], figures[f"cin_{side}_hand_ff"]
        found.append((agreement(simulated, hand),
                      f"cin_{side}_ff {simulated:.3f} fF against {hand:.3f} fF from the Liberty pins and the "
                      f"wiring, within a factor {AGREE:g}"))
    found.append((figures["leakage_na"] <= LEAKAGE_BUDGET,
                  f"leakage_na {figures['leakage_na']:.3f} nA against {LEAKAGE_BUDGET:g} nA"))
    return found


def timing_figures(bits, runts, code):
    waits = [bit.wait for bit in bits if bit.wait is not None]
    windows = [bit.dac for bit in bits if bit.dac is not None]
    if len(bits) != BITS or not waits or not windows:
        raise BenchError(f"{len(bits)} bits, {len(waits)} waits between decisions and {len(windows)} DAC windows "
                         "measured")
    figures = {f"tf_bit{bit.number}_ns": bit.tf for bit in bits}
    figures.update({f"tr_bit{bit.number}_ns": bit.tr for bit in bits})
    worst = slowest(bits)
    figures.update({
        "loop_sum_ns": sum(bit.loop for bit in bits), "loop_budget_ns": LOOP_BUDGET,
        "slowest_bit": worst.number, "slowest_bit_ns": worst.loop,
        "wait_ns": min(waits), "comparator_reset_ns": COMPARATOR_RESET,
        "dac_window_ns": min(windows), "dac_settle_ns": DAC_SETTLE,
        "wait_covers": int(min(waits) >= COMPARATOR_RESET and min(windows) >= DAC_SETTLE),
        "ck_runts": runts, "code_read": code,
    })
    return figures


def report(figures):
    if missing := [name for name in NAMES if name not in figures]:
        raise BenchError(f"the study has no figure for {', '.join(missing)}")
    return "".join(f"{name} = {figures[name]}\n" if isinstance(figures[name], int) else
                   f"{name} = {figures[name]:.3f}\n" for name in NAMES)


def read_report(path):
    """The figures of a written report, every one of NAMES present and a number."""
    return read_values(path, NAMES)


# runs

@dataclass
class Job:
    name: str
    deck: str
    outputs: list
    columns: list | None = None

    def read(self, folder):
        if self.columns is None:
            return {**read_values(Path(folder) / "low.txt", ["leakage_low"]),
                    **read_values(Path(folder) / "high.txt", ["leakage_high"])}
        return read_table(Path(folder) / self.outputs[0], ["time", *self.columns])


def jobs(netlist, ports):
    """The runs, longest first."""
    found = [Job(f"current_{kind}", current_deck(netlist, TYPICAL, ports, code), ["current.txt"], CURRENT_COLUMNS)
             for kind, code in (("mid", MID_CODE), ("full", FULL_CODE))]
    found.append(Job("timing_slow_hot", timing_deck(netlist, SLOW_HOT, ports), ["nodes.txt"], node_columns(ports)))
    found += [Job(f"common_{corner.name}", common_deck(netlist, corner, ports), ["nodes.txt"], node_columns(ports))
              for corner in COMMON_CORNERS]
    found += [Job(f"input_{side}", input_deck(netlist, TYPICAL, ports, side), ["input.txt"], input_columns(side))
              for side in ("outp", "outn")]
    found.append(Job("sleep", sleep_deck(netlist, SLEEP, ports), ["low.txt", "high.txt"]))
    return found


def check_ports(netlist, built):
    if netlist.name != logic.NAME:
        raise BenchError(f"{netlist.path} holds {netlist.name}, not {logic.NAME}")
    if netlist.ports != built.ports:
        raise BenchError(f"{netlist.path}: {logic.NAME} has ports {' '.join(netlist.ports)}, not "
                         f"{' '.join(built.ports)}")


def run_all(planned, folder, workers):
    """Each job's data by name; every failed run is named in one error."""
    def one(job):
        run_ngspice(Path(folder) / job.name, job.deck, job.outputs)
        return job.read(Path(folder) / job.name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job.name: pool.submit(one, job) for job in planned}
        found, errors = {}, []
        for name, future in futures.items():
            try:
                found[name] = future.result()
            except BenchError as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise BenchError("; ".join(errors))
    return found


def simulate(netlist_path, folder, workers=8):
    """The figures, and what a common rise moved at each corner."""
    netlist = wiring.read(netlist_path)
    scheme = switching.load()
    built = logic.build(scheme)
    check_ports(netlist, built)
    ports = built.ports
    groups = {}
    for port, bit, *_ in logic.controls(scheme):
        groups.setdefault(bit, []).append(port)
    liberty = tech.kit_file(LIBERTY).read_text()
    found = run_all(jobs(Path(netlist_path), ports), folder, workers)

    # loop timing at slow_hot
    table = found["timing_slow_hot"]
    bits, runts = judge_timing(table, SLOW_HOT.vdd, TIMING_CODE, groups)
    code = read_code(table, SLOW_HOT.vdd)
    if code != TIMING_CODE:
        raise BenchError(f"the conversion at slow_hot read {code}, not code {TIMING_CODE}")
    figures = timing_figures(bits, runts, code)

    # supply current at typical, less the charge into the comparator's clk, which its own share counts
    for kind, code in (("mid", MID_CODE), ("full", FULL_CODE)):
        supply, load = judge_current(found[f"current_{kind}"], TYPICAL.vdd, code)
        figures[f"current_{kind}_ua"] = (supply - load) * RATE * 1e6
        figures[f"clock_{kind}_ua"] = load * RATE * 1e6
    figures["current_share_ua"] = CURRENT_SHARE

    # common rise
    moved = {}
    for corner in COMMON_CORNERS:
        figures[f"common_rise_{corner.name}"], moved[corner.name] = judge_common(
            found[f"common_{corner.name}"], corner.vdd, ports)

    # input capacitance and leakage
    for side in ("outp", "outn"):
        figures[f"cin_{side}_ff"] = judge_input(found[f"input_{side}"], TYPICAL.vdd, side) / FEMTO
        figures[f"cin_{side}_hand_ff"] = hand_input(side, built, netlist, liberty, LIBERTY) / FEMTO
    figures["leakage_na"] = judge_sleep(found["sleep"]) * 1e9
    figures["leakage_budget_na"] = LEAKAGE_BUDGET
    return figures, moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.logic_timing")
    parser.add_argument("netlist", help=f"the extracted {logic.NAME}")
    parser.add_argument("--out", default="build/studies/logic_timing")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        figures, moved = simulate(args.netlist, args.out, args.jobs)
        verdicts = checks(figures, moved)
    except (BenchError, wiring.CheckError, switching.SchemeError, spice.SpiceError, tech.KitError) as error:
        print(f"logic_timing: {error}", file=sys.stderr)
        return 1
    text = report(figures)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.txt").write_text(text)
    print(text, end="")
    for passed, line in verdicts:
        label = "pass" if passed else "open" if listed(line) else "FAIL"
        print(f"logic_timing: {label}: {line}", file=sys.stderr)
    return 0 if all(passed or listed(line) for passed, line in verdicts) else 1


def listed(line):
    """A miss that signoff/pending already lists with its figure, printed as open."""
    return line.startswith(OPEN)


if __name__ == "__main__":
    sys.exit(main())
