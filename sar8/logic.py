import argparse
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from hearthlay import tech
from sar8 import cdac, switching

NAME = "sar8_logic"
CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITS = 8
LIMIT = 600  # transistors
# delay cells between the comparator's reset and its next clock, each one sg13g2_dlygate4sd3_1: valid falls
# once the comparator's outputs are low, 1.5 ns after its clock at slow_hot, and the last of its nodes and of the
# DAC's settle within 0.5 ns after that (Comparator sizing, Reset switches; Capacitor DAC, Drivers)
CHAIN = 2
# rows at most, for a block about as high as it is wide
ROWS = 8


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Logic:
    """Kit cells and their nets; inputs, outputs and supplies are the block's ports."""
    inputs: list
    outputs: list
    supplies: list = field(default_factory=lambda: ["vdd", "vss"])
    instances: list = field(default_factory=list)

    @property
    def ports(self):
        return self.supplies + self.inputs + self.outputs

    def add(self, cell, name, **pins):
        if any(other.name == name for other in self.instances):
            raise tech.RuleError(f"{NAME}: instance {name} is placed twice")
        self.instances.append(Instance(cell, name, pins))
        return self.instances[-1]


def controls(scheme):
    """(port, bit, side, level) of each group control in the DAC's port order."""
    found = []
    for side in cdac.SIDES:
        for name, bit, level, _ in cdac.switched(scheme):
            found.append((cdac.control(side, name), bit, side, level))
    return found


def check_scheme(scheme):
    if len(scheme.bits) != BITS - 1:
        raise tech.RuleError(f"{NAME}: scheme {scheme.name} switches {len(scheme.bits)} bits; the loop stores "
                             f"{BITS} decisions and switches after the first {BITS - 1}")
    for number, bit in enumerate(scheme.bits, start=1):
        if not bit.halves():
            raise tech.RuleError(f"{NAME}: scheme {scheme.name}, bit {number} has no group to switch")
    return scheme


