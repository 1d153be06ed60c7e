import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# this tree's sar8, ahead of any installed copy
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hearthlay import tech
from sar8 import cdac, logic, switching

BENCH = Path(__file__).with_name("sar8_logic_tb.v")
MODELS = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
TOOLS = ["iverilog", "vvp"]
SECONDS = 60
SHOWN = 20


class BenchError(RuntimeError):
    pass


def packed(values, width):
    return "{" + ", ".join(f"{width}'d{value}" for value in reversed(values)) + "}"


def include(scheme):
    """The scheme's groups and the loop's control ports, as the bench reads them."""
    groups = cdac.switched(scheme)
    names = [port for port, *_ in logic.controls(scheme)]
    lines = [f"// written by benches/logic/run.py from the {scheme.name} scheme, do not edit",
             f"localparam integer GROUPS = {len(groups)};",
             f"localparam integer UNITS = {scheme.units};",
             f"localparam real GAIN = {scheme.array_gain!r};",
             f"localparam real INPUT_COMMON_MODE = {scheme.input_common_mode!r};",
             "",
             "// a side's switched groups, the first in the lowest bits",
             f"localparam [8*GROUPS-1:0] GROUP_BIT = {packed([bit for _, bit, _, _ in groups], 8)};",
             f"localparam [8*GROUPS-1:0] GROUP_UNITS = {packed([units for *_, units in groups], 8)};",
             f"localparam [GROUPS-1:0] GROUP_AT_VDD = {packed([int(level == 'vdd') for _, _, level, _ in groups], 1)};",
             "",
             "function string control_name(input integer index);",
             "  case (index)"]
    lines += [f"    {index}: control_name = \"{name}\";" for index, name in enumerate(names)]
    lines += ["  endcase",
              "endfunction",
              "",
              "`define CONTROLS " + ", ".join(f".{name}(control[{index}])" for index, name in enumerate(names))]
    return "\n".join(lines) + "\n"


def result(text):
    """(passed, checks or failures, failure lines) from the bench's output."""
    failures = [line for line in text.splitlines() if line.startswith("fail:")]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    if match := re.fullmatch(r"PASS (\d+) checks", last):
        count = int(match[1])
        if count == 0 or failures:
            raise BenchError(f"the bench ends {last!r} but printed {len(failures)} failures")
        return True, count, failures
    if match := re.fullmatch(r"FAIL (\d+) failures", last):
        count = int(match[1])
        if count == 0 or count != len(failures):
            raise BenchError(f"the bench ends {last!r} but printed {len(failures)} failure lines")
        return False, count, failures
    raise BenchError(f"the bench's last line is {last!r}, not PASS <count> checks or FAIL <count> failures")


def run(command, what):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish in {SECONDS} s") from None


def bench(folder, scheme):
    for tool in TOOLS:
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the path; the bench needs Icarus Verilog")
    if not BENCH.is_file():
        raise BenchError(f"no bench {BENCH}")
    models = [tech.kit_file(model) for model in MODELS]
    folder = Path(folder)
    logic.write(folder, scheme)
    netlist = folder / f"{logic.NAME}.v"
    if not netlist.is_file():
        raise BenchError(f"sar8.logic wrote no {netlist}")
    (folder / "scheme.vh").write_text(include(scheme))

    compiled = folder / "sar8_logic_tb.vvp"
    compiled.unlink(missing_ok=True)
    build = run(["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled), str(BENCH), str(netlist),
                 *map(str, models)], "iverilog")
    log = build.stdout + build.stderr
    (folder / "compile.log").write_text(log)
    if build.returncode != 0 or not compiled.is_file():
        errors = [line for line in log.splitlines() if "error" in line] or log.splitlines()
        raise BenchError(f"iverilog exited with {build.returncode}, all of it in {folder / 'compile.log'}:\n"
                         + "\n".join(errors[:SHOWN]))

    start = time.monotonic()
    simulation = run(["vvp", "-n", str(compiled)], "vvp")
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}; see {folder / 'run.log'}")
    return (*result(simulation.stdout), seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/logic/run.py")
    parser.add_argument("--out", default="build/logic_tb")
    parser.add_argument("--scheme", help="a scheme of the switching list other than the chosen one")
    args = parser.parse_args(argv)
    try:
        scheme = switching.load(args.scheme)
        passed, count, failures, seconds = bench(args.out, scheme)
    except (BenchError, tech.RuleError, tech.KitError, switching.SchemeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in failures[:SHOWN]:
        print(line)
    if len(failures) > SHOWN:
        print(f"and {len(failures) - SHOWN} more failures in {Path(args.out) / 'run.log'}")
    verdict = f"PASS {count} checks" if passed else f"FAIL {count} failures"
    print(f"{logic.NAME}_tb, {scheme.name} scheme: {verdict} in {seconds:.2f} s")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
