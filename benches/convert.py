import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import BenchError, crossings, first_after, read_table
from sar8 import logic, switching

BITS = logic.BITS
NANO = 1e-9
TABLE = "convert.txt"
DATA = tuple(f"v(d{k})" for k in range(BITS - 1, -1, -1))
COLUMNS = ("time", "v(clk)", "v(pd)", "v(vinp)", "v(vinn)", "topp", "topn", "ck", "v(done)", *DATA, "i(vdd)")

PERIOD = 200.0  # ns
# the first code that lies this close to the steady code ends the wake (LSB)
WAKE_CODES = 1
# each top plate against its own input as sampling ends (LSB)
PLATE_LIMIT = 0.5


@dataclass
class Conversion:
    start: float  # clk falls, ns
    done: float | None = None  # done rises, ns
    code: int | None = None


@dataclass
class Edges:
    """pd's fall and the two clk pulses after it, ns."""

    wake: float
    first_rise: float
    first_fall: float
    second_rise: float
    second_fall: float
    end: float


# waveforms

def at(time, values, moment):
    return float(np.interp(moment, time, values))


def average(time, values, start, stop):
    """Mean of values from start to stop, trapezoidal, the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def read(path):
    table = read_table(path, COLUMNS)
    table["time"] = table["time"] / NANO
    if np.any(np.diff(table["time"]) <= 0):
        raise BenchError(f"{path}: the time column does not rise at every row")
    return table


def edges(table, vdd):
    """The stimulus as the deck gives it: pd falls once, then clk rises and falls twice and stays low."""
    time, half = table["time"], vdd / 2
    wake = crossings(time, table["v(pd)"], half, False)
    if len(wake) != 1 or table["v(pd)"][0] < half:
        raise BenchError(f"pd falls {len(wake)} times from {table['v(pd)'][0]:.3f} V; the bench starts asleep with pd "
                         "high and releases it once")
    rises = crossings(time, table["v(clk)"], half, True)
    falls = crossings(time, table["v(clk)"], half, False)
    found = [float(wake[0])]
    for _ in range(2):
        for times in (rises, falls):
            moment = first_after(times, found[-1])
            if moment is None:
                raise BenchError(f"clk has {len(rises)} rises and {len(falls)} falls; the bench needs two pulses after "
                                 f"pd falls at {found[0]:.3f} ns")
            found.append(moment)
    if (later := first_after(rises, found[-1])) is not None:
        raise BenchError(f"clk rises again at {later:.3f} ns; it must stay low after the second sample until the run "
                         "ends, so that the second conversion runs to done")
    found = Edges(*found, end=float(time[-1]))
    if found.end < found.second_rise + PERIOD:
        raise BenchError(f"the run ends at {found.end:.3f} ns, before the period from {found.second_rise:.3f} ns "
                         f"ends {PERIOD:g} ns later")
    return found


def code_at(table, vdd, moment):
    return sum(1 << (BITS - 1 - k) for k, name in enumerate(DATA) if at(table["time"], table[name], moment) > vdd / 2)


def conversion(table, vdd, start, stop):
    """The conversion from clk's fall at start; done must rise before stop, and the code is read halfway from there
    to stop, inside the window in which done holds it."""
    found = Conversion(start)
    done = first_after(crossings(table["time"], table["v(done)"], vdd / 2, True), start)
    if done is not None and done < stop:
        found.done = done
        found.code = code_at(table, vdd, (done + stop) / 2)
    return found


# figures

def lsb(vdd, gain):
    """The differential full scale, twice vdd times the array's gain, over the codes."""
    return 2 * vdd * gain / 2**BITS


def plates(table, vdd, gain, moment):
    """Each top plate's error against its own input (LSB) at moment."""
    time = table["time"]
    return {plate: (at(time, table[plate], moment) - at(time, table[source], moment)) / lsb(vdd, gain)
            for plate, source in (("topp", "v(vinp)"), ("topn", "v(vinn)"))}


