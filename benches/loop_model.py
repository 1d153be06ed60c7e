import math
import numbers
from dataclasses import dataclass

import numpy as np

from sar8 import cdac

from .common import BenchError

BOLTZMANN = 1.380649e-23
SEED = 1
POINTS = 1024
CYCLES = 511
LEVEL_DB = -1.0
# transitions are bisected to this share of an LSB, and a code no wider than two of them is missing
RESOLUTION = 1e-9


def number(value, what, rule, test):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not test(float(value)):
        raise BenchError(f"{what} = {value!r} is not {rule}")
    return float(value)


def positive(value, what):
    return number(value, what, "a finite positive number", lambda x: math.isfinite(x) and x > 0)


def rms(value, what):
    return number(value, what, "a finite rms of zero or more", lambda x: math.isfinite(x) and x >= 0)


# weights

def controls(scheme):
    """(control, side, bit, level) of every switched group, the p side first."""
    return [(cdac.control(side, name), side, bit, level)
            for side in cdac.SIDES for name, bit, level, _ in cdac.switched(scheme)]


def ideal_weights(scheme, gain=None):
    """Top-plate step per volt of bottom-plate swing of each group, for units that are exact and a gain."""
    gain = scheme.array_gain if gain is None else positive(gain, "gain")
    units = {cdac.control(side, name): count for side in cdac.SIDES
             for name, _, _, count in cdac.switched(scheme)}
    return {control: gain * units[control] / scheme.units for control, *_ in controls(scheme)}


def checked_weights(scheme, weights):
    expected = [control for control, *_ in controls(scheme)]
    if missing := [control for control in expected if control not in weights]:
        raise BenchError(f"no weight for {', '.join(missing)}; every switched group of scheme {scheme.name} needs one")
    if extra := sorted(set(weights) - set(expected)):
        raise BenchError(f"weight for {', '.join(extra)}, which is no switched group of scheme {scheme.name}")
    return {control: positive(weights[control], f"weight {control}") for control in expected}


def full_scale(scheme, weights, vdd):
    """Differential input range (V), vdd times the gain of each side added over both sides.

    A side's gain is the sum of its switched weights and the fixed units' share. The fixed units never switch, so
    their step is not measured, and each is counted as the side's mean switched unit, as benches.loop_weights does.
    """
    weights = checked_weights(scheme, weights)
    vdd = positive(vdd, "vdd")
    gain = 0.0
    for side in cdac.SIDES:
        groups = [(weights[cdac.control(side, name)], count) for name, _, _, count in cdac.switched(scheme)]
        switched = sum(weight for weight, _ in groups)
        gain += switched + scheme.fixed * switched / sum(count for _, count in groups)
    return vdd * gain


def moves(scheme):
    """{decision: {winner: [(control, side, direction)]}} for every decision that switches, +1 a group going up.

    The winner's vdd halves go down and the other side's vss halves go up.
    """
    found = {}
    for control, side, bit, level in controls(scheme):
        for winner in cdac.SIDES:
            if (level == "vdd") == (side == winner):
                found.setdefault(bit, {s: [] for s in cdac.SIDES})[winner].append(
                    (control, side, -1 if level == "vdd" else 1))
    return found


# comparator offset

class Offsets:
    """The comparator's offset at each decision (V, the difference p - n at which it changes sides), given at each
    decision's nominal common mode.

    Decision k keeps its own offset at its own common mode and moves from there as the curve through every point
    does, coincident points averaged and the ends held. Where the common modes are distinct this is the curve
    itself. The split scheme makes seven of them coincide, so a curve alone could not give those decisions
    different offsets.
    """

    def __init__(self, common_modes, values):
        self.common_modes = np.array([number(level, f"common mode {k}", "a finite voltage", math.isfinite)
                                      for k, level in enumerate(common_modes, start=1)])
        self.values = np.array([number(value, f"offset {k}", "a finite voltage", math.isfinite)
                                for k, value in enumerate(values, start=1)])
        if len(self.common_modes) != len(self.values) or not len(self.values):
            raise BenchError(f"{len(self.values)} offsets at {len(self.common_modes)} common modes; each offset "
                             "needs its own common mode")
        self.levels, inverse = np.unique(self.common_modes, return_inverse=True)
        self.curve = np.bincount(inverse, weights=self.values) / np.bincount(inverse)

    @classmethod
    def nominal(cls, scheme, vdd, values):
        return cls(scheme.common_modes(positive(vdd, "vdd")), values)

    def __len__(self):
        return len(self.values)

    def __call__(self, decision, common_mode):
        k = decision - 1
        here = np.interp(self.common_modes[k], self.levels, self.curve)
        return self.values[k] + np.interp(common_mode, self.levels, self.curve) - here


