import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.common import BenchError, read_values, run_ngspice
from hearthlay import spice, tech

NAMES = ("vg", "iout", "vg_step", "iout_step")
CURRENT = 0.3e-6  # A into the diode
STEP = 0.01  # relative current step for gm / Id
VDD = 1.2
SAMPLES = 40
MODEL_LINES = ("MOSlv", "MOShv")
PARAMETERS = ("delvto", "factuo", "dw", "dl")
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.I)


def header(seed=None):
    """tt model lines at 27 C, with the kit's mismatch and the given seed when there is one."""
    models = spice.kit_ngspice() / "models"
    section = "mos_tt" if seed is None else "mos_tt_mismatch"
    lines = [f".lib {models}/corner{name}.lib {section}" for name in MODEL_LINES]
    lines += [f".option seed={1 if seed is None else seed}", ".temp 27"]
    return "\n".join(lines) + "\n"


def deck(netlist, name, current=CURRENT, vdd=VDD, seed=None, output=None):
    """The diode fed with current, the output held at output (vdd / 2 by default): v(g) and the output current,
    then both again with the input current STEP higher."""
    output = vdd / 2 if output is None else output
    return f"""\
* {name} ratio{'' if seed is None else f', mismatch seed {seed}'}
{header(seed).rstrip()}
{netlist.rstrip()}
xmirror g d1 0 0 {name}
vdd vdd 0 {vdd:g}
iin vdd g dc {current:g}
vout d1 0 {output:g}
.control
set num_threads=1
op
let vg = v(g)
let iout = -i(vout)
print vg iout > first.txt
alter iin dc = {current * (1 + STEP):g}
op
let vg_step = v(g)
let iout_step = -i(vout)
print vg_step iout_step > second.txt
quit
.endc
.end
"""


def units(netlist):
    """The diode's and the output's unit counts and the unit's w and l (um), from the extracted devices."""
    diode, output, sizes = 0, 0, set()
    for line in netlist.splitlines():
        found = DEVICE.match(line.strip())
        if not found:
            continue
        drain, gate, source = found[1], found[2], found[3]
        values = dict(re.findall(r"\b(w|l|m)=(\S+)", found[6]))
        if spice.number(values.pop("m", "1")) != 1:
            raise BenchError(f"device line {line.strip()!r} has m other than 1; the study counts units by their lines")
        if drain == gate == source:
            continue
        if set(values) != {"w", "l"}:
            raise BenchError(f"device line {line.strip()!r} lacks w or l")
        sizes.add((spice.number(values["w"]), spice.number(values["l"])))
        if drain == "g" and gate == "g":
            diode += 1
        elif drain == "d1" and gate == "g":
            output += 1
        else:
            raise BenchError(f"device line {line.strip()!r} is neither a diode unit nor an output unit")
    if not diode or not output:
        raise BenchError(f"the netlist holds {diode} diode units and {output} output units; a mirror needs both")
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise BenchError(f"the mirror's units are not of one size: {sorted(sizes)}")
    w, l = next(iter(sizes))
    return diode, output, w * 1e6, l * 1e6


def read_run(folder):
    first = read_values(Path(folder) / "first.txt", NAMES[:2])
    second = read_values(Path(folder) / "second.txt", NAMES[2:])
    return {**first, **second}


def figures(values, ratio, current=CURRENT):
    """The ratio's error (output current over ratio times the input, less 1) and the diode's gm / Id."""
    for name in ("iout", "iout_step"):
        if not values[name] > 0:
            raise BenchError(f"{name} = {values[name]:g} A: the output sinks current, so it is positive")
    rise = values["vg_step"] - values["vg"]
    if not rise > 0:
        raise BenchError(f"v(g) moves by {rise:g} V for a higher input current; a diode's gate rises")
    return {"error": values["iout"] / (ratio * current) - 1, "gm_id": math.log(1 + STEP) / rise}


def spread(errors):
    """Mean, standard deviation and the worst sample (1-based, by |error|) of the samples' ratio errors."""
    errors = list(errors)
    if len(errors) < 2:
        raise BenchError(f"{len(errors)} samples: a spread needs two or more")
    if not all(math.isfinite(error) for error in errors):
        raise BenchError("a sample's ratio error is not finite")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {"mean": float(np.mean(errors)), "sigma": float(np.std(errors, ddof=1)), "worst": worst + 1,
            "worst_error": errors[worst]}


def kit_mismatch(kind="nmos", kit=tech.KIT):
    """The kit's mismatch parameters of sg13_lv_<kind>: delvto (V um), factuo (um), dw and dl (m)."""
    path = spice.kit_ngspice(kit) / "models" / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    found = {}
    for parameter in PARAMETERS:
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{parameter}_mm\s*=\s*(\S+)", text, re.M)
        if not match or spice.number(match[1]) is None:
            raise BenchError(f"{path}: no number for sg13g2_lv_{kind}_{parameter}_mm")
        found[parameter] = spice.number(match[1])
    return found


