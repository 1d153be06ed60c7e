import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import BenchError, read_table, run_ngspice
from hearthlay.checks import wiring
from sar8 import cdac, switching
from sizing.adc import COLD, SLOW_HOT, TYPICAL
from sizing.spice import header

CORNERS = {corner.name: corner for corner in (SLOW_HOT, TYPICAL, COLD)}
# the DAC settles while the comparator resets: the loop's budget for a bit less Tr and Tf (Comparator sizing,
# Reset switches)
WINDOW = 3.925
STEP = 20.0
START = 2.0
EDGE = 0.1
NANO = 1e-9


@dataclass
class Step:
    group: str
    edge: float
    step: float
    settle: float
    error: float


def events(scheme):
    """(group, control, level before, level after) for the p side's switched groups, in the order of the list.

    A vss half samples with its control high (its bottom plate at vss) and switches up; a vdd half the other way.
    """
    found = []
    for name, _, level, _ in cdac.switched(scheme):
        before = 1 if level == "vss" else 0
        found.append((name, cdac.control("p", name), before, 1 - before))
    return found


def deck(netlist, corner, scheme):
    vdd = corner.vdd
    ports = cdac.ports(scheme)
    plan = events(scheme)
    lines = [f"* {cdac.NAME} steps at {corner.name}", header(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vmid mid 0 {vdd / 2:g}",
             f"vrelease release 0 pwl(0 {vdd:g} 1n {vdd:g} 1.1n 0)",
             ".model opened sw vt=0.5 vh=0.1 ron=10 roff=1e15",
             "sp topp mid release 0 opened", "sn topn mid release 0 opened"]
    held = {control: before for _, control, before, _ in plan}
    for name, *_ in cdac.switched(scheme):
        held.setdefault(cdac.control("n", name), 1 if name.endswith("vss") else 0)
    timed = {control: (index, before, after) for index, (_, control, before, after) in enumerate(plan)}
    for port in ports[4:]:
        if port in timed:
            index, before, after = timed[port]
            at = START + index * STEP
            lines.append(f"v{port} {port} 0 pwl(0 {before * vdd:g} {at:g}n {before * vdd:g} {at + EDGE:g}n "
                         f"{after * vdd:g})")
        else:
            lines.append(f"v{port} {port} 0 {held[port] * vdd:g}")
    lines.append(f"xdac {' '.join(ports)} {cdac.NAME}")
    stop = START + len(plan) * STEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:g}n 0 5p", "wrdata steps.txt v(topp)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settle(time, top, plan):
    """Each step's group, its control's mid-edge and its window's end (s), its size and its final value (V)."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the step waveform's time does not rise")
    steps = []
    for index, (name, *_rest) in enumerate(plan):
        edge = (START + index * STEP + EDGE / 2) * NANO
        end = (START + (index + 1) * STEP) * NANO
        if edge < time[0] or end > time[-1] + 1e-15:
            raise BenchError(f"step {name}: the waveform from {time[0]:g} s to {time[-1]:g} s does not cover it")
        before = np.interp(edge - EDGE * NANO, time, top)
        final = np.interp(end - 0.1 * NANO, time, top)
        steps.append((name, edge, end, final - before, final))
    return steps


def judge(time, top, plan, units, vdd, window=WINDOW):
    """Steps with their settling times to LSB/4 from the mid-edge (ns), and their errors after window ns, in LSB.

    The LSB is the differential one, vdd times the array's gain over 128, and the gain is taken from the steps
    themselves: the switched units' steps add up to the gain times the switched units' share of vdd.
    """
    raw = settle(time, top, plan)
    switched = sum(units.values())
    gain = sum(abs(step) for _, _, _, step, _ in raw) / vdd * 128 / switched
    lsb = vdd * gain / 128
    result = []
    for name, edge, end, step, final in raw:
        inside = (time > edge) & (time <= end)
        off = np.abs(top[inside] - final) > lsb / 4
        late = time[inside][off]
        settle_time = (late[-1] - edge) / NANO if late.size else 0.0
        error = abs(np.interp(edge + window * NANO, time, top) - final) / lsb
        result.append(Step(name, edge / NANO, step, settle_time, error))
    return result, gain


def report(steps, gain, units, vdd, window=WINDOW):
    lines = [f"array gain from the steps {gain:.4f}, LSB {vdd * gain / 128 * 1e3:.3f} mV",
             f"{'group':<10}{'units':>6}{'step (mV)':>11}{'expected':>10}{'settle (ns)':>13}{'error (LSB)':>13}"]
    for step in steps:
        count = units[step.group]
        sense = 1 if step.group.endswith("vss") else -1
        expected = sense * vdd * gain * count / 128
        lines.append(f"{step.group:<10}{count:>6}{step.step * 1e3:>11.2f}{expected * 1e3:>10.2f}"
                     f"{step.settle:>13.3f}{step.error:>13.4f}")
    slowest = max(steps, key=lambda step: step.settle)
    lines.append(f"slowest {slowest.group}: {slowest.settle:.3f} ns to LSB/4, against {window:g} ns")
    return lines, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.dac_settle")
    parser.add_argument("netlist", help="the extracted sar8_cdac")
    parser.add_argument("--corner", choices=sorted(CORNERS), default=SLOW_HOT.name)
    parser.add_argument("--out", default="build/studies/dac_settle")
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner]
    try:
        scheme = switching.load()
        wiring.read(args.netlist)
        plan = events(scheme)
        units = {name: count for name, _, _, count in cdac.switched(scheme)}
        (path,) = run_ngspice(Path(args.out) / corner.name, deck(args.netlist, corner, scheme), ["steps.txt"])
        table = read_table(path, ["time", "v(topp)"])
        steps, gain = judge(table["time"], table["v(topp)"], plan, units, corner.vdd)
        lines, slowest = report(steps, gain, units, corner.vdd)
    except (BenchError, wiring.CheckError, switching.SchemeError) as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1
    print(f"{cdac.NAME} steps at {corner.name}, {args.netlist}")
    for line in lines:
        print(line)
    return 1 if slowest.settle > WINDOW else 0


if __name__ == "__main__":
    sys.exit(main())