def checked_offsets(scheme, vdd, offsets):
    if offsets is None:
        return Offsets.nominal(scheme, vdd, [0.0] * scheme.decisions)
    if not isinstance(offsets, Offsets):
        raise BenchError(f"offsets = {offsets!r} is not an Offsets of common modes and values")
    if len(offsets) != scheme.decisions:
        raise BenchError(f"{len(offsets)} offsets given; scheme {scheme.name} makes {scheme.decisions} decisions "
                         "and needs one offset at each")
    return offsets


def common_mode_of(scheme, vdd, common_mode):
    if common_mode is None:
        return scheme.input_common_mode * vdd
    return number(common_mode, "common_mode", "a finite voltage", math.isfinite)


def sampled_noise(capacitance, temperature):
    """kT/C rms (V) of a plate of capacitance (F) sampled at temperature (K)."""
    capacitance = positive(capacitance, "plate capacitance")
    temperature = positive(temperature, "temperature")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


# conversion

def plates(plate_p, plate_n):
    found = []
    for side, values in (("p", plate_p), ("n", plate_n)):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise BenchError(f"sampled plate {side} needs finite voltages in one row")
        found.append(values)
    if len(found[0]) != len(found[1]):
        raise BenchError(f"{len(found[0])} samples on plate p and {len(found[1])} on plate n; each sample needs both")
    return found


def convert(scheme, weights, vdd, plate_p, plate_n, offsets=None, comparator_noise=0.0, plate_noise=0.0, seed=SEED):
    """Offset-binary codes from the sampled top-plate voltages (V), d7 the first decision, 1 where p was higher.

    comparator_noise is input-referred and drawn anew at every decision, plate_noise is drawn once for each plate.
    A tie goes to n, as in the logic's testbench.
    """
    weights = checked_weights(scheme, weights)
    vdd = positive(vdd, "vdd")
    offsets = checked_offsets(scheme, vdd, offsets)
    comparator_noise = rms(comparator_noise, "comparator_noise")
    plate_noise = rms(plate_noise, "plate_noise")
    top_p, top_n = plates(plate_p, plate_n)
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise BenchError(f"seed = {seed!r} is not a whole number")

    # noise drawn in one fixed order
    generator = np.random.default_rng(seed)
    count = len(top_p)
    plate_draws = plate_noise * generator.standard_normal((2, count))
    comparator_draws = comparator_noise * generator.standard_normal((scheme.decisions, count))
    top = {"p": top_p + plate_draws[0], "n": top_n + plate_draws[1]}

    steps = moves(scheme)
    codes = np.zeros(count, dtype=int)
    for decision in range(1, scheme.decisions + 1):
        common_mode = (top["p"] + top["n"]) / 2
        won = top["p"] - top["n"] + comparator_draws[decision - 1] > offsets(decision, common_mode)
        codes = 2 * codes + won
        for winner, where in (("p", won), ("n", ~won)):
            for control, side, direction in steps.get(decision, {}).get(winner, []):
                top[side] = top[side] + np.where(where, direction * weights[control] * vdd, 0.0)
    return codes