def pelgrom(parameters, w, l, gm_id, diode, output):
    """Standard deviation of the ratio's error from the kit's per-device deviations (w, l in um).

    Each device's current moves by gm / Id times its threshold's shift, by its mobility factor and by its drawn
    width and length; the diode's units and the output's units average over their counts.
    """
    area = w * l
    threshold = parameters["delvto"] / math.sqrt(area)
    mobility = parameters["factuo"] / math.sqrt(area)
    width, length = parameters["dw"] * 1e6 / w, parameters["dl"] * 1e6 / l
    device = math.sqrt((gm_id * threshold) ** 2 + mobility ** 2 + width ** 2 + length ** 2)
    return device * math.sqrt(1 / diode + 1 / output)


def simulate(netlist_path, folder, samples=SAMPLES, jobs=8, current=CURRENT, output=None):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"no extracted netlist {netlist_path}")
    text = netlist_path.read_text()
    name = re.search(r"^\.subckt\s+(\S+)(.*)$", text, re.M | re.I)
    if not name:
        raise BenchError(f"{netlist_path} holds no .subckt")
    if name[2].split() != ["g", "d1", "s", "b"]:
        raise BenchError(f"{netlist_path}: {name[1]} has ports {name[2].strip()}, not g d1 s b")
    diode, count, w, l = units(text)
    ratio = count / diode

    def one(seed):
        where = Path(folder) / ("typical" if seed is None else f"sample_{seed}")
        run_ngspice(where, deck(text, name[1], current, seed=seed, output=output), [])
        return figures(read_run(where), ratio, current)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, [None, *range(1, samples + 1)]))
    return {"diode": diode, "output": count, "w": w, "l": l, "typical": results[0], "samples": results[1:],
            "vout": VDD / 2 if output is None else output}


def agreement(sigma, hand, agree):
    """The verdict on the samples' deviation against the hand calculation: within a factor agree either way."""
    if not agree > 1:
        raise BenchError(f"agree = {agree:g}: a factor either way is more than 1")
    if not hand > 0 or not math.isfinite(sigma):
        raise BenchError(f"sigma {sigma:g} against a hand calculation of {hand:g}: no ratio to judge")
    ratio = sigma / hand
    passed = 1 / agree <= ratio <= agree
    return passed, f"sigma / pelgrom = {ratio:.3f}, {'within' if passed else 'outside'} {1 / agree:.3f} to {agree:.3f}"


def report(found, parameters, current=CURRENT):
    typical = found["typical"]
    result = spread(sample["error"] for sample in found["samples"])
    hand = pelgrom(parameters, found["w"], found["l"], typical["gm_id"], found["diode"], found["output"])
    lines = [
        f"mirror {found['diode']}:{found['output']} of {found['w']:g}/{found['l']:g} um units, "
        f"{current * 1e6:g} uA in, output at {found.get('vout', VDD / 2):g} V, typical 27 C",
        f"ratio_error_pct = {typical['error'] * 100:.3f}",
        f"gm_id = {typical['gm_id']:.2f}",
        f"samples = {len(found['samples'])}",
        f"mean_error_pct = {result['mean'] * 100:.3f}",
        f"sigma_pct = {result['sigma'] * 100:.3f}",
        f"worst_sample = {result['worst']}",
        f"worst_error_pct = {result['worst_error'] * 100:.3f}",
        f"pelgrom_sigma_pct = {hand * 100:.3f}",
        f"sigma_over_pelgrom = {result['sigma'] / hand:.3f}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.mirror")
    parser.add_argument("netlist", help="the extracted mirror")
    parser.add_argument("--out", default="build/studies/mirror")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--vout", type=float, help="the output's voltage, V (default vdd / 2)")
    parser.add_argument("--agree", type=float, help="fail unless sigma lies within this factor of the hand calculation")
    args = parser.parse_args(argv)
    try:
        found = simulate(args.netlist, args.out, args.samples, args.jobs, output=args.vout)
        parameters = kit_mismatch()
        text = report(found, parameters)
        if args.agree is not None:
            result = spread(sample["error"] for sample in found["samples"])
            typical = found["typical"]
            hand = pelgrom(parameters, found["w"], found["l"], typical["gm_id"], found["diode"], found["output"])
            passed, verdict = agreement(result["sigma"], hand, args.agree)
    except (BenchError, spice.SpiceError, tech.KitError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if args.agree is not None:
        print(("PASS " if passed else "FAIL ") + verdict)
        return 0 if passed else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
