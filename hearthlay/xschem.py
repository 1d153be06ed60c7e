import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import netlist, spice, tech

NOTE = "written by hearthlay/xschem.py, do not edit"
VERSION = "v {xschem version=3.4.7 file_version=1.2\n* " + NOTE + "\n}"
FOLDER = Path(__file__).resolve().parent.parent / "xschem"
RCFILE = FOLDER / "xschemrc"

MOS_PARAMS = ("w", "l", "ng", "m")
TAP_PARAMS = ("w", "l")
CAP_PARAMS = ("w", "l", "m")

# kit symbol, its pins in netlist order with their offsets, whether w and l are written in metres, and the
# parameters it takes (the tap and MIM symbols compute R or C from w and l with a Tcl expression, which takes
# no unit suffix)
SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)], False,
                     MOS_PARAMS),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)], False,
                     MOS_PARAMS),
    "ptap1": ("sg13g2_pr/ptap1.sym", [("P", 0, -30), ("M", 0, 30)], True, TAP_PARAMS),
    "ntap1": ("sg13g2_pr/ntap1.sym", [("P", 0, -30), ("M", 0, 30)], True, TAP_PARAMS),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)], True, CAP_PARAMS),
}
SIZE_KEYS = ("w", "l", "ng", "m")

# schematic grid
PITCH_X = 360
PITCH_Y = 220
LEAD = 30
BULK_LEAD = 110
PIN_STEP = 30
LABEL_CHARACTER = 10  # room that a label's letter takes
PLACED_GAP = 60

# symbol box
BOX_HALF_WIDTH = 80
PIN_LENGTH = 20
SYMBOL_STEP = 20


PLAIN_PATH = re.compile(r"[\w./+=,@~-]+$")


class NetlistError(RuntimeError):
    pass


class Outside:
    """A cell that is placed by name but whose symbol and netlist come from its own generator: a primitive
    symbol in the views' folder, never descended into, its subcircuit given to LVS by its own sign-off entry."""

    def __init__(self, name, ports, kinds):
        self.name = name
        self.ports = list(ports)
        self.kinds = dict(kinds)
        if unknown := [port for port in self.ports if self.kinds.get(port) not in ("ipin", "opin", "iopin")]:
            raise tech.RuleError(f"outside cell {name}: port {unknown[0]} has no direction among ipin, opin and iopin")

    def __eq__(self, other):
        return isinstance(other, Outside) and (self.name, self.ports, self.kinds) == (other.name, other.ports,
                                                                                     other.kinds)

    def __hash__(self):
        return hash(self.name)


# checks

def handed(cells):
    """The handed cells by name; two different cells of one name, or a cell named as a kit device, are refused."""
    found = {}
    for cell in cells:
        if cell.name in SYMBOLS:
            raise tech.RuleError(f"cell {cell.name} has the name of a kit device")
        if found.get(cell.name, cell) != cell:
            raise tech.RuleError(f"two different cells named {cell.name} are handed")
        found[cell.name] = cell
    return found


def placed_cell(instance, known):
    """The handed cell that an instance places, its nets counted and its parameters refused."""
    if instance.model not in known:
        raise tech.RuleError(f"instance {instance.name}: unknown model {instance.model!r}, neither a kit device "
                             f"({', '.join(SYMBOLS)}) nor a handed cell")
    cell = known[instance.model]
    if len(instance.nets) != len(cell.ports):
        raise tech.RuleError(f"instance {instance.name}: {len(instance.nets)} nets for {cell.name}, "
                             f"which has {len(cell.ports)} ports")
    if instance.params:
        raise tech.RuleError(f"instance {instance.name}: parameter {next(iter(instance.params))!r} on subcircuit "
                             f"{cell.name}, which takes none")
    return cell


def device_params(instance):
    model = instance.model
    if model not in SYMBOLS:
        raise tech.RuleError(f"instance {instance.name}: unknown model {model!r}; "
                             f"the schematic knows {', '.join(SYMBOLS)}")
    _, pins, _, allowed = SYMBOLS[model]
    if len(instance.nets) != len(pins):
        raise tech.RuleError(f"instance {instance.name}: {len(instance.nets)} nets for {model}, "
                             f"which has {len(pins)} pins")
    for key in instance.params:
        if key not in allowed:
            raise tech.RuleError(f"instance {instance.name}: parameter {key!r} is not one of {', '.join(allowed)} for {model}")
    for key in ("w", "l"):
        if key not in instance.params:
            raise tech.RuleError(f"instance {instance.name}: {model} needs {key}")
    params = {"w": instance.params["w"], "l": instance.params["l"]}
    for key in ("ng", "m"):
        if key in allowed:
            params[key] = instance.params.get(key, 1)
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise tech.RuleError(f"instance {instance.name}: {key} = {value!r} is not a positive number")
    return params


