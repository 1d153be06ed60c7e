import argparse
import math
import sys

from sar8 import switching

from .common import BenchError, Corner, read_values, run_ngspice

CELL = "sar8_comparator"

# one decision a transient, each from the operating point with clk low
# the extracted loop's load on the larger of outp and outn, with its wiring (Loop logic, Timing)
LOAD = 5.64e-15
CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 20e-12
WINDOW = 30e-9
LONGEST_STEP = 100e-12

# bisection of the input difference from -span to +span on a grid of 2**STEPS intervals, counted in whole
# intervals so that ngspice prints them exactly
SPAN = 1 / 2
STEPS = 15
DECIDED = 0.5
# a trial stops once one output has passed STOP of vdd and the other is below 1 - STOP, so only a trial that does not
# decide runs the whole window
STOP = 0.9

# stated resolution, in LSB: the grid is finer, but the variable step moves a point by a few grid steps
# against separate runs at a fixed 2 ps step (benches.studies.offset_check)
RESOLUTION = 1 / 32


def lsb(vdd):
    return 2 * vdd / 256


def resolution(vdd):
    """The bisection's grid step (V)."""
    return 2 * SPAN * vdd / 2**STEPS


def half_grid():
    return 2**(STEPS - 1)


def distinct(levels):
    return list(dict.fromkeys(levels))


def deck(corner, levels):
    """One ngspice run that bisects the switching point at each common mode of levels."""
    span = SPAN * corner.vdd
    decided = DECIDED * corner.vdd
    grid = half_grid()
    lines = [
        "* offset bench: switching point by bisection at each decision's common mode",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        f"vclk clk 0 pulse(0 {corner.vdd} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} 1 2)",
        f"vinp inp 0 dc {levels[0]}",
        f"vinn inn 0 dc {levels[0]}",
        f"xcomp vdd vss clk inp inn outp outn {CELL}",
        f"cloadp outp 0 {LOAD}",
        f"cloadn outn 0 {LOAD}",
        ".control",
        "set num_threads=1",
        *stop_lines(corner.vdd),
        # the last level once more, since ngspice cannot index a vector of one
        f"compose levels values {' '.join(f'{level:.9g}' for level in [*levels, levels[-1]])}",
        "let index = 0",
        "echo > offsets.txt",
        f"while index < {len(levels)}",
        "  let level = levels[index]",
        *decision_lines(f"-{span}", "below"),
        *decision_lines(f"{span}", "above"),
        f"  let low = -{grid}",
        f"  let high = {grid}",
        "  let step = 0",
        f"  while step < {STEPS}",
        "    let middle = (low + high) / 2",
        *decision_lines(f"middle * {resolution(corner.vdd)!r}", None),
        f"    if lead > {decided}",
        "      let high = middle",
        "    else",
        f"      if lead < -{decided}",
        "        let low = middle",
        "      else",
        "        let low = middle",
        "        let high = middle",
        "      end",
        "    end",
        "    let step = step + 1",
        "  end",
        '  echo "low_$&index = $&low" >> offsets.txt',
        '  echo "high_$&index = $&high" >> offsets.txt',
        "  let index = index + 1",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stop_lines(vdd):
    return [f"stop when v(outp) > {STOP * vdd:.6g} when v(outn) < {(1 - STOP) * vdd:.6g}",
            f"stop when v(outn) > {STOP * vdd:.6g} when v(outp) < {(1 - STOP) * vdd:.6g}"]


def decision_lines(difference, name):
    indent = "    " if name is None else "  "
    lines = [
        f"let difference = {difference}",
        "let plus = level + difference / 2",
        "let minus = level - difference / 2",
        "alter vinp dc = plus",
        "alter vinn dc = minus",
        f"tran {LONGEST_STEP} {CLOCK_DELAY + WINDOW} 0 {LONGEST_STEP}",
        "setplot const",
        "let last = length(tran1.time) - 1",
        "let lead = tran1.v(outp)[last] - tran1.v(outn)[last]",
        "destroy tran1",
    ]
    if name:
        lines.append(f'echo "{name}_$&index = $&lead" >> offsets.txt')
    return [indent + line for line in lines]


def switching_points(values, levels, vdd):
    """The input difference (V) at which the decision changes sides, at each common mode of levels."""
    span, decided = SPAN * vdd, DECIDED * vdd
    points = []
    for index, level in enumerate(levels):
        below, above = values[f"below_{index}"], values[f"above_{index}"]
        low, high = values[f"low_{index}"], values[f"high_{index}"]
        if abs(below) <= decided or abs(above) <= decided:
            raise BenchError(f"at common mode {level:.4f} V no decision within {WINDOW * 1e9:g} ns at "
                             f"{'-' if abs(below) <= decided else '+'}{span * 1e3:.4g} mV (outp - outn ends at "
                             f"{below:.4g} and {above:.4g} V)")
        if not (below < 0 < above):
            raise BenchError(f"at common mode {level:.4f} V the decision does not change sides between "
                             f"-{span * 1e3:.4g} and +{span * 1e3:.4g} mV (outp - outn ends at {below:.4g} and "
                             f"{above:.4g} V)")
        grid = half_grid()
        if not (-grid <= low <= high <= grid and high - low <= 1 and low == round(low) and high == round(high)):
            raise BenchError(f"at common mode {level:.4f} V the bisection ends at {low:g} to {high:g} steps of "
                             f"{resolution(vdd) * 1e3:.4g} mV, not within one step inside -{grid} to {grid}")
        points.append((low + high) / 2 * resolution(vdd))
    return points


def spread(offsets, step):
    """The largest |o_k - o_1| in units of step, and its decision number; the earlier decision wins a tie."""
    if len(offsets) < 2:
        raise BenchError(f"a spread needs two or more offsets, not {len(offsets)}")
    if not (step > 0 and all(math.isfinite(value) for value in offsets)):
        raise BenchError(f"offsets {offsets} or step {step} are not finite and positive")
    changes = [abs(value - offsets[0]) for value in offsets]
    largest = max(changes)
    return largest / step, changes.index(largest) + 1


def bisect(corner, levels, folder):
    """Switching points (V) at distinct common modes, from one ngspice run in folder."""
    (path,) = run_ngspice(folder, deck(corner, levels), ["offsets.txt"])
    names = [f"{key}_{index}" for index in range(len(levels)) for key in ("below", "above", "low", "high")]
    return switching_points(read_values(path, names), levels, corner.vdd)


def measure(corner, scheme):
    levels = scheme.common_modes(corner.vdd)
    unique = distinct(levels)
    by_level = dict(zip(unique, bisect(corner, unique, corner.folder / "offset")))
    return levels, [by_level[level] for level in levels]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.offset")
    parser.add_argument("--scheme", default="chosen", help="a scheme of the switching list, or chosen (the default) for "
                                                           "the list's choice")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        scheme = switching.load(None if args.scheme == "chosen" else args.scheme)
        levels, offsets = measure(corner, scheme)
        value, decision = spread(offsets, lsb(corner.vdd))
        for number, (level, offset) in enumerate(zip(levels, offsets), start=1):
            print(f"common_mode_{number}_v = {level:.5f}")
            print(f"offset_{number}_mv = {offset * 1e3:.4f}")
        print(f"offset_grid_mv = {resolution(corner.vdd) * 1e3:.4f}")
        print(f"offset_resolution_mv = {RESOLUTION * lsb(corner.vdd) * 1e3:.4f}")
        print(f"offset_spread_decision = {decision}")
        print(f"offset_spread_lsb = {value:.4f}")
    except (BenchError, switching.SchemeError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
