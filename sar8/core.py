from pathlib import Path

from hearthlay import tech
from hearthlay.netlist import Subckt
from sar8 import cdac, comparator, sample, switching

NAME = "sar8_core"
SIZES = Path(__file__).with_name("sizes.toml")
SWITCHES = {"plain": sample}
# the DAC's nets in the flat extracted core, as signoff names an instance's nets
DAC_PREFIX = "xdac_"
COMPARATOR_PREFIX = "xcomparator_"

# nm: between the DAC, the sampling switches and the comparator; supply straps beside the cells; risers beyond them
CELL_GAP = 1500
STRAP_GAP = 600
RISER_GAP = 1800


def ports(scheme):
    return ["vdd", "vss", "vinp", "vinn", "clk", "pd", "ck"] + cdac.ports(scheme)[4:] + ["outp", "outn"]


def switch_module(switch):
    if switch == "boot":
        raise tech.RuleError("switch = boot: sar8_sample_boot is not drawn yet, so the core takes only the plain "
                             "sampling switch")
    if switch not in SWITCHES:
        raise tech.RuleError(f"switch = {switch!r}; the core takes plain or boot")
    return SWITCHES[switch]


def load_sizes(path=SIZES, scheme=None, switch="plain"):
    scheme = scheme or switching.load()
    module = switch_module(switch)
    return {"cdac": cdac.load_sizes(path, scheme), "sample": module.load_sizes(path),
            "comparator": comparator.load_sizes(path), "switch": switch, "scheme": scheme}


def subckt(sizes):
    scheme = sizes["scheme"]
    module = switch_module(sizes["switch"])
    cell = Subckt(NAME, ports(scheme))
    cell.add("DAC", cdac.ports(scheme), cdac.NAME)
    cell.add("SAMPLE", module.PORTS, module.NAME)
    cell.add("COMPARATOR", ["vdd", "vss", "ck", "topp", "topn", "outp", "outn"], comparator.NAME)
    return cell


def cells(sizes):
    """The core and the cells it places, for the schematic writer."""
    module = switch_module(sizes["switch"])
    return [cdac.subckt(sizes["cdac"]), module.subckt(sizes["sample"]), comparator.subckt(sizes["comparator"]),
            subckt(sizes)]


def strip_labels(cell):
    """Texts and pin shapes out of a placed cell, so that the core's own pins name every net."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (tech.layer("Metal1", "pin")[1], tech.layer("Metal1", "text")[1]):
            cell.shapes(index).clear()


def track_end(block, net, outward):
    """The outer end of a net's track in a symmetric block, its y and the channel."""
    for channel, nets in sorted(block.spans.items()):
        if net in nets:
            left, right = nets[net]
            return (left if outward < 0 else right), block.track_of(channel, net)
    raise tech.RuleError(f"net {net} has no track in the block")


def ring_side(guard, side):
    x = guard.outer.left + guard.width // 2 if side < 0 else guard.outer.right - guard.width // 2
    return x - x % tech.GRID


def ring_level(guard):
    y = (guard.outer.bottom + guard.outer.top) // 2
    return y - y % tech.GRID


