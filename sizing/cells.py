import math
from dataclasses import dataclass
from functools import partial

from hearthlay import tech

from .adc import SizingError
from .spice import header, number, values

CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAMP = 100e-12
START = 1e-9
HOLD = 10e-9
STEP = 1e-12
LARGEST_STEP = 5e-12


@dataclass(frozen=True)
class CellDelays:
    """Delays and the 20% to 80% slews of the edges into the cells, in ns; loads in F."""

    corner: str
    clock_load: float
    register_load: float
    nor2_fall: float
    nor2_rise: float
    nor2_input_rise: float
    nor2_input_fall: float
    clock_to_q_rise: float
    clock_to_q_fall: float
    clock_slew: float
    nor2_run: str
    register_run: str


def cell_library():
    try:
        return tech.kit_file(CELLS)
    except tech.KitError as error:
        raise SizingError(str(error)) from None


def check_load(name, load):
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load <= 0:
        raise SizingError(f"{name} must be a positive number of farads, not {load!r}")


def shaped(node, edge, start, width, period, vdd):
    """node is driven by an sg13g2_inv_1 from an ideal ramp; its first edge (rise or fall) begins at start."""
    first, second = (vdd, 0) if edge == "rise" else (0, vdd)
    return (f"Vramp_{node} ramp_{node} 0 PULSE({first} {second} {start:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} "
            f"{period:.6g})\nXramp_{node} {node} ramp_{node} vdd vss sg13g2_inv_1\n")


def deck_start(title, corner):
    return f"""* {title}
{header(corner)}.include {cell_library()}
Vdd vdd 0 {corner.vdd}
Vss vss 0 0
"""


def slew(name, node, vdd, edge):
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    return f"meas tran {name} trig v({node}) val={first:.6g} {edge}=1 targ v({node}) val={last:.6g} {edge}=1\n"


def nor2_deck(corner, load):
    """Input a rises at START (output falls) and falls HOLD later (output rises); b is held low."""
    check_load("the nor2 load", load)
    vdd, half = corner.vdd, corner.vdd / 2
    fall = START + RAMP + HOLD
    stop = fall + RAMP + HOLD
    return deck_start("sg13g2_nor2_1 delays", corner) + shaped("a", "rise", START, HOLD, 2 * stop, vdd) + f"""\
Xdut out a vss vdd vss sg13g2_nor2_1
Cload out 0 {load:.6g}
.control
tran {STEP:.6g} {stop:.6g} 0 {LARGEST_STEP:.6g}
{slew("input_rise", "a", vdd, "rise")}{slew("input_fall", "a", vdd, "fall")}\
meas tran nor2_fall trig v(a) val={half:.6g} rise=1 targ v(out) val={half:.6g} fall=1
meas tran nor2_rise trig v(a) val={half:.6g} fall=1 targ v(out) val={half:.6g} rise=1
meas tran before_fall find v(out) at={START:.6g}
meas tran before_rise find v(out) at={fall:.6g}
meas tran after_rise find v(out) at={stop - STEP:.6g}
quit
.endc
.end
"""


def register_deck(corner, load):
    """RESET_B clears the flip-flop and rises; clk rises with d high (q rises), then d falls while clk is
    low and clk rises again (q falls)."""
    check_load("the register load", load)
    vdd, half = corner.vdd, corner.vdd / 2
    clock = START + 2 * RAMP + HOLD
    period = 2 * (RAMP + HOLD)
    stop = clock + period + RAMP + HOLD
    stimulus = (shaped("reset_b", "rise", START, 2 * stop, 4 * stop, vdd) + shaped("clk", "rise", clock, HOLD, period, vdd)
                + shaped("d", "fall", clock + RAMP + 1.5 * HOLD, 2 * stop, 4 * stop, vdd))
    return deck_start("sg13g2_dfrbp_1 clock to q", corner) + stimulus + f"""\
Xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
Cload q 0 {load:.6g}
.control
tran {STEP:.6g} {stop:.6g} 0 {LARGEST_STEP:.6g}
{slew("clock_slew", "clk", vdd, "rise")}\
meas tran clock_to_q_rise trig v(clk) val={half:.6g} rise=1 targ v(q) val={half:.6g} rise=1
meas tran clock_to_q_fall trig v(clk) val={half:.6g} rise=2 targ v(q) val={half:.6g} fall=1
meas tran before_rise find v(q) at={clock:.6g}
meas tran before_fall find v(q) at={clock + period:.6g}
meas tran after_fall find v(q) at={stop - STEP:.6g}
quit
.endc
.end
"""


def check_levels(found, where, vdd, levels):
    """Each output must sit within 10% of its rail before each edge and at the end, so that a slow output
    or a stray edge is not taken for the delay."""
    for name, high in levels:
        level = number(found, name, where)
        if (level < 0.9 * vdd) if high else (level > 0.1 * vdd):
            rail = "vdd" if high else "ground"
            raise SizingError(f"{where}: {name} = {level:.4g} V, not within 10% of {rail}")


def nanoseconds(found, names, where):
    times = {name: number(found, name, where) * 1e9 for name in names}
    for name, time in times.items():
        if time <= 0:
            raise SizingError(f"{where}: {name} = {time:.4g} ns is not a positive time")
    return times


def parse_nor2(log, data, where, vdd):
    found = values(log)
    check_levels(found, where, vdd, (("before_fall", True), ("before_rise", False), ("after_rise", True)))
    return nanoseconds(found, ("nor2_fall", "nor2_rise", "input_rise", "input_fall"), where)


def parse_register(log, data, where, vdd):
    found = values(log)
    check_levels(found, where, vdd, (("before_rise", False), ("before_fall", True), ("after_fall", False)))
    return nanoseconds(found, ("clock_to_q_rise", "clock_to_q_fall", "clock_slew"), where)


def cell_delays(runner, corner, clock_load, register_load):
    """sg13g2_nor2_1 with clock_load (F) on its output and sg13g2_dfrbp_1 with register_load (F) on q, each
    input shaped by an sg13g2_inv_1; delays from 50% of the shaped input to 50% of the output."""
    jobs = [(nor2_deck(corner, clock_load), partial(parse_nor2, vdd=corner.vdd)),
            (register_deck(corner, register_load), partial(parse_register, vdd=corner.vdd))]
    nor2, register = runner.run("cells", jobs)
    gate, flop = nor2["result"], register["result"]
    return CellDelays(corner.name, clock_load, register_load, gate["nor2_fall"], gate["nor2_rise"],
                      gate["input_rise"], gate["input_fall"], flop["clock_to_q_rise"], flop["clock_to_q_fall"],
                      flop["clock_slew"], nor2["run"], register["run"])
