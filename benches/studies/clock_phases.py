import argparse
import sys
from pathlib import Path

from benches import convert
from benches.common import BenchError, crossings, first_after


def phases(table, vdd):
    """ck in the second conversion of a convert run: its time high summed over the decisions, its time low summed
    between them and its first rise from 10 to 90%, ns."""
    edges = convert.edges(table, vdd)
    time, ck = table["time"], table["ck"]
    rises = [moment for moment in crossings(time, ck, vdd / 2, True) if moment > edges.second_fall]
    falls = crossings(time, ck, vdd / 2, False)
    if len(rises) != convert.BITS:
        raise BenchError(f"ck rises {len(rises)} times after clk falls at {edges.second_fall:.3f} ns; a conversion "
                         f"makes {convert.BITS} decisions")
    ends = [first_after(falls, moment) for moment in rises]
    if None in ends:
        raise BenchError(f"ck rises at {rises[ends.index(None)]:.3f} ns and does not fall before the run ends")
    if any(end > later for end, later in zip(ends, rises[1:])):
        raise BenchError("ck rises again before it has fallen")
    high = sum(end - start for start, end in zip(rises, ends))
    low = sum(later - end for end, later in zip(ends, rises[1:]))

    start = first_after(crossings(time, ck, 0.1 * vdd, True), edges.second_fall)
    stop = first_after(crossings(time, ck, 0.9 * vdd, True), start)
    if stop is None or stop > ends[0]:
        raise BenchError(f"ck's first rise after {edges.second_fall:.3f} ns does not reach 90% of vdd before it falls")
    return {"ck_high_ns": high, "ck_low_ns": low, "ck_rise_ns": stop - start}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.clock_phases")
    parser.add_argument("runs", nargs="+", help="run folders of the convert bench, each holding convert.txt")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        parser.error(f"--vdd {args.vdd} is not a positive supply")
    try:
        for run in args.runs:
            found = phases(convert.read(Path(run) / convert.TABLE), args.vdd)
            print(f"{run}: " + ", ".join(f"{name} = {value:.3f}" for name, value in found.items()))
    except BenchError as error:
        print(f"clock_phases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
