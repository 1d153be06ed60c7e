import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.common import BenchError, check_core_netlist, read_values, run_ngspice
from hearthlay.checks import wiring
from sar8 import core, switching
from sizing.adc import COLD, SLOW_HOT, SizingError
from sizing.spice import header

CORNERS = (SLOW_HOT, COLD)
NAMES = ("plate_p", "plate_n", "input_p", "input_n")
RESULTS = "plates.txt"

# differential V: the slowest input of the sizing run sizing-ce1846de8f at slow_hot, and one just above mid-scale,
# where a transmission gate is weakest
SLOWEST = 0.1777148
MID = 0.0005

# ns: hold from the operating point, then one sample of 50 ns read 2 ns after clk falls
HOLD = 20.0
SAMPLE = 25.0
TRACK = 50.0
READ = 2.0
EDGE = 0.1
HALF = 0.5


@dataclass
class Result:
    corner: str
    error_p: float
    error_n: float
    error: float


def lsb(vdd, gain):
    return vdd * gain / 128


def levels(vdd, gain, difference):
    """(vinp, vinn) at the start, at opposite full scale, and at the test input."""
    middle = vdd / 2
    start = (middle - vdd * gain / 2, middle + vdd * gain / 2)
    test = (middle + difference / 2, middle - difference / 2)
    return start, test


def control_level(port, vdd):
    if port.endswith("_vss"):
        return vdd
    if port.endswith("_vdd"):
        return 0.0
    raise BenchError(f"control {port} ends in neither _vss nor _vdd, so its sampling level is unknown")


def check_input(difference, vdd, gain):
    if not math.isfinite(difference) or difference <= 0:
        raise BenchError(f"--input = {difference:g} V: the test input must be a positive number, because the "
                         f"inputs start at negative full scale")
    if difference >= vdd * gain:
        raise BenchError(f"--input = {difference:g} V lies at or past full scale, vdd g = {vdd * gain:g} V")


def deck(netlist, corner, scheme, difference):
    vdd = corner.vdd
    ports = core.ports(scheme)
    (start_p, start_n), (test_p, test_n) = levels(vdd, scheme.array_gain, difference)
    fall = SAMPLE + TRACK
    lines = [f"* {core.NAME} sampling at {corner.name}", header(corner).rstrip(),
             f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vpd pd 0 0", "vck ck 0 0",
             f"vclk clk 0 pwl(0 {vdd:g} {HOLD:g}n {vdd:g} {HOLD + EDGE:g}n 0 {SAMPLE:g}n 0 "
             f"{SAMPLE + EDGE:g}n {vdd:g} {fall:g}n {vdd:g} {fall + EDGE:g}n 0)"]
    for port, before, after in (("vinp", start_p, test_p), ("vinn", start_n, test_n)):
        lines.append(f"v{port} {port} 0 pwl(0 {before:.9g} {SAMPLE:g}n {before:.9g} {SAMPLE + EDGE:g}n {after:.9g})")
    for port in ports[7:-2]:
        lines.append(f"v{port} {port} 0 {control_level(port, vdd):g}")
    lines.append(f"xcore {' '.join(ports)} {core.NAME}")

    read = fall + READ
    lines += [".control", "set num_threads=1", f"tran 10p {read + 1:g}n",
              f"meas tran plate_p find v(xcore.topp) at={read:g}n",
              f"meas tran plate_n find v(xcore.topn) at={read:g}n",
              f"meas tran input_p find v(vinp) at={read:g}n",
              f"meas tran input_n find v(vinn) at={read:g}n",
              f"print {' '.join(NAMES)} > {RESULTS}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(path, corner, gain):
    values = read_values(path, NAMES)
    error_p = values["plate_p"] - values["input_p"]
    error_n = values["plate_n"] - values["input_n"]
    return Result(corner.name, error_p, error_n, (error_p - error_n) / lsb(corner.vdd, gain))


def verdict(error):
    return "within LSB/2" if abs(error) <= HALF else "past LSB/2"


def report(results):
    lines = [f"{result.corner}: topp {result.error_p * 1e3:+.3f} mV, topn {result.error_n * 1e3:+.3f} mV, "
             f"differential {result.error:+.4f} LSB against LSB/2" for result in results]
    worst = max(results, key=lambda result: abs(result.error))
    lines.append(f"worst {worst.corner}: {worst.error:+.4f} LSB, {verdict(worst.error)}")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.core_settle")
    parser.add_argument("netlist", help="the extracted sar8_core")
    parser.add_argument("--input", type=float, action="append", help="differential test input, V; may repeat "
                        f"(default {SLOWEST * 1e3:g} and {MID * 1e3:g} mV)")
    parser.add_argument("--out", default="build/studies/core_settle")
    args = parser.parse_args(argv)
    try:
        scheme = switching.load()
        check_core_netlist(args.netlist, scheme)
        inputs = args.input or [SLOWEST, MID]
        for corner in CORNERS:
            for difference in inputs:
                check_input(difference, corner.vdd, scheme.array_gain)

        results = []
        for difference in inputs:
            for corner in CORNERS:
                folder = Path(args.out) / f"{corner.name}_{difference * 1e3:g}mV"
                (path,) = run_ngspice(folder, deck(args.netlist, corner, scheme, difference), [RESULTS])
                result = measure(path, corner, scheme.array_gain)
                result.corner = f"{corner.name} at {difference * 1e3:g} mV"
                results.append(result)
        lines, _ = report(results)
    except (BenchError, wiring.CheckError, switching.SchemeError, SizingError) as error:
        print(f"core_settle: {error}", file=sys.stderr)
        return 1
    print(f"{core.NAME} sampling switches, {args.netlist}, each input from negative full scale")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
