import re
from pathlib import Path

import pytest

from benches.common import BenchError, check_core_netlist
from benches.studies import core_settle
from benches.studies.core_settle import EDGE, HOLD, READ, SAMPLE, SLOWEST, TRACK, Result
from sar8 import core, switching
from sizing.adc import COLD, SLOW_HOT
from sizing.spice import header
from deck_text import NANO, points, sources, statements

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "core_settle_core.spice"


@pytest.fixture(scope="module")
def scheme():
    return switching.load()


def run_with(monkeypatch, result):
    """main with every ngspice run replaced by one that leaves result as its output."""
    def fake(folder, deck, outputs):
        assert outputs == [core_settle.RESULTS]
        return [result]
    monkeypatch.setattr(core_settle, "run_ngspice", fake)
    return core_settle.main([str(NETLIST), "--out", "unused"])


def write_plates(path, plate_p, plate_n, input_p, input_n):
    path.write_text(f"plate_p = {plate_p:.9e}\nplate_n = {plate_n:.9e}\ninput_p = {input_p:.9e}\n"
                    f"input_n = {input_n:.9e}\n")
    return path


# results

def test_errors_follow_the_printed_values(scheme):
    result = core_settle.measure(CASES / "core_settle_values.txt", SLOW_HOT, scheme.array_gain)
    assert result.corner == "slow_hot"
    assert result.error_p == pytest.approx(0.6287202 - 0.6288574)
    assert result.error_n == pytest.approx(0.4504814 - 0.4511426)
    lsb = 1.08 * scheme.array_gain / 128
    assert result.error == pytest.approx(((0.6287202 - 0.4504814) - (0.6288574 - 0.4511426)) / lsb)


def test_missing_results_fail_the_command(tmp_path, monkeypatch, capsys):
    assert run_with(monkeypatch, tmp_path / "plates.txt") == 1
    assert re.search(r"plates.txt is missing", capsys.readouterr().err)


def test_missing_value_fails_the_command(monkeypatch, capsys):
    assert run_with(monkeypatch, CASES / "core_settle_no_plate_n.txt") == 1
    assert re.search(r"core_settle_no_plate_n.txt lacks plate_n$", capsys.readouterr().err.strip())


def test_garbled_value_fails_the_command(monkeypatch, capsys):
    assert run_with(monkeypatch, CASES / "core_settle_garbled.txt") == 1
    assert re.search(r"core_settle_garbled.txt line 3: 'input_p = 6.28x8574e-01' is not 'name = number'",
                     capsys.readouterr().err)


def test_measured_results_exit_zero(monkeypatch, capsys):
    assert run_with(monkeypatch, CASES / "core_settle_values.txt") == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines[1:5]] == ["slow_hot at 177.715 mV", "ss_cold at 177.715 mV",
                                                          "slow_hot at 0.5 mV", "ss_cold at 0.5 mV"]
    assert lines[-1].startswith("worst ")


# worst corner and verdict

@pytest.mark.parametrize("first, second", [(0.31, 0.22), (0.31, -0.42), (-0.09, 0.05)])
@pytest.mark.parametrize("swapped", [False, True])
def test_worst_corner_has_the_larger_magnitude(first, second, swapped):
    results = [Result("slow_hot", 0.0, 0.0, first), Result("ss_cold", 0.0, 0.0, second)]
    if swapped:
        results.reverse()
    expected = max(results, key=lambda result: abs(result.error))
    lines, worst = core_settle.report(results)
    assert worst is expected
    assert lines[-1].startswith(f"worst {expected.corner}: {expected.error:+.4f} LSB, ")


@pytest.mark.parametrize("margin, verdict", [(1.002, "past LSB/2"), (0.998, "within LSB/2")])
@pytest.mark.parametrize("sign", [1, -1])
def test_verdict_turns_at_half_an_lsb(tmp_path, scheme, margin, verdict, sign):
    lsb = COLD.vdd * scheme.array_gain / 128
    path = write_plates(tmp_path / "plates.txt", 0.6 + sign * margin * lsb / 2, 0.45, 0.6, 0.45)
    result = core_settle.measure(path, COLD, scheme.array_gain)
    assert result.error == pytest.approx(sign * margin / 2, rel=1e-6)
    lines, _ = core_settle.report([result, Result("slow_hot", 0.0, 0.0, 0.01)])
    assert lines[-1] == f"worst ss_cold: {result.error:+.4f} LSB, {verdict}"