def hierarchy(cell, cells=()):
    """The handed cells that cell places, directly or further down, each once in the order first placed."""
    known = handed(cells)
    found = {}

    def descend(parent, path):
        for instance in parent.instances:
            if instance.model in SYMBOLS:
                continue
            child = placed_cell(instance, known)
            if isinstance(child, Outside):
                continue
            if child.name in path:
                raise tech.RuleError(f"cell {path[0]} places itself: {' > '.join(path + [child.name])}")
            if child.name not in found:
                found[child.name] = child
                descend(child, path + [child.name])

    descend(cell, [cell.name])
    return list(found.values())


def check_cell(cell, cells=()):
    known = handed(cells)
    if not netlist.NAME.match(cell.name or ""):
        raise tech.RuleError(f"cell name {cell.name!r} is not a plain SPICE name")
    if not cell.instances:
        raise tech.RuleError(f"cell {cell.name} has no devices")
    if not cell.ports:
        raise tech.RuleError(f"cell {cell.name} has no ports")
    if len(set(cell.ports)) != len(cell.ports):
        raise tech.RuleError(f"cell {cell.name}: a port is listed twice in {' '.join(cell.ports)}")
    for instance in cell.instances:
        if instance.model in SYMBOLS:
            device_params(instance)
        else:
            placed_cell(instance, known)
        for net in instance.nets:
            if not netlist.NAME.match(net):
                raise tech.RuleError(f"instance {instance.name}: net {net!r} is not a plain SPICE name")
    used = {net for instance in cell.instances for net in instance.nets}
    for port in cell.ports:
        if not netlist.NAME.match(port):
            raise tech.RuleError(f"cell {cell.name}: port {port!r} is not a plain SPICE name")
        if port not in used:
            raise tech.RuleError(f"cell {cell.name}: port {port!r} is on no device")
    hierarchy(cell, cells)


# a placed cell's pins count as a device's gate, drain or bulk by their direction
PLACED_PINS = {"ipin": "G", "opin": "D", "iopin": "B"}


def pin_names(instance, cells):
    if instance.model in SYMBOLS:
        return [pin for pin, _, _ in SYMBOLS[instance.model][1]]
    child = placed_cell(instance, handed(cells))
    kinds = directions(child, cells)
    return [PLACED_PINS[kinds[port]] for port in child.ports]


def directions(cell, cells=()):
    """ipin for a port on gates only, opin for one on drains without sources or bulks, iopin otherwise."""
    if isinstance(cell, Outside):
        return dict(cell.kinds)
    roles = {port: set() for port in cell.ports}
    for instance in cell.instances:
        for pin, net in zip(pin_names(instance, cells), instance.nets):
            if net in roles:
                roles[net].add(pin)
    found = {}
    for port, pins in roles.items():
        if pins == {"G"}:
            found[port] = "ipin"
        elif "D" in pins and pins <= {"D", "G"}:
            found[port] = "opin"
        else:
            found[port] = "iopin"
    return found


# writers

def length(microns, metres):
    return f"{microns * 1e-6:.10g}" if metres else f"{microns:.10g}u"


def symbol_text(cell, cells=()):
    check_cell(cell, cells)
    return port_symbol(cell.ports, directions(cell, cells))


def pin_places(ports, kinds):
    """Where a box symbol puts each pin, {port: (side, y)} with side -1 on the left and 1 on the right, and the
    box's top and bottom."""
    left = [port for port in ports if kinds[port] != "opin"]
    right = [port for port in ports if kinds[port] == "opin"]
    rows = max(len(left), len(right))
    top = -SYMBOL_STEP * (rows + 1) // 2
    bottom = top + SYMBOL_STEP * (rows + 1)
    place = {}
    for side, group in ((-1, left), (1, right)):
        for index, port in enumerate(group):
            place[port] = (side, top + SYMBOL_STEP * (index + 1))
    return place, top, bottom


