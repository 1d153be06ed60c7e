from pathlib import Path

import pytest

from benches import loop_offsets, loop_weights, offset
from benches.common import BenchError, Corner, read_values
from benches.loop_offsets import EDGE, FALL, OPEN, RISE, STEPS
from sar8 import core, switching
from sizing.adc import TYPICAL
from sizing.spice import header
from signoff_cell import extracted, made
from deck_text import points, sources, statements

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "offset_header.sp"
CORE = CASES / "loop_offsets_core.spice"
VALUES = CASES / "loop_offsets_values.txt"
EXTRACTED = Path("build/core/extracted/sar8_core.spice")
COMPARATOR = Path("build/gds/sar8_comparator.gds")
PARAMETERS = ".param base = 3m slope = 10m band = 0"

# the split scheme's second common mode lies 0.95 vdd/256 above vdd/2
SHIFT = 1.2 * 0.95 / 256


@pytest.fixture(scope="module")
def scheme():
    return switching.load()


def grid(vdd=1.2):
    return loop_offsets.resolution(vdd)


def behaviour(folder, base=3e-3, slope=10e-3, band=0.0):
    """The behavioural core with its switching point base + slope (cm - 0.6) and its undecided band (V)."""
    text = CORE.read_text()
    assert PARAMETERS in text
    path = Path(folder) / "sar8_core.spice"
    path.write_text(text.replace(PARAMETERS, f".param base = {base!r} slope = {slope!r} band = {band!r}"))
    return path


def run(folder, netlist, scheme, vdd=1.2):
    return loop_offsets.measure(HEADER, netlist, vdd, folder, scheme)


def level(low, high, below, above, trials=11):
    return dict(low_0=low, high_0=high, below_0=below, above_0=above, trials_0=trials)


# the reader

def test_points_are_read_in_steps_of_the_grid():
    values = read_values(VALUES, loop_offsets.names(2))
    points = loop_offsets.switching_points(values, [0.6, 0.6 + SHIFT], 1.2)
    assert points == pytest.approx([10.5 * grid(), -42 * grid()])
    assert grid() == pytest.approx(2 * 1.2 / 256 / 32)


def test_missing_result_fails(tmp_path):
    with pytest.raises(BenchError, match=r"offsets.txt is missing"):
        read_values(tmp_path / "offsets.txt", loop_offsets.names(2))


def test_garbled_result_fails_naming_the_value(tmp_path, monkeypatch, scheme):
    monkeypatch.setattr(loop_offsets, "run_ngspice", lambda folder, deck, outputs: [CASES / "loop_offsets_garbled.txt"])
    with pytest.raises(BenchError, match=r"loop_offsets_garbled.txt line 4: 'above_0 = 1.l8' is not 'name = number'"):
        run(tmp_path, CORE, scheme)


def test_short_result_fails_naming_the_value(tmp_path, monkeypatch, scheme):
    monkeypatch.setattr(loop_offsets, "run_ngspice", lambda folder, deck, outputs: [CASES / "loop_offsets_short.txt"])
    with pytest.raises(BenchError, match=r"loop_offsets_short.txt lacks trials_1$"):
        run(tmp_path, CORE, scheme)


def test_netlist_of_another_scheme_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_offsets, "run_ngspice", lambda *args: pytest.fail("ran ngspice"))
    with pytest.raises(BenchError, match=r"sar8_core has the ports .*, not those of the plain scheme"):
        run(tmp_path, CORE, switching.load("plain"))


# the bisection's result

@pytest.mark.parametrize("values, end", [(level(-256, -255, 1.19, 1.19), "-"), (level(255, 256, -1.19, -1.19), r"\+")])
def test_crossing_outside_the_span_fails(values, end):
    with pytest.raises(BenchError, match=rf"at common mode 0.60000 V the decision does not change sides between -75 "
                                         rf"and \+75 mV \(outp - outn ends at [-\d.]+ V at {end}75 mV\)"):
        loop_offsets.switching_points(values, [0.6], 1.2)


