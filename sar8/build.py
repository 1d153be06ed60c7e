import argparse
import sys
from pathlib import Path

from hearthlay import tech
from sar8 import adc, cdac, comparator, core, sample

# the ADC last, since it places the built core and loop
CELLS = {"sar8_comparator": comparator, "sar8_cdac": cdac, "sar8_sample": sample, "sar8_core": core,
         "sar8_adc": adc}


def write(module, sizes, gds, subckt):
    """A cell's layout and subcircuit at the given sizes; a cell that places others writes theirs too."""
    layout = tech.new_layout()
    module.layout(sizes, layout)
    for path in (gds, subckt):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    cells = module.cells(sizes) if hasattr(module, "cells") else [module.subckt(sizes)]
    Path(subckt).write_text("".join(cell.text() for cell in cells))
    return gds, subckt


def build(name, folder, sizes_path=comparator.SIZES, switch="plain"):
    module = CELLS[name]
    if module is core:
        sizes = core.load_sizes(sizes_path, switch=switch)
        stem = f"{name}-{switch}"
    elif module is adc:
        sizes = adc.load_sizes(sizes_path, switch=switch, folder=folder)
        stem = name
    else:
        sizes = module.load_sizes(sizes_path)
        stem = name
    return write(module, sizes, Path(folder) / "gds" / f"{stem}.gds", Path(folder) / "subckt" / f"{stem}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar8.build")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--sizes", default=str(comparator.SIZES))
    parser.add_argument("--switch", default="plain", help="the core's sampling cell: plain or boot")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name!r}; cells with a generator are {', '.join(sorted(CELLS))}")
        try:
            gds, _ = build(name, args.out, args.sizes, args.switch)
        except (tech.RuleError, tech.KitError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
