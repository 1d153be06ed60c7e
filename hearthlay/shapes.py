import klayout.db as db

from . import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def on_grid(*values):
    for value in values:
        if value % tech.GRID:
            raise tech.RuleError(f"coordinate {value} nm is off the {tech.GRID} nm grid")


def fit(length, size, space):
    """How many cuts of size at space fit in length; at least one."""
    return max(1, (length + space) // (size + space))


class Canvas:
    """A cell with drawing helpers; coordinates are integer nm on the 5 nm grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*tech.layer(name, purpose))

    def rect(self, name, left, bottom, right, top, purpose="drawing"):
        on_grid(left, bottom, right, top)
        if right <= left or top <= bottom:
            raise tech.RuleError(f"empty rectangle on {name}: ({left}, {bottom}, {right}, {top})")
        box = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index(name, purpose)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index(metal, "text")).insert(db.Text(text, x, y))

    def pin(self, metal, net, left, bottom, right, top):
        """A port: the metal, its pin shape and a label, all in this cell."""
        box = self.rect(metal, left, bottom, right, top)
        self.rect(metal, left, bottom, right, top, "pin")
        self.label(metal, net, box.center().x, box.center().y)
        self.ports.setdefault(net, []).append((metal, box))
        return box

    def place(self, other, x=0, y=0, flip=False):
        on_grid(x, y)
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, x, y)
        return self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    def cuts(self, name, left, bottom, right, top, size, space, array_space=None, array_limit=None):
        """As many square cuts as fit in the box, centred; at least one.

        With array_space, an array of more than array_limit rows and more than array_limit columns at space is
        drawn at array_space instead, both ways.
        """
        columns, rows = fit(right - left, size, space), fit(top - bottom, size, space)
        if array_space is not None and min(columns, rows) > array_limit:
            space = array_space
            columns, rows = fit(right - left, size, space), fit(top - bottom, size, space)
        x0 = left + ((right - left) - (columns * size + (columns - 1) * space)) // 2
        y0 = bottom + ((top - bottom) - (rows * size + (rows - 1) * space)) // 2
        x0, y0 = x0 - x0 % tech.GRID, y0 - y0 % tech.GRID
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, x, y):
        """A stack of single cuts centred on (x, y) from metal index lower to upper (1 is Metal1, 7 is TopMetal2).

        lower 0 starts with a Cont on whatever diffusion or poly lies below; the stack draws no diffusion or poly.
        """
        if not 0 <= lower < upper <= len(METALS):
            raise tech.RuleError(f"via stack from {lower} to {upper}: levels run from 0 (Cont) to {len(METALS)} (TopMetal2)")
        for index in range(lower, upper):
            rules = tech.via_rules(index)
            half = rules["size"] // 2
            self.rect(CUTS[index], x - half, y - half, x + half, y + half)
        for index in range(max(lower, 1), upper + 1):
            pad = via_pad(index, lower, upper)
            reach = pad
            if lower < index < upper:
                reach = max(pad, tech.snap_up(-(-min_area(index) // (4 * pad))))
            self.rect(METALS[index - 1], x - pad, y - reach, x + pad, y + reach)


def via_pad(index, lower, upper):
    """Half-side of the square metal pad at a stack's level: every cut it touches enclosed by its end rule."""
    half = tech.metal_rules(index)["width"] // 2 if index < 6 else tech.nm(f"TM{index - 5}_a") // 2
    if index > lower:
        below = tech.via_rules(index - 1)
        half = max(half, below["size"] // 2 + max(below["above_end"], 50))
    if index < upper:
        above = tech.via_rules(index)
        half = max(half, above["size"] // 2 + max(above.get("below_end", above["below"]), 50))
    return tech.snap_up(half)


def min_area(index):
    """Least area in nm2 of a Metal<index> shape (M1.d, Mn.d)."""
    return round(tech.rule("M1_d" if index == 1 else "Mn_d") * 1e6)
