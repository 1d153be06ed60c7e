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


PARTNERS = {"dip": "din", "din": "dip", "inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}

# tracks bottom up in each channel
ORDER = ["tail", "inp", "dip", "clk", "-", "outp", "outn", "-", "lt", "clkb"]

# widest tail line, and the least gate length drawn one short finger a line, in um
TAIL_LINE = 10.0
SHORT_TAIL = 2.0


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


def halves(name, kind, size, nets):
    """A device drawn as two mirrored halves, one each side of the axis."""
    from hearthlay.structures import Unit

    fingers = size["fingers"]
    if fingers % 2 == 0:
        return Unit(name, kind, round(size["w"] / 2, 6), size["l"], fingers // 2, nets)
    return Unit(name, kind, round(size["w"] / 2, 6), size["l"], fingers, nets)


def tail_lines(sizes):
    """The tail's fingers in lines stacked on the axis: one short finger a line where the gate is long enough
    to leave a column between its contact and each strip, else full lines no wider than TAIL_LINE."""
    from hearthlay.devices import check_mos
    from hearthlay.structures import Unit

    size = sizes["tail"]
    fingers = device_fingers(sizes, "tail")
    try:
        finger, length = check_mos("nmos", size["w"], size["l"], fingers)
    except tech.RuleError as error:
        raise tech.RuleError(f"MTAIL: {error}") from None
    nets = {"d": "tail", "g": "clk", "s": "vss"}
    if length >= SHORT_TAIL * 1000:
        return [Unit(f"MTAIL{k + 1}", "nmos", finger / 1000, size["l"], 1, dict(nets), short=True)
                for k in range(fingers)]
    per_line = max(1, min(fingers, int(TAIL_LINE * 1000 // (length + 700))))
    lines = []
    while fingers:
        count = min(per_line, fingers)
        lines.append(Unit(f"MTAIL{len(lines) + 1}", "nmos", round(finger * count / 1000, 6), size["l"], count,
                          dict(nets)))
        fingers -= count
    return lines


def rows(sizes):
    """The comparator's rows, bottom up, each symmetric: tail, input pair, latch NMOS, latch PMOS."""
    from hearthlay.symmetric import SymmetricRow
    from hearthlay.structures import Unit

    entry = sizes["input"]
    units = entry.get("units", 2)
    pair = [Unit(f"MINP{k + 1}", "nmos", round(entry["w"] / units, 6), entry["l"], entry["fingers"],
                 {"d": "dip", "g": "inp", "s": "tail"}) for k in range(units)]
    nets = {name: {"d": drain, "g": gate, "s": source} for name, _, _, drain, gate, source in TRANSISTORS}
    kinds = {name: (kind, entry) for name, kind, entry, *_ in TRANSISTORS}

    def unit(name):
        kind, entry = kinds[name]
        size = sizes[entry]
        return Unit(name, kind, size["w"], size["l"], size["fingers"], nets[name])

    def half(name):
        kind, entry = kinds[name]
        return halves(name, kind, sizes[entry], nets[name])

    return [
        SymmetricRow("tail", "p", "vss", centre=tail_lines(sizes), alternate=True, routes={"MTAIL1": {"g": "up"}}),
        SymmetricRow("pair", "p", "vss", units=pair),
        SymmetricRow("latch", "p", "vss", units=[unit("MLNP"), unit("MSP"), half("MCN")],
                  routes={"MLNP": {"g": "up"}, "MSP": {"g": "both"}, "MCN": {"g": "up"}}),
        SymmetricRow("latch", "n", "vdd", units=[unit("MLPP"), half("MLT"), half("MCP"), unit("MRP")], flipped=True,
                  routes={"MLPP": {"g": "down", "s": "down"}, "MLT": {"g": "down"}, "MCP": {"g": "down"},
                          "MRP": {"g": "down"}}),
    ]


def layout(sizes, layout=None):
    from hearthlay.symmetric import SymmetricBlock
    from hearthlay.shapes import Canvas

    if layout is None:
        layout = tech.new_layout()
    canvas = Canvas(layout, NAME)
    block = SymmetricBlock(canvas, PARTNERS, order=ORDER)
    for row in rows(sizes):
        block.add_row(row)
    block.build(PORTS)
    return canvas, block
