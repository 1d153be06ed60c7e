import argparse
import sys

from hearthlay import tech, xschem
from sar8 import adc, cdac, comparator, core, logic, sample


def logic_cell():
    """The loop, placed by the ADC's schematic through the symbol that sar8.logic writes."""
    built = logic.build()
    return xschem.Outside(logic.NAME, built.ports, logic.kinds(built))


def cells():
    """The sar8 cells with a symbol and schematic, each at its block's sizes."""
    return [
        comparator.subckt(comparator.load_sizes()),
        cdac.subckt(cdac.load_sizes()),
        sample.subckt(sample.load_sizes()),
        core.subckt(core.load_sizes()),
        logic_cell(),
        adc.subckt(adc.load_sizes()),
    ]


def handed():
    """The library's primitives and the sar8 cells, handed together so that the writer keeps the views of both."""
    return xschem.primitives() + cells()


def write(folder=xschem.FOLDER):
    return xschem.write_all(handed(), folder)


def netlist(name, outdir, folder=xschem.FOLDER):
    """xschem's netlist of one handed cell, checked against its subcircuit and those of the cells it places."""
    everything = handed()
    known = {cell.name: cell for cell in everything}
    if name not in known:
        raise tech.RuleError(f"unknown cell {name!r}; cells with views are {', '.join(known)}")
    path = xschem.run_netlist(name, outdir, folder=folder)
    xschem.check_netlist_file(known[name], path, everything)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar8.views")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("write", help="write the symbol and schematic of every primitive and sar8 cell")
    step.add_argument("outdir", nargs="?", default=str(xschem.FOLDER))
    step = steps.add_parser("netlist", help="netlist one cell's schematic with xschem and check it")
    step.add_argument("cell")
    step.add_argument("outdir")
    options = parser.parse_args(arguments)

    try:
        if options.step == "write":
            for path in write(options.outdir):
                print(path)
        else:
            print(netlist(options.cell, options.outdir))
    except (tech.RuleError, tech.KitError, xschem.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
