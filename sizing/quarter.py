import copy
from dataclasses import dataclass

from sar8 import comparator

from .adc import BITS, SLOW_HOT, T_CONV, SizingError
from .cells import cell_delays
from .spice import ResetBench

QUARTER = 4
NOR2_LOAD = 20e-15
REGISTER_LOAD = 5e-15
THIN = 0.2


@dataclass
class Quarter:
    """The tail_quarter fault as a study: the tail at a quarter of its fingers, at slow_hot. Times in ns."""

    sizes: dict
    study: object
    design_times: tuple
    cells: object
    outputs_low: float
    reset_run: str

    @property
    def design_total(self):
        return sum(self.design_times)

    @property
    def own_total(self):
        return self.study.total

    @property
    def register(self):
        return max(self.cells.clock_to_q_rise, self.cells.clock_to_q_fall)

    @property
    def bit_loop(self):
        """One bit of the shortest loop: the valid gate falls, the comparator's outputs fall and the register
        stores the bit side by side, and the gate rises for the next decision."""
        return self.cells.nor2_fall + max(self.outputs_low, self.register) + self.cells.nor2_rise

    @property
    def loop(self):
        return BITS * self.bit_loop

    @property
    def total(self):
        return self.design_total + self.loop

    @property
    def margin(self):
        return (self.total - T_CONV) / T_CONV

    @property
    def thin(self):
        return self.margin < THIN


def quarter_sizes(sizes):
    """The sizes with the tail cut to a quarter of its fingers, each finger kept."""
    sizes = copy.deepcopy(sizes)
    tail = sizes["tail"]
    fingers = comparator.device_fingers(sizes, "tail")
    if fingers % QUARTER or "units" in tail:
        raise SizingError(f"the tail has {fingers} fingers, which do not split into quarters of whole fingers")
    tail["w"] = round(tail["w"] / QUARTER, 6)
    tail["fingers"] = tail["fingers"] // QUARTER
    return sizes


def quarter_tail(runner, sizes, design, netlist, study, reset_window):
    """design is the study of the sized comparator at slow_hot, whose slowest input the conversion applies."""
    if design.slowest is None:
        raise SizingError(f"the sized comparator has no slowest input at slow_hot: {design.failure}")
    sizes = quarter_sizes(sizes)
    found = study(runner, sizes, SLOW_HOT, netlist)
    if found.curves is None:
        raise SizingError(f"the quarter tail has no curves at slow_hot: {found.failure}")
    times = tuple(float(curve(abs(residue))) for curve, residue in zip(found.curves, design.slowest.residues))
    settle = ResetBench(runner, sizes, [SLOW_HOT], reset_window, netlist=netlist)
    settle(sizes["reset1"]["w"], sizes["reset2"]["w"])
    record = settle.records[-1]
    if record[6] is None:
        raise SizingError(f"the quarter tail's outputs do not fall below vdd/2 within {reset_window:g} ns ({record[5]})")
    delays = cell_delays(runner, SLOW_HOT, NOR2_LOAD, REGISTER_LOAD)
    return Quarter(sizes, found, times, delays, record[6], record[5])
