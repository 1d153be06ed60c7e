import argparse
import math
import sys
from pathlib import Path

from benches.common import BenchError, read_values, run_ngspice
from sar8 import sample
from sizing.adc import COLD, SLOW_HOT
from sizing.spice import header

NAMES = ("rmid_n", "rmid_p")
# volts across the device at mid-supply
SMALL = 0.001
# differential steps to settle: from opposite full scale to LSB/2, 2 vdd g e^(-t/tau) < vdd g / 256
TIME_CONSTANTS = math.log(512)


def deck(corner, length=0.13):
    """1 um wide devices at full gate drive with both ends at mid-supply, SMALL apart."""
    vdd = corner.vdd
    return f"""\
* sampling switch devices at {corner.name}
{header(corner).rstrip()}
vdd vdd 0 {vdd:g}
vmid mid 0 {vdd / 2:g}
vn sn 0 {vdd / 2 - SMALL:g}
xn sn vdd mid 0 sg13_lv_nmos w=1u l={length:g}u ng=1
vp sp 0 {vdd / 2 - SMALL:g}
xp sp 0 mid vdd sg13_lv_pmos w=1u l={length:g}u ng=1
.control
set num_threads=1
op
let rmid_n = {SMALL:g} / i(vn)
let rmid_p = {SMALL:g} / i(vp)
print rmid_n rmid_p > switch.txt
quit
.endc
.end
"""


def resistance(values, widths):
    """The gate's resistance at mid-supply in kOhm from each device's kOhm um and the widths in um."""
    for name in NAMES:
        if not values[name] > 0:
            raise BenchError(f"{name} = {values[name]:g}: a device at full gate drive conducts, so it is positive")
    return 1 / (widths["n"] / (values["rmid_n"] / 1e3) + widths["p"] / (values["rmid_p"] / 1e3))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.switch_resistance")
    parser.add_argument("--out", default="build/studies/switch_resistance")
    parser.add_argument("--plate", type=float, default=380.0, help="a top plate's capacitance in fF")
    args = parser.parse_args(argv)
    sizes = sample.load_sizes()["switch"]
    widths = {"n": sizes["n"]["w"], "p": sizes["p"]["w"]}
    for corner in (SLOW_HOT, COLD):
        try:
            (path,) = run_ngspice(Path(args.out) / corner.name, deck(corner), ["switch.txt"])
            values = read_values(path, NAMES)
            gate = resistance(values, widths)
        except BenchError as error:
            print(f"switch_resistance: {error}", file=sys.stderr)
            return 1
        tau = gate * args.plate * 1e-3
        print(f"{corner.name}: nmos {values['rmid_n'] / 1e3:.2f} kOhm um, pmos {values['rmid_p'] / 1e3:.2f} kOhm um at "
              f"vdd/2; {widths['n']:g}/{widths['p']:g} um gate {gate:.2f} kOhm, tau {tau:.2f} ns on {args.plate:g} fF, "
              f"LSB/2 from opposite full scale after {TIME_CONSTANTS * tau:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
