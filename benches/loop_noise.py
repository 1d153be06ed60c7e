import argparse
import math
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sar8 import core, switching

from . import loop_offsets, loop_weights, noise, offset
from .common import BenchError, Corner, check_core_netlist, read_table, read_values, run_ngspice

# the comparator's stage-one drains and the top plates in the flat extracted core
DIP = f"xcore.{core.COMPARATOR_PREFIX}dip"
DIN = f"xcore.{core.COMPARATOR_PREFIX}din"
TOPP = "xcore.topp"
TOPN = "xcore.topn"
WAVE = ["time", "v(ck)", f"v({DIP})", f"v({DIN})", "v(outp)", "v(outn)", f"v({TOPP})", f"v({TOPN})"]
# the noise bench's names for the same columns
NAMES = dict(zip(WAVE, noise.WAVE + ["topp", "topn"]))

# the released plates float: an inductor holds each at its level at DC and leaves it open in the noise band
PLATE_HOLD = 1e9
# the transients' longest step; noise.TIME_STEP (2 ps) gives the same figures within 0.1% at typical, at 3.5 times the cost
TIME_STEP = 20e-12


@dataclass
class Held:
    """One decision of the noise bench's method, and the plates' levels (V) at the middle of each window."""
    decision: noise.Decision
    plates: dict = field(default_factory=dict)
    latch_plates: dict = field(default_factory=dict)


@dataclass
class Measured:
    decisions: list
    cpu: float

    @property
    def worst(self):
        return noise.larger(*self.decisions)


def top(title, header, netlist, vdd, scheme, common_mode, difference, clocks):
    lines = [f"* {core.NAME}: {title}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vpd pd 0 0", *clocks,
             f"vvinp vinp 0 dc {common_mode + difference / 2:.9g}",
             f"vvinn vinn 0 dc {common_mode - difference / 2:.9g}"]
    for control, *_ in loop_weights.groups(scheme):
        lines.append(f"v{control} {control} 0 {loop_weights.sampling_level(control, vdd):g}")
    lines.append(f"xcore {' '.join(core.ports(scheme))} {core.NAME}")
    return lines


def sampling(vdd):
    """clk falls and ck rises as in benches.loop_offsets, the plates sampled first."""
    fall, edge, rise = loop_offsets.FALL, loop_offsets.EDGE, loop_offsets.RISE
    return [f"vclk clk 0 pwl(0 {vdd:g} {fall!r} {vdd:g} {fall + edge!r} 0)",
            f"vck ck 0 pwl(0 0 {rise!r} 0 {rise + offset.CLOCK_EDGE!r} {vdd:g})"]


def held(vdd):
    return ["vclk clk 0 0", f"vck ck 0 {vdd:g}"]


