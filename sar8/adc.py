import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hearthlay import tech
from hearthlay.netlist import Subckt
from hearthlay.rst import list_table
from hearthlay.route import MARGIN, PITCH
from hearthlay.shapes import METALS, Canvas, min_area, via_pad
from sar8 import cdac, core, logic, sample, switching

NAME = "sar8_adc"
CODE = [f"d{k}" for k in range(logic.BITS - 1, -1, -1)]
PORTS = ["vdd", "vss", "vinp", "vinn", "clk", "pd", *CODE, "done"]
BUILD = Path("build")
# the core's nets in the flat extracted ADC, as signoff names an instance's nets
CORE_PREFIX = "xcore_"

# the comparator's outputs run up the axis between the two arrays, one each side of the core's supply stacks; the
# clocks and pd climb outside the arrays' left edge, so that no clock runs beside an output
OUTPUTS = ("outp", "outn")
CLOCKS = ("clk", "pd", "ck")
# these nets keep two pitches apart wherever the room allows, and the outputs twice that, because every femtofarad
# on outp and outn slows the latch
SPREAD = 2 * PITCH
OUTPUT_SPREAD = 2 * SPREAD

# nm: wires rising beside the cells stay this far outside the top-plate risers, so that none runs under a plate's
# TopMetal2
RISER_CLEARANCE = 1000
SUPPLY_WIDTH = 1000
SUPPLY_GAP = 500


class Placed:
    """A built cell copied into the ADC's layout, with the pins its labels named before they were stripped."""

    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins
        self.x = self.y = 0

    @property
    def box(self):
        return self.cell.bbox().moved(self.x, self.y)

    def pin(self, net):
        return self.pins[net][1].moved(self.x, self.y)

    def region(self, metal, inside=None):
        layout = self.cell.layout()
        found = db.Region(self.cell.begin_shapes_rec(layout.layer(*tech.layer(metal)))).moved(self.x, self.y)
        found.merge()
        return found if inside is None else found & db.Region(inside)

    def touching(self, metal, box):
        """The cell's metal that the box touches."""
        return self.region(metal).interacting(db.Region(box))

    def child_box(self, name):
        for instance in self.cell.each_inst():
            if self.cell.layout().cell(instance.cell_index).name == name:
                return instance.bbox().moved(self.x, self.y)
        raise tech.RuleError(f"{NAME}: {self.cell.name} places no {name}, which the ADC's wiring passes")


@dataclass
class Assembly:
    canvas: object
    core: Placed
    logic: Placed
    routes: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)


def load_sizes(path=core.SIZES, switch="plain", folder=BUILD, scheme=None):
    scheme = scheme or switching.load()
    folder = Path(folder)
    return {"core": core.load_sizes(path, scheme, switch), "scheme": scheme, "switch": switch,
            "core_gds": folder / "gds" / f"{core.NAME}-{switch}.gds",
            "logic_gds": folder / "gds" / f"{logic.NAME}.gds"}


def logic_ports(scheme):
    return logic.build(scheme).ports


def subckt(sizes):
    scheme = sizes["scheme"]
    cell = Subckt(NAME, PORTS)
    cell.add("CORE", core.ports(scheme), core.NAME)
    cell.add("LOGIC", logic_ports(scheme), logic.NAME)
    return cell


def cells(sizes):
    """The ADC and the core's cells; the loop's subcircuit is its own netlist of kit cells."""
    return core.cells(sizes["core"]) + [subckt(sizes)]


def shared(scheme):
    """Nets between the core and the loop, in the core's port order."""
    ports = set(logic_ports(scheme))
    return [net for net in core.ports(scheme) if net in ports]


def pairs(scheme):
    """Each p-side control with its n-side partner."""
    controls = [port for port, *_ in logic.controls(scheme)]
    return [(net, "cn" + net[2:]) for net in controls if net.startswith("cp")]


# built cells

