from dataclasses import dataclass

import numpy as np

from .adc import UNITS, SizingError


@dataclass(frozen=True)
class Slowest:
    input: float
    total: float
    residues: tuple
    times: tuple


def input_grid(vdd):
    """Positive differential inputs on an LSB/8 grid offset by LSB/16, so that no residue is zero.

    The comparator and the switching are symmetric, so an input and its negative see the same
    residue magnitudes at the same common modes and only the positive half is searched.
    """
    step = vdd / UNITS / 8
    return (np.arange(UNITS * 8) + 0.5) * step


def residues(inputs, weights):
    """The input difference at each decision, with each weight taken against the sign of the residue."""
    rows = [np.asarray(inputs, dtype=float)]
    for weight in weights:
        rows.append(rows[-1] - np.sign(rows[-1]) * weight)
    return np.array(rows)


def worst_input(curves, weights, inputs):
    """The input with the longest summed decision time; of equal sums, the smaller input wins."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0:
        raise SizingError("no inputs to search")
    if len(curves) != len(weights) + 1:
        raise SizingError(f"{len(curves)} curves for {len(weights) + 1} decisions; each decision needs its curve")
    differences = residues(inputs, weights)
    times = np.array([curve(row) for curve, row in zip(curves, differences)])
    totals = times.sum(axis=0)
    longest = totals.max()
    index = min(np.flatnonzero(totals == longest), key=lambda k: inputs[k])
    return Slowest(float(inputs[index]), float(totals[index]), tuple(map(float, differences[:, index])),
                   tuple(map(float, times[:, index])))
