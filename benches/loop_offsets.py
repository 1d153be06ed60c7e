import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from sar8 import core, switching

from . import loop_weights, offset
from .common import BenchError, Corner, check_core_netlist, read_values, run_ngspice

RESULTS = "offsets.txt"

# timing, s
# ck rises only once the sampling switches are open. Through the nor gate and the driver, their gates come within 1%
# of the rails 0.65 ns after clk has fallen at slow_hot, 0.61 ns at ss, -40 C, 1.08 V and 0.38 ns at typical. A ck
# that rises while they still conduct lets the kickback leak to the sources: in the core's typical sample 6, ck
# rising as clk fell moved the point by 0.48 mV.
FALL = 0.1e-9
EDGE = 0.1e-9
OPEN = 0.65e-9
RISE = FALL + EDGE + OPEN + 0.35e-9

# A trial stops as soon as one output has passed STOP of vdd and the other is below 1 - STOP, so only a trial that
# does not decide runs the offset bench's whole window, and as there it is taken as the switching point.
STOP = 0.9

# +/-SPAN LSB in 2**STEPS intervals of 1/32 LSB; the span is 75 mV at 1.2 V, 6.8 standard deviations of the offset
# over the samples
SPAN = 8
STEPS = 9


@dataclass
class Measured:
    """The common mode (V) and the switching point (V, p - n) of each decision, the trials at each distinct common
    mode and the run's CPU time (s)."""
    levels: list
    offsets: list
    trials: list
    cpu: float


def resolution(vdd, steps=STEPS):
    """The bisection's grid step (V)."""
    return 2 * SPAN * offset.lsb(vdd) / 2**steps


def half_grid(steps=STEPS):
    return 2**(steps - 1)


def names(count):
    return [f"{key}_{index}" for index in range(count) for key in ("low", "high", "below", "above", "trials")]


def deck(header, netlist, vdd, scheme, levels, steps=STEPS):
    """One ngspice run that bisects the switching point at each common mode of levels in turn.

    The first level is bisected over the whole span from its two ends. Each later level starts from the interval
    that the one before ended in, checks it with a trial at each end and widens it, doubling, on the side where the
    crossing has moved out, so that a level whose offset barely moves costs two trials. A level after one that ended
    on an undecided trial starts from the whole span again.
    """
    lines = [f"* {core.NAME}: switching point at each decision's common mode, the top plates floating",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vpd pd 0 0",
             f"vclk clk 0 pwl(0 {vdd:g} {FALL!r} {vdd:g} {FALL + EDGE!r} 0)",
             f"vck ck 0 pwl(0 0 {RISE!r} 0 {RISE + offset.CLOCK_EDGE!r} {vdd:g})",
             f"vvinp vinp 0 dc {levels[0]:.9g}", f"vvinn vinn 0 dc {levels[0]:.9g}"]
    for control, *_ in loop_weights.groups(scheme):
        lines.append(f"v{control} {control} 0 {loop_weights.sampling_level(control, vdd):g}")
    lines.append(f"xcore {' '.join(core.ports(scheme))} {core.NAME}")

    lines += [".control",
              "set num_threads=1",
              f"stop when v(outp) > {STOP * vdd:.6g} when v(outn) < {(1 - STOP) * vdd:.6g}",
              f"stop when v(outn) > {STOP * vdd:.6g} when v(outp) < {(1 - STOP) * vdd:.6g}",
              f"echo > {RESULTS}",
              f"let low = -{half_grid(steps)}",
              f"let high = {half_grid(steps)}"]
    for index, level in enumerate(levels):
        lines += search(index, level, half_grid(steps), resolution(vdd, steps), offset.DECIDED * vdd)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def search(index, level, grid, step, decided):
    """The control lines that find one level's crossing, starting from the interval in low and high."""
    return [f"let level = {level:.9g}",
            "let trials = 0",
            "let below = 0",
            "let above = 0",
            "if high - low <> 1",
            f"  let low = -{grid}",
            f"  let high = {grid}",
            "end",

            # lower end
            "let known = 0",
            "let stride = 1",
            "let searching = 1",
            "while searching",
            *trial("low", "below", 2, step),
            f"  if below > {decided} & low > -{grid}",
            "    let high = low",
            "    let above = below",
            "    let known = 1",
            "    let low = low - stride",
            f"    if low < -{grid}",
            f"      let low = -{grid}",
            "    end",
            "    let stride = 2 * stride",
            "  else",
            "    let searching = 0",
            "  end",
            "end",
            f"if abs(below) <= {decided}",
            "  let high = low",
            "  let above = below",
            "  let known = 1",
            "end",

            # upper end
            "let upper = 0",
            f"if below < -{decided} & known = 0",
            "  let upper = 1",
            "end",
            "let stride = 1",
            "let searching = upper",
            "while searching",
            *trial("high", "above", 2, step),
            f"  if above < -{decided} & high < {grid}",
            "    let low = high",
            "    let below = above",
            "    let high = high + stride",
            f"    if high > {grid}",
            f"      let high = {grid}",
            "    end",
            "    let stride = 2 * stride",
            "  else",
            "    let searching = 0",
            "  end",
            "end",
            f"if upper = 1 & abs(above) <= {decided}",
            "  let low = high",
            "  let below = above",
            "end",

            # bisection inside a bracket whose ends decided opposite ways
            f"if below < -{decided} & above > {decided}",
            "  while high - low > 1",
            "    let middle = floor((low + high) / 2)",
            *trial("middle", "lead", 4, step),
            f"    if lead > {decided}",
            "      let high = middle",
            "      let above = lead",
            "    else",
            f"      if lead < -{decided}",
            "        let low = middle",
            "        let below = lead",
            "      else",
            "        let low = middle",
            "        let high = middle",
            "        let below = lead",
            "        let above = lead",
            "      end",
            "    end",
            "  end",
            "end",
            *[f'echo "{name}_{index} = $&{name}" >> {RESULTS}' for name in ("low", "high", "below", "above", "trials")]]