def read_built(path, name, layout, make):
    path = Path(path)
    if not path.is_file():
        raise tech.RuleError(f"{NAME}: no built {name} at {path}; the ADC places built cells only, so {make} "
                             "must run first")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise tech.RuleError(f"{NAME}: {path} holds no cell {name}")
    if source.dbu != layout.dbu:
        raise tech.RuleError(f"{NAME}: {path} is drawn in {source.dbu} um units, not {layout.dbu} um")
    top = source.cell(name)
    names = {source.cell(index).name for index in top.called_cells()} | {name}
    if clashes := sorted(names & {cell.name for cell in layout.each_cell()}):
        raise tech.RuleError(f"{NAME}: {path} holds cells named as cells already placed ({', '.join(clashes)}); "
                             "two cells of one name would merge")
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    pins = labelled_pins(cell)
    core.strip_labels(cell)
    return Placed(cell, pins)


def labelled_pins(cell):
    """{net: (metal, pin box)} from the labels on the cell's own pins."""
    layout = cell.layout()
    names = {value: key for key, value in tech.layers().items()}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal, _, purpose = names.get((info.layer, info.datatype), "").partition(".")
        if purpose != "text" or metal not in METALS:
            continue
        pins = db.Region(cell.shapes(layout.layer(*tech.layer(metal, "pin"))))
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            spot = db.Box(shape.text.position(), shape.text.position()).enlarged(1, 1)
            under = [polygon.bbox() for polygon in pins.interacting(db.Region(spot)).each()]
            if not under:
                raise tech.RuleError(f"{NAME}: label {shape.text.string} of {cell.name} lies on no {metal} pin")
            found.setdefault(shape.text.string, (metal, under[0]))
    return found


def require(placed, nets):
    if missing := [net for net in nets if net not in placed.pins]:
        raise tech.RuleError(f"{NAME}: {placed.cell.name} has no pin {', '.join(missing)}, which the ADC wires")


# drawing