def port_symbol(ports, kinds, note=NOTE, primitive=False):
    """A box symbol: inputs and supplies on the left, outputs on the right, pins in port order. kinds maps each
    port to ipin, opin or iopin. A primitive symbol is netlisted as its instance line alone."""
    if unknown := [port for port in ports if kinds.get(port) not in ("ipin", "opin", "iopin")]:
        raise tech.RuleError(f"port {unknown[0]} has no direction among ipin, opin and iopin")
    place, top, bottom = pin_places(ports, kinds)
    edge = BOX_HALF_WIDTH
    end = edge + PIN_LENGTH
    dirs = {"ipin": "in", "opin": "out", "iopin": "inout"}

    version = VERSION.replace(NOTE, note)
    lines = [version, "G {}", f"K {{type={'primitive' if primitive else 'subcircuit'}", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}",
             "V {}", "S {}", "E {}"]
    lines += [f"L 4 {-edge} {top} {edge} {top} {{}}", f"L 4 {edge} {top} {edge} {bottom} {{}}",
              f"L 4 {edge} {bottom} {-edge} {bottom} {{}}", f"L 4 {-edge} {bottom} {-edge} {top} {{}}"]

    # pins in port order, which sets the netlist order
    for port in ports:
        side, y = place[port]
        x = side * end
        lines.append(f"L 4 {side * edge} {y} {x} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={dirs[kinds[port]]}}}")
        if side < 0:
            lines.append(f"T {{{port}}} {-edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-edge} {top - 40} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-edge} {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


class Drawing:
    def __init__(self, taken):
        self.lines = []
        self.taken = set(taken)
        self.counts = {}

    def unique(self, prefix):
        while True:
            self.counts[prefix] = self.counts.get(prefix, 0) + 1
            name = f"{prefix}{self.counts[prefix]}"
            if name not in self.taken:
                self.taken.add(name)
                return name

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip):
        name = self.unique("l")
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} sig_type=std_logic lab={net}}}")

    def port(self, kind, x, y, net, order):
        name = self.unique("p")
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} lab={net} sim_pinnumber={order}}}")


def pin_lead(pin, x, y, dx, dy):
    """End of the wire from a device pin to its label, and which way the label text runs."""
    if pin == "G":
        return x + dx - LEAD, y + dy, 0
    if pin == "B":
        return x + dx + BULK_LEAD, y + dy, 1
    return x + dx, y + dy + (LEAD if dy > 0 else -LEAD), 1


def draw_device(drawing, instance, x, y):
    symbol, pins, metres, _ = SYMBOLS[instance.model]
    params = device_params(instance)
    for (pin, dx, dy), net in zip(pins, instance.nets):
        lx, ly, flip = pin_lead(pin, x, y, dx, dy)
        drawing.wire(x + dx, y + dy, lx, ly, net)
        drawing.label(lx, ly, net, flip)
    values = [f"name={instance.name}"]
    values += [f"{key}={length(params[key], metres)}" for key in ("w", "l")]
    values += [f"{key}={netlist.format_value(key, params[key])}" for key in ("ng", "m") if key in params]
    values += [f"model={instance.model}", "spiceprefix=X"]
    drawing.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{" + "\n".join(values) + "\n}")


def draw_placed(drawing, instance, child, place, x, y):
    """A handed cell's own symbol with a label on each pin. Its format takes no spiceprefix, so the X of the
    netlist's instance line is part of the name."""
    end = BOX_HALF_WIDTH + PIN_LENGTH
    for port, net in zip(child.ports, instance.nets):
        side, dy = place[port]
        x1, x2 = x + side * end, x + side * (end + LEAD)
        drawing.wire(x1, y + dy, x2, y + dy, net)
        drawing.label(x2, y + dy, net, 0 if side < 0 else 1)
    drawing.lines.append(f"C {{{child.name}.sym}} {x} {y} 0 0 {{name=X{instance.name}}}")