def transient_deck(header, netlist, vdd, scheme, decisions, device):
    """Both decision transients of each decision, the difference above its switching point and below it, from one
    session; decision.txt and reversed.txt of each under its name."""
    width, length, fingers = device
    window = loop_offsets.RISE + noise.DECISION_WINDOW
    first = decisions[0]
    lines = top(f"decisions at {', '.join(f'{one.common_mode:.4f}' for one in decisions)} V", header, netlist, vdd,
                scheme, first.common_mode, first.balance + noise.DIFFERENTIAL, sampling(vdd))
    lines += [f"vreference reference 0 {vdd / 2:g}",
              f"xreference reference reference 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              *offset.stop_lines(vdd),
              "op",
              "let threshold = @n.xreference.nsg13_lv_nmos[vth]",
              "print threshold > threshold.txt"]
    for decision in decisions:
        for name, difference in (("decision", noise.DIFFERENTIAL), ("reversed", -noise.DIFFERENTIAL)):
            plus = decision.common_mode + (decision.balance + difference) / 2
            minus = decision.common_mode - (decision.balance + difference) / 2
            lines += [f"alter vvinp dc = {plus:.9g}", f"alter vvinn dc = {minus:.9g}",
                      f"tran {TIME_STEP!r} {window!r} 0 {TIME_STEP!r}",
                      f"wrdata {decision.name}_{name}.txt {' '.join(WAVE[1:])}",
                      "destroy"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def plate_holds(plates):
    lines = []
    for side, node in (("p", TOPP), ("n", TOPN)):
        lines += [f"ltop{side} {node} tophold{side} {PLATE_HOLD}", f"vtop{side} tophold{side} 0 {plates[side]:.9g}"]
    return lines


def noise_deck(header, netlist, vdd, scheme, one):
    # stage one held at its mid-integration drains as in the noise bench, the plates at their levels then; a current
    # between the plates is the noise input, and the ac run gives the drains' split per volt between the plates
    decision = one.decision
    sweep = f"dec {noise.POINTS_PER_DECADE} {noise.START_FREQUENCY} {2 * decision.bandwidth}"
    lines = top(f"stage one held at {decision.common_mode:.4f} V", header, netlist, vdd, scheme,
                decision.common_mode, 0.0, held(vdd))
    lines += [f"lholdp {DIP} holdp {noise.HOLD_INDUCTANCE}", f"vholdp holdp 0 {decision.hold_p:.9g}",
              f"lholdn {DIN} holdn {noise.HOLD_INDUCTANCE}", f"vholdn holdn 0 {decision.hold_n:.9g}",
              *plate_holds(one.plates),
              f"iplate {TOPN} {TOPP} dc 0 ac 1",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op",
              f"noise v({DIP},{DIN}) iplate {sweep}",
              "setplot noise1",
              "wrdata output.txt onoise_spectrum",
              f"ac dec {noise.POINTS_PER_DECADE} {noise.START_FREQUENCY} {4 * decision.bandwidth}",
              f"let split = mag((v({DIP}) - v({DIN})) / (v({TOPP}) - v({TOPN})))",
              "wrdata split.txt split",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def latch_deck(header, netlist, vdd, scheme, one):
    decision = one.decision
    lines = top(f"stage two held at {decision.common_mode:.4f} V", header, netlist, vdd, scheme,
                decision.common_mode, 0.0, held(vdd))
    lines += [f"vdip {DIP} 0 dc {decision.drain_p:.9g} ac 1", f"vdin {DIN} 0 dc {decision.drain_n:.9g}",
              f"lholdp outp holdp {noise.HOLD_INDUCTANCE}", f"vholdp holdp 0 {decision.out_p:.9g}",
              f"lholdn outn holdn {noise.HOLD_INDUCTANCE}", f"vholdn holdn 0 {decision.out_n:.9g}",
              *plate_holds(one.latch_plates),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op",
              f"noise v(outp,outn) vdip dec {noise.POINTS_PER_DECADE} {noise.START_FREQUENCY} "
              f"{2 * decision.latch_bandwidth}",
              "setplot noise1",
              "wrdata latch.txt inoise_spectrum",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wave(path):
    table = read_table(path, WAVE)
    return {NAMES[name]: values for name, values in table.items()}


def referred(output, split):
    """Stage one's input density (V/rtHz) at each frequency: the drains' noise over their split per plate volt, that
    split taken from the ac sweep at the noise sweep's frequencies over log f (the two sweeps step differently)."""
    frequency, density = noise.spectrum_checked(output["frequency"], output["onoise_spectrum"])
    at, gain = noise.spectrum_checked(split["frequency"], split["split"])
    if not (at[0] <= frequency[0] * (1 + 1e-9) and frequency[-1] <= at[-1] * (1 + 1e-9)):
        raise BenchError(f"the ac sweep, {at[0]:.4g} to {at[-1]:.4g} Hz, does not span the noise sweep, "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(gain <= 0):
        raise BenchError("the drains' split per volt between the plates is zero at some frequency, so the noise "
                         "cannot be referred to the plates")
    gain = np.exp(np.interp(np.log(frequency), np.log(at), np.log(gain)))
    return frequency, density / gain


def transients(header, netlist, vdd, scheme, ones, folder):
    """{name: (wave, reversed wave)} of each decision, and the threshold of an input device (V)."""
    decisions = [one.decision for one in ones]
    names = ["threshold.txt"] + [f"{one.name}_{kind}.txt" for one in decisions for kind in ("decision", "reversed")]
    paths = run_ngspice(folder / "decisions", transient_deck(header, netlist, vdd, scheme, decisions,
                                                             noise.input_device()), names)
    threshold = read_values(paths[0], ["threshold"])["threshold"]
    waves = {one.name: (read_wave(paths[1 + 2 * k]), read_wave(paths[2 + 2 * k])) for k, one in enumerate(decisions)}
    return waves, threshold


def stage_one(header, netlist, vdd, scheme, one, waves, threshold, folder):
    decision = one.decision
    wave, reversed_wave = waves
    start, end = noise.integration_window(wave["time"], wave["v(clk)"], wave["v(xcomp.dip)"], wave["v(xcomp.din)"],
                                          wave["v(outp)"], wave["v(outn)"], vdd, threshold)
    middle = (start + end) / 2
    decision.t_int = end - start
    decision.gain = noise.stage_one_gain(wave, reversed_wave, end)
    decision.hold_p, decision.hold_n = (float(np.interp(middle, wave["time"], wave[key]))
                                        for key in ("v(xcomp.dip)", "v(xcomp.din)"))
    one.plates = {side: float(np.interp(middle, wave["time"], wave[f"top{side}"])) for side in ("p", "n")}

    output_path, split_path = run_ngspice(folder / f"{decision.name}_noise",
                                          noise_deck(header, netlist, vdd, scheme, one),
                                          ["output.txt", "split.txt"])
    frequency, density = referred(read_table(output_path, ["frequency", "onoise_spectrum"]),
                                  read_table(split_path, ["frequency", "split"]))
    power = noise.band_power(frequency, density, decision.bandwidth)
    decision.stage_one = math.sqrt(power)
    decision.density = power / decision.bandwidth
    return wave, end


def stage_two(header, netlist, vdd, scheme, one, wave, release, folder):
    decision = one.decision
    time = wave["time"]
    decided = noise.latch_window(time, wave["v(outp)"], wave["v(outn)"], release, vdd)
    decision.t_2 = decided - release
    middle = (release + decided) / 2
    decision.drain_p, decision.drain_n, decision.out_p, decision.out_n = (
        float(np.interp(middle, time, wave[node])) for node in ("v(xcomp.dip)", "v(xcomp.din)", "v(outp)", "v(outn)"))
    one.latch_plates = {side: float(np.interp(middle, time, wave[f"top{side}"])) for side in ("p", "n")}
    path, = run_ngspice(folder / f"{decision.name}_latch", latch_deck(header, netlist, vdd, scheme, one),
                        ["latch.txt"])
    decision.latch = noise.latch_share(path, decision)


def measure(header, netlist, vdd, folder, scheme, points):
    """The comparator's input-referred noise inside the extracted core at the first and the last decision's common
    mode, each about its switching point there (V, from benches.loop_offsets on the same netlist)."""
    check_core_netlist(netlist, scheme)
    levels = scheme.common_modes(vdd)
    if len(points) != len(levels):
        raise BenchError(f"{len(points)} switching points for the {len(levels)} decisions of scheme {scheme.name}")
    folder = Path(folder) / "noise"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ones = [Held(noise.Decision(name, levels[index], points[index])) for name, index in (("first", 0),
                                                                                        ("last", len(levels) - 1))]
    waves, threshold = transients(header, netlist, vdd, scheme, ones, folder)
    for one in ones:
        wave, release = stage_one(header, netlist, vdd, scheme, one, waves[one.decision.name], threshold, folder)
        stage_two(header, netlist, vdd, scheme, one, wave, release, folder)
    found = [one.decision for one in ones]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Measured(found, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)


def report(measured):
    lines = []
    for decision in measured.decisions:
        name = decision.name
        lines += [f"core_vn_{name}_mv = {decision.vn * 1e3:.4f}",
                  f"core_vn_stage_one_{name}_mv = {decision.stage_one * 1e3:.4f}",
                  f"core_vn_latch_{name}_mv = {decision.latch * 1e3:.4f}",
                  f"core_t_int_{name}_ps = {decision.t_int * 1e12:.2f}",
                  f"core_t_2_{name}_ps = {decision.t_2 * 1e12:.2f}",
                  f"core_stage_one_gain_{name} = {decision.gain:.3f}"]
    lines += [f"core_vn_rms_mv = {measured.worst.vn * 1e3:.4f}", f"noise_cpu_s = {measured.cpu:.2f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop_noise")
    parser.add_argument("--scheme", default="chosen",
                        help="a scheme of the switching list, or chosen (the default) for the list's choice")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        scheme = switching.load(None if args.scheme == "chosen" else args.scheme)
        points = loop_offsets.measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme)
        measured = measure(corner.header, corner.netlist, corner.vdd, corner.folder, scheme, points.offsets)
    except (BenchError, switching.SchemeError) as error:
        print(f"loop_noise: {error}", file=sys.stderr)
        return 1
    for line in report(measured):
        print(line)
    print(f"offsets_cpu_s = {points.cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
