import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import tech

CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
SITE = "CoreSite"
FILLS = ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")
POWER = ("VDD", "VSS")
# room left and right of the rows for the supply straps, and above them for the pins, nm
STRAP = 1000
STRAP_ROOM = 1920  # four Metal2 pitches, so that the die's edge keeps the tracks on the pins' pitch
PIN_ROOM = 1500
PIN_LAYER = "Metal2"
PIN_WIDTH = 200
PIN_LENGTH = 800
ROUTING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    width: int
    height: int


@dataclass
class Placed:
    name: str
    cell: str
    x: int
    y: int
    flipped: bool


@dataclass
class Placement:
    """Cells in rows on the site, row 0 at y = 0, odd rows flipped so that neighbours share a rail."""
    site: tuple
    width: int
    rows: int
    cells: list = field(default_factory=list)

    @property
    def height(self):
        return self.rows * self.site[1]


def micron(text):
    return round(float(text) * 1000)


@lru_cache(maxsize=None)
def macros(kit=tech.KIT):
    """{cell: Macro} and the site's (width, height) in nm, from the kit's cell LEF."""
    path = tech.kit_file(CELL_LEF, kit)
    text = path.read_text()
    found = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if size:
            found[name] = Macro(name, micron(size[1]), micron(size[2]))
    site = re.search(rf"^SITE\s+{SITE}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S)
    if not site:
        site_text = tech.kit_file(TECH_LEF, kit).read_text()
        site = re.search(rf"^SITE\s+{SITE}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", site_text, re.M | re.S)
    if not found or not site:
        raise tech.KitError(f"{path}: no MACRO sizes or no SITE {SITE}")
    return found, (micron(site[1]), micron(site[2]))


def fills(gap, site, cells):
    """Fill cells, widest first, that cover gap nm exactly."""
    if gap % site[0]:
        raise RowError(f"a gap of {gap} nm is no whole number of {site[0]} nm sites")
    chosen, left = [], gap
    for name in FILLS:
        width = cells[name].width
        while left >= width:
            chosen.append(name)
            left -= width
    if left:
        raise RowError(f"a gap of {gap} nm leaves {left} nm that no fill cell covers")
    return chosen


def place(instances, width=None, rows=None, kit=tech.KIT):
    """instances: (name, cell) in the order they go along the rows. Give the row width (um) or the row count."""
    cells, site = macros(kit)
    if not instances:
        raise RowError("no instances to place")
    for name, cell in instances:
        if cell not in cells:
            raise RowError(f"instance {name} is a {cell}, which the kit's LEF does not hold")
        if cells[cell].height != site[1]:
            raise RowError(f"instance {name} ({cell}) is {cells[cell].height} nm high, not one {SITE} row")
    total = sum(cells[cell].width for _, cell in instances)
    if width is None:
        if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
            raise RowError(f"rows = {rows!r}: give a row width in um or a whole number of rows")
        row_width = math.ceil(total / rows / site[0]) * site[0]
        row_width += site[0] * math.ceil(max(cells[cell].width for _, cell in instances) / site[0])
    else:
        row_width = tech.to_nm(width, "row width")
        if row_width % site[0]:
            raise RowError(f"row width {width} um is no whole number of {site[0] / 1000:g} um sites")
    if widest := [(name, cell) for name, cell in instances if cells[cell].width > row_width]:
        name, cell = widest[0]
        raise RowError(f"instance {name} ({cell}, {cells[cell].width / 1000:g} um) is wider than the row of "
                       f"{row_width / 1000:g} um")

    placement = Placement(site, row_width, 0)
    row, x = 0, 0
    for name, cell in instances:
        if x + cells[cell].width > row_width:
            fill_row(placement, row, x, site, cells)
            row, x = row + 1, 0
        placement.cells.append(Placed(name, cell, x, row * site[1], row % 2 == 1))
        x += cells[cell].width
    fill_row(placement, row, x, site, cells)
    placement.rows = row + 1
    if rows is not None and placement.rows > rows:
        raise RowError(f"{len(instances)} cells take {placement.rows} rows of {row_width / 1000:g} um, over {rows}")
    return placement


def fill_row(placement, row, x, site, cells):
    for number, name in enumerate(fills(placement.width - x, site, cells)):
        placement.cells.append(Placed(f"fill_{row}_{number}", name, x, row * site[1], row % 2 == 1))
        x += cells[name].width


def die(placement):
    return (-STRAP_ROOM, 0, placement.width + STRAP_ROOM, placement.height + PIN_ROOM)


# routing pitch of each layer (the kit's technology LEF), tracks laid from the die's corner
PITCHES = {"Metal1": 420, "Metal2": 480, "Metal3": 420, "Metal4": 480, "Metal5": 420}


def pin_places(placement, ports, pitch=PITCHES[PIN_LAYER]):
    """x of each signal port's pin along the top edge, evenly spread on the Metal2 pitch."""
    if not ports:
        return {}
    slots = placement.width // pitch - 1
    if len(ports) > slots:
        raise RowError(f"{len(ports)} pins do not fit along a top edge of {placement.width / 1000:g} um "
                       f"({slots} Metal2 tracks)")
    step = slots / len(ports)
    return {port: pitch * (1 + int(step * (index + 0.5))) for index, port in enumerate(ports)}


def def_text(design, placement, connections, inputs, outputs):
    """A placed DEF: rows, components, pins along the top edge and the nets. connections: {net: [(instance, pin)]}."""
    left, bottom, right, top = die(placement)
    sites = placement.width // placement.site[0]
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( {left} {bottom} ) ( {right} {top} ) ;"]
    for row in range(placement.rows):
        orientation = "FS" if row % 2 else "N"
        lines.append(f"ROW row_{row} {SITE} 0 {row * placement.site[1]} {orientation} DO {sites} BY 1 "
                     f"STEP {placement.site[0]} 0 ;")
    lines.append(f"COMPONENTS {len(placement.cells)} ;")
    for cell in placement.cells:
        lines.append(f"- {cell.name} {cell.cell} + FIXED ( {cell.x} {cell.y} ) {'FS' if cell.flipped else 'N'} ;")
    lines.append("END COMPONENTS")

    ports = inputs + outputs
    places = pin_places(placement, ports)
    y = placement.height + PIN_ROOM - PIN_LENGTH // 2
    lines.append(f"PINS {len(ports)} ;")
    for port in ports:
        direction = "INPUT" if port in inputs else "OUTPUT"
        lines.append(f"- {port} + NET {port} + DIRECTION {direction} + USE SIGNAL + PORT + LAYER {PIN_LAYER} "
                     f"( {-PIN_WIDTH // 2} {-PIN_LENGTH // 2} ) ( {PIN_WIDTH // 2} {PIN_LENGTH // 2} ) "
                     f"+ FIXED ( {places[port]} {y} ) N ;")
    lines.append("END PINS")

    lines.append("SPECIALNETS 2 ;")
    for net, use in zip(POWER, ("POWER", "GROUND")):
        lines.append(f"- {net} ( * {net} ) + USE {use} ;")
    lines.append("END SPECIALNETS")
    nets = sorted(set(connections) | set(ports))
    lines.append(f"NETS {len(nets)} ;")
    for net in nets:
        ends = [f"( PIN {net} )"] if net in ports else []
        ends += [f"( {instance} {pin} )" for instance, pin in connections.get(net, [])]
        lines.append(f"- {net} {' '.join(ends)} + USE SIGNAL ;")
    lines.append("END NETS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def layer_map(path):
    """A KLayout LEF/DEF layer map from the kit's layer table: wires and vias on drawing, pins on pin, labels on
    text."""
    lines = []
    for name in ROUTING:
        drawing = tech.layer(name)
        lines.append(f"{name} NET,SPNET,VIA,PIN,LEFPIN,FILL {drawing[0]} {drawing[1]}")
        if name.startswith("Metal"):
            pin = tech.layer(name, "pin")
            text = tech.layer(name, "text")
            lines.append(f"{name} PIN {pin[0]} {pin[1]}")
            lines.append(f"NAME {name}/PIN {text[0]} {text[1]}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def merge(design, routed_def, gds, folder, placement, kit=tech.KIT):
    """The routed DEF read by KLayout with the kit's cell GDS in place of each macro, the supply straps added, and
    every port labelled on its pin's metal; written to gds."""
    folder = Path(folder).resolve()
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(tech.kit_file(TECH_LEF, kit)), str(tech.kit_file(CELL_LEF, kit))]
    config.macro_layout_files = [str(tech.kit_file(CELL_GDS, kit))]
    config.map_file = str(layer_map(folder / "layers.map"))
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(str(routed_def), options)
    top = layout.cell(design)
    if top is None:
        raise RowError(f"{routed_def}: no design {design}")
    straps(layout, top, placement)
    layout.write(str(gds))
    return gds


def straps(layout, top, placement):
    """VSS rails run out to a Metal1 strap on the left, VDD rails to one on the right; each strap is labelled."""
    metal = layout.layer(*tech.layer("Metal1"))
    pin = layout.layer(*tech.layer("Metal1", "pin"))
    text = layout.layer(*tech.layer("Metal1", "text"))
    half_rail = 150
    height, site_height = placement.height, placement.site[1]
    for net, x0, x1, first in (("VSS", -STRAP_ROOM + 200, 0, 0), ("VDD", placement.width, placement.width + STRAP_ROOM - 200, 1)):
        strap = db.Box(x0, -half_rail, x0 + STRAP, height + half_rail) if net == "VSS" else \
            db.Box(x1 - STRAP, -half_rail, x1, height + half_rail)
        top.shapes(metal).insert(strap)
        top.shapes(pin).insert(strap)
        top.shapes(text).insert(db.Text(net.lower(), db.Trans(strap.center())))
        for rail in range(first, placement.rows + 1, 2):
            y = rail * site_height
            top.shapes(metal).insert(db.Box(min(x0, x1), y - half_rail, max(x0, x1), y + half_rail))
