import math
import re
from dataclasses import dataclass
from functools import partial

from hearthlay import tech
from sar8 import comparator

from .adc import BITS, SizingError, common_modes
from .spice import EDGE, START, bench, header, number, values

RATE = 5e6
PERIOD = 1 / (RATE * BITS)
RAMP = 10e-9
TOP = 0.1
EPSILON_0 = 8.8541878128e-12
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"


@dataclass(frozen=True)
class ClockLoad:
    """Charges in C, capacitances in F, currents in A at RATE with BITS decisions a conversion."""

    corner: str
    tail_charge: float
    tail_capacitance: float
    hand_capacitance: float
    clock_charge: float
    supply_charge: float
    tail_run: str
    charge_run: str

    @property
    def tail_current(self):
        return self.tail_charge / PERIOD

    @property
    def current(self):
        return (self.clock_charge + self.supply_charge) / PERIOD


def oxide_capacitance(kit=tech.KIT):
    """sg13_lv_nmos gate oxide capacitance per area (F/m2) from the kit's toxo and epsroxo."""
    try:
        path = tech.kit_file(PARAMETERS, kit)
    except tech.KitError as error:
        raise SizingError(str(error)) from None
    text = path.read_text()
    found = {}
    for name in ("toxo", "epsroxo"):
        match = re.search(rf"\b{name}\s*=\s*'?([0-9.eE+-]+)", text)
        if not match:
            raise SizingError(f"{path}: no {name} for sg13_lv_nmos")
        found[name] = float(match[1])
    if not 0 < found["toxo"] < 1e-8 or not 1 < found["epsroxo"] < 10:
        raise SizingError(f"{path}: toxo {found['toxo']:g} m and epsroxo {found['epsroxo']:g} are not an oxide")
    return found["epsroxo"] * EPSILON_0 / found["toxo"]


def hand_capacitance(width, length):
    """W L eps/tox, the gate capacitance in strong inversion without overlap, in F; width and length in um."""
    return oxide_capacitance() * width * length * 1e-12


def gate_deck(corner, width, length, fingers):
    """The tail alone with drain, source and bulk at vss; its gate is ramped from 0 to vdd over RAMP."""
    vdd = corner.vdd
    begin, end = START, START + RAMP
    return f"""* sar8_comparator tail gate charge
{header(corner)}Vg g 0 PWL(0 0 {begin:.6g} 0 {end:.6g} {vdd})
XMTAIL 0 g 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers}
.control
tran 10p {end + 1e-9:.6g}
meas tran charge integ i(vg) from={begin:.6g} to={end:.6g}
meas tran top integ i(vg) from={end - TOP * RAMP:.6g} to={end:.6g}
quit
.endc
.end
"""


def charge_deck(netlist, corner):
    """One decision period at RATE: clk high for half of it, at the eighth decision's common mode and 1 LSB.
    clock is the charge into clk while it is high, supply the charge from vdd over the period."""
    high = PERIOD / 2 - EDGE
    return bench("sar8_comparator charge a decision", netlist, corner, common_modes(corner.vdd)[-1], corner.lsb,
                 high) + f""".control
tran 5p {START + PERIOD:.6g}
meas tran clock integ i(vclk) from={START:.6g} to={START + EDGE + high:.6g}
meas tran supply integ i(vdd) from={START:.6g} to={START + PERIOD:.6g}
quit
.endc
.end
"""


def drawn(found, name, where):
    """A charge drawn from a source is a negative source current; it must be positive once turned."""
    charge = -number(found, name, where)
    if charge <= 0:
        raise SizingError(f"{where}: {name} = {charge:.4g} C is no charge drawn from its source")
    return charge


def parse_gate(log, data, where, vdd):
    found = values(log)
    return {"charge": drawn(found, "charge", where), "capacitance": drawn(found, "top", where) / (TOP * vdd)}


def parse_charge(log, data, where):
    found = values(log)
    return {"clock": drawn(found, "clock", where), "supply": drawn(found, "supply", where)}


def clock_load(runner, sizes, netlist, corner):
    tail = sizes["tail"]
    fingers = comparator.device_fingers(sizes, "tail")
    jobs = [(gate_deck(corner, tail["w"], tail["l"], fingers), partial(parse_gate, vdd=corner.vdd)),
            (charge_deck(netlist(sizes), corner), parse_charge)]
    gate, charge = runner.run("clock", jobs)
    hand = hand_capacitance(tail["w"], tail["l"])
    if not math.isfinite(hand):
        raise SizingError(f"tail {tail['w']:g} um by {tail['l']:g} um: no hand capacitance")
    return ClockLoad(corner.name, gate["result"]["charge"], gate["result"]["capacitance"], hand,
                     charge["result"]["clock"], charge["result"]["supply"], gate["run"], charge["run"])