def schematic_text(cell, cells=()):
    check_cell(cell, cells)
    known = handed(cells)
    kinds = directions(cell, cells)
    devices = [instance for instance in cell.instances if instance.model in SYMBOLS]
    placed = [instance for instance in cell.instances if instance.model not in SYMBOLS]
    drawing = Drawing([instance.name for instance in devices] + [f"X{instance.name}" for instance in placed])

    # ports
    for order, port in enumerate(cell.ports, start=1):
        drawing.port(kinds[port], -200 if kinds[port] != "opin" else -160, PIN_STEP * (order - 1), port, order)

    # devices on a square grid
    origins = {}
    columns = math.ceil(math.sqrt(len(devices)))
    for index, instance in enumerate(devices):
        origins[instance.name] = (100 + PITCH_X * (index % columns), PITCH_Y * (index // columns))

    # handed cells in a row below, each clear of its neighbours' labels
    row = PITCH_Y * math.ceil(len(devices) / columns) if devices else 0
    places, cursor = {}, 0
    end = BOX_HALF_WIDTH + PIN_LENGTH + LEAD
    for instance in placed:
        child = known[instance.model]
        place, top, _ = pin_places(child.ports, directions(child, cells))
        room = {side: LABEL_CHARACTER * max((len(net) for port, net in zip(child.ports, instance.nets)
                                              if place[port][0] == side), default=0) for side in (-1, 1)}
        x = cursor + room[-1] + end
        cursor = x + end + room[1] + PLACED_GAP
        origins[instance.name] = (x, row - top)
        places[instance.name] = (child, place)

    for instance in cell.instances:
        x, y = origins[instance.name]
        if instance.name in places:
            draw_placed(drawing, instance, *places[instance.name], x, y)
        else:
            draw_device(drawing, instance, x, y)

    header = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
              f"T {{{NOTE}}} -200 -120 0 0 0.4 0.4 {{}}",
              f"T {{{cell.name}}} -200 -80 0 0 0.5 0.5 {{}}"]
    return "\n".join(header + drawing.lines) + "\n"


def write_views(cell, folder, cells=()):
    """The symbol and schematic of cell; a handed cell that it places needs its own views in the same folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    symbol, schematic = symbol_text(cell, cells), schematic_text(cell, cells)
    (folder / f"{cell.name}.sym").write_text(symbol)
    (folder / f"{cell.name}.sch").write_text(schematic)
    return [folder / f"{cell.name}.sym", folder / f"{cell.name}.sch"]


def write_all(cells, folder):
    """Views of every handed cell, and the removal of views this module wrote for cells no longer handed.

    A cell may place other handed cells as instances, by model name and with nets in their port order. Every
    cell is checked before any file is written.
    """
    cells = list(cells)
    inside = [cell for cell in cells if not isinstance(cell, Outside)]
    for cell in inside:
        check_cell(cell, cells)
    for cell in cells:
        if isinstance(cell, Outside) and not (Path(folder) / f"{cell.name}.sym").is_file():
            raise tech.RuleError(f"outside cell {cell.name} has no symbol {Path(folder) / f'{cell.name}.sym'}; its "
                                 "own generator writes it")
    written = []
    for cell in inside:
        written += write_views(cell, folder, cells)
    for path in sorted(Path(folder).glob("*.sch")) + sorted(Path(folder).glob("*.sym")):
        if path not in written and written_here(path):
            path.unlink()
    return written


def written_here(path):
    lines = Path(path).read_text(errors="replace").splitlines()
    return len(lines) > 1 and lines[1] == f"* {NOTE}"


# the library's own cells

def primitives():
    return [
        netlist.mos_subckt("nmos", 1.0, 0.13, 2),
        netlist.mos_subckt("pmos", 2.0, 0.13, 2),
        netlist.tap_subckt("ptap", 0.78, 0.78),
        netlist.tap_subckt("ntap", 0.78, 0.78),
        netlist.cap_subckt(1.145, 1.145),
        netlist.ring_subckt("ptap", 2.0, 2.0),
        netlist.ring_subckt("ntap", 2.0, 2.0),
        netlist.pair_subckt("nmos", 4.0, 0.15, 2, 2),
        netlist.mirror_subckt("nmos", 0.15, 1.0, [1, 4]),
        netlist.cap_array_subckt([2, 1, 1]),
        netlist.inverters_subckt([{"n": {"w": 0.3, "l": 0.13}, "p": {"w": 0.6, "l": 0.13}},
                                  {"n": {"w": 1.0, "l": 0.13, "fingers": 2}, "p": {"w": 2.4, "l": 0.13, "fingers": 2}}]),
        netlist.switch_subckt({"n": {"w": 1.2, "l": 0.13}, "p": {"w": 2.4, "l": 0.13, "fingers": 2},
                               "driver_n": {"w": 0.3, "l": 0.13}, "driver_p": {"w": 0.6, "l": 0.13}}),
    ]


# netlist reading and comparison

def spice_number(text, where):
    value = spice.number(text)
    if value is None:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return value


def read_subckts(text, source):
    """Every .subckt of a SPICE text in file order: [(name, ports, {instance: (model, nets, sizes)})]."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    found, current = [], None
    for number, line in lines:
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt {' '.join(words[1:2])} inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            if any(entry[0] == words[1] for entry in found):
                raise NetlistError(f"{where}: a second .subckt {words[1]}")
            current = (words[1], words[2:], {})
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            if len(words) > 1 and words[1] != current[0]:
                raise NetlistError(f"{where}: .ends {words[1]} closes .subckt {current[0]}")
            found.append(current)
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif keyword.startswith("x") and current is None:
            raise NetlistError(f"{where}: instance {words[0]} outside any .subckt")
        elif keyword.startswith("x"):
            nets, params = [], []
            for word in words[1:]:
                if "=" in word:
                    params.append(word)
                elif params:
                    raise NetlistError(f"{where}: {word!r} after the parameters of {words[0]}")
                else:
                    nets.append(word)
            if len(nets) < 2:
                raise NetlistError(f"{where}: instance {words[0]} has no nets and model")
            model = nets.pop()
            sizes = {}
            for word in params:
                key, _, value = word.partition("=")
                if key.lower() in SIZE_KEYS:
                    sizes[key.lower()] = spice_number(value, f"{where} {key}")
            devices = current[2]
            if words[0] in devices:
                raise NetlistError(f"{where}: instance {words[0]} appears twice")
            devices[words[0]] = (model, nets, sizes)
        else:
            raise NetlistError(f"{where}: unexpected line {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current[0]} has no .ends")
    if not found:
        raise NetlistError(f"{source}: no .subckt line")
    for name, _, devices in found:
        if not devices:
            raise NetlistError(f"{source}: .subckt {name} has no instances")
    return found


def read_netlist(text, source):
    """The top cell of a SPICE text, its first .subckt, after every .subckt is read."""
    return read_subckts(text, source)[0]


def same_size(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=0.0)


def differences(expected, found):
    """What separates two read netlists; internal nets may be renamed, ports may not."""
    name, ports, devices = expected
    other_name, other_ports, other_devices = found
    problems = []
    if name != other_name:
        problems.append(f"cell name {other_name} where {name} is expected")
    if ports != other_ports:
        problems.append(f"ports {' '.join(other_ports)} where {' '.join(ports)} are expected")
    for instance in sorted(set(devices) - set(other_devices)):
        problems.append(f"instance {instance} is missing")
    for instance in sorted(set(other_devices) - set(devices)):
        problems.append(f"instance {instance} is not expected")

    forward, backward = {}, {}
    port_set = set(ports) | set(other_ports)
    for instance in sorted(set(devices) & set(other_devices)):
        model, nets, sizes = devices[instance]
        other_model, other_nets, other_sizes = other_devices[instance]
        if model != other_model:
            problems.append(f"instance {instance}: model {other_model} where {model} is expected")
        for key in SIZE_KEYS:
            default = 1.0 if key in ("ng", "m") else None
            value, other = sizes.get(key, default), other_sizes.get(key, default)
            if value is None and other is None:
                continue
            if other is None:
                problems.append(f"instance {instance}: {key} is missing")
            elif value is None:
                problems.append(f"instance {instance}: {key} = {other:g} is not expected")
            elif not same_size(value, other):
                problems.append(f"instance {instance}: {key} = {other:g} where {value:g} is expected")
        if len(nets) != len(other_nets):
            problems.append(f"instance {instance}: {len(other_nets)} nets where {len(nets)} are expected")
            continue
        for pin, (net, other) in enumerate(zip(nets, other_nets), start=1):
            if net in port_set or other in port_set:
                if net != other:
                    problems.append(f"instance {instance} pin {pin}: net {other} where {net} is expected")
                continue
            if forward.setdefault(net, other) != other or backward.setdefault(other, net) != net:
                problems.append(f"instance {instance} pin {pin}: net {other} where the net matching {net} "
                                f"({forward[net]}) is expected")
    return problems


def check_netlist(cell, text, source, cells=()):
    """Raise NetlistError unless the SPICE text at source describes cell in its first .subckt, and each handed
    cell that cell places, directly or further down, in a .subckt of its own after it, with no other .subckt."""
    below = hierarchy(cell, cells)
    found = read_subckts(text, source)
    problems = differences(read_netlist(cell.text(), f"subckt {cell.name}"), found[0])
    definitions = {entry[0]: entry for entry in found[1:]}
    for child in below:
        if child.name not in definitions:
            problems.append(f".subckt {child.name} is missing")
            continue
        expected = read_netlist(child.text(), f"subckt {child.name}")
        problems += [f".subckt {child.name}: {problem}" for problem in differences(expected, definitions[child.name])]
    wanted = {child.name for child in below}
    problems += [f".subckt {name} is not expected" for name in definitions if name not in wanted]
    if problems:
        raise NetlistError(f"{source} does not match {cell.name}: " + "; ".join(problems))


def check_netlist_file(cell, path, cells=()):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"no netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: unreadable netlist ({error})") from None
    check_netlist(cell, text, str(path), cells)


