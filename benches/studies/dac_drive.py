import argparse
import sys
from pathlib import Path

from benches.common import BenchError, read_values, run_ngspice
from sizing.adc import SLOW_HOT
from sizing.spice import header

NAMES = ("idsat_n", "idsat_p", "rlin_n", "rlin_p")
# small drain voltage for the linear resistance, V
SMALL = 0.05


def deck(corner, length=0.13):
    """Drain currents of a 1 um wide NMOS and PMOS at full gate drive: at vdd across the device, and at SMALL."""
    vdd = corner.vdd
    return f"""\
* driver devices at {corner.name}
{header(corner).rstrip()}
vdd vdd 0 {vdd:g}
vsat dn 0 {vdd:g}
xn dn vdd 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1
vsatp dp 0 0
xp dp 0 vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1
vlin ln 0 {SMALL:g}
xnl ln vdd 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1
vlinp lp 0 {vdd - SMALL:g}
xpl lp 0 vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1
.control
set num_threads=1
op
let idsat_n = -i(vsat)
let idsat_p = i(vsatp)
let rlin_n = {SMALL:g} / (-i(vlin))
let rlin_p = {SMALL:g} / i(vlinp)
print idsat_n idsat_p rlin_n rlin_p > drive.txt
quit
.endc
.end
"""


def resistances(values, vdd):
    """Per um of width: the switching resistance 0.75 vdd / Idsat and the linear resistance, in kOhm um."""
    for name in NAMES:
        if not values[name] > 0:
            raise BenchError(f"{name} = {values[name]:g}: a device at full gate drive conducts, so it is positive")
    return {"n": (0.75 * vdd / values["idsat_n"] / 1e3, values["rlin_n"] / 1e3),
            "p": (0.75 * vdd / values["idsat_p"] / 1e3, values["rlin_p"] / 1e3)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.dac_drive")
    parser.add_argument("--out", default="build/studies/dac_drive")
    args = parser.parse_args(argv)
    corner = SLOW_HOT
    try:
        (path,) = run_ngspice(Path(args.out), deck(corner), ["drive.txt"])
        values = read_values(path, NAMES)
        found = resistances(values, corner.vdd)
    except BenchError as error:
        print(f"dac_drive: {error}", file=sys.stderr)
        return 1
    print(f"1/0.13 um devices at {corner.name}, vdd {corner.vdd:g} V")
    for kind, name in (("n", "nmos"), ("p", "pmos")):
        switching, linear = found[kind]
        print(f"{name}: idsat {values['idsat_' + kind] * 1e6:.1f} uA/um, 0.75 vdd / idsat {switching:.3f} kOhm um, "
              f"linear {linear:.3f} kOhm um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
