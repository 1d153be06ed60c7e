import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import tech
from ..structures import RING_PREFIX


class CheckError(RuntimeError):
    pass


@dataclass
class Finding:
    cell: str
    ring: str
    what: str
    place: tuple

    def __str__(self):
        return f"{self.what} {self.cell}/{self.ring} at ({self.place[0]:g}, {self.place[1]:g})"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    return layout


def region_of(layout, cell, name, trans=db.ICplxTrans()):
    info = tech.layer(name)
    index = layout.find_layer(*info)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.transformed(trans).merged()


def ring_instances(layout, top):
    """(ring cell, transformation into top) for every ring placed anywhere below top, and top itself if it is one."""
    found = []
    if top.name.startswith(RING_PREFIX):
        found.append((top, db.ICplxTrans()))
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = iterator.inst_cell()
        if child.name.startswith(RING_PREFIX):
            found.append((child, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def um(point, dbu):
    return (round(point.x * dbu, 3), round(point.y * dbu, 3))


def gaps(loop):
    """Where a broken loop is open: the frame of its bounding box, as wide as the loop, less the loop."""
    box = loop.bbox()
    span = box.width() + box.height()
    width = (span - math.sqrt(max(span * span - 4 * loop.area(), 0))) / 4
    width = max(int(width) - int(width) % tech.GRID, tech.GRID)
    frame = db.Region(box) - db.Region(box.enlarged(-width, -width))
    return (frame - loop).merged()


def judge_loop(loop, protected, cell, ring, layer, dbu):
    if loop.is_empty():
        return [Finding(cell, ring, f"open ring (no {layer})", um(protected.bbox().center(), dbu))]
    polygons = list(loop.each())
    if len(polygons) == 1 and polygons[0].holes() == 1:
        hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
        if (protected & hole).is_empty():
            return [Finding(cell, ring, f"empty ring ({layer} loop around no device)", um(loop.bbox().center(), dbu))]
        return []
    places = [um(gap.bbox().center(), dbu) for gap in gaps(loop).each()] or [um(loop.bbox().center(), dbu)]
    return [Finding(cell, ring, f"open ring ({layer})", place) for place in places]


def check_layout(path):
    layout = read(path)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    findings, count = [], 0
    for top in tops:
        gate = region_of(layout, top, "GatPoly") & region_of(layout, top, "Activ")
        for ring_cell, trans in ring_instances(layout, top):
            count += 1
            for name in ("Activ", "Metal1"):
                loop = region_of(layout, ring_cell, name, trans)
                findings += judge_loop(loop, gate, top.name, ring_cell.name, name, layout.dbu)
            implant = "pSD" if ring_cell.name.startswith(RING_PREFIX + "p") else "NWell"
            tap = region_of(layout, ring_cell, "Activ", trans)
            uncovered = tap - region_of(layout, ring_cell, implant, trans)
            if not tap.is_empty() and not uncovered.is_empty():
                findings.append(Finding(top.name, ring_cell.name, f"ring not tap (Activ outside {implant})",
                                        um(uncovered.bbox().center(), layout.dbu)))
    if count == 0:
        raise CheckError(f"{path}: no guard ring (no cell named {RING_PREFIX}*)")
    return findings, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hearthlay.checks.rings")
    parser.add_argument("layouts", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            findings, count = check_layout(path)
        except (CheckError, tech.KitError) as error:
            print(f"error: {error}")
            failed = True
            continue
        for finding in findings:
            print(finding)
        failed |= bool(findings)
        print(f"{path}: {count} rings, {len(findings)} faults")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
