import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import BenchError, read_table, read_values, run_ngspice
from hearthlay import spice, tech
from hearthlay.checks import wiring
from sar8 import logic, switching
from sizing.adc import COLD, FAST_COLD, SLOW_HOT, TYPICAL, Corner
from sizing.spice import header

BITS = logic.BITS
NANO = 1e-9
FEMTO = 1e-15

# the behavioural comparator, ns: the budget's decision time (60 ns over 8 decisions) and a reset to outputs low
DECISION = 7.5
RESET = 0.5
EDGE = 0.1
# a decision or a reset more than this off its time in the run means the comparator's sources misbehaved, ns
MODEL_TOLERANCE = 0.02

# budgets at slow_hot, ns: the loop (doc/sizing.rst, Time budget), the comparator's reset within it (the same
# section) and the DAC's slowest step to LSB/4 (doc/cdac.rst, Drivers)
LOOP_BUDGET = 45.0
RESET_BUDGET = 3.925
DAC_SETTLE = 2.162
CURRENT_SHARE = 25.0  # uA
LEAKAGE_BUDGET = 100.0  # nA

# the comparator's clk on ck: its charge while clk is high at typical over vdd (doc/sizing.rst, Clock load)
CLOCK_LOAD = 258.9 / 1.2  # fF

# supplies rise with pd high; pd falls, and a first clk pulse clears and arms the loop, ns
POWER = 1.0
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
# the simulated input capacitance against the kit cells' Liberty pins and the extracted wiring
AGREE = 0.25
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

SLEEP = Corner("sleep_ff", "ff", 1.32, 27, "bcs", "bcs")
SLEEP_STATE = 20.0  # ns with clk low, then as long with clk high
SLEEP_SAMPLE = 5.0  # ns at the end of each


# decks

def pwl(points, vdd):
    """A pwl source from (ns, level) pairs, each level a fraction of vdd."""
    return "pwl(" + " ".join(f"{time:g}n {level * vdd:.6g}" for time, level in points) + ")"


def arming(clk_tail=()):
    """clk low as pd falls, one pulse to clear and arm the loop, then clk_tail."""
    return [(0, 0), (ARM[0], 0), (ARM[0] + EDGE, 1), (ARM[1], 1), (ARM[1] + EDGE, 0), *clk_tail]


