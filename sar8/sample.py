import tomllib
from pathlib import Path

from hearthlay import tech
from hearthlay.devices import MODELS
from hearthlay.netlist import Subckt

NAME = "sar8_sample"
PORTS = ["vdd", "vss", "clk", "pd", "vinp", "vinn", "topp", "topn"]
SIZES = Path(__file__).with_name("sizes.toml")
SIDES = ("p", "n")

# tracks bottom up between the two rows; the input and the top plate lie at opposite ends, since a moving input
# would couple onto the held plate
ORDER = ["vinp", "clk", "pd", "clkbp", "stackp", "gatep", "gatebp", "topp"]


def side_nets(side):
    return {"vin": f"vin{side}", "top": f"top{side}", "gate": f"gate{side}", "gateb": f"gateb{side}",
            "clkb": f"clkb{side}", "stack": f"stack{side}"}


def partners():
    found = {}
    for key, net in side_nets("p").items():
        mate = side_nets("n")[key]
        found[net], found[mate] = mate, net
    return found


def load_sizes(path=SIZES):
    try:
        table = tomllib.loads(Path(path).read_text())["sample"]
    except FileNotFoundError:
        raise tech.RuleError(f"no sizes file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise tech.RuleError(f"{path}: no readable [sample] table ({error})") from None
    from hearthlay.structures import inverter_size, switch_sizes

    if set(table) != {"switch", "gate", "clock"}:
        raise tech.RuleError(f"{path}: [sample] holds {', '.join(sorted(table))}; it needs exactly switch, gate "
                             "and clock")
    switch_sizes(table["switch"], f"{path}: sample.switch")
    for entry in ("gate", "clock"):
        if not isinstance(table[entry], dict) or set(table[entry]) != {"n", "p"}:
            raise tech.RuleError(f"{path}: sample.{entry} needs an n and a p size")
        for key in ("n", "p"):
            inverter_size(table[entry][key], f"{path}: sample.{entry}.{key}")
    return table


def size(entry):
    return {"w": entry["w"], "l": entry["l"], "fingers": entry.get("fingers", 1)}


def devices(sizes, side):
    """(name, kind, size, drain, gate, source) of one side's devices, from the axis outward."""
    nets = side_nets(side)
    gate, clock, switch = sizes["gate"], sizes["clock"], sizes["switch"]
    return [
        ("MNC", "nmos", clock["n"], nets["clkb"], "clk", "vss"),
        ("MNA", "nmos", gate["n"], nets["gate"], nets["clkb"], "vss"),
        ("MNB", "nmos", gate["n"], nets["gate"], "pd", "vss"),
        ("MND", "nmos", switch["driver_n"], nets["gateb"], nets["gate"], "vss"),
        ("MNS", "nmos", switch["n"], nets["top"], nets["gate"], nets["vin"]),
        ("MPC", "pmos", clock["p"], nets["clkb"], "clk", "vdd"),
        ("MPA", "pmos", gate["p"], nets["stack"], nets["clkb"], "vdd"),
        ("MPB", "pmos", gate["p"], nets["gate"], "pd", nets["stack"]),
        ("MPD", "pmos", switch["driver_p"], nets["gateb"], nets["gate"], "vdd"),
        ("MPS", "pmos", switch["p"], nets["top"], nets["gateb"], nets["vin"]),
    ]


def subckt(sizes):
    cell = Subckt(NAME, PORTS)
    for side in SIDES:
        for name, kind, entry, drain, gate, source in devices(sizes, side):
            bulk = "vss" if kind == "nmos" else "vdd"
            entry = size(entry)
            cell.add(f"{name}{side.upper()}", [drain, gate, source, bulk], MODELS[kind], w=entry["w"], l=entry["l"],
                     ng=entry["fingers"], m=1)
    return cell


def rows(sizes):
    from hearthlay.structures import Unit, switch_units
    from hearthlay.symmetric import SymmetricRow

    nets = side_nets("p")
    switch_n, switch_p = switch_units(sizes["switch"], {"a": nets["vin"], "b": nets["top"], "en": nets["gate"],
                                                        "enb": nets["gateb"], "vss": "vss", "vdd": "vdd"})
    logic = {}
    for name, kind, entry, drain, gate, source in devices(sizes, "p"):
        entry = size(entry)
        logic[name] = Unit(name, kind, entry["w"], entry["l"], entry["fingers"], {"d": drain, "g": gate, "s": source})
    n_units = [logic["MNC"], logic["MNA"], logic["MNB"], switch_n[1], switch_n[0]]
    p_units = [logic["MPC"], logic["MPA"], logic["MPB"], switch_p[1], switch_p[0]]
    n_routes = {unit.name: {"g": "up", "s": "up"} for unit in n_units}
    p_routes = {unit.name: {"g": "down", "s": "down"} for unit in p_units}
    for routes, units in ((n_routes, n_units), (p_routes, p_units)):
        for unit in units:
            if unit.nets["s"] in ("vss", "vdd"):
                del routes[unit.name]["s"]
    # the gate's column between the switch's drain and source, which would otherwise couple
    columns = {switch_n[0].name: "dgs", switch_p[0].name: "dgs"}
    return [SymmetricRow("switch_n", "p", "vss", units=n_units, routes=n_routes, columns=columns),
            SymmetricRow("switch_p", "n", "vdd", units=p_units, flipped=True, routes=p_routes, columns=columns)]


def layout(sizes, layout=None):
    from hearthlay.shapes import Canvas
    from hearthlay.symmetric import SymmetricBlock

    if layout is None:
        layout = tech.new_layout()
    canvas = Canvas(layout, NAME)
    block = SymmetricBlock(canvas, partners(), order=ORDER)
    for row in rows(sizes):
        block.add_row(row)
    block.build(PORTS)
    return canvas, block