@pytest.mark.parametrize("values, end", [(level(-256, -256, 0.01, 0.01), "-"), (level(256, 256, -0.3, -0.3), r"\+"),
                                         (level(-256, 256, 0.2, 0.0), "-")])
def test_end_of_the_span_that_never_decides_fails(values, end):
    with pytest.raises(BenchError, match=rf"no decision within 30 ns at {end}75 mV"):
        loop_offsets.switching_points(values, [0.6], 1.2)


def test_lower_end_is_judged_before_the_untried_upper_end():
    values = level(-256, 256, 1.19, 0.0)
    with pytest.raises(BenchError, match=r"does not change sides .* at -75 mV"):
        loop_offsets.switching_points(values, [0.6], 1.2)


def test_interval_wider_than_a_step_fails():
    with pytest.raises(BenchError, match=r"the bisection ends at 10 to 12 steps of 0.293 mV"):
        loop_offsets.switching_points(level(10, 12, -1.19, 1.19), [0.6], 1.2)


@pytest.mark.parametrize("below, above", [(1.19, 1.19), (-1.19, -1.19), (-0.3, 1.19), (-1.19, 0.3)])
def test_bracket_whose_ends_do_not_straddle_fails(below, above):
    with pytest.raises(BenchError, match=r"the trials at 10 and 11 steps end at .* not decided on opposite sides"):
        loop_offsets.switching_points(level(10, 11, below, above), [0.6], 1.2)


@pytest.mark.parametrize("lead", [0.61, -0.61])
def test_stop_on_a_decided_trial_fails(lead):
    with pytest.raises(BenchError, match=r"stopped at 10 steps on a trial that decided"):
        loop_offsets.switching_points(level(10, 10, lead, lead), [0.6], 1.2)


@pytest.mark.parametrize("lead", [0.6, -0.6, 0.0])
def test_trial_that_does_not_decide_is_the_point(lead):
    assert loop_offsets.switching_points(level(-7, -7, lead, lead), [0.6], 1.2) == [pytest.approx(-7 * grid())]


# the bisection on a behavioural core

def test_split_points_match_the_behaviour(tmp_path, scheme):
    measured = run(tmp_path, behaviour(tmp_path), scheme)
    assert measured.levels == scheme.common_modes(1.2)
    assert measured.offsets[:7] == [pytest.approx(3e-3, abs=grid() / 2)] * 7
    assert measured.offsets[7] == pytest.approx(3e-3 + 10e-3 * SHIFT, abs=grid() / 2)
    assert measured.trials == [2 + STEPS, 2]
    assert measured.cpu > 0


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_point_that_moves_with_the_common_mode_is_followed_either_way(tmp_path, scheme, slope):
    measured = run(tmp_path, behaviour(tmp_path, slope=slope), scheme)
    assert measured.offsets[0] == pytest.approx(3e-3, abs=grid() / 2)
    assert measured.offsets[7] == pytest.approx(3e-3 + slope * SHIFT, abs=grid() / 2)
    assert abs(measured.offsets[7] - measured.offsets[0]) > 6 * grid()
    assert 2 < measured.trials[1] < measured.trials[0]


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_grid_and_span_follow_the_supply(tmp_path, scheme, vdd):
    measured = run(tmp_path, behaviour(tmp_path, base=-20e-3, slope=0.0), scheme, vdd)
    assert measured.offsets == [pytest.approx(-20e-3, abs=grid(vdd) / 2)] * 8
    assert grid(vdd) == pytest.approx(2 * vdd / 256 / 32)


def test_trial_within_the_undecided_band_is_taken_as_the_point(tmp_path, scheme):
    measured = run(tmp_path, behaviour(tmp_path, band=0.4e-3), scheme)
    values = read_values(tmp_path / "offsets" / loop_offsets.RESULTS, loop_offsets.names(2))
    assert values["low_0"] == values["high_0"]
    assert measured.offsets[0] == pytest.approx(3e-3, abs=0.4e-3)
    assert measured.trials[0] < 2 + STEPS