# xschem runs

def xschem_environment(scratch):
    """The environment of one run: the kit chosen, and a HOME with a .xschem folder.

    xschem exits 1 with no netlist when it cannot make HOME/.xschem itself, which happens when
    runs start together, so the folder is made here, under scratch when HOME is unset, empty or read-only.
    """
    environment = dict(os.environ)
    environment["PDK"] = tech.KIT
    home = environment.get("HOME", "")
    if home:
        try:
            (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
            return environment
        except OSError:
            pass
    home = Path(scratch) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment["HOME"] = str(home)
    return environment


def command(schematic, outdir, scratch, rcfile=RCFILE):
    """xschem seeds its temporary folder names with the time in seconds, so runs started together
    collide in a shared /tmp; each run gets its own XSCHEM_TMP_DIR and keeps undo data in memory.

    The top cell's port order comes from the first symbol of its name on XSCHEM_LIBRARY_PATH,
    so the schematic's own folder goes first.
    """
    schematic = Path(schematic)
    return ["xschem", "-r", "-n", "-s", "-q", "-x",
            "--preinit", f"set XSCHEM_TMP_DIR {scratch}",
            "--rcfile", str(rcfile),
            "--tcl", f"set undo_type memory; set XSCHEM_LIBRARY_PATH {schematic.parent}:$XSCHEM_LIBRARY_PATH",
            "-o", str(outdir), "-N", f"{schematic.stem}.spice", str(schematic)]


def run_netlist(cell_name, outdir, folder=FOLDER, rcfile=RCFILE):
    """xschem's netlist of folder/cell_name.sch, written to outdir/cell_name.spice; returns its path.

    A failed run leaves no netlist behind, so no later step takes it for a good one.
    """
    if not netlist.NAME.match(cell_name):
        raise NetlistError(f"cell name {cell_name!r} is not a plain SPICE name")
    tech.kit_root()
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    schematic = Path(folder).resolve() / f"{cell_name}.sch"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic} for cell {cell_name!r}")
    rcfile = Path(rcfile).resolve()
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc {rcfile}")
    outdir = Path(outdir).resolve()
    for path in (rcfile, schematic, outdir, Path(tempfile.gettempdir()).resolve()):
        if not PLAIN_PATH.match(str(path)):
            raise NetlistError(f"path {path} has a character that xschem's Tcl or format strings misread; "
                               f"use letters, digits and _ . / + = , @ ~ -")
    outdir.mkdir(parents=True, exist_ok=True)
    output = outdir / f"{cell_name}.spice"
    if output.exists():
        output.unlink()

    with tempfile.TemporaryDirectory(prefix="hearthlay-xschem-") as scratch:
        result = subprocess.run(command(schematic, outdir, scratch, rcfile), env=xschem_environment(scratch),
                                cwd=outdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    try:
        check_run(result, schematic, output, cell_name)
    except NetlistError:
        output.unlink(missing_ok=True)
        raise
    return output


def check_run(result, schematic, output, cell_name):
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise NetlistError(f"xschem exited {result.returncode} on {schematic}: {log[-2000:]}")
    failures = [line for line in log.splitlines()
                if re.search(r"\berror\b|not found|cannot|can not|missing", line, re.IGNORECASE)]
    if failures:
        raise NetlistError(f"xschem reported a problem on {schematic}: {' | '.join(failures)[:1000]}\n{log[-2000:]}")
    if not output.is_file():
        raise NetlistError(f"xschem wrote no {output}: {log[-2000:]}")
    text = output.read_text()
    if missing := re.findall(r"^\*.*IS MISSING.*$", text, re.MULTILINE):
        raise NetlistError(f"{output}: xschem marks a device as missing: {missing[0]}")
    name, _, _ = read_netlist(text, str(output))
    if name != cell_name:
        raise NetlistError(f"{output}: .subckt {name} where {cell_name} is expected")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hearthlay.xschem")
    steps = parser.add_subparsers(dest="step", required=True)
    spice = steps.add_parser("netlist", help="netlist one cell's schematic with xschem")
    spice.add_argument("cell")
    spice.add_argument("outdir")
    options = parser.parse_args(arguments)

    try:
        print(run_netlist(options.cell, options.outdir))
    except (tech.RuleError, tech.KitError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