class Router:
    """Wires and via stacks in the ADC's cell, each kept under its net."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.half = via_pad(2, 1, 3)
        self.routes = {}

    def keep(self, net, layer, box):
        self.routes.setdefault(net, []).append((layer, box))
        return box

    def wire(self, net, metal, x1, y1, x2, y2, half=None):
        half = self.half if half is None else half
        box = self.canvas.rect(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        return self.keep(net, metal, box)

    def via(self, net, lower, upper, x, y):
        self.canvas.via(lower, upper, x, y)
        self.keep(net, f"via{lower}{upper}", db.Box(x, y, x, y))

    def rise(self, net, pin, y):
        """Metal2 from a loop pin up to a via at y, as wide as the pin so that the loop's own wires keep their
        space."""
        half = pin.width() // 2
        return self.wire(net, "Metal2", pin.center().x, pin.bottom + half, pin.center().x, y, half)


def layout(sizes, layout=None):
    if layout is None:
        layout = tech.new_layout()
    scheme = sizes["scheme"]
    placed_core = read_built(sizes["core_gds"], core.NAME, layout,
                             f"python3 -m sar8.build {core.NAME} --switch {sizes['switch']}")
    placed_logic = read_built(sizes["logic_gds"], logic.NAME, layout, "make logic")
    require(placed_core, core.ports(scheme))
    require(placed_logic, logic_ports(scheme))

    canvas = Canvas(layout, NAME)
    router = Router(canvas)
    half = router.half
    space = tech.metal_rules(2)["space"]
    reach = tech.snap_up(-(-min_area(3) // (4 * half)))
    assembly = Assembly(canvas, placed_core, placed_logic, router.routes)
    controls = [net for pair in pairs(scheme) for net in pair]

    # tracks below the core: a pair of controls to a track, then the outputs and clocks beside the code
    core_box = placed_core.box
    top = core_box.bottom - tech.snap_up(MARGIN + half)
    for rank, (p_net, n_net) in enumerate(pairs(scheme)):
        assembly.tracks[p_net] = assembly.tracks[n_net] = top - rank * PITCH
    lower = min(assembly.tracks.values()) - SPREAD
    outputs = [OUTPUTS[0]] + [None] * (OUTPUT_SPREAD // SPREAD - 1) + [OUTPUTS[1]]
    spread = outputs + sorted(CLOCKS, key=lambda net: placed_logic.pins[net][1].center().x)
    for group, pitch in ((spread, SPREAD), (CODE + ["done"], PITCH)):
        for rank, net in enumerate(group):
            if net:
                assembly.tracks[net] = lower - rank * pitch
    stub = min(assembly.tracks.values()) - tech.snap_up(reach + space + half)

    # the loop below, its controls centred on the axis
    p_side = [placed_logic.pins[net][1].center().x for net, _ in pairs(scheme)]
    n_side = [placed_logic.pins[net][1].center().x for _, net in pairs(scheme)]
    x = -(max(p_side) + min(n_side)) // 2
    placed_logic.x = x - x % tech.GRID
    metal_top = max(placed_logic.region(metal).bbox().top for metal in ("Metal2", "Metal3", "Metal4"))
    y = stub - reach - space - metal_top
    placed_logic.y = y - y % tech.GRID
    for placed in (placed_core, placed_logic):
        canvas.cell.insert(db.CellInstArray(placed.cell.cell_index(), db.Trans(placed.x, placed.y)))

    # controls: down from the core on Metal2, across on Metal3, up to the loop on Metal4
    for net in controls:
        track = assembly.tracks[net]
        pin, end = placed_core.pin(net), placed_logic.pin(net)
        core_x, logic_x = pin.center().x, end.center().x
        router.wire(net, "Metal2", core_x, track, core_x, pin.top - half)
        router.via(net, 2, 3, core_x, track)
        router.wire(net, "Metal3", core_x, track, logic_x, track)
        router.via(net, 3, 4, logic_x, track)
        router.wire(net, "Metal4", logic_x, stub, logic_x, track)
        router.via(net, 2, 4, logic_x, stub)
        router.rise(net, end, stub)

    # the clocks and pd round the arrays' left edge, the outputs up the axis
    left = draw_clocks(router, assembly)
    draw_outputs(router, assembly, space)

    # the code out to the right edge
    right = max(core_box.right, placed_logic.box.right)
    for net in CODE + ["done"]:
        end, track = placed_logic.pin(net), assembly.tracks[net]
        router.rise(net, end, track)
        router.via(net, 2, 3, end.center().x, track)
        router.wire(net, "Metal3", end.center().x, track, right - half, track)
        canvas.pin("Metal3", net, right - 2 * half, track - half, right, track + half)

    # the inputs out to the edges on their tracks
    for net, edge, sign in (("vinp", left, 1), ("vinn", right, -1)):
        pin = placed_core.pin(net)
        y = pin.center().y
        router.wire(net, "Metal2", pin.center().x, y, edge + sign * half, y)
        xs = sorted((edge, edge + sign * 2 * half))
        canvas.pin("Metal2", net, xs[0], y - half, xs[1], y + half)

    draw_supplies(router, assembly)
    return assembly


def draw_outputs(router, assembly, space):
    """outp and outn: across the channel to a column each side of the axis, up between the arrays, out under the
    core's supply bars below the sampling switches, up beside the cells, and in on Metal5 to their columns."""
    placed_core, placed_logic = assembly.core, assembly.logic
    half = router.half
    core_box = placed_core.box
    above = db.Box(core_box.left, placed_core.child_box(cdac.NAME).top, core_box.right, core_box.top)
    cells = db.Region()
    for metal in METALS[1:]:
        cells += placed_core.region(metal, above)
    outside = tech.snap_up(max(-cells.bbox().left, cells.bbox().right) + RISER_CLEARANCE + half)
    turn = placed_core.child_box(sample.NAME).bottom - space - half
    turn -= turn % tech.GRID

    level = min(placed_core.pin(net).center().y for net in OUTPUTS)
    for net, side in zip(OUTPUTS, (-1, 1)):
        pin = placed_core.pin(net)
        tap = db.Box(pin.center().x, level, pin.center().x, level).enlarged(half, half)
        if placed_core.touching("Metal3", pin).interacting(db.Region(tap)).is_empty():
            raise tech.RuleError(f"{NAME}: {net}'s Metal3 column does not reach {level / 1000:g} um, where both "
                                 "outputs are taken")
        track, end = assembly.tracks[net], placed_logic.pin(net)
        router.rise(net, end, track)
        router.via(net, 2, 3, end.center().x, track)
        column = side * OUTPUT_SPREAD
        router.wire(net, "Metal3", end.center().x, track, column, track)
        router.via(net, 2, 3, column, track)
        router.wire(net, "Metal2", column, track, column, turn)
        router.wire(net, "Metal2", column, turn, side * outside, turn)
        router.via(net, 2, 3, side * outside, turn)
        router.wire(net, "Metal3", side * outside, turn, side * outside, level)
        router.via(net, 3, 5, side * outside, level)
        router.wire(net, "Metal5", side * outside, level, pin.center().x, level)
        router.via(net, 3, 5, pin.center().x, level)