def layout(sizes, layout=None):
    from hearthlay.shapes import Canvas, via_pad

    if layout is None:
        layout = tech.new_layout()
    scheme = sizes["scheme"]
    module = switch_module(sizes["switch"])
    dac, _, _ = cdac.layout(sizes["cdac"], layout)
    switches, switch_block = module.layout(sizes["sample"], layout)
    comparison, comparison_block = comparator.layout(sizes["comparator"], layout)
    for part in (dac, switches, comparison):
        strip_labels(part.cell)
    canvas = Canvas(layout, NAME)

    # stack: DAC, sampling switches, comparator
    dac_box = dac.cell.bbox()
    switch_box, comparison_box = switches.cell.bbox(), comparison.cell.bbox()
    switch_y = tech.snap_up(dac_box.top + CELL_GAP - switch_box.bottom)
    comparison_y = tech.snap_up(switch_y + switch_box.top + CELL_GAP - comparison_box.bottom)
    canvas.place(dac)
    canvas.place(switches, 0, switch_y)
    canvas.place(comparison, 0, comparison_y)
    half = via_pad(2, 1, 3)

    # supply straps beside the cells, down the axis of the DAC to its rails
    reach = max(switch_box.right, comparison_box.right)
    strap_x = tech.snap_up(reach + STRAP_GAP + half)
    riser_x = tech.snap_up(strap_x + RISER_GAP)
    gap_y = dac_box.top + CELL_GAP // 2
    gap_y -= gap_y % tech.GRID
    dac_vdd = dac.ports["vdd"][0][1]
    dac_vss = dac.ports["vss"][0][1]
    top_rings = {"vss": [(switch_block.rings[0], switch_y), (comparison_block.rings[0], comparison_y)],
                 "vdd": [(switch_block.rings[1], switch_y), (comparison_block.rings[-1], comparison_y)]}
    for net, metal, index in (("vdd", "Metal3", 3), ("vss", "Metal4", 4)):
        top = max(ring_level(guard) + y for guard, y in top_rings[net])
        if net == "vdd":
            canvas.via(1, 3, 0, dac_vdd.center().y)
            canvas.rect("Metal3", -half, dac_vdd.center().y - half, half, gap_y + half)
        else:
            canvas.rect("Metal4", -half, dac_vss.center().y - half, half, gap_y + half)
        canvas.rect(metal, -strap_x - half, gap_y - half, strap_x + half, gap_y + half)
        for sign in (-1, 1):
            canvas.rect(metal, sign * strap_x - half, gap_y - half, sign * strap_x + half, top + half)
            for guard, y in top_rings[net]:
                x, level = ring_side(guard, sign), ring_level(guard) + y
                canvas.via(1, index, x, level)
                xs = sorted((x, sign * strap_x))
                canvas.rect(metal, xs[0] - half, level - half, xs[1] + half, level + half)

    # top plates: the switch's and the comparator's input tracks out to a riser, TopMetal2 down to the plate
    plate_top = dac.ports["topp"][0][1].top
    tm2 = tech.nm("TM2_a") // 2
    for sign, side in ((-1, "p"), (1, "n")):
        net = f"top{side}"
        x = sign * riser_x
        stops = []
        inputs = ((switch_block, switch_y, net), (comparison_block, comparison_y, "inp" if side == "p" else "inn"))
        for block, y0, name in inputs:
            end, y = track_end(block, name, sign)
            xs = sorted((end, x))
            canvas.rect("Metal2", xs[0] - half, y + y0 - half, xs[1] + half, y + y0 + half)
            canvas.via(2, 7, x, y + y0)
            stops.append(y + y0)
        plate_y = plate_top - tech.nm("TM1_b")
        plate_y -= plate_y % tech.GRID
        canvas.via(6, 7, x, plate_y)
        canvas.rect("TopMetal2", x - tm2, plate_y - tm2, x + tm2, max(stops) + tm2)

    # pins
    for part, dy, names in ((dac, 0, {name: name for name in cdac.ports(scheme)[4:] + ["vdd", "vss"]}),
                            (switches, switch_y, {"vinp": "vinp", "vinn": "vinn", "clk": "clk", "pd": "pd"}),
                            (comparison, comparison_y, {"clk": "ck", "outp": "outp", "outn": "outn"})):
        for name, net in names.items():
            metal, box = part.ports[name][0]
            box = box.moved(0, dy)
            canvas.pin(metal, net, box.left, box.bottom, box.right, box.top)
    return canvas



def sides(scheme):
    """--side arguments of the DAC check on the extracted core."""
    return cdac.sides(scheme, DAC_PREFIX)


def main(argv=None):
    return cdac.main(argv, "python3 -m sar8.core", DAC_PREFIX)


if __name__ == "__main__":
    import sys
    sys.exit(main())
