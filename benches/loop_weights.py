import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from hearthlay.checks import dac, wiring
from sar8 import cdac, core, switching

from .common import BenchError, Corner, check_core_netlist, read_values, run_ngspice

RESULTS = "weights.txt"
PLATES = {side: f"top{side}" for side in cdac.SIDES}

# timing, ns
FALL = 1.0
START = 4.0
EDGE = 0.1
STEP = 1.0

# The read waits 10 ns after each toggle. At slow_hot the drivers are within 17 uV of their final level at 5 ns and
# 2 uV at 10 ns, but the run's 1 ns step lags the settling: at 6 ns it still read 0.15 mV off a 10 ps run.
WINDOW = 10.0

# A step must come back within LSB/8, or it was unsettled or the plate leaks. The MSB's vss half comes back up to
# 0.69 mV high (LSB/11) at ff, 125 C and 1.08 V: the comparator's input pair charges its floating tail while the
# plate is up, and nothing discharges the tail while ck is low.
RETURN = 1 / 8

# F: the devices on each top plate that the DAC check does not count, the switches' drains and the comparator's
# input gate at the sampling state at typical (Sampling switches and core, Extracted top plates and weights)
DEVICES = 6.65e-15


@dataclass
class Side:
    """One top plate: the sampled level and each switched group's step (V), step back (V) and weight."""
    plate: float
    steps: dict
    returns: dict
    weights: dict
    fixed: float
    gain: float


@dataclass
class Measured:
    vdd: float
    sides: dict
    cpu: float = 0.0

    @property
    def weights(self):
        """Every switched group's weight by its control, the p side first."""
        return {control: weight for side in cdac.SIDES for control, weight in self.sides[side].weights.items()}


@dataclass
class Row:
    name: str
    measured: float
    expected: float

    @property
    def error(self):
        return self.measured / self.expected - 1


def groups(scheme):
    """(control, side, group, units) of every switched group, the p side first, in the order of the list."""
    return [(cdac.control(side, name), side, name, units)
            for side in cdac.SIDES for name, _, _, units in cdac.switched(scheme)]


def direction(control):
    """+1 for a group whose bottom plate samples at vss and rises in a conversion, -1 for one that falls from vdd."""
    if control.endswith("_vss"):
        return 1
    if control.endswith("_vdd"):
        return -1
    raise BenchError(f"control {control} ends in neither _vss nor _vdd, so its sampling level is unknown")


def sampling_level(control, vdd):
    return vdd if direction(control) > 0 else 0.0


def toggle_time(index):
    """ns: when the group at index in groups() leaves its sampling state; it comes back WINDOW later."""
    return START + 2 * WINDOW * index


def names(scheme):
    found = [f"plate_{side}" for side in cdac.SIDES]
    for control, *_ in groups(scheme):
        found += [f"{control}_before", f"{control}_toggled", f"{control}_back"]
    return found


