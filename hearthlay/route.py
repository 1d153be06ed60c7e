from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .shapes import via_pad

PITCH = 540  # nm between routing columns and between tracks
GAP = 300  # nm between the slots of two devices in a row
MARGIN = 400  # nm between a ring and the tracks of its channel, room for a stacked pad


@dataclass
class Row:
    name: str
    units: list
    ring_kind: str
    ring_net: str


@dataclass
class Pin:
    net: str
    x: int
    y: int
    row: int


@dataclass
class Block:
    """Rows of devices, each in a guard ring with a channel of Metal2 tracks above it.

    Every terminal strap is taken up to Metal3 at a column of its own and down onto its net's track.
    Nets in more than one channel, and ports, are joined by Metal3 trunks left of the rows. order lists the nets
    as their tracks stack up and their trunks step out from the rows; an entry name* is a shield, laid in every
    channel, so that a differential pair placed between two shields sees the same neighbours on both sides.

    A row's units come with their devices drawn. draw_ring(layout, kind, inner, net, name) draws the ring whose
    inside is the box inner, clearance nm from the devices, and returns it with its canvas, outer box and top side.
    """
    canvas: object
    draw_ring: object
    clearance: int
    rows: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)
    trunks: list = field(default_factory=list)
    order: list = field(default_factory=list)

    def add_row(self, name, units, ring_kind, ring_net):
        self.rows.append(Row(name, units, ring_kind, ring_net))

    def build(self, ports):
        half = via_pad(2, 1, 3)
        y = 0
        for index, row in enumerate(self.rows):
            y = self.draw_row(index, row, y, half)
        self.draw_trunks(ports, half)
        missing = sorted(set(ports) - {pin.net for pin in self.pins})
        if missing:
            raise tech.RuleError(f"ports {', '.join(missing)} reach no device terminal")

    def draw_row(self, index, row, y, half):
        canvas, layout = self.canvas, self.canvas.layout
        if undrawn := [unit.name for unit in row.units if unit.device is None]:
            raise tech.RuleError(f"row {row.name}: no drawn device for {', '.join(undrawn)}")
        placed, column = [], 1
        for unit in row.units:
            device = unit.device
            box = device.box
            terminals = sorted(device.terminals, key=lambda name: "dgs".index(name))
            left = column * PITCH - half
            columns = [(column + offset) * PITCH for offset in range(len(terminals))]
            right = max(left + box.width(), columns[-1] + half)
            shift = left - box.left
            placed.append((unit, shift, left, right, dict(zip(terminals, columns))))
            column = -(-(right + GAP + half) // PITCH)

        low = min(unit.device.box.bottom for unit in row.units)
        high = max(unit.device.box.top for unit in row.units)
        width = ring_width_nm()
        base = y + width + self.clearance - low

        for unit, shift, left, right, columns in placed:
            instance = canvas.place(unit.device.canvas, shift, base)
            for terminal, x in columns.items():
                strap = unit.device.terminals[terminal].moved(shift, base)
                canvas.rect("Metal1", left, strap.bottom, right, strap.top)
                self.pins.append(Pin(unit.nets[terminal], x, strap.center().y, index))
            unit.instance = instance

        clearance = self.clearance
        inner = db.Box(min(p[2] for p in placed) - clearance, base + low - clearance,
                       max(p[3] for p in placed) + clearance, base + high + clearance)
        inner = db.Box(*(snap(value) for value in (inner.left, inner.bottom, inner.right, inner.top)))
        guard = self.draw_ring(layout, row.ring_kind, inner, row.ring_net, f"{row.ring_kind}_{row.name}")
        canvas.place(guard.canvas)
        self.rings.append(guard)
        top_side = guard.top_side
        self.pins.append(Pin(row.ring_net, 0, top_side.center().y, index))

        nets = {pin.net for pin in self.pins if pin.row == index}
        names = channel_order(self.order, nets)
        first = guard.outer.top + MARGIN + half
        self.tracks[index] = [(net, first + k * PITCH) for k, net in enumerate(names)]
        return first + (len(names) - 1) * PITCH + half + MARGIN + PITCH

    def draw_trunks(self, ports, half):
        canvas = self.canvas
        channels = {}
        for index, tracks in self.tracks.items():
            for net, _ in tracks:
                channels.setdefault(net, set()).add(index)
        trunked = {net for net, rows in channels.items() if len(rows) > 1 or net in ports}
        names = [entry.rstrip("*") for entry in self.order if entry.rstrip("*") in trunked]
        names += sorted(trunked - set(names))
        self.trunks = [(net, -(k + 2) * PITCH) for k, net in enumerate(names)]

        for index, tracks in self.tracks.items():
            for net, track in tracks:
                xs = [x for name, x in self.trunks if name == net]
                if track == self.track_of(index, net):
                    xs += [pin.x for pin in self.pins if pin.net == net and pin.row == index]
                canvas.rect("Metal2", min(xs) - half, track - half, max(xs) + half, track + half)

        for pin in self.pins:
            track = self.track_of(pin.row, pin.net)
            canvas.via(1, 3, pin.x, pin.y)
            canvas.via(2, 3, pin.x, track)
            canvas.rect("Metal3", pin.x - half, pin.y - half, pin.x + half, track + half)

        labelled = set()
        for net, x in self.trunks:
            ys = [y for tracks in self.tracks.values() for name, y in tracks if name == net]
            for y in ys:
                canvas.via(2, 3, x, y)
            top = max(ys) + (PITCH if net in ports and net not in labelled else 0)
            canvas.rect("Metal3", x - half, min(ys) - half, x + half, top + half)
            if net in ports and net not in labelled:
                canvas.pin("Metal3", net, x - half, top - half, x + half, top + half)
                labelled.add(net)

    def track_of(self, index, net):
        return next(y for name, y in self.tracks[index] if name == net)


def channel_order(order, nets):
    """Track names of one channel, bottom up: the order's entries that the channel holds, shields (name*) always,
    never two shields in a row, then the channel's other nets by name."""
    names = []
    for entry in order:
        net, shield = entry.rstrip("*"), entry.endswith("*")
        if not (shield or net in nets):
            continue
        if shield and names and names[-1] == net:
            continue
        names.append(net)
    while len(names) > 1 and names[-1] == names[-2]:
        names.pop()
    return names + sorted(nets - set(names))


def ring_width_nm():
    return tech.nm("Cnt_a") + 2 * tech.nm("Cnt_c")


def snap(value):
    return value - value % tech.GRID


# standard-cell rows, routed by OpenROAD

OPENROAD_MINUTES = 10
ROW_SCRIPT = """\
read_lef {tech_lef}
read_lef {cell_lef}
read_def {placed}
{tracks}
set_routing_layers -signal {lowest}-{highest}
global_route -verbose
detailed_route -output_drc {drc} -verbose 0
write_def {routed}
"""


class RouteError(RuntimeError):
    pass


def route_rows(placed, folder, lowest="Metal2", highest="Metal4", kit=tech.KIT):
    """OpenROAD's global and detailed router on a placed DEF: the routed DEF, or an error naming what failed."""
    import shutil
    import subprocess
    from pathlib import Path

    from .rows import CELL_LEF, PITCHES, TECH_LEF

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openroad") is None:
        raise RouteError("openroad is not on the path, so the rows cannot be routed")
    placed = Path(placed).resolve()
    if not placed.is_file():
        raise RouteError(f"no placed DEF {placed}")
    routed, drc = folder / "routed.def", folder / "drc.rpt"
    for stale in (routed, drc):
        stale.unlink(missing_ok=True)
    script = folder / "route.tcl"
    tracks = "\n".join(f"make_tracks {name} -x_offset 0 -x_pitch {pitch / 1000:g} -y_offset 0 -y_pitch {pitch / 1000:g}"
                       for name, pitch in PITCHES.items())
    script.write_text(ROW_SCRIPT.format(tech_lef=tech.kit_file(TECH_LEF, kit), cell_lef=tech.kit_file(CELL_LEF, kit),
                                        placed=placed, tracks=tracks, lowest=lowest, highest=highest, drc=drc,
                                        routed=routed))
    try:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=folder,
                              capture_output=True, text=True, timeout=OPENROAD_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RouteError(f"openroad ran over {OPENROAD_MINUTES} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "route.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("[ERROR")]
    if done.returncode != 0 or errors:
        raise RouteError(f"openroad failed in {folder} ({errors[0] if errors else f'exit {done.returncode}'}); "
                         "see route.log")
    if not routed.is_file():
        raise RouteError(f"openroad wrote no {routed}; see {folder / 'route.log'}")
    if not drc.is_file():
        raise RouteError(f"the detailed route wrote no violation report {drc}; see {folder / 'route.log'}")
    violations = drc.read_text().count("violation type")
    if violations:
        raise RouteError(f"the detailed route leaves {violations} violations; see {drc}")
    return routed
