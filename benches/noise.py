import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from hearthlay import tech
from sar8 import comparator, switching

from . import offset
from .common import BenchError, Corner, read_table, read_values, run_ngspice

CELL = "sar8_comparator"

# decision transient
DIFFERENTIAL = 1e-3
CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 20e-12
DECISION_WINDOW = 30e-9
# the decision transients' longest step; at 2 ps the figures at typical were the same within 0.05 % (vn_rms_mv
# 0.2868 against 0.2869) at 1.2 times the cost
TIME_STEP = 10e-12
RELEASE_LEVEL = 0.2
DECISION_LEVEL = 0.5
WAVE = ["time", "v(clk)", "v(xcomp.dip)", "v(xcomp.din)", "v(outp)", "v(outn)"]

# noise runs
START_FREQUENCY = 1e3
POINTS_PER_DECADE = 20
HOLD_INDUCTANCE = 1e6

# static case, once: it compares two methods and no corner or sample bears on that
STATIC_CORNER = "typical"
STATIC_LOAD = 2e3
POLE_RATIO = 20
CORRELATION_TIMES = 700
SETTLE_TIMES = 20


@dataclass
class Decision:
    name: str
    common_mode: float
    balance: float = 0.0
    t_int: float = math.nan
    hold_p: float = math.nan
    hold_n: float = math.nan
    current_p: float = math.nan
    current_n: float = math.nan
    density: float = math.nan
    stage_one: float = math.nan
    gain: float = math.nan
    t_2: float = math.nan
    drain_p: float = math.nan
    drain_n: float = math.nan
    out_p: float = math.nan
    out_n: float = math.nan
    latch: float = math.nan

    @property
    def bandwidth(self):
        return 1 / (2 * self.t_int)

    @property
    def latch_bandwidth(self):
        return 1 / (2 * self.t_2)

    @property
    def vn(self):
        return math.hypot(self.stage_one, self.latch)


# measurements

def rising_crossing(time, values, level, after=-math.inf):
    above = values >= level
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def integration_window(time, clk, dip, din, outp, outn, vdd, threshold):
    # T_int runs from clk crossing vdd/2 on its rise to the earlier of two events: the first of outp and outn
    # rising through vdd/5, when the latch has power and its outputs leave reset, and the first of dip and din
    # falling a threshold voltage below vdd, past which a pair with its gates near vdd leaves saturation and
    # both drains fall together. The threshold is that of an input device of the cell's size at the corner,
    # at vgs = vds = vdd/2. While clk is high and stage one integrates, stage two's reset switches hold the
    # outputs against the latch's tail at up to 0.11 vdd, and the clock edge kicks them as high, so the
    # release is taken at vdd/5; an output at or above that level at the clock edge is not held in reset.
    start = rising_crossing(time, clk, vdd / 2)
    if start is None:
        raise BenchError("clk never rises through vdd/2 in the decision transient")
    if not 0 < threshold < vdd:
        raise BenchError(f"threshold voltage {threshold:g} V is not between 0 and vdd = {vdd:g} V")
    for name, output in (("outp", outp), ("outn", outn)):
        held = float(np.interp(start, time, output))
        if held >= RELEASE_LEVEL * vdd:
            raise BenchError(f"{name} is at {held / vdd:.3f} vdd at the clock edge, not held in reset below"
                             f" {RELEASE_LEVEL:g} vdd")
    released = [rising_crossing(time, output, RELEASE_LEVEL * vdd, start) for output in (outp, outn)]
    fallen = [rising_crossing(time, -drain, threshold - vdd, start) for drain in (dip, din)]
    ends = [t for t in released + fallen if t is not None]
    if not ends:
        raise BenchError(f"within {time[-1] - start:.3g} s of the clock edge neither output rises through"
                         f" {RELEASE_LEVEL:g} vdd and neither drain falls by {threshold:.3f} V")
    return start, min(ends)