def build(scheme=None):
    """The loop from the switching list.

    clk high or pd high clears every register. ck, the comparator's clock, rises when clk falls once the loop is
    armed (clk has risen since pd fell), falls as soon as the comparator's outputs differ (valid), and rises
    again when valid has been low for the delay chain. Bit k's latches are set by outp or outn, each through one
    buffer, while its token and valid are high, so a common rise of both outputs sets nothing; the tokens are a
    thermometer of flops that step on valid's fall, when the comparator has reset.
    """
    scheme = check_scheme(scheme or switching.load())
    names = [port for port, *_ in controls(scheme)]
    logic = Logic(["clk", "pd", "outp", "outn"], ["ck", *names, *[f"d{k}" for k in range(BITS - 1, -1, -1)], "done"])

    # clear and arm
    logic.add("sg13g2_nor2_1", "clear_gate", A="clk", B="pd", Y="clear_n")
    logic.add("sg13g2_inv_1", "awake_gate", A="pd", Y="pd_n")
    logic.add("sg13g2_dfrbpq_1", "arm_flop", CLK="clk", D="pd_n", RESET_B="pd_n", Q="armed")

    # valid, and the tokens that step on its fall
    logic.add("sg13g2_xor2_1", "valid_gate", A="heldp", B="heldn", X="valid")
    logic.add("sg13g2_inv_1", "valid_inverter", A="valid", Y="valid_n")
    for k in range(1, BITS):
        logic.add("sg13g2_dfrbpq_1", f"step_flop{k}", CLK="valid_n", D="armed" if k == 1 else f"step{k - 1}",
                  RESET_B="clear_n", Q=f"step{k}")
    # the first token also waits for the clear, which the flops give the others
    logic.add("sg13g2_nand2_1", "reach_gate1", A="clear_n", B="valid", Y="reach1_n")
    logic.add("sg13g2_nor2_1", "token_gate1", A="step1", B="reach1_n", Y="token1")
    for k in range(2, BITS):
        logic.add("sg13g2_nand2_1", f"reach_gate{k}", A=f"step{k - 1}", B="valid", Y=f"reach{k}_n")
        logic.add("sg13g2_nor2_1", f"token_gate{k}", A=f"step{k}", B=f"reach{k}_n", Y=f"token{k}")
    logic.add("sg13g2_and2_1", f"token_gate{BITS}", A=f"step{BITS - 1}", B="valid", X=f"token{BITS}")

    # each bit's latches, cleared while clk or pd is high; a latch output that is a group control carries the
    # control's name (outp won: p's vdd half down, n's vss half up), and one that is no control carries the code
    net = {}
    for port, bit, side, level in controls(scheme):
        other = "n" if side == "p" else "p"
        net[f"r{side}{bit}" if level == "vdd" else f"r{other}{bit}_n"] = port
    coded = {}
    for k in range(1, BITS + 1):
        if f"rp{k}" not in net:
            net[f"rp{k}"] = coded[k] = f"d{BITS - k}"
    for k in range(1, BITS + 1):
        for side, output in (("p", "heldp"), ("n", "heldn")):
            high, low = (net.get(name, name) for name in (f"r{side}{k}", f"r{side}{k}_n"))
            logic.add("sg13g2_nand2_1", f"set_gate{side}{k}", A=f"token{k}", B=output, Y=f"set{side}{k}_n")
            logic.add("sg13g2_nand2_1", f"latch_gate{side}{k}", A=f"set{side}{k}_n", B=low, Y=high)
            logic.add("sg13g2_nand2_1", f"hold_gate{side}{k}", A="clear_n", B=high, Y=low)
    logic.add("sg13g2_nand2_1", "stored_gate", A=net.get(f"rp{BITS}_n", f"rp{BITS}_n"),
              B=net.get(f"rn{BITS}_n", f"rn{BITS}_n"), Y="done")

    # the comparator's clock
    previous = "valid_n"
    for k in range(1, CHAIN + 1):
        logic.add("sg13g2_dlygate4sd3_1", f"delay{k}", A=previous, X=f"wait{k}")
        previous = f"wait{k}"
    logic.add("sg13g2_nand3_1", "ready_gate", A="armed", B="valid_n", C=previous, Y="ready_n")
    logic.add("sg13g2_nor3_1", "clock_gate", A="clk", B="done", C="ready_n", Y="ck0")
    logic.add("sg13g2_buf_2", "clock_buffer", A="ck0", X="ck")

    # the code, d7 from the first decision, buffered where the latch output is a control
    for k in range(1, BITS + 1):
        if k not in coded:
            logic.add("sg13g2_buf_1", f"code_buffer{BITS - k}", A=net[f"rp{k}"], X=f"d{BITS - k}")

    # the comparator sees one buffer a side, not the nine gates behind it; placed last, so in the top row
    # beside the pins
    for side in ("p", "n"):
        logic.add("sg13g2_buf_2", f"input_buffer{side}", A=f"out{side}", X=f"held{side}")
    return logic


# kit cells

