import copy
import hashlib
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from sar8 import comparator

from .adc import CORNERS, FAST_COLD, SLOW_HOT, TYPICAL, SizingError, common_modes, residue_ranges, step_sizes
from .budget import budget
from .clock import clock_load
from .curves import fit_tcmp
from .extract import Extractor
from .inputs import input_grid, worst_input
from .quarter import quarter_tail
from .reset import size_reset
from .spice import DecisionBench, NoDecision, ResetBench, Runner, snap, with_widths
from .tail import LADDER, binding, checked_ladder, choose_length, nm, size_tail

# loop edges at slow_hot: a register's clock to output and two gates on each of Tr and Tf
CLOCK_TO_OUTPUT = 0.45
GATE = 0.2
EDGES = 2 * (CLOCK_TO_OUTPUT + 2 * GATE)

TAIL_FINE = 0.05
TAIL_COARSE = 0.5
TAIL_WIDEST = 10.0
TAIL_QUARTERS = 4
BALANCE_SPAN = 1 / 16
BALANCE_RESOLUTION = 1 / 256
RESET_STEP = 0.1
RESET_WIDEST = 4.0
ROUNDS = 3


@dataclass
class Study:
    corner: object
    width: float
    length: float
    curves: list = None
    slowest: object = None
    records: list = field(default_factory=list)
    balances: dict = field(default_factory=dict)
    failure: str = None

    @property
    def total(self):
        return math.inf if self.slowest is None else self.slowest.total


@dataclass
class Landing:
    corner: object
    width: float
    total: float
    narrower: float
    narrower_total: float


@dataclass
class Outcome:
    run: str
    plan: object
    reset_time: float
    sizes: dict
    reset: object = None
    rungs: list = None
    searches: list = None
    studies: dict = field(default_factory=dict)
    final: Study = None
    landing: Landing = None
    direct: list = None
    reset_records: list = None
    clock: list = None
    log: list = field(default_factory=list)
    ladder: tuple = LADDER
    quarter: object = None
    rounds: int = 0
    steps: dict = field(default_factory=dict)
    requested: int = 0
    distinct: int = 0
    ran: int = 0
    extractions: int = 0
    seconds: float = 0.0
    smallest: float = 0.0
    workers: int = 0

    def count(self, step, runner, before):
        requested, distinct = self.steps.get(step, (0, 0))
        self.steps[step] = (requested + runner.requested - before[0], distinct + len(runner.seen) - before[1])


def reset_time(plan):
    """Time (ns) left for max(Tdac, Trst) in each bit once the loop's edges are taken."""
    return plan.loop_per_bit - EDGES


def with_tail(sizes, width, length):
    sizes = copy.deepcopy(sizes)
    sizes["tail"]["w"], sizes["tail"]["l"] = width, length
    return sizes


def study(runner, sizes, corner, netlist):
    vdd = corner.vdd
    bench = DecisionBench(runner, sizes, corner, netlist=netlist)
    result = Study(corner, sizes["tail"]["w"], sizes["tail"]["l"], records=bench.records)
    try:
        result.balances = bench.balance(common_modes(vdd), BALANCE_SPAN * vdd, corner.lsb * BALANCE_RESOLUTION)
        result.curves = fit_tcmp(bench, common_modes(vdd), residue_ranges(vdd), corner.lsb / 8)
    except NoDecision as error:
        result.failure = str(error)
        return result
    except SizingError as error:
        raise type(error)(f"tail {result.width:g} um by {result.length:g} um at {corner.name}: {error}") from None
    result.slowest = worst_input(result.curves, step_sizes(vdd), input_grid(vdd))
    return result


def tail_fingers(sizes):
    """The tail's finger count, which must be a whole number of quarters so that a quarter tail is whole fingers."""
    count = comparator.device_fingers(sizes, "tail")
    if count < TAIL_QUARTERS or count % TAIL_QUARTERS:
        raise SizingError(f"the tail has {count} fingers; it is drawn as a multiple of {TAIL_QUARTERS}, "
                          f"at least {TAIL_QUARTERS}, so that a quarter of it is whole fingers")
    return count


def starting_sizes(sizes, ladder=LADDER):
    """The sizes with every width that the method sets at its smallest and the tail at the ladder's first length,
    so that a run never depends on its last result."""
    tail_fingers(sizes)
    sizes = with_widths(sizes, {entry: snap(0, comparator.device_fingers(sizes, entry))
                                for entry in ("tail", "reset1", "reset2")})
    return with_tail(sizes, sizes["tail"]["w"], ladder[0])


def run_id(alpha, sizes, ladder=LADDER):
    digest = hashlib.sha256(f"{alpha}\n{list(ladder)}\n{json.dumps(sizes, sort_keys=True)}".encode())
    root = Path(__file__).parent.parent
    for path in sorted(root.glob("sizing/*.py")) + [root / "sar8" / "comparator.py"] + sorted(root.glob("hearthlay/*.py")):
        digest.update(path.read_bytes())
    return f"sizing-{digest.hexdigest()[:10]}"