def bench(title, netlist, corner, ports, clk, pd=None, outputs=None):
    """The extracted logic from a power-up with pd high, its inputs from ideal sources and the comparator's clk
    as ck's load; outputs, when given, are the lines that drive outp and outn."""
    vdd = corner.vdd
    pd = pd or [(0, 0), (POWER, 1), (WAKE, 1), (WAKE + EDGE, 0)]
    lines = [f"* {title} at {corner.name}", header(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {pwl([(0, 0), (POWER, 1)], vdd)}", "vss vss 0 0",
             f"vpd pd 0 {pwl(pd, vdd)}", f"vclk clk 0 {pwl(clk, vdd)}",
             f"xlogic {' '.join(ports)} {logic.NAME}",
             "vload ck load 0", f"cload load 0 {CLOCK_LOAD:.6g}f"]
    lines += outputs if outputs is not None else ["voutp outp 0 0", "voutn outn 0 0"]
    return lines


def comparator(vdd, code):
    """B-sources that answer ck as the comparator would: the winner of decision k, bit k of code from the MSB
    (1 for outp), rises DECISION ns after ck has risen, and both outputs fall RESET ns after ck has fallen.

    Each timer is a 1 pF node charged at 1 mA while its side of ck lasts, so its voltage counts ns. The decision
    timer holds through the reset and is cleared once the reset timer passes RESET + 0.2. A three-stage ripple
    counter of behavioural master-slave flops, clocked by the decision's fall, numbers the decisions, so the
    winner does not depend on how finely the run steps.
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
        lines += [f"cmaster{stage} master{stage} 0 1p", f"rmaster{stage} master{stage} 0 1e12",
                  f"bmaster{stage} 0 master{stage} i = {clock} > 0.5 ? 0.1 * (1 - v(slave{stage}) - v(master{stage})) : 0",
                  f"cslave{stage} slave{stage} 0 1p", f"rslave{stage} slave{stage} 0 1e12",
                  f"bslave{stage} 0 slave{stage} i = {clock} < 1e-3 ? 0.1 * (v(master{stage}) - v(slave{stage})) : 0"]
        clock = f"v(slave{stage})"
    count = "(v(slave0) + 2 * v(slave1) + 4 * v(slave2))"
    wins = [f"(abs({count} - {k}) < 0.5)" for k in range(BITS) if code >> (BITS - 1 - k) & 1]
    lines += ["* the winner of each decision",
              f"bwin win 0 v = {' + '.join(wins) if wins else '0'}",
              f"boutp outp 0 v = {vdd:.6g} * v(decided) * v(win)",
              f"boutn outn 0 v = {vdd:.6g} * v(decided) * (1 - v(win))"]
    return lines


def control(lines, stop, table, columns):
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                    f"tran 10p {stop:g}n 0 {STEP:g}n uic", f"wrdata {table} {' '.join(columns)}", "quit", ".endc",
                    ".end", ""]


def node_columns(ports):
    return ["v(clk)", "v(ck)", "v(outp)", "v(outn)", *[f"v({port})" for port in ports[7:]]]


def timing_deck(netlist, corner, ports, code=TIMING_CODE):
    stop = ARM[1] + BITS * (DECISION + 10)
    lines = bench(f"{logic.NAME} conversion of code {code}", netlist, corner, ports, arming(),
                  outputs=comparator(corner.vdd, code))
    return "\n".join(control(lines, stop, "nodes.txt", node_columns(ports)))


def current_deck(netlist, corner, ports, code):
    """A first conversion, then a whole period of one from MEASURED: clk high for CLOCK_HIGH, low until the
    period ends."""
    start = MEASURED
    clk = arming([(start, 0), (start + EDGE, 1), (start + CLOCK_HIGH, 1), (start + CLOCK_HIGH + EDGE, 0)])
    lines = bench(f"{logic.NAME} supply charge of code {code}", netlist, corner, ports, clk,
                  outputs=comparator(corner.vdd, code))
    columns = ["v(clk)", "v(ck)", "v(done)", "i(vdd)", "i(vload)", *[f"v(d{k})" for k in range(BITS - 1, -1, -1)]]
    return "\n".join(control(lines, start + PERIOD, "current.txt", columns))


def common_deck(netlist, corner, ports):
    """Armed, ck high, then outp and outn rise together to vdd/2 and stay there."""
    rise = [(0, 0), (COMMON_START, 0), (COMMON_START + COMMON_RAMP, 0.5)]
    outputs = [f"voutp outp 0 {pwl(rise, corner.vdd)}", f"voutn outn 0 {pwl(rise, corner.vdd)}"]
    lines = bench(f"{logic.NAME} common rise of outp and outn", netlist, corner, ports, arming(), outputs=outputs)
    stop = COMMON_START + COMMON_RAMP + COMMON_HOLD
    return "\n".join(control(lines, stop, "nodes.txt", node_columns(ports)))


def input_deck(netlist, corner, ports, side):
    """Armed, then one comparator output ramped slowly from vss to vdd, the other held at vss."""
    ramp = [(0, 0), (INPUT_START, 0), (INPUT_START + INPUT_RAMP, 1)]
    outputs = [f"v{name} {name} 0 {pwl(ramp, corner.vdd) if name == side else 0}" for name in ("outp", "outn")]
    lines = bench(f"{logic.NAME} input capacitance of {side}", netlist, corner, ports, arming(), outputs=outputs)
    stop = INPUT_START + INPUT_RAMP + INPUT_TAIL
    return "\n".join(control(lines, stop, "input.txt", ["v(clk)", "v(ck)", f"v({side})", f"i(v{side})"]))


def sleep_deck(netlist, corner, ports):
    """pd high throughout, clk low and then high."""
    pd = [(0, 0), (POWER, 1)]
    clk = [(0, 0), (SLEEP_STATE, 0), (SLEEP_STATE + EDGE, 1)]
    lines = bench(f"{logic.NAME} asleep", netlist, corner, ports, clk, pd=pd)
    return "\n".join(control(lines, 2 * SLEEP_STATE, "sleep.txt", ["v(clk)", "v(ck)", "i(vdd)"]))


# waveforms

def crossings(time, values, level, rising):
    """Times (s) at which values pass level in the given sense, by linear interpolation."""
    below = values < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    start, end = values[found], values[found + 1]
    return time[found] + (level - start) / (end - start) * (time[found + 1] - time[found])


def first_after(times, moment):
    later = times[times > moment]
    return float(later[0]) if later.size else None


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
    """Charge from vdd over the period from start (C), and the part of it that charged ck's load."""
    time = table["time"]
    half = vdd / 2
    done = table["v(done)"]
    inside = (time >= start * NANO - 1e-15) & (time <= (start + period) * NANO + 1e-15)
    if time[-1] < (start + period) * NANO - 1e-15 or not inside.any():
        raise BenchError(f"the run ends at {time[-1] / NANO:g} ns, before the period from {start:g} ns ends")
    if not done[time < start * NANO][-1] > half:
        raise BenchError(f"the first conversion was not done when the measured period began at {start:g} ns")
    if not done[-1] > half:
        raise BenchError("the measured conversion did not end with done high")
    if read_code(table, vdd) != code:
        raise BenchError(f"the conversion read {read_code(table, vdd)}, not code {code}")
    moments = time[inside]
    supply = -np.trapezoid(table["i(vdd)"][inside], moments)
    load = np.trapezoid(np.maximum(table["i(vload)"][inside], 0), moments)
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


def judge_sleep(table):
    """The largest of the mean currents from vdd (A) over the end of each clk state."""
    time = table["time"]
    found = []
    for end in (SLEEP_STATE, 2 * SLEEP_STATE):
        inside = (time >= (end - SLEEP_SAMPLE) * NANO) & (time <= end * NANO)
        if inside.sum() < 2:
            raise BenchError(f"the sleep run holds no samples from {end - SLEEP_SAMPLE:g} to {end:g} ns")
        moments = time[inside]
        found.append(-np.trapezoid(table["i(vdd)"][inside], moments) / (moments[-1] - moments[0]))
    return max(found)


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
    if not hand > 0:
        raise BenchError(f"a hand calculation of {hand:g} F is no capacitance to judge against")
    return abs(simulated / hand - 1) <= agree


# report

def verdicts(figures):
    """Failing checks, each a line of text."""
    failed = []
    if figures["loop_sum_ns"] > LOOP_BUDGET:
        failed.append(f"loop_sum_ns, the sum of Tf + Tr over {BITS} bits (the chain's wait inside Tr), is "
                      f"{figures['loop_sum_ns']:.3f} ns, over {LOOP_BUDGET:g} ns")
    if figures["wait_ns"] < RESET_BUDGET:
        failed.append(f"wait_ns, ck low between decisions, is {figures['wait_ns']:.3f} ns, under the comparator's "
                      f"{RESET_BUDGET:g} ns reset")
    if figures["dac_window_ns"] < DAC_SETTLE:
        failed.append(f"dac_window_ns, a bit's last control edge to ck's next rise, is "
                      f"{figures['dac_window_ns']:.3f} ns, under the DAC's {DAC_SETTLE:g} ns")
    if figures["ck_runts"]:
        failed.append(f"ck rose {figures['ck_runts']:g} times without a decision, cutting the comparator's reset")
    for name in ("current_mid_ua", "current_full_ua"):
        if figures[name] > CURRENT_SHARE:
            failed.append(f"{name} is {figures[name]:.3f} uA, over the logic's {CURRENT_SHARE:g} uA share")
    for corner in COMMON_CORNERS:
        if figures[f"common_rise_{corner.name}"] != 1:
            failed.append(f"a common rise of outp and outn to vdd/2 moved ck or a control at {corner.name}")
    for side in ("outp", "outn"):
        if not agreement(figures[f"cin_{side}_ff"], figures[f"cin_{side}_hand_ff"]):
            failed.append(f"cin_{side}_ff {figures[f'cin_{side}_ff']:.3f} fF lies more than {AGREE:.0%} from the "
                          f"hand calculation's {figures[f'cin_{side}_hand_ff']:.3f} fF")
    if figures["leakage_na"] > LEAKAGE_BUDGET:
        failed.append(f"leakage_na is {figures['leakage_na']:.3f} nA, over {LEAKAGE_BUDGET:g} nA")
    return failed


def timing_figures(bits, runts, code):
    figures = {}
    for bit in bits:
        figures[f"tf_bit{bit.number}_ns"] = bit.tf
    for bit in bits:
        figures[f"tr_bit{bit.number}_ns"] = bit.tr
    worst = slowest(bits)
    waits = [bit.wait for bit in bits if bit.wait is not None]
    windows = [bit.dac for bit in bits if bit.dac is not None]
    if not waits or not windows:
        raise BenchError("no wait between decisions or no DAC window was measured")
    figures.update({
        "loop_sum_ns": sum(bit.loop for bit in bits), "loop_budget_ns": LOOP_BUDGET,
        "slowest_bit": worst.number, "slowest_bit_ns": worst.loop,
        "wait_ns": min(waits), "reset_budget_ns": RESET_BUDGET,
        "dac_window_ns": min(windows), "dac_settle_ns": DAC_SETTLE,
        "wait_covers": int(min(waits) >= RESET_BUDGET and min(windows) >= DAC_SETTLE),
        "ck_runts": runts, "code_read": code,
    })
    return figures


def report(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return "\n".join(lines) + "\n"


# runs

@dataclass
class Job:
    name: str
    deck: str
    table: str
    columns: list


def jobs(netlist, ports):
    found = [Job("timing_slow_hot", timing_deck(netlist, SLOW_HOT, ports), "nodes.txt",
                 node_columns(ports)),
             Job("current_mid", current_deck(netlist, TYPICAL, ports, MID_CODE), "current.txt", None),
             Job("current_full", current_deck(netlist, TYPICAL, ports, FULL_CODE), "current.txt", None)]
    found += [Job(f"common_{corner.name}", common_deck(netlist, corner, ports), "nodes.txt", node_columns(ports))
              for corner in COMMON_CORNERS]
    found += [Job(f"input_{side}", input_deck(netlist, TYPICAL, ports, side), "input.txt",
                  ["v(clk)", "v(ck)", f"v({side})", f"i(v{side})"]) for side in ("outp", "outn")]
    found.append(Job("sleep", sleep_deck(netlist, SLEEP, ports), "sleep.txt", ["v(clk)", "v(ck)", "i(vdd)"]))
    for job in found:
        if job.columns is None:
            job.columns = ["v(clk)", "v(ck)", "v(done)", "i(vdd)", "i(vload)",
                           *[f"v(d{k})" for k in range(BITS - 1, -1, -1)]]
    return found


def check_ports(netlist, built):
    if netlist.name != logic.NAME:
        raise BenchError(f"{netlist.path} holds {netlist.name}, not {logic.NAME}")
    if netlist.ports != built.ports:
        raise BenchError(f"{netlist.path}: {logic.NAME} has ports {' '.join(netlist.ports)}, not "
                         f"{' '.join(built.ports)}")


def simulate(netlist_path, folder, jobs_count=8):
    netlist = wiring.read(netlist_path)
    scheme = switching.load()
    built = logic.build(scheme)
    check_ports(netlist, built)
    ports = built.ports
    groups = {}
    for port, bit, *_ in logic.controls(scheme):
        groups.setdefault(bit, []).append(port)

    def one(job):
        (path,) = run_ngspice(Path(folder) / job.name, job.deck, [job.table])
        return read_table(path, ["time", *job.columns])

    planned = jobs(Path(netlist_path), ports)
    with ThreadPoolExecutor(max_workers=jobs_count) as pool:
        futures = {job.name: pool.submit(one, job) for job in planned}
        tables, errors = {}, []
        for name, future in futures.items():
            try:
                tables[name] = future.result()
            except BenchError as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise BenchError("; ".join(errors))

    bits, runts = judge_timing(tables["timing_slow_hot"], SLOW_HOT.vdd, TIMING_CODE, groups)
    code = read_code(tables["timing_slow_hot"], SLOW_HOT.vdd)
    if code != TIMING_CODE:
        raise BenchError(f"the conversion at slow_hot read {code}, not code {TIMING_CODE}")
    figures = timing_figures(bits, runts, code)
    for kind, code in (("mid", MID_CODE), ("full", FULL_CODE)):
        supply, load = judge_current(tables[f"current_{kind}"], TYPICAL.vdd, code)
        figures[f"current_{kind}_ua"] = (supply - load) * RATE * 1e6
        figures[f"clock_{kind}_ua"] = load * RATE * 1e6
    figures["current_share_ua"] = CURRENT_SHARE
    for corner in COMMON_CORNERS:
        figures[f"common_rise_{corner.name}"], _ = judge_common(tables[f"common_{corner.name}"], corner.vdd, ports)
    text = tech.kit_file(LIBERTY).read_text()
    for side in ("outp", "outn"):
        figures[f"cin_{side}_ff"] = judge_input(tables[f"input_{side}"], TYPICAL.vdd, side) / FEMTO
        figures[f"cin_{side}_hand_ff"] = hand_input(side, built, netlist, text, LIBERTY) / FEMTO
    figures["leakage_na"] = judge_sleep(tables["sleep"]) * 1e9
    figures["leakage_budget_na"] = LEAKAGE_BUDGET
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.logic_timing")
    parser.add_argument("netlist", help=f"the extracted {logic.NAME}")
    parser.add_argument("--out", default="build/studies/logic_timing")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        figures = simulate(args.netlist, args.out, args.jobs)
        failed = verdicts(figures)
    except (BenchError, wiring.CheckError, switching.SchemeError, spice.SpiceError, tech.KitError) as error:
        print(f"logic_timing: {error}", file=sys.stderr)
        return 1
    text = report(figures)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.txt").write_text(text)
    print(text, end="")
    for line in failed:
        print(f"logic_timing: fail: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
