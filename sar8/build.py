import argparse
import sys
from pathlib import Path

import klayout.db as db

from hearthlay import tech
from sar8 import cdac, comparator

CELLS = {"sar8_comparator": comparator, "sar8_cdac": cdac}


def write(module, sizes, gds, subckt):
    """A cell's layout and subcircuit at the given sizes."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    module.layout(sizes, layout)
    for path in (gds, subckt):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    Path(subckt).write_text(module.subckt(sizes).text())
    return gds, subckt


def build(name, folder, sizes_path=comparator.SIZES):
    module = CELLS[name]
    sizes = module.load_sizes(sizes_path)
    return write(module, sizes, Path(folder) / "gds" / f"{name}.gds", Path(folder) / "subckt" / f"{name}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar8.build")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--sizes", default=str(comparator.SIZES))
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name!r}; cells with a generator are {', '.join(sorted(CELLS))}")
        try:
            gds, _ = build(name, args.out, args.sizes)
        except (tech.RuleError, tech.KitError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