def landing(searches):
    """The summed time at the kept width and one fine step narrower, at the corner that binds."""
    found = binding(searches)
    widths = sorted(width for width in found.tried if width < nm(found.width))
    if not widths:
        raise SizingError(f"the tail search at {found.corner.name} ended at its smallest width, {found.width:g} um, "
                          "so the budget did not set the tail")
    narrower = widths[-1]
    return Landing(found.corner, found.width, found.tried[nm(found.width)], narrower / 1000, found.tried[narrower])


def size_comparator(alpha_cmp, sizes_path, folder, workers=None, ladder=LADDER):
    started = time.monotonic()
    plan = budget(alpha_cmp)
    ladder = checked_ladder(ladder)
    sizes = starting_sizes(comparator.load_sizes(sizes_path), ladder)
    outcome = Outcome(run_id(alpha_cmp, sizes, ladder), plan, reset_time(plan), sizes, ladder=ladder)
    if outcome.reset_time <= 0:
        raise SizingError(f"the loop budget of {plan.loop_per_bit:.3g} ns a bit leaves no reset time after "
                         f"{EDGES:.3g} ns of loop edges")
    try:
        steps(outcome, folder, workers)
    except SizingError as error:
        raise type(error)(f"run {outcome.run}: {error}") from None
    outcome.seconds = time.monotonic() - started
    return outcome


def steps(outcome, folder, workers):
    plan, sizes = outcome.plan, outcome.sizes
    extract = Extractor(folder)

    with Runner(folder, workers) as runner:
        outcome.workers = runner.workers
        for rounds in range(1, ROUNDS + 1):
            outcome.rounds = rounds

            # reset switches
            before = runner.requested, len(runner.seen)
            settle = ResetBench(runner, sizes, CORNERS, 2 * outcome.reset_time, netlist=extract)
            fingers = {entry: sizes[entry]["fingers"] for entry in ("reset1", "reset2")}
            if fingers["reset1"] != fingers["reset2"]:
                raise SizingError(f"reset1 and reset2 have {fingers['reset1']} and {fingers['reset2']} fingers; "
                                 "the alternating search steps both alike")
            count = fingers["reset1"]
            outcome.reset = size_reset(outcome.reset_time, settle, snap(0, count), RESET_STEP * count,
                                       RESET_WIDEST * count)
            outcome.reset_records = settle.records
            outcome.count("reset switches", runner, before)
            previous = (sizes["reset1"]["w"], sizes["reset2"]["w"])
            sizes = with_widths(sizes, outcome.reset.widths)
            if outcome.searches is not None and previous == (sizes["reset1"]["w"], sizes["reset2"]["w"]):
                outcome.log.append((rounds, dict(outcome.reset.widths), sizes["tail"]["l"], sizes["tail"]["w"], False))
                break

            # tail length, then width
            def summed_time(width, length, corner):
                result = study(runner, with_tail(sizes, width, length), corner, extract)
                outcome.studies[(nm(width), nm(length), corner.name)] = result
                return result.total

            before = runner.requested, len(runner.seen)
            outcome.studies.clear()
            count = tail_fingers(sizes)
            smallest = outcome.smallest = snap(0, count)
            length, outcome.rungs = choose_length(plan.comparator, summed_time, outcome.ladder, CORNERS, smallest)
            width, outcome.searches = size_tail(plan.comparator, lambda width, corner: summed_time(width, length, corner),
                                                CORNERS, smallest, TAIL_COARSE * count, TAIL_FINE * count,
                                                TAIL_WIDEST * count)
            outcome.count("tail length and width, with curves", runner, before)
            sizes = with_tail(sizes, width, length)
            outcome.log.append((rounds, dict(outcome.reset.widths), length, width, True))
        else:
            raise SizingError(f"reset and tail widths still moved after {ROUNDS} rounds")

        # slowest input at slow_hot, predicted and simulated
        outcome.sizes = sizes
        outcome.landing = landing(outcome.searches)
        tail = sizes["tail"]
        for corner in CORNERS:
            key = (nm(tail["w"]), nm(tail["l"]), corner.name)
            if key not in outcome.studies:
                outcome.studies[key] = study(runner, sizes, corner, extract)
        outcome.final = outcome.studies[(nm(tail["w"]), nm(tail["l"]), SLOW_HOT.name)]
        if outcome.final.slowest is None:
            raise SizingError(f"no curves at slow_hot for the tail kept: {outcome.final.failure}")
        slowest = outcome.final.slowest
        before = runner.requested, len(runner.seen)
        direct = DecisionBench(runner, sizes, SLOW_HOT, netlist=extract)
        direct(list(zip(common_modes(SLOW_HOT.vdd), map(abs, slowest.residues))))
        outcome.direct = direct.records
        outcome.count("slowest input, direct", runner, before)

        # clock load, and the tail_quarter fault as a study
        before = runner.requested, len(runner.seen)
        outcome.clock = [clock_load(runner, sizes, extract, corner) for corner in (TYPICAL, SLOW_HOT, FAST_COLD)]
        outcome.count("clock load", runner, before)
        before = runner.requested, len(runner.seen)
        outcome.quarter = quarter_tail(runner, sizes, outcome.final, extract, study, 2 * outcome.reset_time)
        outcome.count("quarter tail", runner, before)
        outcome.requested, outcome.distinct, outcome.ran = runner.requested, len(runner.seen), runner.ran
    outcome.extractions = extract.extractions