def draw_clocks(router, assembly):
    """clk, pd and ck: left across the channel, up outside the arrays and in on Metal5, the highest track turning
    up innermost; the left edge that they leave."""
    placed_core, placed_logic = assembly.core, assembly.logic
    half = router.half
    core_box = placed_core.box
    taps = {}
    for net in ("clk", "pd"):
        pin = placed_core.pin(net)
        taps[net] = (2, pin.center().x, pin.center().y, pin.center().y)
    pin = placed_core.pin("ck")
    trunk = placed_core.touching("Metal4", pin)
    if trunk.is_empty():
        raise tech.RuleError(f"{NAME}: the core's ck pin has no Metal4 trunk above it")
    # ck comes over the comparator and down the axis onto its trunk, so that it passes both halves alike
    taps["ck"] = (4, pin.center().x, trunk.bbox().top - half, tech.snap_up(core_box.top + MARGIN + half))

    inner = core_box.left - tech.snap_up(MARGIN + half)
    for rank, net in enumerate(sorted(CLOCKS, key=lambda net: -assembly.tracks[net])):
        x = inner - rank * SPREAD
        lower, tap_x, tap_y, height = taps[net]
        track, end = assembly.tracks[net], placed_logic.pin(net)
        router.rise(net, end, track)
        router.via(net, 2, 3, end.center().x, track)
        router.wire(net, "Metal3", end.center().x, track, x, track)
        router.wire(net, "Metal3", x, track, x, height)
        router.via(net, 3, 5, x, height)
        router.wire(net, "Metal5", x, height, tap_x, height)
        if height != tap_y:
            router.wire(net, "Metal5", tap_x, tap_y, tap_x, height)
        router.via(net, lower, 5, tap_x, tap_y)
        if net in PORTS:
            router.canvas.pin("Metal3", net, x - half, track - half, x + half, track + half)
    return inner - (len(CLOCKS) - 1) * SPREAD - half


def feed(placed_core, net, box):
    """Raise unless the box lies on the core's own metal of the net."""
    metal, pin = placed_core.pins[net][0], placed_core.pin(net)
    if not (db.Region(box) - placed_core.touching(metal, pin)).is_empty():
        raise tech.RuleError(f"{NAME}: the {net} feed at {box.to_dtype(tech.DBU)} um misses the core's {net} "
                             f"{metal}")


def draw_supplies(router, assembly):
    """vss from the loop's left strap straight up to the drivers' p ring; vdd from its right strap round the end
    of the p ring to the n ring's side."""
    canvas = router.canvas
    placed_core, placed_logic = assembly.core, assembly.logic
    half = SUPPLY_WIDTH // 2
    overlap = tech.metal_rules(1)["width"]
    vss_strap, vdd_strap = placed_logic.pin("vss"), placed_logic.pin("vdd")

    ring = placed_core.touching("Metal1", placed_core.pin("vss")).bbox()
    contact = db.Box(vss_strap.left, ring.bottom, vss_strap.right, ring.bottom + overlap)
    feed(placed_core, "vss", contact)
    router.keep("vss", "Metal1", canvas.rect("Metal1", vss_strap.left, vss_strap.top - SUPPLY_WIDTH,
                                             vss_strap.right, contact.top))

    ring = placed_core.touching("Metal1", placed_core.pin("vdd")).bbox()
    turn = min(assembly.tracks.values())
    beside = db.Box(ring.right, turn - SUPPLY_WIDTH, placed_core.box.right, ring.top)
    x = tech.snap_up(max(ring.right, placed_core.region("Metal1", beside).bbox().right) + SUPPLY_GAP + half)
    level = (ring.bottom + ring.top) // 2
    level -= level % tech.GRID
    contact = db.Box(ring.right - overlap, level - half, ring.right, level + half)
    feed(placed_core, "vdd", contact)
    for box in (db.Box(vdd_strap.left, vdd_strap.top - SUPPLY_WIDTH, vdd_strap.right, turn + half),
                db.Box(vdd_strap.left, turn - half, x + half, turn + half),
                db.Box(x - half, turn - half, x + half, level + half),
                db.Box(contact.left, level - half, x + half, level + half)):
        router.keep("vdd", "Metal1", canvas.rect("Metal1", box.left, box.bottom, box.right, box.top))

    for net, strap in (("vss", vss_strap), ("vdd", vdd_strap)):
        canvas.pin("Metal1", net, strap.left, strap.bottom, strap.right, strap.bottom + SUPPLY_WIDTH)


