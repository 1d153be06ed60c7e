import re
from pathlib import Path

import pytest

from hearthlay import tech
from sizing import clock
from sizing.adc import SLOW_HOT, SizingError
from sizing.clock import (PERIOD, charge_deck, gate_deck, hand_capacitance, oxide_capacitance, parse_charge,
                          parse_gate)
from sizing.spice import Runner, execute, failures

CASES = Path(__file__).parent / "cases"
WHERE = "run cases"

# a known load in place of the comparator: 100 fF on clk and 1 Mohm from vdd to vss
KNOWN = """.subckt sar8_comparator vdd vss clk inp inn outp outn
Cclk clk vss 100f
Rsupply vdd vss 1meg
Rp outp vss 1meg
Rn outn vss 1meg
.ends
"""


def case(name):
    return (CASES / name).read_text()


def simulate(deck, folder, parse):
    code, log, data = execute(deck, folder)
    assert code == 0 and not failures(log), log[-2000:]
    return parse(log, data, WHERE)


def test_period_is_a_decision_at_five_megasamples():
    assert PERIOD == pytest.approx(1 / (5e6 * 8)) and PERIOD == pytest.approx(25e-9)


def test_oxide_capacitance_against_the_kit_thickness():
    # 3.9 * 8.854e-12 F/m / 2.2404e-9 m
    assert oxide_capacitance() == pytest.approx(15.413e-3, rel=1e-3)
    assert hand_capacitance(1.0, 8.0) == pytest.approx(123.3e-15, rel=1e-3)


def test_oxide_without_toxo_fails(monkeypatch, tmp_path):
    fake = tmp_path / "parm.lib"
    fake.write_text(".model sg13g2_lv_nmos_psp nmos\n+ epsroxo = 3.9\n")
    monkeypatch.setattr(tech, "kit_file", lambda relative, kit=tech.KIT: fake)
    with pytest.raises(SizingError, match="no toxo for sg13_lv_nmos"):
        oxide_capacitance()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="ihp-sg13g2"):
        oxide_capacitance()


def test_gate_log_is_read():
    found = parse_gate(case("clock_gate.txt"), None, WHERE, 1.2)
    assert found == pytest.approx({"charge": 1.19185e-13, "capacitance": 1.50020e-14 / 0.12})


def test_charge_log_is_read():
    assert parse_charge(case("clock_charge.txt"), None, WHERE) == pytest.approx({"clock": 2.15866e-13,
                                                                                 "supply": 4.53941e-13})


def test_charge_returned_to_a_source_fails():
    log = case("clock_charge.txt").replace("-4.53941e-13", "4.53941e-13")
    with pytest.raises(SizingError, match=r"supply = -4\.539e-13 C is no charge drawn from its source"):
        parse_charge(log, None, WHERE)


def test_garbled_charge_fails():
    log = case("clock_charge.txt").replace("-2.15866e-13", "-2.15#866e-13")
    with pytest.raises(SizingError, match=r"no number for clock .*'-2\.15#866e-13'"):
        parse_charge(log, None, WHERE)


def test_missing_charge_fails():
    log = "\n".join(line for line in case("clock_charge.txt").split("\n") if not line.startswith("supply"))
    with pytest.raises(SizingError, match="no number for supply"):
        parse_charge(log, None, WHERE)


def test_empty_log_fails():
    with pytest.raises(SizingError, match="no number for charge"):
        parse_gate("", None, WHERE, 1.2)


def test_known_load_is_measured(tmp_path):
    found = simulate(charge_deck(KNOWN, SLOW_HOT), tmp_path / "known", parse_charge)
    assert found["clock"] == pytest.approx(100e-15 * SLOW_HOT.vdd, rel=0.01)
    assert found["supply"] == pytest.approx(SLOW_HOT.vdd / 1e6 * PERIOD, rel=0.01)


@pytest.mark.parametrize("width, length, fingers", [(1.2, 8.0, 4), (2.4, 1.0, 4)])
def test_tail_gate_against_hand_calculation(tmp_path, width, length, fingers):
    found = simulate(gate_deck(SLOW_HOT, width, length, fingers), tmp_path / "gate", partial_gate)
    hand = hand_capacitance(width, length)
    assert 0.75 * hand < found["capacitance"] < 1.05 * hand
    assert 0.5 * hand * SLOW_HOT.vdd < found["charge"] < found["capacitance"] * SLOW_HOT.vdd


def partial_gate(log, data, where):
    return parse_gate(log, data, where, SLOW_HOT.vdd)


def test_clock_load_names_its_runs(tmp_path):
    sizes = {"tail": {"w": 1.2, "l": 8.0, "fingers": 4}}
    with Runner(tmp_path, workers=2) as runner:
        load = clock.clock_load(runner, sizes, lambda sizes: KNOWN, SLOW_HOT)
    assert load.clock_charge == pytest.approx(100e-15 * SLOW_HOT.vdd, rel=0.01)
    assert load.current == pytest.approx((load.clock_charge + load.supply_charge) / 25e-9)
    assert load.tail_current == pytest.approx(load.tail_charge * 40e6)
    assert re.search(r"/runs/clock-\w+$", load.tail_run) and load.tail_run != load.charge_run