def deck(header, netlist, vdd, scheme):
    ports = core.ports(scheme)
    every = groups(scheme)
    end = toggle_time(len(every))
    lines = [f"* {core.NAME}: each switched group's top-plate step, comparator in reset",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             # trapezoidal integration rings on the floating plates at a 1 ns step, by up to 0.3 mV
             ".option method=gear",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vpd pd 0 0", "vck ck 0 0",
             f"vclk clk 0 pwl(0 {vdd:g} {FALL:g}n {vdd:g} {FALL + EDGE:g}n 0)",
             f"vvinp vinp 0 {vdd / 2:.9g}", f"vvinn vinn 0 {vdd / 2:.9g}"]

    # each control from its sampling level the way a conversion moves it, and back
    for index, (control, *_) in enumerate(every):
        start, toggled = sampling_level(control, vdd), vdd - sampling_level(control, vdd)
        t = toggle_time(index)
        lines.append(f"v{control} {control} 0 pwl(0 {start:g} {t:g}n {start:g} {t + EDGE:g}n {toggled:g} "
                     f"{t + WINDOW:g}n {toggled:g} {t + WINDOW + EDGE:g}n {start:g})")
    lines.append(f"xcore {' '.join(ports)} {core.NAME}")

    # reads on the toggles' breakpoints
    lines += [".control", "set num_threads=1", f"tran {STEP:g}n {end + STEP:g}n"]
    for side in cdac.SIDES:
        lines.append(f"meas tran plate_{side} find v(xcore.{PLATES[side]}) at={START:g}n")
    for index, (control, side, *_) in enumerate(every):
        t = toggle_time(index)
        for name, at in (("before", t), ("toggled", t + WINDOW), ("back", t + 2 * WINDOW)):
            lines.append(f"meas tran {control}_{name} find v(xcore.{PLATES[side]}) at={at:g}n")
    lines += [f"print {' '.join(names(scheme))} > {RESULTS}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def lsb(vdd, gain, scheme):
    return 2 * vdd * gain / 2**scheme.decisions


def parse(path, scheme, vdd):
    """The steps, weights, fixed shares and gains from the printed reads.

    A group's weight is its step over vdd, signed by the way its bottom plate moves in a conversion, so that every
    weight is positive. The fixed unit never switches, so no step shows it. It is drawn as one more unit of the
    same array, and its share is taken as the side's mean unit, the switched weights summed over their units: one
    group's unit would carry that group's own mismatch and its small step's error.
    """
    values = read_values(path, names(scheme))
    sides = {}
    for side in cdac.SIDES:
        mine = [(control, units) for control, where, _, units in groups(scheme) if where == side]
        steps, returns, weights = {}, {}, {}
        for control, _ in mine:
            steps[control] = values[f"{control}_toggled"] - values[f"{control}_before"]
            returns[control] = values[f"{control}_back"] - values[f"{control}_toggled"]
            weights[control] = direction(control) * steps[control] / vdd
            if weights[control] <= 0:
                moves = "rises" if direction(control) > 0 else "falls"
                raise BenchError(f"{path}: {control} moved {PLATES[side]} by {steps[control] * 1e3:+.4f} mV, but "
                                 f"its bottom plate {moves}, so the plate must move the same way")
        switched = sum(weights.values())
        fixed = scheme.fixed * switched / sum(units for _, units in mine)
        sides[side] = Side(values[f"plate_{side}"], steps, returns, weights, fixed, switched + fixed)

        # step back
        limit = RETURN * lsb(vdd, sides[side].gain, scheme)
        for control, _ in mine:
            residue = steps[control] + returns[control]
            if abs(residue) > limit:
                raise BenchError(f"{path}: {PLATES[side]} came back {residue * 1e3:+.4f} mV off its level before "
                                 f"{control} toggled, beyond LSB/{1 / RETURN:g} = {limit * 1e3:.4f} mV; the step was "
                                 f"not settled {WINDOW:g} ns after the toggle, or the plate leaks")
    return Measured(vdd, sides)


def measure(header, netlist, vdd, folder, scheme):
    """Each switched group's top-plate step on the extracted core at the header's corner, from one transient in
    folder/weights, as Measured."""
    check_core_netlist(netlist, scheme)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    (path,) = run_ngspice(Path(folder) / "weights", deck(header, netlist, vdd, scheme), [RESULTS])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = parse(path, scheme, vdd)
    measured.cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return measured


# against the DAC check

def check_figures(netlist, scheme):
    """The DAC check's figures of each top plate of the extracted core, the MIMs at typical."""
    extracted, mims = dac.read(netlist)
    model = dac.mim_model()
    plates = [dac.side_argument(text) for text in core.sides(scheme)]
    return {side: dac.figures(extracted, mims, plate, model) for side, plate in zip(cdac.SIDES, plates)}


def total(figure):
    return figure.array + figure.other_mims + figure.parasitic + DEVICES


def compare(measured, figures, scheme):
    """Each weight and gain against the check's capacitance ratio, the devices on the plate added to its total."""
    rows = []
    for side in cdac.SIDES:
        figure = figures[side]
        for control, where, name, _ in groups(scheme):
            if where == side:
                capacitance = figure.totals[core.DAC_PREFIX + cdac.bottom(side, name)]
                rows.append(Row(control, measured.sides[side].weights[control], capacitance / total(figure)))
        rows.append(Row(f"gain_{side}", measured.sides[side].gain,
                        (figure.array + figure.other_mims) / total(figure)))
    return rows


def tolerance(figures):
    """The devices' whole share of the smaller plate, either way: their figure is taken with the switches
    conducting, and a step moves their junctions and the comparator's gate off that bias."""
    return min(DEVICES / total(figure) for figure in figures.values())


def worst(rows):
    """The row with the largest error by magnitude; the earlier row wins a tie."""
    if not rows:
        raise BenchError("no weights to compare")
    return max(rows, key=lambda row: abs(row.error))


def report(measured, scheme):
    lines = []
    for side in cdac.SIDES:
        found = measured.sides[side]
        lines.append(f"plate_{side}_v = {found.plate:.6f}")
        for control, where, *_ in groups(scheme):
            if where == side:
                lines.append(f"step_{control}_mv = {found.steps[control] * 1e3:+.4f}")
                lines.append(f"weight_{control} = {found.weights[control]:.6f}")
        lines.append(f"fixed_share_{side} = {found.fixed:.6f}")
        lines.append(f"gain_{side} = {found.gain:.6f}")
    lines.append(f"weights_cpu_s = {measured.cpu:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop_weights")
    parser.add_argument("--scheme", default="chosen",
                        help="a scheme of the switching list, or chosen (the default) for the list's choice")
    parser.add_argument("--check", action="store_true", help="compare with the DAC check of the same netlist, the "
                                                             "MIMs at typical, so meant for a typical run")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        scheme = switching.load(None if args.scheme == "chosen" else args.scheme)
        measured = measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme)
        lines = report(measured, scheme)
        if args.check:
            figures = check_figures(corner.netlist, scheme)
            rows, limit = compare(measured, figures, scheme), tolerance(figures)
            lines += [f"{row.name}: {row.measured:.6f} against {row.expected:.6f}, {row.error * 100:+.3f} %"
                      for row in rows]
            largest = worst(rows)
            lines.append(f"worst {largest.name}: {largest.error * 100:+.3f} % against +/-{limit * 100:.3f} %")
    except (BenchError, switching.SchemeError, wiring.CheckError) as error:
        print(f"loop_weights: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if args.check and abs(largest.error) > limit:
        print(f"loop_weights: {largest.name} is {largest.error * 100:+.3f} % off the DAC check, beyond "
              f"{limit * 100:.3f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
