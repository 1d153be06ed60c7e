import tomllib
from pathlib import Path

from hearthlay import tech
from hearthlay.devices import MODELS
from hearthlay.netlist import Subckt
from sar8 import switching

NAME = "sar8_cdac"
SIDE = "sar8_cdac_side"
SIDES = ("p", "n")
SIZES = Path(__file__).with_name("sizes.toml")

# room on the axis between the two sides, and between the array's tracks and the drivers
AXIS = 3000
DRIVER_GAP = 1000


def groups(scheme):
    """(name, bit, level, units) of each of a side's groups in the scheme, the fixed unit last with bit 0."""
    found = []
    for bit, entry in enumerate(scheme.bits, start=1):
        for level, units in entry.halves():
            found.append((f"b{bit}_{level}", bit, level, units))
    if scheme.fixed:
        found.append(("fixed", 0, "vss", scheme.fixed))
    return found


def switched(scheme):
    return [group for group in groups(scheme) if group[1]]


def control(side, name):
    return f"c{side}{name[1:]}"


def bottom(side, name):
    return "vss" if name == "fixed" else f"bp{side}{name[1:]}"


def ports(scheme):
    names = ["vdd", "vss", "topp", "topn"]
    for side in SIDES:
        names += [control(side, name) for name, *_ in switched(scheme)]
    return names


