import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.common import BenchError, read_table
from benches.studies import dac_settle
from benches.studies.dac_settle import EDGE, NANO, START, STEP, WINDOW, Step
from sar8 import cdac, switching
from sizing.adc import SLOW_HOT

CASES = Path(__file__).parent / "cases"
COLUMNS = ["time", "v(topp)"]
GRID = 5e-12
VDD = SLOW_HOT.vdd
GAIN = 0.9


@pytest.fixture(scope="module")
def split():
    return switching.load("split")


@pytest.fixture(scope="module")
def plain():
    return switching.load("plain")


def units(scheme):
    return {name: count for name, _, _, count in cdac.switched(scheme)}


def sizes(scheme, gain):
    """Each group's top-plate step: up for a vss half, down for a vdd half."""
    return {name: (1 if level == "vss" else -1) * VDD * gain * count / 128
            for name, _, level, count in cdac.switched(scheme)}


def waveform(scheme, gain, taus):
    """The top plate on a 5 ps grid, each step an exponential of its tau (ns) from its control's mid-edge."""
    plan = dac_settle.events(scheme)
    count = round((START + len(plan) * STEP) * NANO / GRID)
    time = np.arange(count + 1) * GRID
    top = np.full(time.shape, VDD / 2)
    for index, (name, *_) in enumerate(plan):
        edge = (START + index * STEP + EDGE / 2) * NANO
        after = time > edge
        top[after] += sizes(scheme, gain)[name] * (1 - np.exp(-(time[after] - edge) / (taus[name] * NANO)))
    return time, top


def measure(path, scheme):
    table = read_table(path, COLUMNS)
    return dac_settle.judge(table["time"], table["v(topp)"], dac_settle.events(scheme), units(scheme), VDD)


def settle_time(size, tau, gain):
    return tau * math.log(abs(size) / (VDD * gain / 128 / 4))


def within_grid(found, expected):
    """The last sample off by more than LSB/4 lies at most one 5 ps step before the crossing."""
    return expected - GRID / NANO - 1e-9 <= found <= expected + 1e-9


# hand calculation

def test_settling_follows_a_hand_calculation(split):
    taus = {name: 0.2 + 0.03 * index for index, (name, *_) in enumerate(cdac.switched(split))}
    time, top = waveform(split, GAIN, taus)
    steps, gain = dac_settle.judge(time, top, dac_settle.events(split), units(split), VDD)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert [step.group for step in steps] == [name for name, *_ in cdac.switched(split)]
    for index, step in enumerate(steps):
        size, tau = sizes(split, GAIN)[step.group], taus[step.group]
        assert step.edge == pytest.approx(START + index * STEP + EDGE / 2)
        assert step.step == pytest.approx(size, rel=1e-6)
        assert within_grid(step.settle, settle_time(size, tau, GAIN)), step
        assert step.error == pytest.approx(units(split)[step.group] * math.exp(-WINDOW / tau), rel=1e-3)


def test_largest_step_takes_longest_at_one_tau(split):
    time, top = waveform(split, GAIN, {name: 0.4 for name in units(split)})
    steps, _ = dac_settle.judge(time, top, dac_settle.events(split), units(split), VDD)
    settles = {step.group: step.settle for step in steps}
    # tau ln 128 against tau ln 4
    assert within_grid(settles["b1_vss"], 0.4 * math.log(128))
    assert within_grid(settles["b7_vss"], 0.4 * math.log(4))


# slowest step and verdict

@pytest.mark.parametrize("slow_first", [True, False])
def test_report_names_the_slowest_group(split, slow_first):
    slow = Step("b2_vdd", 42.05, -0.12, 2.5, 0.01)
    fast = Step("b6_vss", 222.05, 0.008, 0.9, 0.0)
    steps = [slow, fast] if slow_first else [fast, slow]
    lines, slowest = dac_settle.report(steps, GAIN, units(split), VDD)
    assert slowest is slow
    assert lines[-1] == f"slowest b2_vdd: 2.500 ns to LSB/4, against {WINDOW:g} ns"


