import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches import offset
from benches.common import BenchError, Corner, read_table, run_ngspice
from sar8 import switching

TIME_STEP = 2e-12


def deck(corner, common_mode, difference):
    """One decision from the operating point with clk low, in its own ngspice run, at a fixed step."""
    return "\n".join([
        "* offset check: one decision at a fixed step",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        f"vclk clk 0 pulse(0 {corner.vdd} {offset.CLOCK_DELAY} {offset.CLOCK_EDGE} {offset.CLOCK_EDGE} 1 2)",
        f"vinp inp 0 dc {common_mode + difference / 2!r}",
        f"vinn inn 0 dc {common_mode - difference / 2!r}",
        f"xcomp vdd vss clk inp inn outp outn {offset.CELL}",
        f"cloadp outp 0 {offset.LOAD}",
        f"cloadn outn 0 {offset.LOAD}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP} {offset.CLOCK_DELAY + offset.WINDOW} 0 {TIME_STEP}",
        "wrdata outputs.txt v(outp) v(outn)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def lead(corner, common_mode, difference, folder):
    (path,) = run_ngspice(folder, deck(corner, common_mode, difference), ["outputs.txt"])
    table = read_table(path, ["time", "v(outp)", "v(outn)"])
    return float(table["v(outp)"][-1] - table["v(outn)"][-1])


def bisect(corner, common_mode, folder):
    """The switching point by bisection over the bench's span and grid, each step a separate run."""
    span, decided, unit = offset.SPAN * corner.vdd, offset.DECIDED * corner.vdd, offset.resolution(corner.vdd)
    below = lead(corner, common_mode, -span, folder / "below")
    above = lead(corner, common_mode, span, folder / "above")
    if not (below < -decided and above > decided):
        raise BenchError(f"at {common_mode:.5f} V the ends give {below:.4g} and {above:.4g} V, not a crossing")
    low, high = -offset.half_grid(), offset.half_grid()
    for step in range(offset.STEPS):
        middle = (low + high) // 2
        value = lead(corner, common_mode, middle * unit, folder / f"step_{step}")
        if value > decided:
            high = middle
        elif value < -decided:
            low = middle
        else:
            low = high = middle
    return (low + high) / 2 * unit


def check(corner, out):
    levels = []
    for name in ("split", "plain"):
        levels += switching.load(name).common_modes(corner.vdd)
    levels = offset.distinct(levels)
    fast = offset.bisect(corner, levels, out / "bench")
    with ProcessPoolExecutor() as pool:
        slow = list(pool.map(bisect, [corner] * len(levels), levels,
                             [out / f"reference_{index}" for index in range(len(levels))]))
    return levels, fast, slow


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.offset_check")
    parser.add_argument("--run", required=True, help="a run folder of the offset bench under signoff, with its "
                                                     "header.spice and cells.spice")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        for name in ("header.spice", "cells.spice"):
            if not (run / name).is_file():
                raise BenchError(f"{run} holds no {name}")
        corner = Corner(args.vdd, (run / "header.spice").resolve(), (run / "cells.spice").resolve(),
                        Path(args.out).resolve())
        levels, fast, slow = check(corner, corner.folder)
    except (BenchError, switching.SchemeError) as error:
        print(f"offset check: {error}", file=sys.stderr)
        return 1
    unit = offset.RESOLUTION * offset.lsb(corner.vdd)
    print(f"run {run}, vdd {corner.vdd:g} V, grid {offset.resolution(corner.vdd) * 1e3:.4f} mV, stated resolution "
          f"{unit * 1e3:.4f} mV")
    print("common_mode_v bench_mv reference_mv difference_mv")
    worst = 0.0
    for level, one, other in zip(levels, fast, slow):
        print(f"{level:.5f} {one * 1e3:.4f} {other * 1e3:.4f} {(one - other) * 1e3:+.4f}")
        worst = max(worst, abs(one - other))
    print(f"largest_difference_mv = {worst * 1e3:.4f}")
    if worst > unit * (1 + 1e-9):
        print(f"offset check: the bench and the reference differ by {worst * 1e3:.4f} mV, more than the "
              f"resolution of {unit * 1e3:.4f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
