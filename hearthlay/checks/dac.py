import argparse
import re
import sys
from dataclasses import dataclass, field

from .. import spice, tech
from . import wiring
from .wiring import CheckError

MODEL = "cap_cmim"
FEMTO = 1e-15
CORNERS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    line: int


@dataclass
class Side:
    """One top plate and its groups: {bit line: units}."""
    top: str
    groups: dict


@dataclass
class Figures:
    top: str
    unit: float
    model: float
    totals: dict = field(default_factory=dict)
    weights: dict = field(default_factory=dict)
    parasitic: float = 0.0
    array: float = 0.0
    other_mims: float = 0.0


def product(text, where):
    """A kit parameter written as a number or a product of numbers (0.9*1.5E-15)."""
    value = 1.0
    for part in text.split("*"):
        number = spice.number(part.strip())
        if number is None:
            raise CheckError(f"{where}: {text!r} is not a number or a product of numbers")
        value *= number
    return value


def mim_model(corner="typ", kit=tech.KIT):
    """(area capacitance in F/um2, perimeter capacitance in F/um) of cap_cmim, from the kit's model files."""
    if corner not in CORNERS:
        raise CheckError(f"unknown capacitor corner {corner!r}; known corners are {', '.join(CORNERS)}")
    try:
        folder = tech.kit_root(kit) / "libs.tech" / "ngspice" / "models"
    except tech.KitError as error:
        raise CheckError(str(error)) from None
    library, models = folder / "cornerCAP.lib", folder / "capacitors_mod.lib"
    for path in (library, models):
        if not path.is_file():
            raise CheckError(f"the kit has no {path}")
    section = re.search(rf"^\.LIB\s+{CORNERS[corner]}\s*$(.*?)^\.ENDL", library.read_text(), re.M | re.S | re.I)
    if not section:
        raise CheckError(f"{library}: no section {CORNERS[corner]}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section[1], re.M | re.I)
    if not area:
        raise CheckError(f"{library}: section {CORNERS[corner]} sets no cap_carea")
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", models.read_text(), re.M | re.I)
    if not core:
        raise CheckError(f"{models}: no model cmim_core")
    values = dict(item.split("=", 1) for item in core[1].split() if "=" in item)
    if values.get("CJ", "").lower() != "cap_carea" or "CJSW" not in values:
        raise CheckError(f"{models}: cmim_core is not CJ=cap_carea with a CJSW ({core[1].strip()})")
    return product(area[1], f"{library} cap_carea"), product(values["CJSW"], f"{models} CJSW")


def mim_capacitance(w, l, model):
    """The kit model's capacitance of one MIM, w and l in um: area and perimeter terms."""
    area, perimeter = model
    return area * w * l + perimeter * 2 * (w + l)


def read(path):
    """The extracted netlist with its MIMs read out: (netlist, [Mim])."""
    netlist = wiring.read(path)
    mims = []
    for element in netlist.devices:
        if element.model != MODEL:
            continue
        if len(element.nodes) != 2:
            raise CheckError(f"{path} line {element.line}: {element.name} has {len(element.nodes)} nodes, not a top"
                             " and a bottom plate")
        sizes = {}
        for key in ("w", "l"):
            text = element.parameters.get(key)
            value = spice.number(text) if text is not None else None
            if value is None or value <= 0:
                raise CheckError(f"{path} line {element.line}: {element.name} has {key} = {text!r}, not a size")
            sizes[key] = value * 1e6 if value < 1e-3 else value
        multiplier = element.parameters.get("m", "1")
        if spice.number(multiplier) != 1:
            raise CheckError(f"{path} line {element.line}: {element.name} has m = {multiplier!r}; the check counts"
                             " one MIM a line")
        mims.append(Mim(element.name, *element.nodes, sizes["w"], sizes["l"], element.line))
    if not mims:
        raise CheckError(f"{path}: no {MODEL} in {netlist.name}")
    return netlist, mims


def between(netlist, mims, net, model):
    """Every capacitance on net, by the net at its other end, in F: ({net: MIMs' model values}, {net: wiring})."""
    devices, wires = {}, {}
    for mim in mims:
        if net in (mim.top, mim.bottom) and mim.top != mim.bottom:
            other = mim.bottom if mim.top == net else mim.top
            devices[other] = devices.get(other, 0.0) + mim_capacitance(mim.w, mim.l, model)
    for _, first, second, value in netlist.capacitors:
        if net in (first, second):
            other = second if first == net else first
            wires[other] = wires.get(other, 0.0) + value
    return devices, wires


def figures(netlist, mims, side, model):
    """Each group's capacitance to the top plate, its weight in mean units, and the top plate's parasitic.

    A group's capacitance is its MIMs' model value and all the wiring between its bit line and the top plate. The
    parasitic is the top plate's wiring to every other net; MIMs whose bottom plate is no listed group (a fixed
    unit on a supply) are counted apart.
    """
    if side.top not in netlist.nets:
        raise CheckError(f"{netlist.path}: no net {side.top} in {netlist.name}")
    if not side.groups:
        raise CheckError(f"top plate {side.top}: no groups to weigh")
    devices, wires = between(netlist, mims, side.top, model)
    on_top = {net: devices.get(net, 0.0) + wires.get(net, 0.0) for net in set(devices) | set(wires)}
    result = Figures(side.top, 0.0, 0.0)
    for group, units in side.groups.items():
        if group not in netlist.nets:
            raise CheckError(f"{netlist.path}: no net {group} in {netlist.name}")
        if group not in on_top:
            raise CheckError(f"{netlist.path}: {group} has no capacitance to {side.top}")
        result.totals[group] = on_top[group]
    counted = sum(side.groups.values())
    result.unit = sum(result.totals.values()) / counted
    sizes = {(mim.w, mim.l) for mim in mims if mim.top == side.top and mim.bottom in side.groups}
    if len(sizes) != 1:
        raise CheckError(f"top plate {side.top}: its groups' MIMs are not all of one size ({sorted(sizes)})")
    result.model = mim_capacitance(*sizes.pop(), model)
    result.weights = {group: total / result.unit for group, total in result.totals.items()}
    result.array = sum(result.totals.values())
    result.parasitic = sum(value for other, value in wires.items() if other not in side.groups)
    result.other_mims = sum(value for other, value in devices.items() if other not in side.groups)
    return result


def check(results, sides, weight_limit=None, pair_limit=None, hand_limit=None):
    """Lines to print and the faults found.

    weight_limit is the largest error of a group's weight, in units; pair_limit the largest difference of two
    top plates' parasitics, in fF; hand_limit the largest part by which a group's capacitance may differ from its
    units times the model's unit (the hand calculation).
    """
    lines, faults = [], []
    for result, side in zip(results, sides):
        whole = result.array + result.other_mims
        lines.append(f"top plate {result.top}: unit {result.unit / FEMTO:.4f} fF extracted, "
                     f"{result.model / FEMTO:.4f} fF by the model; groups {result.array / FEMTO:.3f} fF, other MIMs "
                     f"{result.other_mims / FEMTO:.3f} fF; parasitic {result.parasitic / FEMTO:.3f} fF, "
                     f"{result.parasitic / whole * 100:.2f} % of the array")
        lines.append(f"{'group':<14}{'units':>6}{'to top (fF)':>13}{'weight':>10}{'error':>9}{'/ hand':>8}")
        for group, units in side.groups.items():
            total, weight = result.totals[group], result.weights[group]
            hand = total / (units * result.model)
            lines.append(f"{group:<14}{units:>6}{total / FEMTO:>13.3f}{weight:>10.4f}{weight - units:>+9.4f}"
                         f"{hand:>8.3f}")
            if weight_limit is not None and abs(weight - units) > weight_limit:
                faults.append(f"{group} weighs {weight:.4f} units against its {units}, off by more than "
                              f"{weight_limit:g}")
            if hand_limit is not None and abs(hand - 1) > hand_limit:
                faults.append(f"{group} has {total / FEMTO:.3f} fF to {result.top}, {hand:.3f} times its {units} "
                              f"units of {result.model / FEMTO:.4f} fF, beyond {hand_limit:g} of the hand figure")
    if pair_limit is not None and len(results) == 2:
        first, second = results
        apart = abs(first.parasitic - second.parasitic) / FEMTO
        lines.append(f"parasitics {first.top}/{second.top}: {first.parasitic / FEMTO:.3f} and "
                     f"{second.parasitic / FEMTO:.3f} fF, {apart:.3f} fF apart, limit {pair_limit:g} fF")
        if apart > pair_limit:
            faults.append(f"top plates {first.top} and {second.top} differ by {apart:.3f} fF of parasitic, over "
                          f"{pair_limit:g} fF")
    return lines, faults


def side_argument(text):
    """TOP=GROUP:UNITS,GROUP:UNITS,..."""
    top, separator, rest = text.partition("=")
    if not separator or not top:
        raise argparse.ArgumentTypeError(f"{text!r} is not TOP=GROUP:UNITS,...")
    groups = {}
    for item in rest.split(","):
        name, colon, units = item.partition(":")
        if not colon or not units.isdigit() or int(units) < 1 or name.lower() in groups:
            raise argparse.ArgumentTypeError(f"{item!r} in {text!r} is not GROUP:UNITS with whole units, once each")
        groups[name.lower()] = int(units)
    return Side(top.lower(), groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hearthlay.checks.dac")
    parser.add_argument("netlist")
    parser.add_argument("--side", type=side_argument, action="append", required=True,
                        help="a top plate and its groups, TOP=GROUP:UNITS,...")
    parser.add_argument("--weight", type=wiring.limit_value, help="largest weight error of a group, units")
    parser.add_argument("--pair", type=wiring.limit_value, help="largest difference of two top plates' parasitics, fF")
    parser.add_argument("--hand", type=wiring.limit_value,
                        help="largest part by which a group may differ from units times the model's unit")
    args = parser.parse_args(argv)
    if args.pair is not None and len(args.side) != 2:
        parser.error("--pair compares two top plates; give two --side")
    try:
        netlist, mims = read(args.netlist)
        model = mim_model()
        results = [figures(netlist, mims, side, model) for side in args.side]
        lines, faults = check(results, args.side, args.weight, args.pair, args.hand)
    except CheckError as error:
        print(f"error: {error}")
        return 1
    return wiring.verdict(args.netlist, lines, faults)


if __name__ == "__main__":
    sys.exit(main())