@pytest.mark.parametrize("margin, fails", [(0.02, True), (-0.02, False)])
def test_verdict_turns_at_the_window(split, margin, fails):
    taus = {name: 0.3 for name in units(split)}
    taus["b2_vss"] = (WINDOW + margin) / math.log(4 * 16)
    time, top = waveform(split, GAIN, taus)
    steps, gain = dac_settle.judge(time, top, dac_settle.events(split), units(split), VDD)
    lines, slowest = dac_settle.report(steps, gain, units(split), VDD)
    assert slowest.group == "b2_vss"
    assert within_grid(slowest.settle, WINDOW + margin)
    assert (slowest.settle > WINDOW) == fails
    assert (slowest.error > 0.25) == fails
    assert lines[-1].startswith("slowest b2_vss: ")


# waveform table

def test_missing_table_fails(tmp_path, split):
    with pytest.raises(BenchError, match=r"steps.txt is missing"):
        measure(tmp_path / "steps.txt", split)


@pytest.mark.parametrize("name, message", [
    ("settle_header.txt", r"the columns are time v\(topn\), not time v\(topp\)"),
    ("settle_garbled.txt", r"settle_garbled.txt line 3: .* is not a row of numbers"),
    ("settle_no_rise.txt", r"time does not rise"),
    ("settle_short.txt", r"step b7_vss: .* does not cover it"),
])
def test_garbled_table_fails(split, name, message):
    with pytest.raises(BenchError, match=message):
        measure(CASES / name, split)


# events

def test_split_halves_switch_away_from_their_sampling_rail(split):
    plan = dac_settle.events(split)
    assert len(plan) == 13
    assert [name for name, *_ in plan] == [name for name, *_ in cdac.switched(split)]
    for name, control, before, after in plan:
        assert control == f"cp{name[1:]}"
        assert (before, after) == ((1, 0) if name.endswith("_vss") else (0, 1))


def test_plain_groups_are_all_vss_halves(plain):
    plan = dac_settle.events(plain)
    assert [name for name, *_ in plan] == [f"b{bit}_vss" for bit in range(1, 8)]
    assert all((before, after) == (1, 0) for _, _, before, after in plan)


# deck

def value(text):
    return float(text[:-1]) * NANO if text.endswith("n") else float(text)


def test_deck_drives_each_control(split, tmp_path, monkeypatch):
    monkeypatch.setattr(dac_settle, "header", lambda corner: "* models\n")
    netlist = tmp_path / "sar8_cdac.spice"
    text = dac_settle.deck(netlist, SLOW_HOT, split)
    lines = text.splitlines()
    sources = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("v") and fields[2] == "0":
            sources.setdefault(fields[1], []).append(" ".join(fields[3:]))
    ports = cdac.ports(split)
    controls = ports[4:]
    assert sorted(node for node in sources if re.fullmatch(r"c[pn]\d_v\w+", node)) == sorted(controls)
    assert all(len(sources[port]) == 1 for port in controls)
    assert f".include {netlist.resolve()}" in lines
    assert f"xdac {' '.join(ports)} sar8_cdac" in lines

    for name, _, level, _ in cdac.switched(split):
        assert value(sources[cdac.control("n", name)][0]) == (VDD if level == "vss" else 0)

    for index, (name, control, before, after) in enumerate(dac_settle.events(split)):
        (source,) = sources[control]
        match = re.fullmatch(r"pwl\((.*)\)", source)
        assert match, source
        points = [value(field) for field in match.group(1).split()]
        at = (START + index * STEP) * NANO
        expected = [0, before * VDD, at, before * VDD, at + EDGE * NANO, after * VDD]
        assert points == pytest.approx(expected, abs=1e-15)

    assert f"tran 5p {START + 13 * STEP:g}n 0 5p" in lines
