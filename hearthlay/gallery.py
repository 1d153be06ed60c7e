"""The library's gallery: every primitive at its least legal size, a typical size and a large one, each a cell of
its own with its ports labelled, and the schematic that the library writes for it. signoff/library.toml signs
them off through drc and lvs."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import devices, netlist, structures, tech
from .shapes import Canvas

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "library.toml"
FOLDER = "build/library"
NOTE = "written by python3 -m hearthlay.gallery config, do not edit"


@dataclass
class Case:
    name: str
    primitive: str
    size: dict


def case(primitive, grade, **size):
    return Case(f"lib_{primitive}_{grade}", primitive, size)


# least: the kit's floor in every value that has one (the symmetric block's tail: the fewest 0.15 um fingers that
# give a centre line its three columns); narrow: the floor of a rectangle, one side at its least
CASES = [
    case("nmos", "least", w=0.15, l=0.13),
    case("nmos", "typical", w=2.0, l=0.13, fingers=2),
    case("nmos", "large", w=40.0, l=1.0, fingers=8),
    case("pmos", "least", w=0.15, l=0.13),
    case("pmos", "typical", w=2.0, l=0.13, fingers=2),
    case("pmos", "large", w=40.0, l=1.0, fingers=8),
    case("short_nmos", "least", w=0.15, l=0.3),
    case("short_nmos", "typical", w=0.45, l=2.0),
    case("short_nmos", "large", w=4.0, l=20.0),
    case("short_pmos", "least", w=0.15, l=0.3),
    case("short_pmos", "typical", w=0.45, l=2.0),
    case("short_pmos", "large", w=4.0, l=20.0),
    case("ptap", "least", w=0.44, l=0.44),
    case("ptap", "narrow", w=0.3, l=0.635),
    case("ptap", "typical", w=1.0, l=1.0),
    case("ptap", "large", w=10.0, l=2.0),
    case("ntap", "least", w=0.35, l=0.35),
    case("ntap", "narrow", w=0.3, l=0.41),
    case("ntap", "typical", w=1.0, l=1.0),
    case("ntap", "large", w=10.0, l=2.0),
    case("ring_p", "least", w=0.56, l=0.56),
    case("ring_p", "narrow", w=0.37, l=0.87),
    case("ring_p", "typical", w=5.0, l=3.0),
    case("ring_p", "large", w=40.0, l=20.0),
    case("ring_n", "least", w=0.39, l=0.39),
    case("ring_n", "narrow", w=0.21, l=0.715),
    case("ring_n", "typical", w=5.0, l=3.0),
    case("ring_n", "large", w=40.0, l=20.0),
    case("pair_abba", "least", kind="nmos", w=0.3, l=0.13, fingers=1, units=2),
    case("pair_abba", "typical", kind="nmos", w=4.0, l=0.15, fingers=2, units=2),
    case("pair_abba", "large", kind="pmos", w=32.0, l=1.0, fingers=4, units=4),
    case("pair_abab", "least", kind="nmos", w=0.15, l=0.13, fingers=1, units=1),
    case("pair_abab", "typical", kind="pmos", w=2.0, l=0.15, fingers=2, units=2),
    case("pair_abab", "large", kind="nmos", w=16.0, l=0.5, fingers=4, units=2),
    case("mirror", "least", kind="nmos", w=0.15, l=0.13, counts=[1, 1]),
    case("mirror", "typical", kind="nmos", w=0.15, l=1.0, counts=[1, 4]),
    case("mirror", "split", kind="pmos", w=0.3, l=0.5, counts=[1, 1, 2]),
    case("mirror", "large", kind="nmos", w=4.0, l=2.0, fingers=2, counts=[2, 8]),
    case("symmetric", "least", tail={"w": 0.75, "l": 0.13, "fingers": 5}, pair={"w": 0.15, "l": 0.13, "fingers": 1}),
    case("symmetric", "typical", tail={"w": 0.45, "l": 2.0, "lines": 4}, pair={"w": 1.0, "l": 0.15, "fingers": 2}),
    case("symmetric", "large", tail={"w": 8.0, "l": 0.5, "fingers": 8}, pair={"w": 4.0, "l": 0.5, "fingers": 4},
         units=2),
    case("symmetric", "mirror", mirror={"w": 0.15, "l": 1.0, "counts": [2, 8]}),
    case("symmetric", "wells", wells={"w": 0.3, "l": 0.13, "fingers": 1}),
    case("switch", "least", n={"w": 0.15, "l": 0.13}, p={"w": 0.15, "l": 0.13}, driver_n={"w": 0.15, "l": 0.13},
         driver_p={"w": 0.15, "l": 0.13}),
    case("switch", "typical", n={"w": 1.2, "l": 0.13}, p={"w": 2.4, "l": 0.13, "fingers": 2},
         driver_n={"w": 0.3, "l": 0.13}, driver_p={"w": 0.6, "l": 0.13}),
    case("switch", "large", n={"w": 8.0, "l": 0.13, "fingers": 4}, p={"w": 16.0, "l": 0.13, "fingers": 8},
         driver_n={"w": 1.0, "l": 0.13, "fingers": 2}, driver_p={"w": 2.0, "l": 0.13, "fingers": 2}),
]

SYMMETRIC_PARTNERS = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}
SYMMETRIC_PORTS = ["vss", "bias", "inp", "inn", "outp", "outn"]
# ports of the mirror and wells cases
MIRROR_PORTS = ["vss", "bias", "tail"]
WELLS_PORTS = ["vdd", "inp", "inn", "outp", "outn"]


def draw(entry, layout):
    """The case's top cell in layout, its subcircuit and its ports."""
    size, primitive = dict(entry.size), entry.primitive
    if primitive in ("nmos", "pmos", "short_nmos", "short_pmos"):
        kind = primitive.removeprefix("short_")
        fingers = size.get("fingers", 1)
        canvas, _ = structures.single(layout, kind, size["w"], size["l"], fingers, short=primitive.startswith("short"),
                                      name=entry.name)
        return canvas, netlist.mos_subckt(kind, size["w"], size["l"], fingers, entry.name), ["d", "g", "s", "b"]
    if primitive in ("ptap", "ntap"):
        device = devices.tap(layout, primitive, size["w"], size["l"], name=entry.name)
        box = device.terminals["t"]
        device.canvas.pin("Metal1", "t", box.left, box.bottom, box.right, box.top)
        return device.canvas, netlist.tap_subckt(primitive, size["w"], size["l"], entry.name), ["t", "b"]
    if primitive in ("ring_p", "ring_n"):
        kind = primitive[-1]
        canvas = Canvas(layout, entry.name)
        inner = db.Box(0, 0, tech.to_nm(size["w"], "w"), tech.to_nm(size["l"], "l"))
        guard = structures.ring(layout, kind, inner, "t", entry.name.removeprefix("lib_ring_"))
        canvas.place(guard.canvas)
        outer = guard.outer
        canvas.pin("Metal1", "t", outer.left, outer.bottom, outer.right, outer.bottom + guard.width)
        cell = netlist.ring_subckt(f"{kind}tap", round(inner.width() / 1000, 3), round(inner.height() / 1000, 3))
        cell.name = entry.name
        return canvas, cell, ["t", "b"]
    if primitive in ("pair_abba", "pair_abab"):
        style = primitive[-4:].upper()
        args = (size["kind"], size["w"], size["l"], size["fingers"], size["units"])
        canvas, _ = structures.pair(layout, *args, style=style, name=entry.name)
        return canvas, netlist.pair_subckt(*args, name=entry.name), ["da", "db", "ga", "gb", "s", "b"]
    if primitive == "mirror":
        args = (size["kind"], size["w"], size["l"], size["counts"], size.get("fingers", 1))
        found = structures.mirror(layout, *args, name=entry.name)
        outputs = [f"d{index}" for index in range(1, len(size["counts"]))]
        return found.canvas, netlist.mirror_subckt(*args, name=entry.name), ["g", *outputs, "s", "b"]
    if primitive == "symmetric":
        return symmetric(entry, layout)
    if primitive == "switch":
        found = structures.switch(layout, size, name=entry.name)
        return found.canvas, netlist.switch_subckt(size, entry.name), list(found.ports)
    raise tech.RuleError(f"case {entry.name}: unknown primitive {primitive!r}")