# the extracted ADC

def sides(scheme):
    """--side arguments of the DAC check: the core's plates and bit lines as the extracted ADC names them."""
    found = []
    for entry in core.sides(scheme):
        plate, _, groups = entry.partition("=")
        found.append(f"{CORE_PREFIX}{plate}=" + ",".join(CORE_PREFIX + group for group in groups.split(",")))
    return found


def read_devices(path):
    """{net: F} from the devices column of the table that python3 -m benches.studies.wiring prints."""
    from hearthlay.checks import wiring

    path = Path(path)
    if not path.is_file():
        raise wiring.CheckError(f"no device table at {path}; python3 -m benches.studies.wiring table on the "
                                f"extracted {NAME} writes it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([(number, stripped[4:])])
        elif stripped.startswith("- ") and rows:
            rows[-1].append((number, stripped[2:]))
    header = [cell for _, cell in rows[0]] if rows else []
    if "devices (fF)" not in header:
        raise wiring.CheckError(f"{path}: no table with a 'devices (fF)' column")
    column = header.index("devices (fF)")
    found = {}
    for cells in rows[1:]:
        net = cells[0][1].strip("`")
        if len(cells) != len(header):
            raise wiring.CheckError(f"{path} line {cells[0][0]}: the row of {net} has {len(cells)} cells, not "
                                    f"{len(header)}")
        number, text = cells[column]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise wiring.CheckError(f"{path} line {number}: {text!r} on {net} is not a capacitance in fF")
        found[net] = value * wiring.FEMTO
    return found


def wiring_table(netlist, core_netlist, logic_netlist, scheme, devices):
    """Each routed net's own device capacitance, its extracted wiring in the ADC, in the core and the loop alone,
    and the rest, the routing's, as an rst table."""
    from hearthlay.checks import wiring

    sums = [wiring.per_net(found) for found in (netlist, core_netlist, logic_netlist)]
    nets = [net for pair in pairs(scheme) for net in pair] + ["outp", "outn", "ck"]
    for found, values in zip((netlist, core_netlist, logic_netlist), sums):
        if missing := [net for net in nets if net not in values]:
            raise wiring.CheckError(f"{found.path}: no net {', '.join(missing)} in {found.name}")
    if missing := [net for net in nets if net not in devices]:
        raise wiring.CheckError(f"the device table gives no figure for {', '.join(missing)}")
    rows = [("net", "devices (fF)", "ADC (fF)", "core (fF)", "loop (fF)", "routing (fF)")]
    for net in nets:
        whole, inside, loop = (values[net] / wiring.FEMTO for values in sums)
        rows.append((f"``{net}``", f"{devices[net] / wiring.FEMTO:.2f}", f"{whole:.2f}", f"{inside:.2f}",
                     f"{loop:.2f}", f"{whole - inside - loop:.2f}"))
    return list_table(rows)


def main(argv=None):
    from hearthlay.checks import dac, wiring

    parser = argparse.ArgumentParser(prog="python3 -m sar8.adc")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="the DAC check on the extracted ADC's plates and bit lines")
    check.add_argument("netlist")
    table = commands.add_parser("wiring", help="wiring of the routed nets against the core's and the loop's own")
    for name in ("netlist", "core", "logic"):
        table.add_argument(name)
    table.add_argument("--devices", required=True, help="benches.studies.wiring's table of the extracted ADC")
    args, rest = parser.parse_known_args(argv)
    scheme = switching.load()
    if args.command == "check":
        return dac.main([args.netlist] + [f"--side={side}" for side in sides(scheme)] + rest)
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    try:
        found = [wiring.read(path) for path in (args.netlist, args.core, args.logic)]
        print(wiring_table(*found, scheme, read_devices(args.devices)))
    except wiring.CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
