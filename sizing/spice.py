import copy
import hashlib
import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path

from sar8 import comparator

from hearthlay.spice import SpiceError, failures, kit_ngspice, run

from .adc import SizingError, WrongSide, common_modes

# the extracted loop's load on the larger of outp and outn, with its wiring (Loop logic, Timing)
LOAD = 5.64e-15
EDGE = 100e-12
START = 1e-9
STEP = 5e-12
WINDOW = 200e-9
LONGEST_STEP = 50e-12
HOLD = 40e-9
DISCHARGED = 0.1
MINUTES = 5

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class NoDecision(SizingError):
    pass


def kit_models():
    try:
        return kit_ngspice()
    except SpiceError as error:
        raise SizingError(str(error)) from None


def header(corner):
    """The model lines that signoff writes for an ihp-sg13g2 corner, with a fixed seed."""
    models = kit_models() / "models"
    process = corner.process
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": "hbt_typ", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp}",
              f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def schematic(sizes):
    return comparator.subckt(sizes).text()


def with_widths(sizes, widths):
    sizes = copy.deepcopy(sizes)
    for entry, width in widths.items():
        sizes[entry]["w"] = width
    return sizes


def snap(width, fingers, units=1, least=0.30):
    """The width (um) rounded up so that each finger is on the 5 nm grid and at least least um wide."""
    count = fingers * units
    finger = max(math.ceil(round(width * 1000 / count, 6) / 5) * 5, round(least * 1000))
    return finger * count / 1000


def bench(title, netlist, corner, common_mode, difference, clock):
    return f"""* {title}
{header(corner)}{netlist.rstrip()}

Vdd vdd 0 {corner.vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {corner.vdd} {START:.6g} {EDGE:.6g} {EDGE:.6g} {clock:.6g} 1)
Vinp inp 0 {common_mode + difference / 2:.12g}
Vinn inn 0 {common_mode - difference / 2:.12g}
Xdut vdd vss clk inp inn outp outn sar8_comparator
Cloadp outp 0 {LOAD:.6g}
Cloadn outn 0 {LOAD:.6g}
"""


def decision_deck(netlist, corner, common_mode, difference, window=WINDOW):
    """Tcmp runs from clk's rise to the first output crossing vdd/2. The run stops once the outputs are a
    quarter of vdd beyond vdd/2 on either side, so the loser's peak before that is also known."""
    half = corner.vdd / 2
    return bench("sar8_comparator decision time", netlist, corner, common_mode, difference, 1) + f"""\
Bfirst first 0 V=max(v(outp),v(outn))
Bsecond second 0 V=min(v(outp),v(outn))
Bapart apart 0 V=min(v(first)-{half},{half}-v(second))
.control
stop when v(apart) > {corner.vdd / 4}
tran {STEP:.6g} {START + window:.6g} 0 {LONGEST_STEP:.6g}
meas tran tcmp trig v(clk) val={half} rise=1 targ v(first) val={half} rise=1
meas tran loser max v(second)
let apart_end = v(apart)[length(v(apart)) - 1]
let lead_end = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
print apart_end
print lead_end
quit
.endc
.end
"""


def reset_deck(netlist, corner, window):
    """A decision at the eighth decision's common mode and 1 LSB, held for HOLD so that stage one is fully
    discharged, then clk falls and the four nodes are written for window after the fall."""
    common_mode = common_modes(corner.vdd)[-1]
    stop = START + EDGE + HOLD + EDGE + window
    return bench("sar8_comparator reset", netlist, corner, common_mode, corner.lsb, HOLD) + f"""\
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.6g} {stop:.6g}
wrdata nodes.txt v(clk) v(xdut.dip) v(xdut.din) v(outp) v(outn)
quit
.endc
.end
"""


def execute(deck, folder):
    try:
        code, log = run(deck, folder, stale=("nodes.txt",), minutes=MINUTES)
    except SpiceError as error:
        raise SizingError(str(error)) from None
    data = Path(folder) / "nodes.txt"
    return code, log, data.read_text() if data.exists() else None


def values(log):
    return {name.lower(): text for name, text in VALUE.findall(log)}


def number(found, name, where):
    text = found.get(name)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"{where}: no number for {name} in run.log (found {text!r})") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {name} = {text} is not a finite number")
    return value


def parse_decision(log, data, where):
    found = values(log)
    apart = number(found, "apart_end", where)
    if apart <= 0:
        return {"tcmp": None, "loser": None, "winner": None}
    lead = number(found, "lead_end", where)
    return {"tcmp": number(found, "tcmp", where) * 1e9, "loser": number(found, "loser", where),
            "winner": "outp" if lead > 0 else "outn"}