def symmetric_rows(entry):
    """A differential pair on its tail: the tail on the axis, the pair's units mirrored either side of it. The
    mirror case is a current mirror split over the two sides, and the wells case two PMOS rows in n rings with no
    track between them."""
    from .structures import Unit, mirror_side
    from .symmetric import SymmetricRow

    if "mirror" in entry.size:
        size = entry.size["mirror"]
        nets = [{"d": "bias", "g": "bias", "s": "vss"}, {"d": "tail", "g": "bias", "s": "vss"}]
        side = mirror_side("nmos", size["w"], size["l"], size["counts"], nets, ["MDIODE", "MSRC"])
        return [SymmetricRow("mirror", "p", "vss", units=side, routes={"MDIODE": {"g": "up"}, "MSRC": {"g": "up"}})]
    if "wells" in entry.size:
        size = entry.size["wells"]
        tied = [Unit("MDUMMY", "pmos", size["w"], size["l"], size["fingers"], {"d": "vdd", "g": "vdd", "s": "vdd"})]
        pair = [Unit("MINP", "pmos", size["w"], size["l"], size["fingers"], {"d": "outp", "g": "inp", "s": "vdd"})]
        return [SymmetricRow("tied", "n", "vdd", units=tied),
                SymmetricRow("pair", "n", "vdd", units=pair, routes={"MINP": {"g": "up"}})]

    tail, pair = entry.size["tail"], entry.size["pair"]
    units = entry.size.get("units", 1)
    nets = {"d": "tail", "g": "bias", "s": "vss"}
    if "lines" in tail:
        lines = [Unit(f"MTAIL{k + 1}", "nmos", tail["w"], tail["l"], 1, dict(nets), short=True)
                 for k in range(tail["lines"])]
    else:
        lines = [Unit("MTAIL1", "nmos", tail["w"], tail["l"], tail["fingers"], dict(nets))]
    side = [Unit(f"MINP{k + 1}", "nmos", pair["w"], pair["l"], pair["fingers"], {"d": "outp", "g": "inp", "s": "tail"})
            for k in range(units)]
    return [SymmetricRow("tail", "p", "vss", centre=lines, alternate="lines" in tail, routes={"MTAIL1": {"g": "up"}}),
            SymmetricRow("pair", "p", "vss", units=side)]