def trial(position, name, indent, step):
    """One decision from the operating point at the grid position's input difference, outp - outn at its end in
    name."""
    lines = [f"let difference = {position} * {step!r}",
             "alter vvinp dc = level + difference / 2",
             "alter vvinn dc = level - difference / 2",
             f"tran {offset.LONGEST_STEP!r} {RISE + offset.WINDOW!r} 0 {offset.LONGEST_STEP!r}",
             "setplot const",
             "let last = length(tran1.time) - 1",
             f"let {name} = tran1.v(outp)[last] - tran1.v(outn)[last]",
             "destroy tran1",
             "let trials = trials + 1"]
    return [" " * indent + line for line in lines]


def switching_points(values, levels, vdd, steps=STEPS):
    """The input difference (V) at which the decision changes sides, at each common mode of levels.

    A bound at either end of the span was a trial there, so its decision is checked before the interval; the lower
    end first, since a crossing below the span leaves the upper end untried.
    """
    grid, step, decided = half_grid(steps), resolution(vdd, steps), offset.DECIDED * vdd
    span = f"{SPAN * offset.lsb(vdd) * 1e3:.4g}"
    points = []
    for index, level in enumerate(levels):
        low, high, below, above = (values[f"{key}_{index}"] for key in ("low", "high", "below", "above"))
        where = f"at common mode {level:.5f} V"
        for tried, sign, lead, outside in ((low == -grid, "-", below, below > decided),
                                           (high == grid, "+", above, above < -decided)):
            if not tried:
                continue
            if abs(lead) <= decided:
                raise BenchError(f"{where} no decision within {offset.WINDOW * 1e9:g} ns at {sign}{span} mV (outp - "
                                 f"outn ends at {lead:.4g} V)")
            if outside:
                raise BenchError(f"{where} the decision does not change sides between -{span} and +{span} mV (outp - "
                                 f"outn ends at {lead:.4g} V at {sign}{span} mV)")
        if not (-grid <= low <= high <= grid and high - low <= 1 and low == round(low) and high == round(high)):
            raise BenchError(f"{where} the bisection ends at {low:g} to {high:g} steps of {step * 1e3:.4g} mV, not "
                             f"within one step inside -{grid} to {grid}")
        if low < high and not (below < -decided and above > decided):
            raise BenchError(f"{where} the trials at {low:g} and {high:g} steps end at {below:.4g} and {above:.4g} V, "
                             "not decided on opposite sides")
        if low == high and not abs(below) <= decided:
            raise BenchError(f"{where} the bisection stopped at {low:g} steps on a trial that decided "
                             f"({below:.4g} V)")
        points.append((low + high) / 2 * step)
    return points


def measure(header, netlist, vdd, folder, scheme, steps=STEPS):
    """The comparator's switching point at each decision's common mode on the extracted core, from one ngspice run
    in folder/offsets, as Measured."""
    check_core_netlist(netlist, scheme)
    levels = scheme.common_modes(vdd)
    unique = offset.distinct(levels)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    (path,) = run_ngspice(Path(folder) / "offsets", deck(header, netlist, vdd, scheme, unique, steps),
                          [RESULTS])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = read_values(path, names(len(unique)))
    by_level = dict(zip(unique, switching_points(values, unique, vdd, steps)))
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return Measured(levels, [by_level[level] for level in levels],
                    [int(values[f"trials_{index}"]) for index in range(len(unique))], cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop_offsets")
    parser.add_argument("--scheme", default="chosen",
                        help="a scheme of the switching list, or chosen (the default) for the list's choice")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help=f"bisection steps over the span, {STEPS} (1/32 LSB) by default; more for a finer grid")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        scheme = switching.load(None if args.scheme == "chosen" else args.scheme)
        measured = measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme, args.steps)
    except (BenchError, switching.SchemeError) as error:
        print(f"loop_offsets: {error}", file=sys.stderr)
        return 1
    for number, (level, value) in enumerate(zip(measured.levels, measured.offsets), start=1):
        print(f"common_mode_{number}_v = {level:.5f}")
        print(f"offset_{number}_mv = {value * 1e3:.4f}")
    print(f"offset_grid_mv = {resolution(corner.vdd, args.steps) * 1e3:.4f}")
    print(f"offsets_trials = {sum(measured.trials)}")
    print(f"offsets_cpu_s = {measured.cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