def settling(times, nodes, target, band, start):
    """Time (ns) after start when every node last lay outside target +/- band; None if one ends outside."""
    last = start
    for node in nodes:
        outside = [t for t, v in zip(times, node) if t >= start and abs(v - target) > band]
        if outside and outside[-1] == times[-1]:
            return None
        if outside:
            last = max(last, outside[-1])
    return (last - start) * 1e9


def parse_reset(log, data, where, vdd):
    if data is None:
        raise SizingError(f"{where}: ngspice wrote no nodes.txt")
    lines = data.strip().split("\n")
    names = lines[0].split()
    expected = ["time", "v(clk)", "v(xdut.dip)", "v(xdut.din)", "v(outp)", "v(outn)"]
    if [name.lower() for name in names] != expected:
        raise SizingError(f"{where}: nodes.txt has columns {names}, expected {expected}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise SizingError(f"{where}: unreadable line in nodes.txt ({error})") from None
    if len(rows) < 10 or any(len(row) != len(expected) for row in rows):
        raise SizingError(f"{where}: nodes.txt holds {len(rows)} rows, not all of {len(expected)} columns")
    times, clock, dip, din, outp, outn = zip(*rows)
    falls = [k for k in range(1, len(times)) if clock[k - 1] >= vdd / 2 > clock[k]]
    if not falls:
        raise SizingError(f"{where}: clk never falls through vdd/2")
    k = falls[0]
    fall = times[k - 1] + (times[k] - times[k - 1]) * (clock[k - 1] - vdd / 2) / (clock[k - 1] - clock[k])
    before = [j for j in range(k) if clock[j] >= (1 - DISCHARGED) * vdd]
    if not before:
        raise SizingError(f"{where}: clk is never high before it falls")
    held = max(dip[before[-1]], din[before[-1]])
    if held > DISCHARGED * vdd:
        raise SizingError(f"{where}: stage one still holds {held:.3g} V when clk falls, so the reset starts from a "
                          f"partial state; the decision needs longer than the {HOLD * 1e9:g} ns hold")
    lsb = vdd / 128
    return {"stage1": settling(times, (dip, din), vdd, lsb, fall), "stage2": settling(times, (outp, outn), 0.0, lsb, fall),
            "outputs_low": settling(times, (outp, outn), 0.0, vdd / 2, fall)}


class Runner:
    """Runs decks side by side, one ngspice thread each, and caches their results by deck text."""

    def __init__(self, folder, workers=None):
        self.folder = Path(folder)
        self.cache_path = self.folder / "cache.json"
        self.workers = workers or os.cpu_count() or 1
        self.requested = 0
        self.ran = 0
        self.seen = set()
        self.cache = {}
        if self.cache_path.exists():
            try:
                self.cache = json.loads(self.cache_path.read_text())
            except json.JSONDecodeError as error:
                raise SizingError(f"{self.cache_path} is not readable JSON ({error}); remove it to start over") from None
        self.pool = None

    def __enter__(self):
        self.pool = ProcessPoolExecutor(self.workers)
        return self

    def __exit__(self, *exc):
        self.pool.shutdown()
        self.pool = None

    def run(self, kind, jobs):
        """jobs holds (deck, parse) pairs; parse(log, data, where) turns a run's output into a JSON-ready result."""
        keys = [hashlib.sha256(deck.encode()).hexdigest() for deck, _ in jobs]
        self.requested += len(jobs)
        self.seen.update(keys)
        missing = {key: job for key, job in zip(keys, jobs) if key not in self.cache}
        if missing:
            if self.pool is None:
                raise SizingError("the runner is used outside its with block")
            folders = {key: self.folder / "runs" / f"{kind}-{key[:16]}" for key in missing}
            futures = {key: self.pool.submit(execute, deck, folders[key]) for key, (deck, _) in missing.items()}
            try:
                for key, future in futures.items():
                    code, log, data = future.result()
                    where = f"run {folders[key]}"
                    if problems := failures(log):
                        raise SizingError(f"{where}: ngspice failed: {'; '.join(problems[:3])}")
                    if code != 0:
                        raise SizingError(f"{where}: ngspice exited with code {code}")
                    self.cache[key] = {"run": str(folders[key]), "result": missing[key][1](log, data, where)}
                    self.ran += 1
            finally:
                self.save()
        return [self.cache[key] for key in keys]

    def save(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        temporary = self.cache_path.with_suffix(".tmp")
        temporary.write_text(json.dumps(self.cache, indent=0, sort_keys=True))
        temporary.replace(self.cache_path)


class DecisionBench:
    """The decision time (ns) of the comparator with the given sizes, for a list of (common mode, difference)."""

    def __init__(self, runner, sizes, corner, window=WINDOW, netlist=schematic):
        self.runner, self.sizes, self.corner, self.window = runner, sizes, corner, window
        self.netlist = netlist(sizes)
        self.records = []
        self.balances = {}

    def entries(self, requests):
        decks = [decision_deck(self.netlist, self.corner, common_mode, difference, self.window)
                 for common_mode, difference in requests]
        return self.runner.run("decision", [(deck, parse_decision) for deck in decks])

    def balance(self, common_modes, span, resolution):
        """The input difference at which the decision changes sides at each common mode, by bisection.

        A drawn comparator decides slowest at its own offset, not at zero, so the curves are taken about
        this point. A run that stays undecided for the whole window is taken as the balance.
        """
        low = {common_mode: -span for common_mode in common_modes}
        high = {common_mode: span for common_mode in common_modes}
        ends = self.entries([(common_mode, -span) for common_mode in common_modes]
                            + [(common_mode, span) for common_mode in common_modes])
        for common_mode, below, above in zip(common_modes, ends, ends[len(common_modes):]):
            for entry in (below, above):
                if entry["result"]["winner"] is None:
                    raise NoDecision(f"no decision within {self.window * 1e9:g} ns of clk's rise at {self.corner.name}, "
                                     f"common mode {common_mode:.4g} V, difference {span:.4g} V from zero "
                                     f"({entry['run']})")
            if (below["result"]["winner"], above["result"]["winner"]) != ("outn", "outp"):
                raise WrongSide(f"at common mode {common_mode:.4g} V and {self.corner.name} the decision does not "
                                  f"change sides between -{span * 1e3:.4g} and +{span * 1e3:.4g} mV "
                                  f"({below['run']}, {above['run']})")
        open_modes = list(common_modes)
        while open_modes:
            middles = [(common_mode, (low[common_mode] + high[common_mode]) / 2) for common_mode in open_modes]
            for (common_mode, middle), entry in zip(middles, self.entries(middles)):
                winner = entry["result"]["winner"]
                if winner is None:
                    low[common_mode] = high[common_mode] = middle
                elif winner == "outp":
                    high[common_mode] = middle
                else:
                    low[common_mode] = middle
            open_modes = [common_mode for common_mode in open_modes if high[common_mode] - low[common_mode] > resolution]
        self.balances = {common_mode: (low[common_mode] + high[common_mode]) / 2 for common_mode in common_modes}
        return self.balances

    def __call__(self, requests):
        """Decision times for (common mode, difference) pairs, each difference counted from that common mode's
        balance where one was found."""
        shifted = [(common_mode, self.balances.get(common_mode, 0.0) + difference) for common_mode, difference in requests]
        entries = self.entries(shifted)
        times = []
        for (common_mode, difference), entry in zip(requests, entries):
            result = entry["result"]
            if result["tcmp"] is None:
                raise NoDecision(f"no decision within {self.window * 1e9:g} ns of clk's rise at {self.corner.name}, "
                                 f"common mode {common_mode:.4g} V, difference {difference:.4g} V ({entry['run']})")
            self.records.append((common_mode, difference, result["tcmp"], result["loser"], entry["run"]))
            times.append(result["tcmp"])
        return times


class ResetBench:
    """Settling time (ns) of each stage after clk falls, the longest over the corners, for given reset widths."""

    def __init__(self, runner, sizes, corners, window, netlist=schematic):
        self.runner, self.sizes, self.corners, self.window, self.netlist = runner, sizes, corners, window, netlist
        self.records = []

    def __call__(self, reset1, reset2):
        netlist = self.netlist(with_widths(self.sizes, {"reset1": reset1, "reset2": reset2}))
        jobs = [(reset_deck(netlist, corner, self.window * 1e-9), partial(parse_reset, vdd=corner.vdd))
                for corner in self.corners]
        stage1, stage2 = 0.0, 0.0
        for corner, entry in zip(self.corners, self.runner.run("reset", jobs)):
            result = entry["result"]
            self.records.append((reset1, reset2, corner.name, result["stage1"], result["stage2"], entry["run"],
                                 result["outputs_low"]))
            stage1 = max(stage1, math.inf if result["stage1"] is None else result["stage1"])
            stage2 = max(stage2, math.inf if result["stage2"] is None else result["stage2"])
        return stage1, stage2
