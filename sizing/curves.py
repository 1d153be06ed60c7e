import math
from dataclasses import dataclass, field

import numpy as np

from .adc import SizingError

TOLERANCE = 0.01
SPACING = 4.0
FINEST = 1 / 32


@dataclass
class Curve:
    """Decision time (ns) against log2 of the input difference (V) at one common mode, piecewise linear."""
    common_mode: float
    smallest: float
    largest: float
    knots: dict = field(default_factory=dict)
    simulations: int = 0
    lookup: int = 0

    @property
    def saved(self):
        return self.lookup - self.simulations

    def points(self):
        x = sorted(self.knots)
        return np.array(x), np.array([self.knots[key] for key in x])

    def __call__(self, difference):
        difference = np.abs(np.asarray(difference, dtype=float))
        low, high = math.log2(self.smallest), math.log2(self.largest)
        x = np.log2(difference, where=difference > 0, out=np.full(difference.shape, -np.inf))
        outside = (x < low - 1e-9) | (x > high + 1e-9)
        if np.any(outside):
            bad = difference[outside].flat[0]
            raise SizingError(f"input difference {bad:.4g} V lies outside the curve's range "
                              f"{self.smallest:.4g} to {self.largest:.4g} V at common mode {self.common_mode:.4g} V")
        knots_x, knots_t = self.points()
        return np.interp(x, knots_x, knots_t)


def lookup_count(smallest, largest, step):
    """Points of a lookup table over odd multiples of step/2 from smallest to largest."""
    return int(math.floor((largest - smallest) / step + 1e-9)) + 1


def checked(values, requests):
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != len(requests):
        raise SizingError(f"the simulator returned {values!r} for {len(requests)} requests; "
                          "it must return one decision time for each")
    out = []
    for (common_mode, difference), value in zip(requests, values):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value <= 0:
            raise SizingError(f"decision time {value!r} at common mode {common_mode:.4g} V and difference "
                              f"{difference:.4g} V: a decision time must be a positive finite number of ns")
        out.append(float(value))
    return out


def needs_point(predicted, simulated, tolerance=TOLERANCE):
    return abs(predicted - simulated) > tolerance * simulated


def fit_tcmp(simulate, common_modes, ranges, step, tolerance=TOLERANCE, spacing=SPACING, finest=FINEST):
    """One curve for each common mode, refined until each interpolated point lies within tolerance of simulation.

    simulate takes a list of (common mode, difference) pairs and returns their decision times in ns.
    ranges holds each curve's smallest and largest difference, and step is the lookup grid that the
    simulations are counted against.
    """
    if len(common_modes) != len(ranges):
        raise SizingError(f"{len(common_modes)} common modes but {len(ranges)} ranges")
    curves = []
    for common_mode, (smallest, largest) in zip(common_modes, ranges):
        if not 0 < smallest < largest:
            raise SizingError(f"range {smallest!r} to {largest!r} V at common mode {common_mode} V is empty")
        curves.append(Curve(common_mode, smallest, largest, lookup=lookup_count(smallest, largest, step)))

    # initial points
    requests, segments = [], []
    for index, curve in enumerate(curves):
        low, high = math.log2(curve.smallest), math.log2(curve.largest)
        count = max(2, math.ceil((high - low) / spacing) + 1)
        xs = [low + (high - low) * k / (count - 1) for k in range(count)]
        requests += [(index, x) for x in xs]
        segments += [(index, a, b) for a, b in zip(xs, xs[1:])]
    run(simulate, curves, requests)

    # midpoints
    while segments:
        for index, a, b in segments:
            if b - a < finest:
                curve = curves[index]
                raise SizingError(f"the curve at common mode {curve.common_mode:.4g} V still misses {tolerance:.0%} "
                                  f"between 2^{a:.3f} and 2^{b:.3f} V, closer than {finest:g} octave")
        middles = [(index, (a + b) / 2) for index, a, b in segments]
        predicted = [(curves[index].knots[a] + curves[index].knots[b]) / 2 for index, a, b in segments]
        simulated = run(simulate, curves, middles)
        refined = []
        for (index, a, b), guess, value in zip(segments, predicted, simulated):
            if needs_point(guess, value, tolerance):
                middle = (a + b) / 2
                refined += [(index, a, middle), (index, middle, b)]
        segments = refined
    return curves


def run(simulate, curves, requests):
    pairs = [(curves[index].common_mode, 2.0**x) for index, x in requests]
    values = checked(simulate(pairs), pairs)
    for (index, x), value in zip(requests, values):
        curves[index].knots[x] = value
        curves[index].simulations += 1
    return values
