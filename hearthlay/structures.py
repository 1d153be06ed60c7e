import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .devices import check_mos, mos
from .route import Block
from .shapes import Canvas, min_area, via_pad

RING_PREFIX = "ring_"
RING_CLEARANCE = 500  # nm from any device shape to the ring's inner edge


@dataclass
class Ring:
    canvas: Canvas
    kind: str
    net: str
    outer: db.Box
    inner: db.Box
    width: int

    @property
    def top_side(self):
        return db.Box(self.outer.left, self.inner.top, self.outer.right, self.outer.top)


def ring_width():
    return tech.nm("Cnt_a") + 2 * tech.nm("Cnt_c")


def ring(layout, kind, inner, net, name):
    """A closed guard ring of tap diffusion and Metal1 whose inside is the box inner (nm).

    kind 'p' is P+ Activ in pSD on the substrate, kind 'n' is N+ Activ in NWell. The cell is named ring_<name>,
    so that the ring check can find it.
    """
    if kind not in ("p", "n"):
        raise tech.RuleError(f"unknown ring kind {kind!r}; a ring is 'p' (substrate) or 'n' (well)")
    width = ring_width()
    least = tech.nm("Act_b")
    inside = f"ring {name} ({kind}): inside {inner.width() / 1000:g} by {inner.height() / 1000:g} um"
    if inner.width() < least or inner.height() < least:
        raise tech.RuleError(f"{inside} is under the least Activ space {least / 1000:g} um (Act.b)")
    floors = tech.area_rules()
    area = inner.width() * inner.height()
    if area < floors["active_hole"]:
        raise tech.RuleError(f"{inside} is {area / 1e6:g} um2, under the least area that Activ may enclose "
                             f"{floors['active_hole'] / 1e6:g} um2 (Act.e)")
    if kind == "p":
        margin = floors["implant_margin"]
        hole = db.Box(inner).enlarged(-margin, -margin)
        space = floors["implant_space"]
        if min(hole.width(), hole.height()) < space:
            raise tech.RuleError(f"{inside} leaves a pSD opening {hole.width() / 1000:g} by {hole.height() / 1000:g} um "
                                 f"inside its {margin / 1000:g} um margin (pSD.c1), narrower than the least pSD space "
                                 f"{space / 1000:g} um (pSD.b)")
        if hole.area() < floors["implant_hole"]:
            raise tech.RuleError(f"{inside} leaves a pSD opening of {hole.area() / 1e6:g} um2 inside its "
                                 f"{margin / 1000:g} um margin (pSD.c1), under the least area that pSD may enclose "
                                 f"{floors['implant_hole'] / 1e6:g} um2 (pSD.l)")
    canvas = Canvas(layout, RING_PREFIX + name)
    outer = inner.enlarged(width, width)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        canvas.rect("Activ", side.left, side.bottom, side.right, side.top)
        canvas.rect("Metal1", side.left, side.bottom, side.right, side.top)
    draw_ring_cuts(canvas, outer, inner, width)
    loop = db.Region(outer) - db.Region(inner)
    if kind == "p":
        margin = tech.nm("pSD_c1")
        canvas.region("pSD", loop.sized(margin))
    else:
        margin = tech.nm("NW_e")
        canvas.rect("NWell", outer.left - margin, outer.bottom - margin, outer.right + margin, outer.top + margin)
    return Ring(canvas, kind, net, outer, inner, width)


def draw_ring_cuts(canvas, outer, inner, width):
    enclosure, size, space = tech.nm("Cnt_c"), tech.nm("Cnt_a"), tech.nm("Cnt_b")
    for bottom in (outer.bottom, inner.top):
        canvas.cuts("Cont", outer.left + enclosure, bottom + enclosure, outer.right - enclosure, bottom + width - enclosure, size, space)
    reach = width + space - enclosure
    for left in (outer.left, inner.right):
        if inner.height() - 2 * (reach - width) >= size:
            canvas.cuts("Cont", left + enclosure, inner.bottom + reach - width, left + width - enclosure,
                        inner.top - reach + width, size, space)


@dataclass
class Unit:
    """A device to be placed in a row with the nets of its terminals."""
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    nets: dict
    device: object = None
    short: bool = False