def transitions(scheme, weights, vdd, offsets=None, common_mode=None):
    """Differential input (V) of each transition from code c - 1 to c, for c from 1 to 2**decisions - 1, without
    noise, each found to within RESOLUTION of an LSB."""
    weights = checked_weights(scheme, weights)
    vdd = positive(vdd, "vdd")
    offsets = checked_offsets(scheme, vdd, offsets)
    common_mode = common_mode_of(scheme, vdd, common_mode)
    codes = np.arange(1, 2**scheme.decisions)
    step = full_scale(scheme, weights, vdd) / 2**scheme.decisions
    bound = vdd * (2 * sum(weights.values()) + 1) + 4 * float(np.max(np.abs(offsets.values)))

    def code(difference):
        return convert(scheme, weights, vdd, common_mode + difference / 2, common_mode - difference / 2, offsets)

    low, high = np.full(len(codes), -bound), np.full(len(codes), bound)
    ends = code(np.array([-bound, bound]))
    if ends[0] != 0 or ends[1] != codes[-1]:
        raise BenchError(f"codes {ends[0]} and {ends[1]} at -{bound:.4g} and +{bound:.4g} V, not the ends of the "
                         "range; the weights or offsets are far out")
    for _ in range(math.ceil(math.log2(2 * bound / (RESOLUTION * step)))):
        middle = (low + high) / 2
        above = code(middle) >= codes
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return high


# figures

def worst(values):
    """Index of the largest magnitude; the earlier of two equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise BenchError("no values to pick the worst of")
    return int(np.argmax(np.abs(values)))


def linearity(levels):
    """DNL of codes 1 to len(levels) - 1 and INL at each transition (LSB), with an endpoint fit.

    Returns dnl, inl and the fitted step (V); dnl[i] is code i + 1, inl[i] the transition into code i + 1.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise BenchError("linearity needs three or more finite transition levels in one row")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not step > 0:
        raise BenchError(f"the transitions span {levels[-1] - levels[0]:.4g} V from first to last; an endpoint fit "
                         "needs a rising span")
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(len(levels))
    return dnl, inl, step


def missing_codes(dnl):
    return [int(i) + 1 for i in np.flatnonzero(np.asarray(dnl) <= -1 + 2 * RESOLUTION)]


def sndr(codes, cycles=CYCLES):
    """SNDR (dB) of a coherent sine at bin cycles, every other bin but DC counted as noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if points < 4 or points % 2 or not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise BenchError(f"a coherent sine at bin {cycles} of {points} points needs an even count and a bin below "
                         "half of it with no common factor")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:points // 2] *= 2
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if not noise > 0:
        raise BenchError(f"no noise or distortion beside bin {cycles}; the SNDR is unbounded")
    return 10 * math.log10(signal / noise)


def sine(full_scale, common_mode, points=POINTS, cycles=CYCLES, level_db=LEVEL_DB):
    """Top-plate voltages of a differential sine at level_db of full_scale (a differential range, V)."""
    amplitude = 10 ** (level_db / 20) * full_scale / 2
    difference = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    return common_mode + difference / 2, common_mode - difference / 2


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    dnl_lsb: float
    inl_lsb: float
    dnl_code: int
    inl_code: int
    missing: tuple

    def lines(self):
        return [f"sndr_db = {self.sndr_db:.3f}", f"dnl_lsb = {self.dnl_lsb:.4f}", f"inl_lsb = {self.inl_lsb:.4f}",
                f"dnl_code = {self.dnl_code}", f"inl_code = {self.inl_code}", f"missing_codes = {len(self.missing)}"]


def report(scheme, weights, vdd, offsets=None, comparator_noise=0.0, plate_noise=0.0, seed=SEED, common_mode=None):
    """SNDR at bin 511 of 1024 points and -1 dBFS, and the largest DNL and INL magnitudes with their codes."""
    vdd = positive(vdd, "vdd")
    common_mode = common_mode_of(scheme, vdd, common_mode)
    plate_p, plate_n = sine(full_scale(scheme, weights, vdd), common_mode)
    codes = convert(scheme, weights, vdd, plate_p, plate_n, offsets, comparator_noise, plate_noise, seed)
    dnl, inl, _ = linearity(transitions(scheme, weights, vdd, offsets, common_mode))
    at_dnl, at_inl = worst(dnl), worst(inl)
    return Figures(sndr(codes), abs(float(dnl[at_dnl])), abs(float(inl[at_inl])), at_dnl + 1, at_inl + 1,
                   tuple(missing_codes(dnl)))
