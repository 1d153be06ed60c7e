import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice

WIRING_PREFIX = "cw"
FEMTO = 1e-15


class CheckError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: int


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    elements: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    @property
    def nets(self):
        found = dict.fromkeys(self.ports)
        for element in self.elements:
            found.update(dict.fromkeys(element.nodes))
        return list(found)

    @property
    def devices(self):
        return [element for element in self.elements if element.name.startswith("x")]


def lines_of(path, text):
    """(line number, text) of every statement, continuation lines joined and comments dropped."""
    statements = []
    for index, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise CheckError(f"{path} line {index}: a continuation line with nothing to continue")
            statements[-1][1] += " " + stripped[1:].strip()
            continue
        statements.append([index, stripped])
    return statements


def element(path, index, text):
    fields = text.lower().split()
    name = fields[0]
    if name.startswith("x"):
        positional = [item for item in fields[1:] if "=" not in item]
        if len(positional) < 2:
            raise CheckError(f"{path} line {index}: {text!r} is not 'Xname nodes... subcircuit'")
        parameters = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
        return Element(name, positional[:-1], positional[-1], parameters, index)
    count = 4 if name[0] == "m" else 2
    return Element(name, fields[1:1 + count], "", {}, index)


def capacitor(path, index, text):
    fields = text.split()
    if len(fields) != 4:
        raise CheckError(f"{path} line {index}: {text!r} is not 'Cname net net value'")
    name, first, second, written = fields
    if not name.lower().startswith(WIRING_PREFIX):
        raise CheckError(f"{path} line {index}: capacitor {name} is not a wiring capacitance (Cw...), so it"
                         f" would be left out of the sums")
    value = spice.number(written)
    if value is None:
        raise CheckError(f"{path} line {index}: value {written!r} of {name} is not a capacitance")
    if value < 0:
        raise CheckError(f"{path} line {index}: {name} = {written} is negative")
    if first.lower() == second.lower():
        raise CheckError(f"{path} line {index}: {name} joins {first} to itself")
    return name, first.lower(), second.lower(), value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    statements = lines_of(path, path.read_text(errors="replace"))

    heads = [position for position, (_, text) in enumerate(statements) if text.lower().startswith(".subckt")]
    if not heads:
        raise CheckError(f"{path}: no .subckt line, so this is not an extracted cell")
    if len(heads) > 1:
        raise CheckError(f"{path}: {len(heads)} subcircuits; the check reads a flat netlist with one")
    start = heads[0]
    ends = [position for position, (_, text) in enumerate(statements)
            if position > start and re.match(r"\.ends\b", text, re.I)]
    if not ends:
        raise CheckError(f"{path}: the .subckt on line {statements[start][0]} has no .ends")
    head = statements[start][1].lower().split()
    if len(head) < 2:
        raise CheckError(f"{path} line {statements[start][0]}: .subckt without a name")
    netlist = Netlist(path, head[1], [item for item in head[2:] if "=" not in item])

    for index, text in statements[start + 1:ends[0]]:
        if text.startswith("."):
            continue
        netlist.elements.append(element(path, index, text))
        if text[0] in "cC":
            netlist.capacitors.append(capacitor(path, index, text))
    if not netlist.capacitors:
        raise CheckError(f"{path}: no wiring capacitance (Cw...) in {netlist.name}; was it extracted without"
                         f" parasitics?")
    return netlist


def per_net(netlist):
    """Wiring on each net in F: every capacitance touching it, so a coupling counts on both its nets."""
    sums = dict.fromkeys(netlist.nets, 0.0)
    for _, first, second, value in netlist.capacitors:
        sums[first] += value
        sums[second] += value
    return sums


def total(netlist):
    return sum(value for *_, value in netlist.capacitors)


def mismatch(first, second):
    """Difference in percent of the larger."""
    larger = max(first, second)
    return 0.0 if larger == 0 else abs(first - second) / larger * 100


def check(netlist, pairs, match=None, limit=None):
    """Lines to print and the faults found; limit is the total in fF."""
    sums = per_net(netlist)
    for pair in pairs:
        if pair[0] == pair[1]:
            raise CheckError(f"pair {pair[0]}/{pair[1]} names one net twice")
        for net in pair:
            if net not in sums:
                raise CheckError(f"{netlist.path}: pair {pair[0]}/{pair[1]} names {net}, which is not a net of"
                                 f" {netlist.name} (nets: {' '.join(sorted(sums))})")

    lines = [f"{'net':<12}{'wiring (fF)':>12}"]
    lines += [f"{net:<12}{sums[net] / FEMTO:>12.2f}" for net in sorted(sums)]
    whole = total(netlist) / FEMTO
    lines.append(f"{'total':<12}{whole:>12.2f}" + (f"  limit {limit:g}" if limit is not None else ""))
    faults = []
    for first, second in pairs:
        apart = mismatch(sums[first], sums[second])
        lines.append(f"pair {first}/{second}: {sums[first] / FEMTO:.2f} and {sums[second] / FEMTO:.2f} fF,"
                     f" {apart:.2f} % apart" + (f", limit {match:g} %" if match is not None else ""))
        if match is not None and apart > match:
            faults.append(f"pair {first}/{second} differs by {apart:.2f} %, over {match:g} %")
    if limit is not None and whole > limit:
        faults.append(f"total wiring {whole:.2f} fF is over {limit:g} fF")
    return lines, faults


def limit_value(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a non-negative number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hearthlay.checks.wiring")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("NET", "NET"),
                        help="two nets whose wiring should match")
    parser.add_argument("--match", type=limit_value, help="largest difference of a pair, percent of the larger")
    parser.add_argument("--total", type=limit_value, help="largest total wiring, fF")
    args = parser.parse_args(argv)
    pairs = [(first.lower(), second.lower()) for first, second in args.pair]
    try:
        lines, faults = check(read(args.netlist), pairs, args.match, args.total)
    except CheckError as error:
        print(f"error: {error}")
        return 1
    return verdict(args.netlist, lines, faults)


def verdict(path, lines, faults):
    """Print a check's lines and faults; the exit code, 1 when a fault was found."""
    for line in lines:
        print(line)
    for fault in faults:
        print(f"fail: {fault}")
    print(f"{path}: {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