def load_sizes(path=SIZES, scheme=None):
    scheme = scheme or switching.load()
    try:
        table = tomllib.loads(Path(path).read_text())["cdac"]
    except FileNotFoundError:
        raise tech.RuleError(f"no sizes file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise tech.RuleError(f"{path}: no readable [cdac] table ({error})") from None
    drivers = table.get("driver", {})
    for name, *_ in switched(scheme):
        entry = drivers.get(name)
        if not isinstance(entry, dict) or set(entry) != {"n", "p"}:
            raise tech.RuleError(f"{path}: cdac.driver.{name} needs an n and a p size")
        for key in ("n", "p"):
            size = entry[key]
            if not isinstance(size, dict) or not {"w", "l"} <= set(size) or set(size) - {"w", "l", "fingers"}:
                raise tech.RuleError(f"{path}: cdac.driver.{name}.{key} = {size!r} needs w and l, and may give "
                                     "fingers")
    for key in ("unit", "rows"):
        if key not in table:
            raise tech.RuleError(f"{path}: [cdac] has no {key}")
    return {"unit": table["unit"], "rows": table["rows"], "driver": drivers, "scheme": scheme}


def driver(sizes, name, key):
    size = sizes["driver"][name][key]
    return {"w": size["w"], "l": size["l"], "fingers": size.get("fingers", 1)}


def subckt(sizes):
    scheme = sizes["scheme"]
    unit = round(tech.to_nm(sizes["unit"], "unit") / 1000, 6)
    cell = Subckt(NAME, ports(scheme))
    for side in SIDES:
        top = f"top{side}"
        for name, bit, level, units in groups(scheme):
            suffix = name.replace("_", "").upper()
            cell.add(f"C{side.upper()}{suffix}", [top, bottom(side, name)], "cap_cmim", w=unit, l=unit, m=units)
        for name, bit, level, units in switched(scheme):
            suffix = name.replace("_", "").upper()
            net, gate = bottom(side, name), control(side, name)
            n, p = driver(sizes, name, "n"), driver(sizes, name, "p")
            cell.add(f"MN{side.upper()}{suffix}", [net, gate, "vss", "vss"], MODELS["nmos"], w=n["w"], l=n["l"],
                     ng=n["fingers"], m=1)
            cell.add(f"MP{side.upper()}{suffix}", [net, gate, "vdd", "vdd"], MODELS["pmos"], w=p["w"], l=p["l"],
                     ng=p["fingers"], m=1)
    return cell


def side_layout(sizes, layout):
    """One side, drawn as the n side: the array with the axis on its left, its drivers below it.

    Returns the cell, the array, the driver bank, the array's shift across and the bank's place.
    """
    from hearthlay import structures
    from hearthlay.shapes import Canvas

    scheme = sizes["scheme"]
    canvas = Canvas(layout, SIDE)
    names = [name for name, *_ in groups(scheme)]
    counts = [units for *_, units in groups(scheme)]
    array = structures.cap_array(layout, counts, names, sizes["unit"], sizes["rows"], name=f"{SIDE}_array")
    ring_left = min(tie.left for tie in array.ties) - array.ties[0].width()
    shift = AXIS // 2 - ring_left
    shift -= shift % tech.GRID
    canvas.place(array.canvas, shift, 0)

    drive = [{"n": driver(sizes, name, "n"), "p": driver(sizes, name, "p")} for name, *_ in switched(scheme)]
    bank = structures.inverters(layout, drive, name=f"{SIDE}_drivers")
    lowest = min(y for y, _, _ in array.tracks.values())
    box = bank.canvas.cell.bbox()
    top_pad = max(output.top for output in bank.outputs)
    centre = shift + (array.top.left + array.top.right) // 2
    x = centre - (box.left + box.right) // 2
    x -= x % tech.GRID
    y = lowest - DRIVER_GAP - top_pad
    y -= y % tech.GRID
    canvas.place(bank.canvas, x, y)

    # driver outputs up to their tracks
    via = tech.via_rules(4)
    half = tech.metal_rules(5)["width"] // 2
    line = tech.metal_rules(4)["width"] // 2
    ends = via["size"] // 2 + via["above_end"]
    for (name, *_), output in zip(switched(scheme), bank.outputs):
        track_y, left, right = array.tracks[name]
        output = output.moved(x, y)
        at = output.center().x
        canvas.rect("Metal5", at - half, output.bottom, at + half, track_y + ends)
        canvas.rect("Via4", at - via["size"] // 2, track_y - via["size"] // 2, at + via["size"] // 2,
                    track_y + via["size"] // 2)
        left, right = min(left + shift, at - ends), max(right + shift, at + ends)
        canvas.rect("Metal4", left, track_y - line, right, track_y + line)
    return canvas, array, bank, shift, (x, y)


def layout(sizes, layout=None):
    import klayout.db as db

    from hearthlay.shapes import Canvas, via_pad

    if layout is None:
        layout = tech.new_layout()
    scheme = sizes["scheme"]
    side, array, bank, shift, (bank_x, bank_y) = side_layout(sizes, layout)
    canvas = Canvas(layout, NAME)
    canvas.cell.insert(db.CellInstArray(side.cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    canvas.cell.insert(db.CellInstArray(side.cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    # fixed unit and dummies to vss down the axis
    half = via_pad(4, 1, 4)
    line = tech.metal_rules(4)["width"] // 2
    tie = min(array.ties, key=lambda box: (box.left, box.bottom)).moved(shift, 0)
    fixed_y, fixed_left, _ = array.tracks["fixed"]
    p_ring, n_ring = bank.rings
    vss_y = p_ring.outer.bottom + bank_y + p_ring.width // 2
    vss_y -= vss_y % tech.GRID
    vdd_y = n_ring.outer.bottom + bank_y + n_ring.width // 2
    vdd_y -= vdd_y % tech.GRID
    for sign in (1, -1):
        xs = sorted((sign * tie.center().x, 0))
        canvas.rect("Metal4", xs[0] - half, tie.center().y - half, xs[1] + half, tie.center().y + half)
        xs = sorted((sign * (fixed_left + shift), 0))
        canvas.rect("Metal4", xs[0] - half, fixed_y - line, xs[1] + half, fixed_y + line)
    canvas.rect("Metal4", -half, vss_y - half, half, tie.center().y + half)
    canvas.via(1, 4, 0, vss_y)

    # rings joined across the axis
    for guard, y in ((p_ring, vss_y), (n_ring, vdd_y)):
        inner = guard.outer.left + bank_x
        canvas.rect("Metal1", -inner - guard.width, y - guard.width // 2, inner + guard.width, y + guard.width // 2)

    # pins
    top = array.top.moved(shift, 0)
    pad = tech.nm("TM1_a")
    for sign, side_name in ((-1, "p"), (1, "n")):
        xs = sorted((sign * top.left, sign * (top.left + pad)))
        canvas.pin("TopMetal1", f"top{side_name}", xs[0], top.top - pad, xs[1], top.top)
        for (name, *_), stub in zip(switched(scheme), bank.inputs):
            stub = stub.moved(bank_x, bank_y)
            xs = sorted((sign * stub.left, sign * stub.right))
            canvas.pin("Metal2", control(side_name, name), xs[0], stub.bottom, xs[1], stub.top)
    width = p_ring.width
    canvas.pin("Metal1", "vss", -width, vss_y - width // 2, width, vss_y + width // 2)
    canvas.pin("Metal1", "vdd", -width, vdd_y - width // 2, width, vdd_y + width // 2)
    return canvas, array, bank


def sides(scheme, prefix=""):
    """--side arguments of the DAC check: each top plate with its switched groups' bit lines and units; prefix is
    how a netlist that places the DAC names its nets."""
    return [f"top{side}=" + ",".join(f"{prefix}{bottom(side, name)}:{units}" for name, _, _, units in switched(scheme))
            for side in SIDES]


def main(argv=None, prog="python3 -m sar8.cdac", prefix=""):
    import argparse

    from hearthlay.checks import dac

    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("command", choices=["check"])
    parser.add_argument("netlist")
    args, rest = parser.parse_known_args(argv)
    scheme = switching.load()
    return dac.main([args.netlist] + [f"--side={side}" for side in sides(scheme, prefix)] + rest)


if __name__ == "__main__":
    import sys
    sys.exit(main())