def test_one_distinct_common_mode_is_bisected_once(tmp_path, monkeypatch, scheme):
    monkeypatch.setattr(switching.Scheme, "common_modes", lambda self, vdd: [vdd / 2] * 8)
    measured = run(tmp_path, behaviour(tmp_path), scheme)
    assert measured.offsets == [pytest.approx(3e-3, abs=grid() / 2)] * 8
    assert measured.trials == [2 + STEPS]


def test_core_that_never_decides_fails(tmp_path, scheme):
    with pytest.raises(BenchError, match=r"at common mode 0.60000 V no decision within 30 ns at -75 mV"):
        run(tmp_path, behaviour(tmp_path, band=1.0), scheme)


@pytest.mark.parametrize("base, end", [(0.1, r"\+"), (-0.1, "-")])
def test_point_past_the_span_fails(tmp_path, scheme, base, end):
    with pytest.raises(BenchError, match=rf"at common mode 0.60000 V the decision does not change sides .* at "
                                         rf"{end}75 mV"):
        run(tmp_path, behaviour(tmp_path, base=base), scheme)


@pytest.mark.parametrize("slope, end", [(20.0, r"\+"), (-20.0, "-")])
def test_point_that_leaves_the_span_at_a_later_common_mode_fails(tmp_path, scheme, slope, end):
    with pytest.raises(BenchError, match=rf"at common mode 0.60445 V the decision does not change sides .* at "
                                         rf"{end}75 mV"):
        run(tmp_path, behaviour(tmp_path, slope=slope), scheme)


# the deck







@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_deck_holds_the_header_and_only_the_bench_sources(scheme, vdd):
    levels = offset.distinct(scheme.common_modes(vdd))
    text = loop_offsets.deck(HEADER, CORE, vdd, scheme, levels)
    lines = text.splitlines()
    assert f".include {HEADER.resolve()}" in lines
    assert f".include {CORE.resolve()}" in lines
    assert "set num_threads=1" in lines

    ports = core.ports(scheme)
    elements = statements(text)
    assert [line for line in elements if line[0] != "v"] == [f"xcore {' '.join(ports)} {core.NAME}"]
    found = sources(text)
    assert len(found) == len([line for line in elements if line[0] == "v"])
    assert sorted(found) == sorted(ports[:-2])
    assert float(found["vdd"]) == vdd
    assert float(found["vss"]) == float(found["pd"]) == 0.0
    assert found["vinp"] == found["vinn"] == f"dc {levels[0]:.9g}"
    for control in ports[7:-2]:
        assert float(found[control]) == loop_weights.sampling_level(control, vdd), control
    assert [line for line in lines if line.startswith("let level = ")] == [f"let level = {level:.9g}"
                                                                            for level in levels]


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_clk_falls_and_ck_rises_after_the_switches_have_opened(scheme, vdd):
    found = sources(loop_offsets.deck(HEADER, CORE, vdd, scheme, [vdd / 2]))
    clk, ck = points(found["clk"]), points(found["ck"])
    assert clk == pytest.approx([0, vdd, FALL, vdd, FALL + EDGE, 0])
    assert ck == pytest.approx([0, 0, RISE, 0, RISE + offset.CLOCK_EDGE, vdd])
    # the switches' gates settle 0.65 ns after clk's fall at slow_hot
    assert OPEN >= 0.65e-9
    assert RISE - (FALL + EDGE) > OPEN


def test_each_trial_stops_on_a_decision_and_reads_the_outputs(scheme):
    lines = [line.strip() for line in loop_offsets.deck(HEADER, CORE, 1.2, scheme, [0.6]).splitlines()]
    assert "stop when v(outp) > 1.08 when v(outn) < 0.12" in lines
    assert "stop when v(outn) > 1.08 when v(outp) < 0.12" in lines
    transients = [line for line in lines if line.startswith("tran ")]
    assert len(transients) == 3
    assert {line.split()[2] for line in transients} == {repr(RISE + offset.WINDOW)}
    assert lines.count("let below = tran1.v(outp)[last] - tran1.v(outn)[last]") == 1
    assert lines.count("let lead = tran1.v(outp)[last] - tran1.v(outn)[last]") == 1


# the command