def pair_units(kind, w, l, fingers, units, nets_a, nets_b, style="ABBA", prefix=""):
    """The units of a matched pair in row order. w is each side's total width.

    ABBA (common centroid) needs an even count of units a side; ABAB interdigitates.
    """
    if not isinstance(units, int) or units < 1:
        raise tech.RuleError(f"units = {units!r}: a side has a whole number of units, at least 1")
    if style == "ABBA":
        if units % 2:
            raise tech.RuleError(f"units = {units}: a common-centroid pair needs an even count of units a side")
        order = "ABBA" * (units // 2)
    elif style == "ABAB":
        order = "AB" * units
    else:
        raise tech.RuleError(f"unknown pair style {style!r}; known styles are ABBA, ABAB")
    check_mos(kind, w, l, fingers, units)
    unit_w = round(w / units, 6)
    counts = {"A": 0, "B": 0}
    placed = []
    for side in order:
        counts[side] += 1
        nets = nets_a if side == "A" else nets_b
        placed.append(Unit(f"{prefix}{side}{counts[side]}", kind, unit_w, l, fingers, dict(nets)))
    return placed


def draw_units(layout, units):
    cache = {}
    for unit in units:
        key = (unit.kind, unit.w, unit.l, unit.fingers, unit.short)
        if key not in cache:
            try:
                cache[key] = mos(layout, unit.kind, unit.w, unit.l, unit.fingers, short=unit.short)
            except tech.RuleError as error:
                raise tech.RuleError(f"{unit.name}: {error}") from None
        unit.device = cache[key]
    return units


def single(layout, kind, w, l, fingers=1, short=False, name=None):
    """One device in its own guard ring, routed, with ports d g s b; w is its total width."""
    unit = Unit("M1", kind, w, l, fingers, {"d": "d", "g": "g", "s": "s"}, short=short)
    canvas = Canvas(layout, name or f"single_{kind}_w{round(w * 1000)}_l{round(l * 1000)}_f{fingers}"
                    + ("_short" if short else ""))
    block = Block(canvas, ring, RING_CLEARANCE, order=["b", "s", "g", "d"])
    block.add_row("single", draw_units(layout, [unit]), "p" if kind == "nmos" else "n", "b")
    block.build(["d", "g", "s", "b"])
    return canvas, block


def pair(layout, kind, w, l, fingers=1, units=2, style="ABBA", name=None):
    """A matched pair in its own guard ring, routed, with ports da db ga gb s b; w is each side's total width."""
    units_placed = pair_units(kind, w, l, fingers, units, {"d": "da", "g": "ga", "s": "s"},
                              {"d": "db", "g": "gb", "s": "s"}, style)
    canvas = Canvas(layout, name or f"pair_{kind}_w{round(w * 1000)}_l{round(l * 1000)}")
    block = Block(canvas, ring, RING_CLEARANCE, order=["b*", "da", "db", "b*", "ga", "gb", "b*", "s"])
    block.add_row("pair", draw_units(layout, units_placed), "p" if kind == "nmos" else "n", "b")
    block.build(["da", "db", "ga", "gb", "s", "b"])
    return canvas, block


# current mirrors

@dataclass
class Mirror:
    """A current mirror in its guard ring. order lists each unit's group from left to right, dummies left out:
    0 for the diode, k for output k. exact says whether the placement search proved the order the nearest."""
    canvas: Canvas
    block: object
    counts: list
    order: list
    exact: bool

    def offsets(self):
        return mirror_offsets(self.order)


def check_counts(counts):
    if not isinstance(counts, (list, tuple)) or len(counts) < 2:
        raise tech.RuleError(f"mirror counts {counts!r}: a mirror lists the diode's units and at least one output's")
    for index, count in enumerate(counts):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            what = "the diode" if index == 0 else f"output {index}"
            raise tech.RuleError(f"mirror counts {list(counts)}: {what} has {count!r} units, not a whole number of "
                                 "at least 1")
    return list(counts)


MIRROR_STEPS = 200000  # nodes of the placement search


def image_order(counts):
    """Each unit's group in row order from image pairs: 0 for the diode and k for output k.

    Units go in pairs that are images through the row's centre, so every group of even count has its centroid
    on the centre. An odd group leaves one single: on an odd row the diode's single, or else the smallest odd
    output's, takes the centre, and the others take the innermost free pairs, the diode's on the left. The
    pairs are then dealt from the centre outward, each to the group with the largest share of its pairs still
    to place, so that every group reaches along the row.
    """
    counts = check_counts(counts)
    total = sum(counts)
    slots = [None] * total
    odd = [index for index, count in enumerate(counts) if count % 2]
    left = list(counts)
    if total % 2:
        owner = 0 if 0 in odd else min(odd, key=lambda index: (counts[index], index))
        slots[total // 2] = owner
        left[owner] -= 1
        odd.remove(owner)
    singles = sorted(odd, key=lambda index: (index != 0, counts[index], index))
    inner = total // 2 - 1
    for first, second in zip(singles[::2], singles[1::2]):
        slots[inner], slots[total - 1 - inner] = first, second
        left[first] -= 1
        left[second] -= 1
        inner -= 1
    pairs = {index: count // 2 for index, count in enumerate(left)}
    for position in range(inner, -1, -1):
        index = max((index for index in pairs if pairs[index]),
                    key=lambda index: (pairs[index] / max(counts[index] // 2, 1), -index))
        slots[position] = slots[total - 1 - position] = index
        pairs[index] -= 1
    return slots


def placement_score(order, counts):
    """The largest and the summed distance of an output's centroid from the diode's, in unit pitches."""
    sums = [0] * len(counts)
    for position, index in enumerate(order):
        sums[index] += position
    diode = sums[0] / counts[0]
    distances = [abs(sums[k] / counts[k] - diode) for k in range(1, len(counts))]
    return round(max(distances), 9), round(sum(distances), 9)


def mirror_order(counts, steps=MIRROR_STEPS):
    """Each unit's group in row order, every output's centroid as near the diode's as the counts allow, and
    whether the search proved it.

    The image-pair order (image_order) is kept unless a branch-and-bound search over the row finds one whose
    largest centroid distance, then summed distance, is smaller; odd groups of three or more can often share
    the centre that way. The search stops after steps nodes, keeping the best order found.
    """
    counts = check_counts(counts)
    total, groups = sum(counts), len(counts)
    best_order = image_order(counts)
    best = placement_score(best_order, counts)
    order, left, sums = [], list(counts), [0] * groups
    visited = 0

    def bound(position):
        reach = []
        for k in range(groups):
            rest = left[k]
            low = sums[k] + rest * position + rest * (rest - 1) // 2
            high = sums[k] + rest * (total - 1) - rest * (rest - 1) // 2
            reach.append((low / counts[k], high / counts[k]))
        distances = []
        for k in range(1, groups):
            low, high = reach[k][0] - reach[0][1], reach[k][1] - reach[0][0]
            distances.append(0.0 if low <= 0 <= high else min(abs(low), abs(high)))
        return round(max(distances), 9), round(sum(distances), 9)

    def visit(position):
        nonlocal best, best_order, visited
        visited += 1
        if visited > steps:
            return False
        if position == total:
            score = placement_score(order, counts)
            if score < best:
                best, best_order = score, list(order)
            return True
        if bound(position) >= best:
            return True
        for k in range(groups):
            if left[k]:
                left[k] -= 1
                sums[k] += position
                order.append(k)
                finished = visit(position + 1)
                order.pop()
                sums[k] -= position
                left[k] += 1
                if not finished:
                    return False
        return True

    exact = visit(0)
    return best_order, exact


def mirror_offsets(order):
    """Each output's centroid less the diode's, in unit pitches along the row."""
    places = {}
    for position, index in enumerate(order):
        places.setdefault(index, []).append(position)
    if 0 not in places:
        raise tech.RuleError(f"mirror order {order}: no diode unit")
    diode = sum(places[0]) / len(places[0])
    return {index: sum(found) / len(found) - diode for index, found in sorted(places.items()) if index}


def mirror_name(kind, w, l, counts):
    return f"mirror_{kind}_w{round(w * 1000)}_l{round(l * 1000)}_" + "_".join(str(count) for count in counts)


def mirror_units(kind, w, l, counts, fingers=1):
    """The mirror's units left to right: a dummy at each end tied off to the source, then the diode's and the
    outputs' units in mirror_order. w is one unit's width."""
    order, exact = mirror_order(counts)
    try:
        check_mos(kind, w, l, fingers)
    except tech.RuleError as error:
        raise tech.RuleError(f"mirror unit: {error}") from None
    dummy = {"d": "s", "g": "s", "s": "s"}
    units = [Unit("MDUMMY1", kind, w, l, fingers, dict(dummy))]
    seen = {}
    for index in order:
        seen[index] = seen.get(index, 0) + 1
        if index == 0:
            units.append(Unit(f"MDIODE{seen[0]}", kind, w, l, fingers, {"d": "g", "g": "g", "s": "s"}))
        else:
            units.append(Unit(f"MOUT{index}_{seen[index]}", kind, w, l, fingers, {"d": f"d{index}", "g": "g", "s": "s"}))
    units.append(Unit("MDUMMY2", kind, w, l, fingers, dict(dummy)))
    return order, exact, units


def mirror_side(kind, w, l, counts, nets, names, fingers=1, dummy=None):
    """One side of a mirror drawn in a symmetric block, from the axis outward.

    The row is mirror_order's for counts, cut at its centre. Each run of one group's units becomes one device of
    as many fingers, and a dummy ends the side, its terminals on the nets of dummy (the source of group 0's by
    default). nets and names give each group's terminals and device name. Every count must be even, so that the
    two sides are images of each other.
    """
    counts = check_counts(counts)
    if odd := [index for index, count in enumerate(counts) if count % 2]:
        raise tech.RuleError(f"mirror counts {counts}: group {odd[0]} has an odd count, so the two sides of a "
                             "symmetric block cannot each hold half of it")
    if len(nets) != len(counts) or len(names) != len(counts):
        raise tech.RuleError(f"mirror counts {counts} need {len(counts)} nets and names, not {len(nets)} and {len(names)}")
    try:
        check_mos(kind, w, l, fingers)
    except tech.RuleError as error:
        raise tech.RuleError(f"mirror unit: {error}") from None
    order, _ = mirror_order(counts)
    side = order[len(order) // 2:]
    runs = []
    for index in side:
        if runs and runs[-1][0] == index:
            runs[-1][1] += 1
        else:
            runs.append([index, 1])
    units, seen = [], {}
    for index, count in runs:
        seen[index] = seen.get(index, 0) + 1
        repeated = sum(1 for other, _ in runs if other == index) > 1
        name = names[index] + (str(seen[index]) if repeated else "")
        units.append(Unit(name, kind, round(w * count, 6), l, fingers * count, dict(nets[index])))
    tied = dummy or {"d": nets[0]["s"], "g": nets[0]["s"], "s": nets[0]["s"]}
    units.append(Unit("MDUMMY", kind, w, l, fingers, dict(tied)))
    return units


def mirror(layout, kind, w, l, counts, fingers=1, name=None):
    """A current mirror in its own guard ring: a diode-connected group and one or more outputs, each a count of
    equal units of width w (um), sharing gate and source, in one row between two dummies tied off.

    counts lists the diode's units first, then each output's, so [1, 4] is a 1:4 mirror and [1, 1, 2] a 1:1:2
    one. Ports are g (the diode's drain and every gate), d1 to dn (the outputs' drains), s and b (the ring).
    """
    order, exact, units = mirror_units(kind, w, l, counts, fingers)
    outputs = [f"d{index}" for index in range(1, len(counts))]
    canvas = Canvas(layout, name or mirror_name(kind, w, l, counts))
    block = Block(canvas, ring, RING_CLEARANCE, order=["b", "s", "g", *outputs])
    block.add_row("mirror", draw_units(layout, units), "p" if kind == "nmos" else "n", "b")
    block.build(["g", *outputs, "s", "b"])
    return Mirror(canvas, block, list(counts), order, exact)


# capacitor arrays

@dataclass
class CapArray:
    """A common-centroid array of unit MIMs in a ring of shorted dummies.

    groups maps each group's name to its (row, column) places; tracks maps it to its Metal4 bit line below the
    array, (y, left, right) in nm. top is the TopMetal1 plate that joins the top plates, and ties are the Metal4
    pads that reach the dummies' plates.
    """
    canvas: Canvas
    names: list
    counts: list
    rows: int
    columns: int
    groups: dict
    pitch: tuple
    unit: int
    top: db.Box = None
    tracks: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)

    def centre(self, name):
        """A group's centroid in array places, (row, column), from the array's centre."""
        places = self.groups[name]
        row = sum(r for r, _ in places) / len(places) - (self.rows - 1) / 2
        column = sum(c for _, c in places) / len(places) - (self.columns - 1) / 2
        return row, column

    def mim(self, row, column):
        """The lower left corner of a unit's MIM, nm."""
        return column * self.pitch[0], row * self.pitch[1]


def array_shape(total, rows=None):
    """Rows and columns for total units: the given rows, or the most nearly square shape with rows <= columns."""
    if isinstance(total, bool) or not isinstance(total, int) or total < 1:
        raise tech.RuleError(f"an array of {total!r} units: the counts must add up to a whole number of at least 1")
    if rows is None:
        rows = max(k for k in range(1, int(total ** 0.5) + 1) if total % k == 0)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise tech.RuleError(f"rows = {rows!r}: an array has a whole number of rows, at least 1")
    if total % rows:
        raise tech.RuleError(f"counts adding up to {total} units do not fill an array of {rows} rows")
    return rows, total // rows


def centroid_placement(counts, rows, columns):
    """Each group's (row, column) places, every group of two or more units with its centroid at the array's centre.

    Units go in pairs that are images through the centre. Single units take the pairs nearest the centre, two
    singles a pair, or the centre itself where rows and columns are both odd; there an odd group of three or more
    takes the centre instead. The pairs of each larger group are spread over the column pairs (c, columns - 1 - c)
    in proportion to their free places, and within a column pair over its rows, so that every group reaches
    every part of the array.
    """
    for index, count in enumerate(counts):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise tech.RuleError(f"group {index}: count {count!r} is not a whole number of units, at least 1")
    total = sum(counts)
    if total != rows * columns:
        raise tech.RuleError(f"counts adding up to {total} units do not fill an array of {rows} by {columns}")

    def image(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    centre = ((rows - 1) / 2, (columns - 1) / 2)
    has_centre = rows % 2 == 1 and columns % 2 == 1
    singles = [index for index, count in enumerate(counts) if count == 1]
    odd = [index for index, count in enumerate(counts) if count > 1 and count % 2]
    if len(odd) > 1 or (odd and not has_centre):
        raise tech.RuleError(f"groups {', '.join(str(index) for index in odd)} have odd counts over 1, which cannot "
                             "share the array's centre" + ("" if has_centre else " of an even array"))

    places = {index: [] for index in range(len(counts))}
    free = {(r, c) for r in range(rows) for c in range(columns)}
    if has_centre:
        middle = (rows // 2, columns // 2)
        owner = odd[0] if odd else singles.pop(0)
        places[owner].append(middle)
        free.discard(middle)

    pairs = sorted({tuple(sorted((place, image(place)))) for place in free},
                   key=lambda pair: (distance(pair[0], centre), pair))
    for first, second in zip(singles[::2], singles[1::2]):
        a, b = pairs.pop(0)
        places[first].append(a)
        places[second].append(b)

    # spread each group's pairs over the column pairs, largest groups first
    by_column = {}
    for pair in pairs:
        by_column.setdefault(min(pair[0][1], pair[1][1]), []).append(pair)
    free_count = {k: len(value) for k, value in by_column.items()}
    quotas = {}
    order = sorted((index for index, count in enumerate(counts) if count > 1), key=lambda index: (-counts[index], index))
    for index in order:
        need = counts[index] // 2
        room = sum(free_count.values())
        shares = {k: need * free_count[k] / room for k in free_count}
        quota = {k: min(int(share), free_count[k]) for k, share in shares.items()}
        rest = need - sum(quota.values())
        ranked = sorted(free_count, key=lambda k: (-(shares[k] - quota[k]), -free_count[k], k))
        while rest:
            for k in ranked:
                if rest and quota[k] < free_count[k]:
                    quota[k] += 1
                    rest -= 1
        for k, value in quota.items():
            free_count[k] -= value
        quotas[index] = quota

    # within a column pair, each group's rows evenly spaced, staggered from one column pair to the next
    for k, column_pairs in sorted(by_column.items()):
        column_pairs.sort(key=lambda pair: (pair[0][0] if pair[0][1] == k else pair[1][0]))
        open_pairs = list(column_pairs)
        for index in order:
            need = quotas[index].get(k, 0)
            for step in range(need):
                spot = (int((step + 0.5) * len(open_pairs) / need) + k) % len(open_pairs)
                pair = open_pairs.pop(spot)
                places[index] += list(pair)
    return places


def distance(place, centre):
    return ((place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2) ** 0.5


ARRAY_LINE = 410  # nm between the bit lines under a column, a line's width and space
LINE_METALS = ("Metal3", "Metal2")  # alternate slots, so that like lines lie two slots apart


def cap_array(layout, counts, names=None, w=None, rows=None, name="cap_array"):
    """Unit cap_cmims of side w (um; the kit's floor by default) in common centroid, inside a ring of shorted dummies.

    counts lists the units of each group; names, the groups' bit lines. Each unit's bottom plate drops through a
    Via4 on a tab, no nearer its MIM than MIM.i of the kit's Magic deck, to its group's line under its column, on
    Metal3 or Metal2 by turns; the lines end on one Metal4 track a group below the array. One TopMetal1 plate covers the units and the gaps
    between them, out to the dummies' Metal5, so every unit sees the same top-plate metal. The dummies' top and
    bottom plates are joined at the ring's corners, where Metal4 pads reach them.
    """
    from .devices import cap_cmim

    names = list(names) if names is not None else [f"g{index}" for index in range(len(counts))]
    if len(names) != len(counts):
        raise tech.RuleError(f"{len(names)} names for {len(counts)} groups")
    if len(set(names)) != len(names):
        raise tech.RuleError(f"group names {' '.join(names)} repeat a name")
    total = sum(count for count in counts if isinstance(count, int))
    rows, columns = array_shape(total, rows)
    places = centroid_placement(counts, rows, columns)

    side = tech.mim_floor() if w is None else tech.to_nm(w, "w")
    canvas = Canvas(layout, name)
    unit = cap_cmim(layout, side / 1000, side / 1000)
    r = tech.mim_rules()
    m4, m5 = tech.metal_rules(4), tech.metal_rules(5)
    via = tech.via_rules(4)
    margin = r["bottom_enclosure"]
    plate = side + 2 * margin
    tab = max(m5["width"], via["size"] + 2 * via["below"])
    depth = r["via4_space"] + via["size"] + via["above_end"]
    pitch_x = plate + m5["wide_space"]
    pitch_y = plate + (depth - margin) + m5["space"]
    array = CapArray(canvas, names, list(counts), rows, columns, {names[k]: v for k, v in places.items()},
                     (pitch_x, pitch_y), side)

    # bit line slots under a column
    slots = (plate - m4["width"]) // ARRAY_LINE + 1
    span = (slots - 1) * ARRAY_LINE
    first = side // 2 - span // 2
    first -= first % tech.GRID
    owner = {place: index for index, group in places.items() for place in group}
    lines = {}
    for column in range(columns):
        present = sorted({owner[(row, column)] for row in range(rows)})
        if len(present) > slots:
            raise tech.RuleError(f"column {column} of the array holds {len(present)} groups, more than the {slots} "
                                 f"bit lines that fit under a unit {plate / 1000:g} um wide")
        start = (slots - len(present)) // 2
        for rank, index in enumerate(present):
            slot = start + rank
            lines[(column, index)] = (column * pitch_x + first + slot * ARRAY_LINE, LINE_METALS[slot % 2])

    # units, tabs and their drops
    half_line = m4["width"] // 2
    pad = least_length(4) // 2
    tops = {}

    def drop(x, y, metal):
        """Cuts from Metal4 at (x, y) down to a line on metal, with a Metal3 pad where the line is on Metal2."""
        size = via["size"] // 2
        canvas.rect("Via3", x - size, y - size, x + size, y + size)
        if metal == "Metal2":
            canvas.rect("Metal3", x - half_line, y - pad, x + half_line, y + pad)
            canvas.rect("Via2", x - size, y - size, x + size, y + size)

    for index, group in places.items():
        for row, column in group:
            x0, y0 = array.mim(row, column)
            canvas.place(unit.canvas, x0, y0)
            x, metal = lines[(column, index)]
            canvas.rect("Metal5", x - tab // 2, y0 - depth, x + tab // 2, y0 - margin)
            low = y0 - r["via4_space"] - via["size"]
            canvas.rect("Via4", x - via["size"] // 2, low, x + via["size"] // 2, low + via["size"])
            middle = low + via["size"] // 2
            canvas.rect("Metal4", x - half_line, middle - pad, x + half_line, middle + pad)
            drop(x, middle, metal)
            key = (column, index)
            tops[key] = max(tops.get(key, middle), middle)

    # top plate out to the dummies' Metal5
    gap_x, gap_y = pitch_x - plate, pitch_y - plate
    inner = db.Box(-margin - gap_x, -margin - gap_y, (columns - 1) * pitch_x + side + margin + gap_x,
                   (rows - 1) * pitch_y + side + margin + gap_y)
    array.top = canvas.rect("TopMetal1", inner.left, inner.bottom, inner.right, inner.top)

    # dummies, their bands and ties
    pad_box = unit.terminals["top"]
    space = r["top_metal_space"]
    left = inner.left - space - pad_box.right
    right = inner.right + space - pad_box.left
    bottom = inner.bottom - space - pad_box.top
    top = inner.top + space - pad_box.bottom
    for row in range(rows):
        canvas.place(unit.canvas, left, row * pitch_y)
        canvas.place(unit.canvas, right, row * pitch_y)
    for column in range(columns):
        canvas.place(unit.canvas, column * pitch_x, bottom)
        canvas.place(unit.canvas, column * pitch_x, top)
    outer = db.Box(left - margin, bottom - margin, right + side + margin, top + side + margin)
    canvas.region("Metal5", db.Region(outer) - db.Region(inner))
    band = db.Box(left + pad_box.left, bottom + pad_box.bottom, right + pad_box.right, top + pad_box.top)
    hole = db.Box(left + pad_box.right, bottom + pad_box.top, right + pad_box.left, top + pad_box.bottom)
    canvas.region("TopMetal1", db.Region(band) - db.Region(hole))
    middle_x = (pad_box.left + pad_box.right) // 2
    middle_y = (pad_box.bottom + pad_box.top) // 2
    for x in (left + middle_x, right + middle_x):
        for y in (bottom + middle_y, top + middle_y):
            x, y = x - x % tech.GRID, y - y % tech.GRID
            canvas.via(4, 6, x, y)
            reach = tech.snap_up(math.ceil(min_area(4) ** 0.5 / 2))
            array.ties.append(canvas.rect("Metal4", x - reach, y - reach, x + reach, y + reach))

    # one Metal4 track a group below the ring, each column line dropped onto its own
    first_track = outer.bottom - m5["wide_space"] - via["size"] // 2 - via["above_end"]
    first_track -= first_track % tech.GRID
    ends = via["size"] // 2 + via["above_end"]
    for index, group_name in enumerate(names):
        y = first_track - index * ARRAY_LINE
        xs = []
        for (column, owner_index), (x, metal) in sorted(lines.items()):
            if owner_index != index:
                continue
            xs.append(x)
            canvas.rect(metal, x - half_line, y - ends, x + half_line, tops[(column, index)] + ends)
            drop(x, y, metal)
        track = (min(xs) - half_line - via["above_end"], max(xs) + half_line + via["above_end"])
        short = least_length(4) - (track[1] - track[0])
        if short > 0:
            track = (track[0] - tech.snap_up(-(-short // 2)), track[1] + tech.snap_up(-(-short // 2)))
        canvas.rect("Metal4", track[0], y - half_line, track[1], y + half_line)
        array.tracks[group_name] = (y, *track)
    return array


def least_length(index):
    """Shortest Metal<index> line of the least width that meets the least area (M1.d, Mn.d), nm."""
    width = tech.metal_rules(index)["width"]
    return tech.snap_up(-(-min_area(index) // width))


# switches

INVERTER_PIN = 540  # nm between the input, source and output wires of an inverter column
INVERTER_GAP = 300  # nm between two inverter columns
RING_GAP = 600  # nm between the p ring and the n ring, room for the well's margin


@dataclass
class Bank:
    """A row of inverters, NMOS in a p ring below, PMOS in an n ring above.

    inputs are the Metal2 stubs below the p ring, outputs the Metal5 pads above the n ring, in the order of the sizes.
    """
    canvas: Canvas
    rings: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)


def inverter_size(size, what):
    if not isinstance(size, dict) or set(size) - {"w", "l", "fingers"} or not {"w", "l"} <= set(size):
        raise tech.RuleError(f"{what} = {size!r}: a device takes w, l and fingers")
    return size["w"], size["l"], size.get("fingers", 1)


def inverters(layout, sizes, name="inverters"):
    """Inverters side by side, each a column with its input wire on Metal2 from below, its NMOS source to the p ring
    and its PMOS source to the n ring on Metal2, and its output on Metal3 from the NMOS drain past the PMOS drain
    up to a Metal5 pad. sizes lists each inverter's {"n": {w, l, fingers}, "p": {...}}, widths in um."""
    if not sizes:
        raise tech.RuleError("an inverter bank needs at least one inverter")
    canvas = Canvas(layout, name)
    devices = []
    for index, size in enumerate(sizes):
        if not isinstance(size, dict) or set(size) != {"n", "p"}:
            raise tech.RuleError(f"inverter {index}: {size!r} needs exactly an n and a p size")
        pair = {}
        for kind, key in (("nmos", "n"), ("pmos", "p")):
            w, l, fingers = inverter_size(size[key], f"inverter {index} {key}")
            pair[key] = mos(layout, kind, w, l, fingers)
        devices.append(pair)

    pin = INVERTER_PIN
    width = 3 * pin
    columns, x = [], 0
    for pair in devices:
        wide = max(width, *(device.box.width() for device in pair.values()))
        wide = tech.snap_up(wide)
        columns.append((x, wide))
        x += wide + INVERTER_GAP
    half = via_pad(2, 1, 2)

    # rows and rings
    ring_side = ring_width()
    n_low = min(pair["n"].box.bottom for pair in devices)
    n_high = max(pair["n"].box.top for pair in devices)
    n_base = ring_side + RING_CLEARANCE - n_low
    inner = db.Box(-RING_CLEARANCE, ring_side, x - INVERTER_GAP + RING_CLEARANCE,
                   n_base + n_high + RING_CLEARANCE)
    inner = db.Box(inner.left - inner.left % tech.GRID, inner.bottom, tech.snap_up(inner.right), tech.snap_up(inner.top))
    p_ring = ring(layout, "p", inner, "vss", f"p_{name}")
    canvas.place(p_ring.canvas)
    p_low = min(pair["p"].box.bottom for pair in devices)
    p_high = max(pair["p"].box.top for pair in devices)
    n_floor = p_ring.outer.top + RING_GAP
    p_base = n_floor + ring_side + RING_CLEARANCE - p_low
    inner = db.Box(p_ring.inner.left, n_floor + ring_side, p_ring.inner.right,
                   tech.snap_up(p_base + p_high + RING_CLEARANCE))
    n_ring = ring(layout, "n", inner, "vdd", f"n_{name}")
    canvas.place(n_ring.canvas)
    bank = Bank(canvas, [p_ring, n_ring])

    top = n_ring.outer.top + INVERTER_PIN
    for (left, wide), pair in zip(columns, devices):
        straps = {}
        for key, base in (("n", n_base), ("p", p_base)):
            device = pair[key]
            shift = left + (wide - device.box.width()) // 2 - device.box.left
            shift -= shift % tech.GRID
            canvas.place(device.canvas, shift, base)
            for terminal, strap in device.terminals.items():
                moved = strap.moved(shift, base)
                canvas.rect("Metal1", left, moved.bottom, left + wide, moved.top)
                straps[key + terminal] = moved.center().y
        x_in, x_source, x_out = left + pin // 2, left + pin // 2 + pin, left + pin // 2 + 2 * pin

        # input
        bottom = p_ring.outer.bottom - INVERTER_PIN
        for y in (straps["ng"], straps["pg"]):
            canvas.via(1, 2, x_in, y)
        canvas.rect("Metal2", x_in - half, bottom, x_in + half, straps["pg"] + half)
        bank.inputs.append(db.Box(x_in - half, bottom, x_in + half, bottom + 2 * half))

        # sources to their rings
        for y_strap, guard in ((straps["ns"], p_ring), (straps["ps"], n_ring)):
            y_ring = guard.outer.bottom + guard.width // 2
            y_ring -= y_ring % tech.GRID
            for y in (y_strap, y_ring):
                canvas.via(1, 2, x_source, y)
            canvas.rect("Metal2", x_source - half, y_ring - half, x_source + half, y_strap + half)

        # output
        for y in (straps["nd"], straps["pd"]):
            canvas.via(1, 3, x_out, y)
        canvas.via(3, 5, x_out, top)
        canvas.rect("Metal3", x_out - half, straps["nd"] - half, x_out + half, top + half)
        reach = tech.metal_rules(5)["width"] // 2
        stub = least_length(5)
        bank.outputs.append(canvas.rect("Metal5", x_out - reach, top - reach, x_out + reach, top - reach + stub))
    return bank


SWITCH_ROLES = ("n", "p", "driver_n", "driver_p")


def switch_sizes(sizes, what="switch"):
    """(w, l, fingers) of a transmission gate's four devices from {role: {w, l, fingers}}, widths in um."""
    if not isinstance(sizes, dict) or set(sizes) != set(SWITCH_ROLES):
        roles = ", ".join(SWITCH_ROLES)
        if not isinstance(sizes, dict):
            raise tech.RuleError(f"{what}: sizes {sizes!r} must be exactly {roles}")
        missing = [role for role in SWITCH_ROLES if role not in sizes]
        unknown = sorted(str(role) for role in sizes if role not in SWITCH_ROLES)
        wrong = [f"no {' or '.join(missing)}"] if missing else []
        wrong += [f"unknown {' and '.join(unknown)}"] if unknown else []
        found = ", ".join(sorted(str(role) for role in sizes)) or "none"
        raise tech.RuleError(f"{what}: sizes {found} must be exactly {roles} ({'; '.join(wrong)})")
    checked = {}
    for role in SWITCH_ROLES:
        w, l, fingers = inverter_size(sizes[role], f"{what} {role}")
        for key, value in (("w", w), ("l", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise tech.RuleError(f"{what} {role}: {key} = {value!r} is not a length in um")
        try:
            check_mos("nmos" if role.endswith("n") else "pmos", w, l, fingers)
        except tech.RuleError as error:
            raise tech.RuleError(f"{what} {role}: {error}") from None
        checked[role] = (w, l, fingers)
    return checked


def switch_units(sizes, nets, prefix="", what="switch"):
    """A transmission gate from nets["a"] to nets["b"], on while nets["en"] is high, and the inverter that drives
    its PMOS from nets["en"] onto nets["enb"]: (NMOS units, PMOS units), the switch first.

    nets["vss"] and nets["vdd"] are the driver's rails; each device's body is its ring's.
    """
    missing = [key for key in ("a", "b", "en", "enb", "vss", "vdd") if key not in nets]
    if missing:
        raise tech.RuleError(f"{what}: no net for {', '.join(missing)}")
    checked = switch_sizes(sizes, what)
    a, b, en, enb = nets["a"], nets["b"], nets["en"], nets["enb"]
    n_units = [Unit(f"{prefix}MNS", "nmos", *checked["n"], {"d": b, "g": en, "s": a}),
               Unit(f"{prefix}MND", "nmos", *checked["driver_n"], {"d": enb, "g": en, "s": nets["vss"]})]
    p_units = [Unit(f"{prefix}MPS", "pmos", *checked["p"], {"d": b, "g": enb, "s": a}),
               Unit(f"{prefix}MPD", "pmos", *checked["driver_p"], {"d": enb, "g": en, "s": nets["vdd"]})]
    return n_units, p_units


SWITCH_PORTS = ["a", "b", "en", "vdd", "vss"]
SWITCH_NETS = {"a": "a", "b": "b", "en": "en", "enb": "enb", "vss": "vss", "vdd": "vdd"}
# tracks bottom up and trunks outward. a and b go to opposite ends, since what couples them is feedthrough while
# the gate is open, and each channel's rail lies between the gate lines and b, which is the side to hold a charge.
SWITCH_ORDER = ["a", "en", "enb", "vss", "vdd", "b"]
SWITCH_SHORT = {"n": "n", "p": "p", "driver_n": "dn", "driver_p": "dp"}


@dataclass
class Switch:
    """A transmission gate with its driver, the NMOS row in a p ring on vss below the PMOS row in an n ring on vdd.
    sizes holds each role's (w, l, fingers); n_units and p_units are the rows' units as placed, left to right."""
    canvas: Canvas
    block: object
    sizes: dict
    n_units: list
    p_units: list
    ports: list = field(default_factory=lambda: list(SWITCH_PORTS))


def switch_name(sizes):
    parts = []
    for role, (w, l, fingers) in switch_sizes(sizes).items():
        parts.append(f"{SWITCH_SHORT[role]}{round(w * 1000)}x{round(l * 1000)}" + (f"f{fingers}" if fingers > 1 else ""))
    return "switch_" + "_".join(parts)


def switch(layout, sizes, name=None):
    """A transmission gate from a to b, on while en is high, its PMOS gate driven by an inverter from en, routed by
    the row router, with ports a b en vdd vss. sizes gives each role of SWITCH_ROLES its {w, l, fingers}, widths
    in um.

    Each device's columns run drain, gate, source, so the gate's column lies between a and b.
    """
    checked = switch_sizes(sizes)
    n_units, p_units = switch_units(sizes, SWITCH_NETS)
    canvas = Canvas(layout, name or switch_name(sizes))

    # the driver on the left, so that its rail's column rather than its output lies beside the switch's drain
    rows = [("switch_n", n_units[::-1], "p", "vss"), ("switch_p", p_units[::-1], "n", "vdd")]
    block = Block(canvas, ring, RING_CLEARANCE, order=SWITCH_ORDER)
    for row, units, kind, net in rows:
        block.add_row(row, draw_units(layout, units), kind, net)
    block.build(SWITCH_PORTS)
    return Switch(canvas, block, checked, rows[0][1], rows[1][1])