def latch_window(time, outp, outn, release, vdd):
    """End of stage two's window: the first of outp and outn rising through vdd/2 after the latch's release."""
    ends = [rising_crossing(time, output, DECISION_LEVEL * vdd, release) for output in (outp, outn)]
    ends = [t for t in ends if t is not None]
    if not ends:
        raise BenchError(f"within {time[-1] - release:.3g} s of the latch's release neither output rises through"
                         f" {DECISION_LEVEL:g} vdd")
    return min(ends)


def stage_one_gain(wave, reversed_wave, at):
    # two transients of opposite input difference, so that the cell's own offset cancels
    def split(table):
        return float(np.interp(at, table["time"], table["v(xcomp.din)"]) - np.interp(at, table["time"], table["v(xcomp.dip)"]))

    if not wave["time"][0] <= at <= min(wave["time"][-1], reversed_wave["time"][-1]):
        raise BenchError(f"the end of integration, {at:.4g} s, lies outside the decision transients")
    return (split(wave) - split(reversed_wave)) / (2 * DIFFERENTIAL)


def spectrum_checked(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise BenchError("a noise spectrum needs two or more frequencies, each with one density")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise BenchError("the noise frequencies are not positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("a noise density is negative or not finite")
    return frequency, density


def band_power(frequency, density, bandwidth):
    """Integral of density**2 from 0 to bandwidth, in V**2.

    The density is taken flat below the first frequency. The trapezoids are over ln f, which is exact for
    1/f noise and within 0.1 % for white noise at 20 points a decade.
    """
    frequency, density = spectrum_checked(frequency, density)
    if not frequency[0] <= bandwidth <= frequency[-1]:
        raise BenchError(f"bandwidth {bandwidth:.4g} Hz lies outside the sweep, {frequency[0]:.4g} to"
                         f" {frequency[-1]:.4g} Hz")
    logf = np.log(frequency)
    inside = frequency < bandwidth
    points = np.append(logf[inside], math.log(bandwidth))
    logs = np.log(np.maximum(density**2 * frequency, 1e-300))
    weights = np.exp(np.append(logs[inside], np.interp(math.log(bandwidth), logf, logs)))
    return float(frequency[0] * density[0]**2 + np.trapezoid(weights, points))


def latch_share(path, decision):
    """Stage two's noise over its window, referred to the comparator's input through stage one's gain."""
    if not (math.isfinite(decision.gain) and decision.gain > 0):
        raise BenchError(f"stage one's gain at the latch's release is {decision.gain:g}, not positive, so the"
                         " latch's noise cannot be referred to the input")
    if not (math.isfinite(decision.t_2) and decision.t_2 > 0):
        raise BenchError(f"stage two's window T_2 = {decision.t_2:g} s is not positive")
    spectrum = read_table(path, ["frequency", "inoise_spectrum"])
    power = band_power(spectrum["frequency"], spectrum["inoise_spectrum"], decision.latch_bandwidth)
    return math.sqrt(power) / decision.gain


def larger(first, last):
    """The decision with the larger total noise; the first wins a tie."""
    return last if last.vn > first.vn else first


def trnoise_setting(density_squared, bandwidth):
    """trnoise rms and step whose one-sided white density is density_squared, with 1/(2 step) = bandwidth."""
    if not (density_squared > 0 and bandwidth > 0):
        raise BenchError(f"trnoise needs a positive density and bandwidth, not {density_squared:g} V^2/Hz"
                         f" and {bandwidth:g} Hz")
    return math.sqrt(density_squared * bandwidth), 1 / (2 * bandwidth)


def time_rms(time, values):
    span = time[-1] - time[0]
    mean = np.trapezoid(values, time) / span
    return math.sqrt(np.trapezoid((values - mean)**2, time) / span)


def static_agreement(spectrum, wave, density_squared, bandwidth, settle):
    """Transient output rms over the .noise prediction, and the expected spread of that ratio.

    The prediction is the white input density through the circuit's gain, onoise over inoise, from 0 to
    the bandwidth. The spread is the relative deviation of an rms read over the transient's steady part
    for Gaussian noise of the predicted spectrum.
    """
    frequency, output = spectrum_checked(spectrum["frequency"], spectrum["onoise_spectrum"])
    if np.any(spectrum["inoise_spectrum"] <= 0):
        raise BenchError("an input-referred density of the static case is not positive, so its gain is unknown")
    gain = output / spectrum["inoise_spectrum"]
    predicted = band_power(frequency, math.sqrt(density_squared) * gain, bandwidth)

    steady = wave["time"] >= settle
    if np.count_nonzero(steady) < 2:
        raise BenchError(f"the static transient ends before its output settles at {settle:.3g} s")
    time = wave["time"][steady]
    measured = time_rms(time, wave["vd"][steady])
    if not (predicted > 0 and math.isfinite(measured)):
        raise BenchError(f"the static case cannot be compared: prediction {predicted:g} V^2, transient rms"
                         f" {measured:g} V")

    power = density_squared * gain**2
    logf = np.log(frequency)
    total = np.trapezoid(power * frequency, logf)
    square = np.trapezoid(power**2 * frequency, logf)
    spread = 0.5 * math.sqrt(square / (time[-1] - time[0])) / total
    return measured / math.sqrt(predicted), spread


# decks

def deck_top(title, corner, decision, clk, noise_source="", difference=DIFFERENTIAL):
    return "\n".join([
        f"* noise bench: {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        clk,
        f"vinp inp 0 dc {decision.common_mode + (decision.balance + difference) / 2} ac 1 {noise_source}".rstrip(),
        f"vinn inn 0 dc {decision.common_mode - (decision.balance + difference) / 2}",
        f"xcomp vdd vss clk inp inn outp outn {CELL}",
    ])


def control(*lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, "quit",
                      ".endc", ".end", ""])


def noise_sweep(bandwidth):
    return f"noise v(xcomp.dip,xcomp.din) vinp dec {POINTS_PER_DECADE} {START_FREQUENCY} {2 * bandwidth}"


def transient_deck(corner, decision, device):
    """The decision transient at DIFFERENTIAL above the switching point, then the same below it, in one session."""
    width, length, fingers = device
    clk = f"vclk clk 0 pulse(0 {corner.vdd} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} 1 2)"
    below = decision.balance - DIFFERENTIAL
    return "\n".join([
        deck_top(f"decision at {decision.common_mode:.4f} V", corner, decision, clk),
        f"vreference reference 0 {corner.vdd / 2}",
        f"xreference reference reference 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}",
        control(
            "op",
            "let threshold = @n.xreference.nsg13_lv_nmos[vth]",
            "print threshold > threshold.txt",
            *offset.stop_lines(corner.vdd),
            f"tran {TIME_STEP} {CLOCK_DELAY + DECISION_WINDOW} 0 {TIME_STEP}",
            "wrdata decision.txt v(clk) v(xcomp.dip) v(xcomp.din) v(outp) v(outn)",
            "destroy",
            f"alter vinp dc = {decision.common_mode + below / 2}",
            f"alter vinn dc = {decision.common_mode - below / 2}",
            f"tran {TIME_STEP} {CLOCK_DELAY + DECISION_WINDOW} 0 {TIME_STEP}",
            "wrdata reversed.txt v(clk) v(xcomp.dip) v(xcomp.din) v(outp) v(outn)",
        ),
    ])


def noise_deck(corner, decision):
    # The inductors hold dip and din at their mid-integration voltages at DC and leave them open in the
    # noise band, so that the drains integrate as in the decision.
    return "\n".join([
        deck_top(f"stage one held at {decision.common_mode:.4f} V", corner, decision, f"vclk clk 0 {corner.vdd}"),
        f"lholdp xcomp.dip holdp {HOLD_INDUCTANCE}",
        f"vholdp holdp 0 {decision.hold_p}",
        f"lholdn xcomp.din holdn {HOLD_INDUCTANCE}",
        f"vholdn holdn 0 {decision.hold_n}",
        control(
            "op",
            "let current_p = -i(vholdp)",
            "let current_n = -i(vholdn)",
            "print current_p current_n > hold.txt",
            noise_sweep(decision.bandwidth),
            "setplot noise1",
            "wrdata density.txt inoise_spectrum",
        ),
    ])


def latch_deck(corner, decision):
    # Plain sources hold dip and din, so that stage one's noise is shorted out and dip is the noise input.
    # The inductors hold the outputs at DC only; the latch's negative conductance there does not matter,
    # because the input-referred density is the noise current over the signal current, whatever the impedance.
    return "\n".join([
        deck_top(f"stage two held at {decision.common_mode:.4f} V", corner, decision, f"vclk clk 0 {corner.vdd}"),
        f"vdip xcomp.dip 0 dc {decision.drain_p} ac 1",
        f"vdin xcomp.din 0 dc {decision.drain_n}",
        f"lholdp outp holdp {HOLD_INDUCTANCE}",
        f"vholdp holdp 0 {decision.out_p}",
        f"lholdn outn holdn {HOLD_INDUCTANCE}",
        f"vholdn holdn 0 {decision.out_n}",
        control(
            "op",
            f"noise v(outp,outn) vdip dec {POINTS_PER_DECADE} {START_FREQUENCY} {2 * decision.latch_bandwidth}",
            "setplot noise1",
            "wrdata latch.txt inoise_spectrum",
        ),
    ])


def static_deck(corner, decision, rms, step, capacitance, duration):
    # trnoise draws from a pool that ngspice fills at start-up from its process id, and no seed reaches it,
    # so the transient is long enough for the spread that static_agreement reports.
    return "\n".join([
        deck_top(f"static case at {decision.common_mode:.4f} V", corner, decision, f"vclk clk 0 {corner.vdd}",
                 f"trnoise({rms} {step} 0 0)"),
        f"iholdp 0 xcomp.dip {decision.current_p}",
        f"vholdp holdp 0 {decision.hold_p}",
        f"rloadp xcomp.dip holdp {STATIC_LOAD} noisy=0",
        f"cloadp xcomp.dip holdp {capacitance}",
        f"iholdn 0 xcomp.din {decision.current_n}",
        f"vholdn holdn 0 {decision.hold_n}",
        f"rloadn xcomp.din holdn {STATIC_LOAD} noisy=0",
        f"cloadn xcomp.din holdn {capacitance}",
        control(
            noise_sweep(decision.bandwidth),
            "setplot noise1",
            "wrdata gain.txt inoise_spectrum onoise_spectrum",
            f"tran {step / 2} {duration} 0 {step / 2}",
            "let vd = v(xcomp.dip) - v(xcomp.din)",
            "wrdata output.txt vd",
        ),
    ])


# steps

def input_device():
    try:
        sizes = comparator.load_sizes()
    except tech.RuleError as error:
        raise BenchError(str(error)) from None
    entry = sizes["input"]
    return entry["w"], entry["l"], comparator.device_fingers(sizes, "input")


def stage_one(corner, decision):
    threshold_path, path, reversed_path = run_ngspice(corner.folder / f"{decision.name}_decisions",
                                                      transient_deck(corner, decision, input_device()),
                                                      ["threshold.txt", "decision.txt", "reversed.txt"])
    threshold = read_values(threshold_path, ["threshold"])["threshold"]
    wave = read_table(path, WAVE)
    start, end = integration_window(wave["time"], wave["v(clk)"], wave["v(xcomp.dip)"], wave["v(xcomp.din)"],
                                    wave["v(outp)"], wave["v(outn)"], corner.vdd, threshold)
    middle = (start + end) / 2
    decision.t_int = end - start
    decision.gain = stage_one_gain(wave, read_table(reversed_path, WAVE), end)
    decision.hold_p = float(np.interp(middle, wave["time"], wave["v(xcomp.dip)"]))
    decision.hold_n = float(np.interp(middle, wave["time"], wave["v(xcomp.din)"]))

    hold_path, path = run_ngspice(corner.folder / f"{decision.name}_noise", noise_deck(corner, decision),
                                  ["hold.txt", "density.txt"])
    currents = read_values(hold_path, ["current_p", "current_n"])
    decision.current_p, decision.current_n = currents["current_p"], currents["current_n"]
    spectrum = read_table(path, ["frequency", "inoise_spectrum"])
    power = band_power(spectrum["frequency"], spectrum["inoise_spectrum"], decision.bandwidth)
    decision.stage_one = math.sqrt(power)
    decision.density = power / decision.bandwidth
    return wave, end


def stage_two(corner, decision, wave, release):
    time = wave["time"]
    decided = latch_window(time, wave["v(outp)"], wave["v(outn)"], release, corner.vdd)
    decision.t_2 = decided - release

    middle = (release + decided) / 2
    decision.drain_p, decision.drain_n, decision.out_p, decision.out_n = (
        float(np.interp(middle, time, wave[node])) for node in ("v(xcomp.dip)", "v(xcomp.din)", "v(outp)", "v(outn)"))
    path, = run_ngspice(corner.folder / f"{decision.name}_latch", latch_deck(corner, decision), ["latch.txt"])
    decision.latch = latch_share(path, decision)


def balances(corner, levels):
    """The switching point (V) at each common mode, by the offset bench's bisection."""
    unique = offset.distinct(levels)
    points = dict(zip(unique, offset.bisect(corner, unique, corner.folder / "balance")))
    return [points[level] for level in levels]


def decide(corner, name, common_mode, balance=0.0):
    decision = Decision(name, common_mode, balance)
    wave, release = stage_one(corner, decision)
    stage_two(corner, decision, wave, release)
    return decision


def static_case(corner, decision):
    rms, step = trnoise_setting(decision.density, decision.bandwidth)
    correlation = POLE_RATIO / (2 * math.pi * decision.bandwidth)
    capacitance = correlation / STATIC_LOAD
    settle = SETTLE_TIMES * correlation
    duration = settle + CORRELATION_TIMES * correlation
    deck = static_deck(corner, decision, rms, step, capacitance, duration)
    gain_path, output_path = run_ngspice(corner.folder / "static", deck, ["gain.txt", "output.txt"])
    spectrum = read_table(gain_path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    wave = read_table(output_path, ["time", "vd"])
    return static_agreement(spectrum, wave, decision.density, decision.bandwidth, settle)


def static_run(environment=os.environ):
    """Whether this run holds the static case: the typical corner without mismatch."""
    if not environment.get("SIGNOFF_CORNER"):
        raise BenchError("SIGNOFF_CORNER is not set, so the run that holds the static case is unknown")
    return environment["SIGNOFF_CORNER"] == STATIC_CORNER and not environment.get("SIGNOFF_SEED")


def main():
    try:
        corner = Corner.from_environment()
        static = static_run()
        levels = switching.load().common_modes(corner.vdd)
        ends = [levels[0], levels[-1]]
        decisions = []
        for name, common_mode, balance in zip(("first", "last"), ends, balances(corner, ends)):
            decision = decide(corner, name, common_mode, balance)
            decisions.append(decision)
            print(f"balance_{name}_mv = {balance * 1e3:.4f}")
            print(f"vn_{name}_mv = {decision.vn * 1e3:.4f}")
            print(f"vn_stage_one_{name}_mv = {decision.stage_one * 1e3:.4f}")
            print(f"vn_latch_{name}_mv = {decision.latch * 1e3:.4f}")
            print(f"t_int_{name}_ps = {decision.t_int * 1e12:.2f}")
            print(f"t_2_{name}_ps = {decision.t_2 * 1e12:.2f}")
            print(f"stage_one_gain_{name} = {decision.gain:.3f}")
        worst = larger(*decisions)
        print(f"vn_rms_mv = {worst.vn * 1e3:.4f}")
        if not static:
            return 0
        agreement, spread = static_case(corner, worst)
        print(f"noise_agreement = {agreement:.4f}")
        print(f"noise_agreement_sigma = {spread:.4f}")
    except (BenchError, switching.SchemeError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