def run_bench(tmp_path, monkeypatch, capsys, netlist, *options):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = loop_offsets.main(list(options))
    return code, capsys.readouterr()


def test_bench_prints_each_decision_and_the_cpu_time(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, behaviour(tmp_path))
    assert code == 0
    found = dict(line.split(" = ") for line in printed.out.splitlines())
    for number in range(1, 8):
        assert float(found[f"common_mode_{number}_v"]) == 0.6
        assert float(found[f"offset_{number}_mv"]) == pytest.approx(3.0, abs=0.15)
    assert float(found["common_mode_8_v"]) == pytest.approx(0.6 + SHIFT, abs=1e-5)
    assert float(found["offset_grid_mv"]) == pytest.approx(0.293, abs=1e-3)
    assert int(found["offsets_trials"]) == 2 + STEPS + 2
    assert float(found["offsets_cpu_s"]) >= 0


def test_bench_takes_a_finer_grid(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, behaviour(tmp_path), "--steps", str(STEPS + 3))
    assert code == 0
    found = dict(line.split(" = ") for line in printed.out.splitlines())
    assert float(found["offset_grid_mv"]) == pytest.approx(0.293 / 8, abs=1e-4)
    assert float(found["offset_1_mv"]) == pytest.approx(3.0, abs=0.02)


def test_bench_with_a_garbled_result_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(loop_offsets, "run_ngspice", lambda folder, deck, outputs: [CASES / "loop_offsets_garbled.txt"])
    code, printed = run_bench(tmp_path, monkeypatch, capsys, CORE)
    assert code == 1
    assert "'above_0 = 1.l8' is not 'name = number'" in printed.err


def test_bench_exits_non_zero_without_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert loop_offsets.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# the extracted core at typical against the offset bench on the comparator alone

# Both bisections run on a grid of 4.6 uV here, since the point without mismatch is about 40 uV and the benches'
# own grids could not tell it from its double or its half.
FINE_STEPS = STEPS + 6
OFFSET_STEPS = 18
# The floating plates' kickback moves the point by about 4 uV without mismatch. Against separate runs at a fixed 2 ps
# step at typical, the variable step moved the core's point by at most 5 uV and the comparator's not at all.
KICKBACK = 4e-6
STEP_ERROR = 5e-6


@pytest.fixture(scope="module")
def typical(tmp_path_factory, scheme):
    """The core's switching points at typical, and the offset bench's point on the extracted comparator alone at
    the first decision's common mode, both on the finer grid."""
    netlist = made(EXTRACTED)
    made(COMPARATOR)
    folder = tmp_path_factory.mktemp("loop_offsets")
    comparator = extracted(offset.CELL, folder)
    models = folder / "header.spice"
    models.write_text(header(TYPICAL))

    measured = loop_offsets.measure(models, netlist, TYPICAL.vdd, folder, scheme, FINE_STEPS)
    corner = Corner(TYPICAL.vdd, models, comparator, folder)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(offset, "STEPS", OFFSET_STEPS)
        levels, alone = offset.measure(corner, scheme)
        step = offset.resolution(TYPICAL.vdd)
    assert levels == measured.levels
    return measured, alone[0], step


def test_typical_point_agrees_with_the_comparator_alone(typical):
    measured, alone, step = typical
    fine = loop_offsets.resolution(TYPICAL.vdd, FINE_STEPS)
    assert fine == pytest.approx(step)
    tolerance = fine / 2 + step / 2 + KICKBACK + STEP_ERROR
    assert tolerance < abs(alone) / 2, "the comparison could not tell a factor of 2"
    assert measured.offsets[0] == pytest.approx(alone, abs=tolerance)


def test_typical_second_common_mode_starts_from_the_first(typical):
    measured, _, _ = typical
    assert measured.offsets[:7] == [measured.offsets[0]] * 7
    assert abs(measured.offsets[7] - measured.offsets[0]) <= 2 * loop_offsets.resolution(TYPICAL.vdd, FINE_STEPS)
    assert measured.trials[0] == 2 + FINE_STEPS
    assert measured.trials[1] < measured.trials[0]