@lru_cache(maxsize=None)
def kit_cells(kit=tech.KIT):
    """{cell: (pins in order, transistors)} from the kit's SPICE cell library."""
    path = tech.kit_file(CELLS, kit)
    found = {}
    for name, pins, body in re.findall(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", path.read_text(), re.M | re.S | re.I):
        devices = [line for line in body.splitlines() if re.match(r"\s*[MX]", line, re.I)]
        found[name] = (pins.split(), len(devices))
    if not found:
        raise tech.KitError(f"{path}: no .subckt")
    return found


def check(logic, kit=tech.KIT):
    """Every instance a kit cell with each of its pins tied; every input read and every output driven once."""
    cells = kit_cells(kit)
    drivers, readers = {}, set()
    nets = {net for instance in logic.instances for net in instance.pins.values()} | set(logic.ports)
    for instance in logic.instances:
        if instance.name in nets:
            raise tech.RuleError(f"{NAME}: instance {instance.name} has the name of a net, which Verilog refuses")
        if instance.cell not in cells:
            raise tech.RuleError(f"{NAME}: {instance.name} is a {instance.cell}, which the kit does not hold")
        pins = [pin for pin in cells[instance.cell][0] if pin not in ("VDD", "VSS")]
        if sorted(pins) != sorted(instance.pins):
            raise tech.RuleError(f"{NAME}: {instance.name} ({instance.cell}) ties {sorted(instance.pins)}, "
                                 f"not {sorted(pins)}")
        for pin, net in instance.pins.items():
            if pin in ("Y", "X", "Q", "Q_N", "L_HI", "L_LO"):
                if net in drivers:
                    raise tech.RuleError(f"{NAME}: net {net} is driven by {drivers[net]} and {instance.name}")
                drivers[net] = instance.name
            else:
                readers.add(net)
    for net in readers:
        if net not in drivers and net not in logic.inputs:
            raise tech.RuleError(f"{NAME}: net {net} is read but never driven")
    for net in logic.outputs:
        if net not in drivers:
            raise tech.RuleError(f"{NAME}: output {net} is not driven")
    for net in logic.inputs:
        if net not in readers:
            raise tech.RuleError(f"{NAME}: input {net} is not read")
    return logic


def transistors(logic, kit=tech.KIT):
    cells = kit_cells(kit)
    return sum(cells[instance.cell][1] for instance in logic.instances)


def verilog(logic):
    lines = [f"// written by python3 -m sar8.logic, do not edit",
             f"module {NAME} ({', '.join(logic.inputs + logic.outputs)});"]
    lines += [f"  input {net};" for net in logic.inputs]
    lines += [f"  output {net};" for net in logic.outputs]
    inner = sorted({net for instance in logic.instances for net in instance.pins.values()}
                   - set(logic.inputs) - set(logic.outputs))
    lines += [f"  wire {net};" for net in inner]
    for instance in logic.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice(logic, kit=tech.KIT):
    cells = kit_cells(kit)
    lines = [f"* written by python3 -m sar8.logic, do not edit", f".subckt {NAME} {' '.join(logic.ports)}"]
    for instance in logic.instances:
        nets = [{"VDD": "vdd", "VSS": "vss"}.get(pin) or instance.pins[pin] for pin in cells[instance.cell][0]]
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


SYMBOL = Path(__file__).resolve().parent.parent / "xschem" / f"{NAME}.sym"


def kinds(logic):
    found = {port: "iopin" for port in logic.supplies}
    found.update({port: "ipin" for port in logic.inputs})
    found.update({port: "opin" for port in logic.outputs})
    return found


def symbol(logic):
    """A primitive symbol, since the loop's netlist is the structural one written here and not xschem's."""
    from hearthlay import xschem

    return xschem.port_symbol(logic.ports, kinds(logic), note="written by python3 -m sar8.logic, do not edit",
                              primitive=True)


def write(folder, scheme=None):
    logic = check(build(scheme))
    count = transistors(logic)
    if count > LIMIT:
        raise tech.RuleError(f"{NAME} holds {count} transistors, over the {LIMIT} that its budget allows")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{NAME}.v").write_text(verilog(logic))
    (folder / f"{NAME}.spice").write_text(spice(logic))
    return logic, count


def connections(logic):
    found = {}
    for instance in logic.instances:
        for pin, net in instance.pins.items():
            found.setdefault(net, []).append((instance.name, pin))
    return found


def layout(logic, folder, gds, rows=ROWS):
    """The cells placed in rows by the library, routed by OpenROAD and merged with the kit's cell GDS."""
    from hearthlay import route
    from hearthlay import rows as placer

    folder = Path(folder)
    placement = placer.place([(instance.name, instance.cell) for instance in logic.instances], rows=rows)
    placed = folder / "placed.def"
    placed.write_text(placer.def_text(NAME, placement, connections(logic), logic.inputs, logic.outputs))
    routed = route.route_rows(placed, folder / "route")
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    placer.merge(NAME, routed, gds, folder, placement)
    return placement


def main(argv=None):
    from hearthlay import route
    from hearthlay import rows as placer

    parser = argparse.ArgumentParser(prog="python3 -m sar8.logic")
    parser.add_argument("--out", default="build/logic")
    parser.add_argument("--scheme", help="a scheme of the switching list other than the chosen one")
    parser.add_argument("--gds", help="also place, route and write the layout here")
    parser.add_argument("--symbol", action="store_true", help=f"also write the xschem symbol, {SYMBOL}")
    args = parser.parse_args(argv)
    try:
        scheme = switching.load(args.scheme)
        logic, count = write(args.out, scheme)
        print(f"{NAME}: {len(logic.instances)} cells, {count} transistors, in {args.out}")
        if args.symbol:
            SYMBOL.write_text(symbol(logic))
            print(f"wrote {SYMBOL}")
        if args.gds:
            placement = layout(logic, args.out, args.gds)
            print(f"{NAME}: {placement.rows} rows of {placement.width / 1000:g} um, routed, in {args.gds}")
    except (tech.RuleError, tech.KitError, switching.SchemeError, placer.RowError, route.RouteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
