import tomllib
from pathlib import Path

from hearthlay import tech
from hearthlay.devices import MODELS
from hearthlay.netlist import Subckt

NAME = "sar8_comparator"
PORTS = ["vdd", "vss", "clk", "inp", "inn", "outp", "outn"]
SIZES = Path(__file__).with_name("sizes.toml")

# name, kind, size entry, drain, gate, source
TRANSISTORS = [
    ("MINP", "nmos", "input", "dip", "inp", "tail"),
    ("MINN", "nmos", "input", "din", "inn", "tail"),
    ("MTAIL", "nmos", "tail", "tail", "clk", "vss"),
    ("MRP", "pmos", "reset1", "dip", "clk", "vdd"),
    ("MRN", "pmos", "reset1", "din", "clk", "vdd"),
    ("MSP", "nmos", "reset2", "outp", "dip", "vss"),
    ("MSN", "nmos", "reset2", "outn", "din", "vss"),
    ("MLNP", "nmos", "latch_n", "outp", "outn", "vss"),
    ("MLNN", "nmos", "latch_n", "outn", "outp", "vss"),
    ("MLPP", "pmos", "latch_p", "outp", "outn", "lt"),
    ("MLPN", "pmos", "latch_p", "outn", "outp", "lt"),
    ("MLT", "pmos", "latch_tail", "lt", "clkb", "vdd"),
    ("MCN", "nmos", "clock_n", "clkb", "clk", "vss"),
    ("MCP", "pmos", "clock_p", "clkb", "clk", "vdd"),
]


# tracks bottom up and trunks outward; each differential pair between two vss shields
ORDER = ["vss*", "dip", "din", "vss*", "outp", "outn", "vss*", "inp", "inn", "vss*", "tail", "lt", "clkb", "clk", "vdd"]


def load_sizes(path=SIZES):
    try:
        sizes = tomllib.loads(Path(path).read_text())["comparator"]
    except FileNotFoundError:
        raise tech.RuleError(f"no sizes file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise tech.RuleError(f"{path}: no readable [comparator] table ({error})") from None
    needed = {entry for _, _, entry, *_ in TRANSISTORS}
    if missing := sorted(needed - set(sizes)):
        raise tech.RuleError(f"{path}: [comparator] lacks {', '.join(missing)}")
    for entry in needed:
        size = sizes[entry]
        for key in ("l", "fingers"):
            if key not in size:
                raise tech.RuleError(f"{path}: comparator.{entry} has no {key}")
        if ("w" in size) == ("finger" in size):
            raise tech.RuleError(f"{path}: comparator.{entry} needs either w (total width) or finger (one finger's "
                                 "width), not both or neither")
        if "finger" in size:
            finger, count = size.pop("finger"), device_fingers(sizes, entry)
            if isinstance(finger, bool) or not isinstance(finger, (int, float)) or finger <= 0:
                raise tech.RuleError(f"{path}: comparator.{entry} finger = {finger!r} is not a positive width in um")
            size["w"] = round(finger * count, 6)
    return sizes


def device_fingers(sizes, entry):
    size = sizes[entry]
    return size["fingers"] * size.get("units", 1)


def subckt(sizes):
    cell = Subckt(NAME, PORTS)
    for name, kind, entry, drain, gate, source in TRANSISTORS:
        size = sizes[entry]
        bulk = "vss" if kind == "nmos" else "vdd"
        cell.add(name, [drain, gate, source, bulk], MODELS[kind], w=size["w"], l=size["l"],
                 ng=device_fingers(sizes, entry), m=1)
    return cell


def rows(sizes):
    """The comparator's rows, bottom up: the input pair, the other NMOS devices, the PMOS devices."""
    from hearthlay.structures import Unit, pair_units

    entry = sizes["input"]
    pair = pair_units("nmos", entry["w"], entry["l"], entry["fingers"], entry.get("units", 2),
                      {"d": "dip", "g": "inp", "s": "tail"}, {"d": "din", "g": "inn", "s": "tail"}, "ABBA", "MIN")
    others = {"nmos": [], "pmos": []}
    for name, kind, entry, drain, gate, source in TRANSISTORS:
        if entry == "input":
            continue
        size = sizes[entry]
        others[kind].append(Unit(name, kind, size["w"], size["l"], size["fingers"], {"d": drain, "g": gate, "s": source}))
    return [("pair", pair, "p", "vss"), ("nmos", others["nmos"], "p", "vss"), ("pmos", others["pmos"], "n", "vdd")]


def layout(sizes, layout=None):
    import klayout.db as db

    from hearthlay.route import Block
    from hearthlay.shapes import Canvas

    if layout is None:
        layout = db.Layout()
        layout.dbu = tech.DBU
    canvas = Canvas(layout, NAME)
    block = Block(canvas, order=ORDER)
    for name, units, ring_kind, ring_net in rows(sizes):
        block.add_row(name, units, ring_kind, ring_net)
    block.build(PORTS)
    return canvas, block
