import argparse
import math
import os
import sys
from dataclasses import dataclass

from hearthlay.checks import wiring
from sar8 import cdac, switching

from . import loop_model, loop_noise, loop_offsets, loop_weights, offset
from .common import BenchError, Corner

CELSIUS = 273.15


@dataclass
class Inputs:
    """What the loop is run on: weights, offsets and noise of the extracted core at one corner or sample."""
    weights: dict
    offsets: loop_model.Offsets
    comparator_noise: float
    plate_noise: float


def temperature(environment=os.environ):
    """The run's temperature in kelvin, from SIGNOFF_TEMP in degrees Celsius."""
    text = environment.get("SIGNOFF_TEMP", "")
    if not text:
        raise BenchError("SIGNOFF_TEMP is not set, so the sampled plates' kT/C is unknown")
    try:
        value = float(text) + CELSIUS
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {text!r} is not a number of degrees Celsius") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"SIGNOFF_TEMP = {text!r} lies at or below absolute zero")
    return value


def plate_capacitance(netlist, scheme):
    """The smaller plate's total capacitance (F): MIMs at typical, parasitic and the devices on it (the DAC check's
    figures, as benches.loop_weights compares them), so the larger kT/C."""
    figures = loop_weights.check_figures(netlist, scheme)
    return min(loop_weights.total(figure) for figure in figures.values())


def inputs(weights, points, vn, capacitance, kelvin, scheme, vdd):
    """The loop's inputs from the measured weights, the switching point at each decision's nominal common mode, the
    comparator's rms noise and the plates' capacitance."""
    offsets = loop_model.Offsets.nominal(scheme, vdd, points)
    if len(offsets) != scheme.decisions:
        raise BenchError(f"{len(offsets)} switching points for the {scheme.decisions} decisions of scheme "
                         f"{scheme.name}")
    return Inputs(loop_model.checked_weights(scheme, weights), offsets,
                  loop_model.rms(vn, "comparator noise"), loop_model.sampled_noise(capacitance, kelvin))


def lsb(scheme, weights, vdd):
    return loop_model.full_scale(scheme, weights, vdd) / 2**scheme.decisions


def report(scheme, vdd, given):
    figures = loop_model.report(scheme, given.weights, vdd, given.offsets, given.comparator_noise, given.plate_noise)
    step = lsb(scheme, given.weights, vdd)
    spread, decision = offset.spread(list(given.offsets.values), step)
    lines = figures.lines()
    lines += [f"full_scale_v = {loop_model.full_scale(scheme, given.weights, vdd):.6f}",
              f"lsb_mv = {step * 1e3:.4f}",
              f"offset_spread_lsb = {spread:.4f}",
              f"offset_spread_decision = {decision}",
              f"comparator_noise_mv = {given.comparator_noise * 1e3:.4f}",
              f"plate_noise_mv = {given.plate_noise * 1e3:.4f}"]
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--scheme", default="chosen",
                        help="a scheme of the switching list, or chosen (the default) for the list's choice")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        kelvin = temperature()
        scheme = switching.load(None if args.scheme == "chosen" else args.scheme)
        weights = loop_weights.measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme)
        points = loop_offsets.measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme)
        noise = loop_noise.measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme, points.offsets)
        given = inputs(weights.weights, points.offsets, noise.worst.vn, plate_capacitance(corner.netlist, scheme),
                       kelvin, scheme, corner.vdd)
        _, lines = report(scheme, corner.vdd, given)
        lines += loop_weights.report(weights, scheme)
        lines += [f"offset_{number}_mv = {value * 1e3:.4f}" for number, value in enumerate(points.offsets, start=1)]
        lines += loop_noise.report(noise)
        lines += [f"offsets_cpu_s = {points.cpu:.2f}", f"loop_cpu_s = {weights.cpu + points.cpu + noise.cpu:.2f}"]
    except (BenchError, switching.SchemeError, wiring.CheckError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
