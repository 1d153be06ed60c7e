import argparse
import copy
import sys
from pathlib import Path

from benches.noise import DECISION_WINDOW, RELEASE_LEVEL
from sar8 import comparator
from sizing import spice
from sizing.adc import COLD, FAST_COLD, SLOW_HOT, TYPICAL, SizingError

DIFFERENCE = 1e-3


def deck(sizes, corner, common_mode, difference):
    """Stage one's split at the moment the first output rises through the noise bench's release level."""
    half = corner.vdd / 2
    return spice.bench("sar8_comparator latch release", spice.schematic(sizes), corner, common_mode, difference, 1) + f"""\
Bfirst first 0 V=max(v(outp),v(outn))
.control
tran 2p {DECISION_WINDOW * 1e9:g}n
meas tran released when v(first)={RELEASE_LEVEL * corner.vdd} rise=1
meas tran clocked when v(clk)={half} rise=1
meas tran low find v(xdut.dip) at=released
meas tran high find v(xdut.din) at=released
let split = high - low
let release_ps = (released - clocked) * 1e12
print release_ps split
quit
.endc
.end
"""


def release(sizes, corner, common_mode, folder):
    results = []
    for sign in (1, -1):
        where = Path(folder) / ("plus" if sign > 0 else "minus")
        code, log, _ = spice.execute(deck(sizes, corner, common_mode, sign * DIFFERENCE), where)
        if code or spice.failures(log):
            raise SizingError(f"{where}: ngspice failed")
        found = spice.values(log)
        results.append((spice.number(found, "release_ps", where), spice.number(found, "split", where)))
    return results[0][0], (results[0][1] - results[1][1]) / (2 * DIFFERENCE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.latch_release")
    parser.add_argument("--out", default="build/studies/latch_release")
    parser.add_argument("--widths", default="2.4,0.6", help="latch tail widths to compare, um")
    args = parser.parse_args(argv)
    base = comparator.load_sizes()
    print("latch_tail_um corner common_mode_v release_ps stage_one_gain")
    try:
        for width in (float(text) for text in args.widths.split(",")):
            sizes = copy.deepcopy(base)
            sizes["latch_tail"]["w"] = width
            for corner in (TYPICAL, SLOW_HOT, FAST_COLD, COLD):
                for name, common_mode in (("first", corner.vdd / 2), ("last", corner.vdd * 0.97)):
                    folder = Path(args.out) / f"{width:g}_{corner.name}_{name}"
                    released, gain = release(sizes, corner, common_mode, folder)
                    print(f"{width:g} {corner.name} {common_mode:.3f} {released:.0f} {gain:.2f}")
    except (SizingError, ValueError) as error:
        print(f"latch_release: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
