from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .devices import check_mos, mos
from .shapes import Canvas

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
    if inner.width() < least or inner.height() < least:
        raise tech.RuleError(f"ring {name}: inside {inner.width()} by {inner.height()} nm is under Act.b ({least} nm)")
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
            cache[key] = mos(layout, unit.kind, unit.w, unit.l, unit.fingers, short=unit.short)
        unit.device = cache[key]
    return units


def pair(layout, kind, w, l, fingers=1, units=2, style="ABBA", name=None):
    """A matched pair in its own guard ring, routed, with ports da db ga gb s b; w is each side's total width."""
    from .route import Block

    units_placed = pair_units(kind, w, l, fingers, units, {"d": "da", "g": "ga", "s": "s"},
                              {"d": "db", "g": "gb", "s": "s"}, style)
    canvas = Canvas(layout, name or f"pair_{kind}_w{round(w * 1000)}_l{round(l * 1000)}")
    block = Block(canvas, order=["b*", "da", "db", "b*", "ga", "gb", "b*", "s"])
    block.add_row("pair", units_placed, "p" if kind == "nmos" else "n", "b")
    block.build(["da", "db", "ga", "gb", "s", "b"])
    return canvas, block
