import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.common import BenchError, read_values, run_ngspice
from hearthlay import tech
from hearthlay.rst import list_table
from hearthlay.checks import wiring
from sar8 import build, comparator
from sizing.adc import SLOW_HOT, TYPICAL, SizingError
from sizing.extract import extract
from sizing.spice import header

CORNERS = (TYPICAL, SLOW_HOT)
NETLISTS = ("extracted", "schematic")
MEASURES = ("fall", "rise")
JOBS = 3
PICO = 1e-12
FEMTO = 1e-15

# the first clock inverter, total widths in um
FIRST = {"clock_n": 0.6, "clock_p": 1.2}


def scaled(sizes, multiple):
    sizes = copy.deepcopy(sizes)
    for entry, width in FIRST.items():
        sizes[entry]["w"] = round(width * multiple, 6)
        sizes[entry]["fingers"] = 1 if multiple == 1 else 2
    return sizes


def deck(header_path, netlist_path, vdd):
    half = vdd / 2
    return f"""\
* clkb edge
.include {header_path}
.include {netlist_path}
vdd vdd 0 {vdd:g}
vss vss 0 0
vclk clk 0 pulse(0 {vdd:g} 0.2n 20p 20p 2n 4n)
vinp inp 0 0.601
vinn inn 0 0.599
xc vdd vss clk inp inn outp outn {comparator.NAME}
cp outp 0 8f
cn outn 0 8f
.control
set num_threads=1
tran 1p 4.5n
meas tran fall trig v(clk) val={half:g} rise=1 targ v(xc.clkb) val={half:g} fall=1
meas tran rise trig v(clk) val={half:g} fall=1 targ v(xc.clkb) val={half:g} rise=1
print fall rise > edges.txt
quit
.endc
.end
"""


def read_edges(path):
    """fall and rise in s, each a positive delay; a measure that failed prints nothing and so is missing."""
    found = read_values(path, MEASURES)
    for name in MEASURES:
        if found[name] <= 0:
            raise BenchError(f"{path}: measure {name} = {found[name]:g} is not a positive delay")
    return {name: found[name] for name in MEASURES}


def edges(header_path, netlist_path, vdd, folder):
    (path,) = run_ngspice(folder, deck(Path(header_path).resolve(), Path(netlist_path).resolve(), vdd), ["edges.txt"])
    return read_edges(path)


def draw(sizes, folder):
    return build.write(comparator, sizes, folder / f"{comparator.NAME}.gds", folder / f"{comparator.NAME}.spice")


def extracted(gds, schematic, folder):
    extract(gds, schematic, folder)
    return folder / "extracted" / f"{comparator.NAME}.spice"


def gather(pool, calls):
    futures = [pool.submit(*call) for call in calls]
    try:
        return [future.result() for future in futures]
    except BaseException:
        for future in futures:
            future.cancel()
        raise


def study(multiples, folder, jobs=JOBS):
    """Rows of (multiple, corner, delays in s keyed by (netlist, measure), clkb wiring and total wiring in F)."""
    folder = Path(folder).resolve()
    base = comparator.load_sizes()

    # headers
    headers = {}
    for corner in CORNERS:
        headers[corner.name] = folder / "headers" / f"{corner.name}.spice"
        headers[corner.name].parent.mkdir(parents=True, exist_ok=True)
        headers[corner.name].write_text(f"* {corner.name}\n" + header(corner))

    # layouts, one at a time
    drawn = {multiple: draw(scaled(base, multiple), folder / f"x{multiple}") for multiple in multiples}

    with ThreadPoolExecutor(jobs) as pool:
        netlists = {}
        found = gather(pool, [(extracted, *drawn[multiple], folder / f"x{multiple}") for multiple in multiples])
        for multiple, path in zip(multiples, found):
            netlists[multiple] = {"extracted": path, "schematic": drawn[multiple][1]}

        # transients
        keys = [(multiple, corner, kind) for multiple in multiples for corner in CORNERS for kind in NETLISTS]
        found = gather(pool, [(edges, headers[corner.name], netlists[multiple][kind], corner.vdd,
                               folder / f"x{multiple}" / f"{corner.name}_{kind}") for multiple, corner, kind in keys])
        delays = dict(zip(keys, found))

    rows = []
    for multiple in multiples:
        netlist = wiring.read(netlists[multiple]["extracted"])
        if "clkb" not in netlist.nets:
            raise BenchError(f"{netlist.path}: no net clkb in {netlist.name}")
        clkb, whole = wiring.per_net(netlist)["clkb"], wiring.total(netlist)
        for corner in CORNERS:
            found = {(kind, name): delays[multiple, corner, kind][name] for kind in NETLISTS for name in MEASURES}
            rows.append((multiple, corner.name, found, clkb, whole))
    return rows


def columns(row):
    multiple, corner, delays, clkb, whole = row
    widths = "/".join(f"{width * multiple:g}" for width in FIRST.values())
    return ([f"{multiple}", widths, corner] + [f"{delays[kind, name] / PICO:.1f}" for kind in NETLISTS for name in MEASURES]
            + [f"{clkb / FEMTO:.2f}", f"{whole / FEMTO:.2f}"])


def lines(rows):
    heading = ["multiple", "clock_n/clock_p_um", "corner"] + [f"{name}_{kind}_ps" for kind in NETLISTS for name in MEASURES]
    found = [heading + ["clkb_wiring_ff", "total_wiring_ff"]]
    return [" ".join(cells) for cells in found + [columns(row) for row in rows]]


def table(rows):
    heading = ["multiple", "clock_n / clock_p (um)", "corner"]
    heading += [f"{name}, {kind} (ps)" for kind in NETLISTS for name in MEASURES]
    heading += ["clkb wiring (fF)", "total wiring (fF)"]
    return list_table([heading] + [columns(row) for row in rows])


def multiple_value(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole multiple of at least 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.clock_edge")
    parser.add_argument("--out", default="build/studies/clock_edge")
    parser.add_argument("--multiples", type=multiple_value, nargs="+", default=[1, 2, 3, 4],
                        help="widths of the clock inverter in units of the first one")
    parser.add_argument("--jobs", type=multiple_value, default=JOBS, help="extractions and ngspice runs at once")
    args = parser.parse_args(argv)
    multiples = list(dict.fromkeys(args.multiples))
    try:
        rows = study(multiples, args.out, args.jobs)
    except (BenchError, SizingError, tech.RuleError, wiring.CheckError) as error:
        print(f"clock_edge: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(rows)))
    print()
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
