from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .route import GAP, MARGIN, PITCH, snap
from .shapes import min_area, via_pad
from .structures import RING_CLEARANCE, draw_units, ring, ring_width

DIRECTIONS = ("up", "down", "both", "ring")
CENTRE_ORDER = "gds"
UNIT_ORDER = "dsg"
BLANK = "-"


@dataclass
class SymmetricRow:
    """A row in its own guard ring, symmetric about x = 0.

    units are one side's devices from the axis outward, with the left side's nets; the right side is their mirror
    image with each net replaced by its partner. centre devices are stacked on the axis, bottom up, every second
    one mirrored where alternate is set. A flipped row has its drains at the bottom. routes overrides a
    terminal's direction: {unit name: {terminal: direction}}; columns a unit's column order outward, such as
    "dgs" to keep the gate's column between drain and source.
    """
    name: str
    ring_kind: str
    ring_net: str
    units: list = field(default_factory=list)
    centre: list = field(default_factory=list)
    flipped: bool = False
    alternate: bool = False
    routes: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)


@dataclass
class Pin:
    net: str
    x: int
    row: int
    direction: str
    terminals: list
    straps: list = field(default_factory=list)


@dataclass
class SymmetricBlock:
    """Mirrored rows stacked bottom up, each ring with a channel of Metal2 tracks above it.

    A terminal goes on Metal3 to a track in the channel above or below its row, or on Metal2 to its ring when its
    net is the ring's. A net in more than one channel is joined by a Metal4 trunk on a free column, and rings of
    one net by Metal4 ties. partners maps each net to its mirror image; a net missing from it is its own.
    """
    canvas: object
    partners: dict
    order: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    trunks: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    def add_row(self, row):
        if row.units and row.centre:
            raise tech.RuleError(f"row {row.name}: a row holds mirrored units or centre units, not both")
        if row.ring_kind not in ("p", "n"):
            raise tech.RuleError(f"row {row.name}: unknown ring kind {row.ring_kind!r}; a ring is 'p' or 'n'")
        self.rows.append(row)

    def partner(self, net):
        return self.partners.get(net, net)

    # placement

    def build(self, ports):
        half = via_pad(2, 1, 3)
        shapes = [self.place_row(index, row, half) for index, row in enumerate(self.rows)]
        channels = self.assign_channels()
        self.find_trunks(channels)
        counts = self.count_tracks(channels)

        y = 0
        for index, (row, shape) in enumerate(zip(self.rows, shapes)):
            y = self.draw_row(index, row, shape, y, half)
            tracks = counts.get(index, [])
            first = y + MARGIN + half
            self.tracks[index] = [(entry, first + k * PITCH) for k, entry in enumerate(tracks)]
            y = first + max(len(tracks) - 1, 0) * PITCH + half + MARGIN
            if index + 1 < len(self.rows) and row.ring_kind == self.rows[index + 1].ring_kind == "n":
                # two wells apart by less than NW.b would leave a notch, so the next ring moves up
                wells = tech.nm("NW_b") + 2 * tech.nm("NW_e")
                y = max(y, tech.snap_up(self.rings[index].outer.top + wells))
        below = counts.get(-1, [])
        if below:
            raise tech.RuleError(f"nets {', '.join(sorted(net for entry in below for net in entry))} route below the "
                                 "bottom row, which has no channel")

        self.draw_routes(channels, half)
        self.draw_ties()
        self.draw_ports(ports, half)
        missing = sorted(set(ports) - {pin.net for pin in self.pins} - {row.ring_net for row in self.rows})
        if missing:
            raise tech.RuleError(f"ports {', '.join(missing)} reach no device terminal")

    def place_row(self, index, row, half):
        """Columns and device offsets across the row; heights are relative to the lowest device edge."""
        layout = self.canvas.layout
        placed = []
        draw_units(layout, row.units + row.centre)

        column = 1
        for unit in row.units:
            device = unit.device
            box = device.box
            order = row.columns.get(unit.name, UNIT_ORDER)
            if sorted(order) != sorted(UNIT_ORDER):
                raise tech.RuleError(f"row {row.name}: column order {order!r} of {unit.name} is not an order of "
                                     f"{UNIT_ORDER}")
            terminals = sorted(device.terminals, key=order.index)
            left = column * PITCH - half
            columns = [(column + offset) * PITCH for offset in range(len(terminals))]
            right = max(left + box.width(), columns[-1] + half)
            shift = left - box.left
            for side, sign in (("right", 1), ("left", -1)):
                nets = unit.nets if side == "left" else {key: self.partner(net) for key, net in unit.nets.items()}
                placed.append((unit, sign, shift, (left, right)))
                for terminal, x in zip(terminals, columns):
                    net = nets[terminal]
                    self.pins.append(Pin(net, sign * x, index, self.direction(row, unit, terminal, net),
                                         [(unit, terminal)]))
            column = -(-(right + GAP + half) // PITCH)

        height = 0
        lines = []
        columns = {}
        for rank, unit in enumerate(row.centre):
            box = unit.device.box
            start = -(box.width() // 2)
            start -= start % tech.GRID
            mirrored = row.alternate and rank % 2 == 1
            shift = start + box.right if mirrored else start - box.left
            lines.append((unit, shift, height, mirrored))
            height += box.height() + GAP
            for rank_terminal, terminal in enumerate(sorted(unit.device.terminals, key=CENTRE_ORDER.index)):
                strap = unit.device.terminals[terminal]
                if unit.short:
                    # the strap is carried on Metal1 to the grid column next to it on the axis's side
                    x = shift - strap.center().x if mirrored else shift + strap.center().x
                    xs = [x - x % PITCH if x >= 0 else -(-x - -x % PITCH)]
                else:
                    # straps span the device, so the terminals take columns outward from the axis
                    xs = sorted({-rank_terminal * PITCH, rank_terminal * PITCH})
                    if rank_terminal * PITCH + half > strap.width() // 2:
                        raise tech.RuleError(f"row {row.name}: {unit.name} is too narrow for a column at "
                                             f"{rank_terminal * PITCH} nm")
                net = unit.nets[terminal]
                for x in xs:
                    key = (x, net, self.direction(row, row.centre[0], terminal, net))
                    columns.setdefault(key, []).append((unit, terminal))
        for (x, net, direction), terminals in sorted(columns.items()):
            if direction != "ring" and any(abs(x - other[0]) < PITCH and net != other[1] and other[2] != "ring"
                                           for other in columns):
                raise tech.RuleError(f"row {row.name}: the {net} column at {x} nm lies within {PITCH} nm of another")
            self.pins.append(Pin(net, x, index, direction, terminals))
        return {"placed": placed, "lines": lines}

    @staticmethod
    def orientation(flipped, mirrored):
        """R0, or mirrored about the axis, upside down, or both."""
        return {(False, False): db.Trans.R0, (False, True): db.Trans.M90, (True, False): db.Trans.M0,
                (True, True): db.Trans.R180}[(flipped, mirrored)]

    def strap_box(self, row, unit, terminal, base):
        strap = unit.device.terminals[terminal]
        if row.flipped:
            return db.Box(strap.left, base - strap.top, strap.right, base - strap.bottom)
        return strap.moved(0, base)

    def direction(self, row, unit, terminal, net):
        chosen = row.routes.get(unit.name, {}).get(terminal)
        if chosen is None:
            if net == row.ring_net:
                return "ring"
            top = terminal == "d"
            return "up" if top != row.flipped else "down"
        if chosen not in DIRECTIONS:
            raise tech.RuleError(f"row {row.name}: {unit.name}.{terminal} direction {chosen!r} is none of "
                                 f"{', '.join(DIRECTIONS)}")
        return chosen

    def draw_row(self, index, row, shape, y, half):
        canvas = self.canvas
        width = ring_width()
        floor = y + width + RING_CLEARANCE
        lows, highs = [], []

        # mirrored units
        if shape["placed"]:
            low = min(unit.device.box.bottom for unit in row.units)
            high = max(unit.device.box.top for unit in row.units)
            base = floor + (high if row.flipped else -low)
            for unit, sign, shift, (left, right) in shape["placed"]:
                trans = db.Trans(self.orientation(row.flipped, sign < 0), sign * shift, base)
                canvas.cell.insert(db.CellInstArray(unit.device.cell.cell_index(), trans))
                for terminal in unit.device.terminals:
                    strap = self.strap_box(row, unit, terminal, base)
                    xs = sorted((sign * left, sign * right))
                    canvas.rect("Metal1", xs[0], strap.bottom, xs[1], strap.top)
            for pin in self.pins:
                if pin.row == index:
                    pin.straps = []
                    for unit, terminal in pin.terminals:
                        strap = self.strap_box(row, unit, terminal, base)
                        span = next(span for other, sign, _, span in shape["placed"]
                                    if other is unit and sign * pin.x > 0)
                        xs = sorted(value if pin.x > 0 else -value for value in span)
                        pin.straps.append(db.Box(xs[0], strap.bottom, xs[1], strap.top))
            lows.append(floor)
            highs.append(floor + high - low)
            xs = [abs(sign * value) for _, sign, _, span in shape["placed"] for value in span]
            reach = max(xs)

        # centre lines
        if shape["lines"]:
            straps = {}
            reach = 0
            for unit, shift, offset, mirrored in shape["lines"]:
                box = unit.device.box
                base = floor + offset + (box.top if row.flipped else -box.bottom)
                trans = db.Trans(self.orientation(row.flipped, mirrored), shift, base)
                canvas.cell.insert(db.CellInstArray(unit.device.cell.cell_index(), trans))
                for terminal in unit.device.terminals:
                    strap = self.strap_box(row, unit, terminal, base)
                    left, right = (shift - strap.right, shift - strap.left) if mirrored else (shift + strap.left, shift + strap.right)
                    straps[(unit.name, terminal)] = db.Box(left, strap.bottom, right, strap.top)
                reach = max(reach, -(shift - box.right if mirrored else shift + box.left),
                            shift - box.left if mirrored else shift + box.right)
            for pin in self.pins:
                if pin.row == index:
                    pin.straps = [straps[(unit.name, terminal)] for unit, terminal in pin.terminals]
            top_line = shape["lines"][-1]
            lows.append(floor)
            highs.append(floor + top_line[2] + top_line[0].device.box.height())

        side = tech.snap_up(reach + RING_CLEARANCE)
        inner = db.Box(-side, snap(min(lows) - RING_CLEARANCE), side, tech.snap_up(max(highs) + RING_CLEARANCE))
        guard = ring(canvas.layout, row.ring_kind, inner, row.ring_net, f"{row.ring_kind}_{row.name}")
        canvas.place(guard.canvas)
        self.rings.append(guard)
        return guard.outer.top

    # topology

    def assign_channels(self):
        """{net: {channel: [pins]}}; channel k lies above row k, channel -1 below row 0."""
        channels = {}
        for pin in self.pins:
            if pin.direction == "ring":
                continue
            reached = {"up": [pin.row], "down": [pin.row - 1], "both": [pin.row - 1, pin.row]}[pin.direction]
            for channel in reached:
                channels.setdefault(pin.net, {}).setdefault(channel, []).append(pin)
        return channels

    def taken(self, rows, net=None):
        """Columns of other nets' pins and trunks in rows."""
        columns = [pin.x for pin in self.pins if pin.row in rows and pin.net != net]
        return columns + [x for name, x, low, high in self.trunks
                          if low <= max(rows) and high >= min(rows) and name != net]

    @staticmethod
    def clear(x, taken):
        return all(abs(x - other) >= PITCH for other in taken) and all(abs(-x - other) >= PITCH for other in taken)

    def find_trunks(self, channels):
        done = set()
        for net in sorted(channels):
            if net in done:
                continue
            mate = self.partner(net)
            done |= {net, mate}
            joined = self.components(net, channels)
            for lower, upper in zip(joined, joined[1:]):
                low, high = max(lower), min(upper)
                self.add_trunk(net, mate, low, high, channels)

    def components(self, net, channels):
        """The net's channels, grouped where a pin with direction both joins two of them."""
        groups = [{channel} for channel in sorted(channels[net])]
        for pin in self.pins:
            if pin.net == net and pin.direction == "both":
                ends = {pin.row - 1, pin.row}
                touching = [group for group in groups if group & ends]
                merged = set().union(*touching)
                groups = [group for group in groups if group not in touching] + [merged]
        return sorted(groups, key=min)

    def add_trunk(self, net, mate, low, high, channels):
        pins = [pin.x for channel in (low, high) for pin in channels[net].get(channel, [])]
        target = sum(pins) / len(pins)
        taken = self.taken(set(range(low, high + 2)), net)
        span = max(abs(pin.x) for pin in self.pins) // PITCH + 1
        if mate == net and self.clear(0, taken):
            self.trunks.append((net, 0, low, high))
            return
        side = 1 if mate == net or target > 0 else -1
        free = [side * k * PITCH for k in range(1, span + 1) if self.clear(k * PITCH, taken)]
        if not free:
            raise tech.RuleError(f"no free column for a trunk of {net} from channel {low} to {high}")
        x = min(free, key=lambda value: (abs(value - target), abs(value)))
        self.trunks.append((net, x, low, high))
        self.trunks.append((mate, -x, low, high))

    def count_tracks(self, channels):
        """Each channel's tracks bottom up; a track holds one net, or a net and its partner on opposite sides."""
        rank = {entry: k for k, entry in enumerate(self.order) if entry != BLANK}
        counts = {}
        spans = {}
        for net, reached in channels.items():
            for channel, pins in reached.items():
                xs = [pin.x for pin in pins] + [x for name, x, low, high in self.trunks if name == net and channel in (low, high)]
                spans.setdefault(channel, {})[net] = (min(xs), max(xs))
        for channel, nets in spans.items():
            entries, seen = [], set()
            items = [(rank.get(net, len(self.order)), net) for net in nets]
            items += [(k, BLANK) for k, entry in enumerate(self.order) if entry == BLANK]
            for _, net in sorted(items):
                if net == BLANK:
                    entries.append(())
                    continue
                if net in seen:
                    continue
                mate = self.partner(net)
                seen |= {net, mate}
                if mate != net and mate in nets and self.apart(nets[net], nets[mate]):
                    entries.append((net, mate))
                elif mate != net and mate in nets:
                    entries += [(net,), (mate,)]
                else:
                    entries.append((net,))
            entries = self.stack(channel, channels, entries)
            while entries and not entries[0]:
                entries.pop(0)
            while entries and not entries[-1]:
                entries.pop()
            counts[channel] = [entry for k, entry in enumerate(entries) if entry or entries[k - 1]]
        self.spans = spans
        return counts

    def stack(self, channel, channels, entries):
        """The entries reordered so that where a pin from below and one from above share a column, the lower
        pin's track lies below the upper one's; otherwise in the given order."""
        below, above = {}, {}
        for net, reached in channels.items():
            for pin in reached.get(channel, []):
                (below if pin.row == channel else above).setdefault(pin.x, set()).add(net)
        home = {net: k for k, entry in enumerate(entries) for net in entry}
        after = {k: set() for k in range(len(entries))}
        for x in set(below) & set(above):
            for lower in below[x]:
                for upper in above[x]:
                    if lower == upper:
                        continue
                    if home[lower] == home[upper]:
                        raise tech.RuleError(f"channel {channel}: {lower} and {upper} share a track and a column at {x}")
                    after[home[upper]].add(home[lower])
        placed, order = set(), []
        while len(order) < len(entries):
            ready = [k for k in range(len(entries)) if k not in placed and after[k] <= placed]
            if not ready:
                stuck = sorted(net for k in range(len(entries)) if k not in placed for net in entries[k])
                raise tech.RuleError(f"channel {channel}: no track order serves the columns of {', '.join(stuck)}")
            placed.add(ready[0])
            order.append(entries[ready[0]])
        return order

    @staticmethod
    def apart(first, second):
        clearance = PITCH
        return first[1] + clearance <= second[0] or second[1] + clearance <= first[0]

    def track_of(self, channel, net):
        for entry, y in self.tracks.get(channel, []):
            if net in entry:
                return y
        raise tech.RuleError(f"net {net} has no track in channel {channel}")

    # drawing

    def draw_routes(self, channels, half):
        canvas = self.canvas
        least = -(-min_area(2) // (2 * half))
        for channel, nets in self.spans.items():
            for net, (left, right) in nets.items():
                y = self.track_of(channel, net)
                short = least - (right - left + 2 * half)
                if short > 0:
                    left, right = left - tech.snap_up(short // 2 + 1), right + tech.snap_up(short // 2 + 1)
                canvas.rect("Metal2", left - half, y - half, right + half, y + half)

        pad = via_pad(1, 1, 3)
        for pin in self.pins:
            for strap in pin.straps:
                if not strap.left + pad <= pin.x <= strap.right - pad and pin.direction != "ring":
                    canvas.rect("Metal1", min(pin.x - pad, strap.left), strap.bottom, max(pin.x + pad, strap.right),
                                strap.top)
            if pin.direction == "ring":
                self.draw_ring_pin(pin)
                continue
            reached = {"up": [pin.row], "down": [pin.row - 1], "both": [pin.row - 1, pin.row]}[pin.direction]
            ys = [self.track_of(channel, pin.net) for channel in reached]
            straps = [strap.center().y for strap in pin.straps]
            for y in straps:
                canvas.via(1, 3, pin.x, y)
            for y in ys:
                canvas.via(2, 3, pin.x, y)
            every = ys + straps
            canvas.rect("Metal3", pin.x - half, min(every) - half, pin.x + half, max(every) + half)

        for net, x, low, high in self.trunks:
            ys = [self.track_of(low, net), self.track_of(high, net)]
            for y in ys:
                canvas.via(2, 4, x, y)
            top = via_pad(4, 2, 4)
            canvas.rect("Metal4", x - top, min(ys) - top, x + top, max(ys) + top)

    def draw_ring_pin(self, pin):
        guard = self.rings[pin.row]
        if self.rows[pin.row].centre:
            # centre straps reach the ring's sides on Metal1
            for strap in pin.straps:
                if pin.x < 0:
                    self.canvas.rect("Metal1", guard.inner.left, strap.bottom, strap.left, strap.top)
                else:
                    self.canvas.rect("Metal1", strap.right, strap.bottom, guard.inner.right, strap.top)
            return
        straps = [strap.center().y for strap in pin.straps]
        sides = {guard.outer.bottom + guard.width // 2: "bottom", guard.outer.top - guard.width // 2: "top"}
        side = min(sides, key=lambda y: min(abs(y - strap) for strap in straps))
        half = via_pad(2, 1, 2)
        for y in straps + [side]:
            self.canvas.via(1, 2, pin.x, y)
        every = straps + [side]
        self.canvas.rect("Metal2", pin.x - half, min(every) - half, pin.x + half, max(every) + half)

    def draw_ties(self):
        """Rings of one net joined on Metal4 from corner to corner, outside every pin and trunk."""
        nets = {}
        for index, guard in enumerate(self.rings):
            nets.setdefault(guard.net, []).append(index)
        half = via_pad(4, 1, 4)
        for net, indices in nets.items():
            for lower, upper in zip(indices, indices[1:]):
                corners = []
                for guard, y in ((self.rings[lower], self.rings[lower].outer.top), (self.rings[upper], self.rings[upper].outer.bottom)):
                    x = guard.outer.right - guard.width // 2
                    x -= x % tech.GRID
                    y += -(guard.width // 2) if y == guard.outer.top else guard.width // 2
                    corners.append((x, y - y % tech.GRID))
                (inner, y_inner), (outer, y_outer) = sorted(corners)
                if any(abs(x) > inner - PITCH for _, x, _, _ in self.trunks):
                    raise tech.RuleError(f"a trunk passes the corners where the {net} rings of rows {lower} and "
                                         f"{upper} are tied")
                for sign in (1, -1):
                    for x, y in corners:
                        self.canvas.via(1, 4, sign * x, y)
                    xs = sorted((sign * inner, sign * outer))
                    self.canvas.rect("Metal4", xs[0] - half, y_inner - half, xs[1] + half, y_inner + half)
                    ys = sorted((y_inner, y_outer))
                    self.canvas.rect("Metal4", sign * outer - half, ys[0] - half, sign * outer + half, ys[1] + half)

    def draw_ports(self, ports, half):
        labelled = set()
        for guard in self.rings:
            if guard.net in ports and guard.net not in labelled:
                y = guard.outer.bottom if guard.kind == "p" else guard.outer.top - guard.width
                self.canvas.pin("Metal1", guard.net, -guard.width, y, guard.width, y + guard.width)
                labelled.add(guard.net)
        for channel in sorted(self.spans):
            for net, (left, right) in sorted(self.spans[channel].items()):
                if net not in ports or net in labelled:
                    continue
                y = self.track_of(channel, net)
                x = left if abs(left) >= abs(right) else right
                self.canvas.pin("Metal2", net, x - half, y - half, x + half, y + half)
                labelled.add(net)