# deck







@pytest.mark.parametrize("corner", [SLOW_HOT, COLD], ids=lambda corner: corner.name)
def test_deck_holds_the_models_and_only_the_bench_sources(scheme, corner):
    text = core_settle.deck(NETLIST, corner, scheme, SLOWEST)
    lines = text.splitlines()
    for line in header(corner).splitlines():
        assert line in lines
    assert "set num_threads=1" in lines
    assert f".include {NETLIST.resolve()}" in lines

    ports = core.ports(scheme)
    elements = statements(text)
    assert [line for line in elements if line[0] != "v"] == [f"xcore {' '.join(ports)} {core.NAME}"]
    found = sources(text)
    assert len(found) == len([line for line in elements if line[0] == "v"])
    assert sorted(found) == sorted(ports[:-2])


@pytest.mark.parametrize("corner", [SLOW_HOT, COLD], ids=lambda corner: corner.name)
def test_controls_sit_at_their_sampling_rails(scheme, corner):
    found = sources(core_settle.deck(NETLIST, corner, scheme, SLOWEST))
    controls = core.ports(scheme)[7:-2]
    assert len(controls) == 26
    for control in controls:
        assert float(found[control]) == (corner.vdd if control.endswith("_vss") else 0.0), control
    assert float(found["pd"]) == float(found["ck"]) == 0.0


def test_inputs_step_from_opposite_full_scale_as_clk_rises(scheme):
    vdd, gain = COLD.vdd, scheme.array_gain
    found = sources(core_settle.deck(NETLIST, COLD, scheme, SLOWEST))
    rise, fall = SAMPLE * NANO, (SAMPLE + TRACK) * NANO
    assert points(found["clk"]) == pytest.approx([0, vdd, HOLD * NANO, vdd, (HOLD + EDGE) * NANO, 0, rise, 0,
                                                  rise + EDGE * NANO, vdd, fall, vdd, fall + EDGE * NANO, 0])
    for port, sign in (("vinp", 1), ("vinn", -1)):
        start, test = vdd / 2 - sign * vdd * gain / 2, vdd / 2 + sign * SLOWEST / 2
        assert points(found[port]) == pytest.approx([0, start, rise, start, rise + EDGE * NANO, test])
    text = core_settle.deck(NETLIST, COLD, scheme, SLOWEST)
    assert f"meas tran plate_p find v(xcore.topp) at={SAMPLE + TRACK + READ:g}n" in text.splitlines()


def test_control_outside_the_naming_rule_fails():
    with pytest.raises(BenchError, match=r"control cp1_mid ends in neither _vss nor _vdd"):
        core_settle.control_level("cp1_mid", 1.08)


# command line

@pytest.mark.parametrize("value, message", [
    ("0", r"--input = 0 V: the test input must be a positive number"),
    ("-0.1", r"--input = -0.1 V: the test input must be a positive number"),
    ("nan", r"--input = nan V: the test input must be a positive number"),
    ("1.1", r"--input = 1.1 V lies at or past full scale, vdd g = 1.026 V"),
])
def test_bad_input_fails_before_any_run(monkeypatch, capsys, value, message):
    monkeypatch.setattr(core_settle, "run_ngspice", lambda *args: pytest.fail("ran ngspice"))
    assert core_settle.main([str(NETLIST), "--input", value, "--out", "unused"]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_netlist_without_a_core_port_fails(scheme):
    with pytest.raises(BenchError, match=r"core_settle_no_ck.spice: sar8_core has the ports .*, not those of the "
                                         r"split scheme"):
        check_core_netlist(CASES / "core_settle_no_ck.spice", scheme)