def early_rises(table, vdd, stop):
    """(signal, ns) of ck or done high at the start or rising through vdd/2 before stop."""
    found = []
    for name, column in (("ck", "ck"), ("done", "v(done)")):
        values = table[column]
        moment = 0.0 if values[0] > vdd / 2 else first_after(crossings(table["time"], values, vdd / 2, True), 0.0)
        if moment is not None and moment < stop:
            found.append((name, moment))
    return found


def measure(table, vdd, gain):
    """The figures that the waveforms give, and a note for each one that they do not."""
    found = edges(table, vdd)
    figures, notes = {}, []

    # second conversion, with clk held low until done
    steady = conversion(table, vdd, found.second_fall, found.end)
    supply = -average(table["time"], table["i(vdd)"], found.second_rise, found.second_rise + PERIOD)
    figures["idd_avg_ua"] = supply * 1e6
    if steady.done is None:
        notes.append(f"t_conv_ns not measured: done did not rise after clk fell at {steady.start:.3f} ns, before the "
                     f"run ended at {found.end:.3f} ns")
    else:
        figures["t_conv_ns"] = steady.done - steady.start
        figures["steady_code"] = steady.code

    # wake sample and conversion
    first = conversion(table, vdd, found.first_fall, found.second_rise)
    errors = plates(table, vdd, gain, found.first_fall)
    figures.update({f"{plate}_error_lsb": error for plate, error in errors.items()})
    if first.done is not None:
        figures["first_code"] = first.code
    failed = [f"{plate} lies {error:+.4f} LSB from {source} as the wake sample ends at {found.first_fall:.3f} ns, "
              f"past the {PLATE_LIMIT:g} LSB allowed"
              for (plate, error), source in zip(errors.items(), ("vinp", "vinn")) if abs(error) > PLATE_LIMIT]
    failed += [f"{name} rises at {moment:.3f} ns, and it must stay low until clk has risen and fallen once after pd "
               f"fell at {found.wake:.3f} ns, which clk does at {found.first_fall:.3f} ns"
               for name, moment in early_rises(table, vdd, found.first_fall)]

    if steady.done is None:
        notes.append("t_wake_ns and wake_code_error_lsb not measured: the second conversion gave no steady code")
    elif failed:
        notes += [f"t_wake_ns and wake_code_error_lsb not measured: {reason}" for reason in failed]
    else:
        if first.done is None:
            notes.append(f"wake_code_error_lsb not measured: done did not rise after clk fell at {first.start:.3f} ns, "
                         f"before the next sample at {found.second_rise:.3f} ns")
        else:
            figures["wake_code_error_lsb"] = abs(first.code - steady.code)
        correct = next(one for one in (first, steady)
                       if one.done is not None and abs(one.code - steady.code) <= WAKE_CODES)
        figures["t_wake_ns"] = correct.done - found.wake
    return figures, notes


# report

PRINTED = ("t_conv_ns", "idd_avg_ua", "t_wake_ns", "wake_code_error_lsb", "steady_code", "first_code",
           "topp_error_lsb", "topn_error_lsb")


def lines(figures):
    return [f"{name} = {figures[name]}" if isinstance(figures[name], int) else f"{name} = {figures[name]:.4f}"
            for name in PRINTED if name in figures]


def supply(environment):
    text = environment.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {text!r} is not a number; the post script runs under signoff") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD = {vdd:g} is not a positive supply")
    return vdd


def main(environment=os.environ):
    try:
        if not environment.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set; the post script reads the waveforms of a signoff run")
        vdd = supply(environment)
        gain = switching.load().array_gain
        figures, notes = measure(read(Path(environment["SIGNOFF_DIR"]) / TABLE), vdd, gain)
    except (BenchError, switching.SchemeError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for line in lines(figures):
        print(line)
    for note in notes:
        print(f"convert: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