def symmetric(entry, layout):
    from .devices import MODELS
    from .symmetric import SymmetricBlock

    canvas = Canvas(layout, entry.name)
    block = SymmetricBlock(canvas, SYMMETRIC_PARTNERS, order=["tail", "inp", "outp", "-", "bias"])
    rows = symmetric_rows(entry)
    ports = MIRROR_PORTS if "mirror" in entry.size else WELLS_PORTS if "wells" in entry.size else SYMMETRIC_PORTS
    for row in rows:
        block.add_row(row)
    block.build(ports)
    cell = netlist.Subckt(entry.name, ports)
    for row in rows:
        for unit in row.centre:
            cell.add(unit.name, [unit.nets[key] for key in "dgs"] + [row.ring_net], MODELS[unit.kind], w=unit.w, l=unit.l,
                     ng=unit.fingers, m=1)
        for unit in row.units:
            mate = unit.name.replace("P", "N", 1) if "P" in unit.name else unit.name + "R"
            for side, name in (("left", unit.name), ("right", mate)):
                nets = [unit.nets[key] if side == "left" else SYMMETRIC_PARTNERS.get(unit.nets[key], unit.nets[key])
                        for key in "dgs"]
                bulk = row.ring_net
                cell.add(name, nets + [bulk], MODELS[unit.kind], w=unit.w, l=unit.l, ng=unit.fingers, m=1)
    return canvas, cell, ports


def build(folder=FOLDER, cases=CASES):
    """Each case's GDS and schematic under folder; the paths written."""
    folder = Path(folder)
    written = []
    for entry in cases:
        layout = tech.new_layout()
        try:
            _, cell, _ = draw(entry, layout)
        except tech.RuleError as error:
            raise tech.RuleError(f"case {entry.name}: {error}") from None
        for sub, suffix in (("gds", "gds"), ("spice", "spice")):
            (folder / sub).mkdir(parents=True, exist_ok=True)
        gds, spice = folder / "gds" / f"{entry.name}.gds", folder / "spice" / f"{entry.name}.spice"
        layout.write(str(gds))
        spice.write_text(cell.text())
        written += [gds, spice]
    return written


def ports(entry):
    return draw(entry, tech.new_layout())[2]


def config_text(cases=CASES, folder=FOLDER):
    lines = [f"# {NOTE}", "# every primitive of the library at its least legal size, a typical size and a large one",
             'kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]",
             f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/spice/{{cell}}.spice"']
    for entry in cases:
        lines += ["", "[[cell]]", f'name = "{entry.name}"', "row = false", f'ports = "{" ".join(ports(entry))}"']
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hearthlay.gallery")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("build", help="write every case's GDS and schematic")
    step.add_argument("--out", default=FOLDER)
    step = steps.add_parser("config", help="write signoff/library.toml, or with --check compare it")
    step.add_argument("--check", action="store_true")
    options = parser.parse_args(arguments)
    try:
        if options.step == "build":
            written = build(options.out)
            print(f"wrote {len(written) // 2} cases under {options.out}")
        else:
            text = config_text()
            if options.check:
                if not CONFIG.is_file() or CONFIG.read_text() != text:
                    print(f"error: {CONFIG} differs from the gallery's cases; run python3 -m hearthlay.gallery config",
                          file=sys.stderr)
                    return 1
                print(f"{CONFIG} holds the gallery's {len(CASES)} cases")
            else:
                CONFIG.write_text(text)
                print(f"wrote {CONFIG}")
    except (tech.RuleError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
