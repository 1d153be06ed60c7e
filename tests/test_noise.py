import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import noise

CASES = Path(__file__).parent / "cases"


def decade_sweep(start, stop, per_decade=20):
    count = round(math.log10(stop / start) * per_decade) + 1
    return start * 10 ** (np.arange(count) / per_decade)


# integration

def test_white_density_integrates_to_density_times_half_reciprocal_t_int():
    density = 10e-9
    t_int = 100e-12
    frequency = decade_sweep(1e3, 1e10)
    decision = noise.Decision("first", 0.6, t_int=t_int)
    power = noise.band_power(frequency, np.full(len(frequency), density), decision.bandwidth)
    hand = density * math.sqrt(1 / (2 * t_int))
    assert math.sqrt(power) == pytest.approx(hand, rel=2e-3)
    assert math.sqrt(power) == pytest.approx(0.7071e-3, rel=2e-3)
    assert math.sqrt(power) < 0.9 * density * math.sqrt(1 / t_int)


def test_flicker_density_integrates_to_its_logarithm():
    frequency = decade_sweep(1e3, 1e9)
    coefficient = 4e-10
    power = noise.band_power(frequency, np.sqrt(coefficient / frequency), 1e8)
    assert power == pytest.approx(coefficient * (1 + math.log(1e8 / 1e3)), rel=1e-6)


def test_bandwidth_past_the_sweep_is_refused():
    frequency = decade_sweep(1e3, 1e9)
    with pytest.raises(noise.BenchError, match=r"bandwidth 2e\+09 Hz lies outside the sweep"):
        noise.band_power(frequency, np.full(len(frequency), 1e-8), 2e9)


def test_negative_density_is_refused():
    frequency = decade_sweep(1e3, 1e9)
    density = np.full(len(frequency), 1e-8)
    density[5] = -1e-8
    with pytest.raises(noise.BenchError, match=r"negative or not finite"):
        noise.band_power(frequency, density, 1e8)


def test_trnoise_carries_the_density_up_to_the_bandwidth():
    rms, step = noise.trnoise_setting(1e-16, 5e9)
    assert step == pytest.approx(100e-12)
    assert 2 * rms**2 * step == pytest.approx(1e-16)


# reading ngspice output

def test_missing_table_fails():
    with pytest.raises(noise.BenchError, match=r"noise_density_absent.txt is missing"):
        noise.read_table(CASES / "noise_density_absent.txt", ["frequency", "inoise_spectrum"])


def test_garbled_table_fails_at_its_line():
    with pytest.raises(noise.BenchError, match=r"noise_density_garbled.txt line 3: .* is not a row of numbers"):
        noise.read_table(CASES / "noise_density_garbled.txt", ["frequency", "inoise_spectrum"])


def test_table_with_other_columns_fails():
    with pytest.raises(noise.BenchError, match=r"columns are frequency onoise_spectrum, not frequency inoise"):
        noise.read_table(CASES / "noise_density_columns.txt", ["frequency", "inoise_spectrum"])


def test_row_with_an_extra_value_fails():
    with pytest.raises(noise.BenchError, match=r"line 3: 3 values where 2 columns are named"):
        noise.read_table(CASES / "noise_density_short.txt", ["frequency", "inoise_spectrum"])


def test_missing_values_fail():
    with pytest.raises(noise.BenchError, match=r"noise_threshold_absent.txt is missing"):
        noise.read_values(CASES / "noise_threshold_absent.txt", ["threshold"])


def test_garbled_value_fails():
    with pytest.raises(noise.BenchError, match=r"line 1: 'threshold = 4.31785e-0l' is not 'name = number'"):
        noise.read_values(CASES / "noise_threshold_garbled.txt", ["threshold"])


def test_unset_environment_fails():
    with pytest.raises(noise.BenchError, match=r"SIGNOFF_HEADER is not set"):
        noise.Corner.from_environment({"SIGNOFF_VDD": "1.2"})


def test_failing_deck_fails(tmp_path):
    deck = "* noise bench test: a deck whose include is absent\n.include absent.spice\n.end\n"
    with pytest.raises(noise.BenchError, match=r"ngspice exited with 1|failed: Error"):
        noise.run_ngspice(tmp_path / "run", deck, [])


# integration window

def window_case(release_at, threshold, held=0.0, kick=0.0):
    time = np.linspace(0, 1e-9, 1001)
    clk = np.clip((time - 0.1e-9) / 20e-12, 0, 1) * 1.2
    drain = 1.2 - np.clip(time - 0.11e-9, 0, None) * 1e9
    output = held + kick * np.exp(-((time - 0.11e-9) / 10e-12)**2) + np.clip(time - release_at, 0, None) * 1e9
    return noise.integration_window(time, clk, drain, drain + 0.01, output, output * 0.9, 1.2, threshold)


def test_window_ends_where_the_outputs_leave_reset():
    start, end = window_case(0.3e-9, 0.45)
    assert start == pytest.approx(0.11e-9)
    assert end == pytest.approx(0.3e-9 + noise.RELEASE_LEVEL * 1.2e-9, abs=1e-13)


def test_window_ends_where_a_drain_has_fallen_a_threshold():
    start, end = window_case(0.5e-9, 0.45)
    assert end == pytest.approx(0.11e-9 + 0.45e-9, abs=1e-13)


def test_window_passes_held_outputs_and_the_clock_kick():
    # outputs held at 0.11 vdd and kicked another 0.08 vdd at the edge, as in the extracted comparator
    start, end = window_case(0.3e-9, 0.45, held=0.132, kick=0.096)
    assert end == pytest.approx(0.3e-9 + (noise.RELEASE_LEVEL * 1.2 - 0.132) * 1e-9, abs=1e-13)


@pytest.mark.parametrize("held", [noise.RELEASE_LEVEL * 1.2, noise.RELEASE_LEVEL * 1.2 + 0.01])
def test_outputs_not_held_in_reset_fail(held):
    with pytest.raises(noise.BenchError, match=r"outp is at 0.2\d\d vdd at the clock edge, not held in reset"):
        window_case(0.3e-9, 0.45, held=held)


def test_outputs_just_under_the_release_level_pass():
    start, end = window_case(0.3e-9, 0.45, held=noise.RELEASE_LEVEL * 1.2 - 0.01)
    assert end == pytest.approx(0.3e-9 + 0.01e-9, abs=1e-13)


def test_no_decision_fails():
    with pytest.raises(noise.BenchError, match=r"neither output rises .* and neither drain falls by 1.150 V"):
        window_case(2e-9, 1.15)


# the larger of the two common modes

@pytest.mark.parametrize("first_vn, last_vn, chosen", [(0.41e-3, 0.39e-3, "first"), (0.39e-3, 0.41e-3, "last")])
def test_larger_common_mode_result_is_chosen(first_vn, last_vn, chosen):
    first = noise.Decision("first", 0.6, stage_one=first_vn, latch=0)
    last = noise.Decision("last", 1.1655, stage_one=last_vn, latch=0)
    assert noise.larger(first, last).name == chosen


def test_larger_is_taken_on_the_totals():
    # the first has the larger stage one, the last the larger total
    first = noise.Decision("first", 0.6, stage_one=0.20e-3, latch=0.25e-3)
    last = noise.Decision("last", 0.6045, stage_one=0.15e-3, latch=0.30e-3)
    assert first.vn == pytest.approx(0.32016e-3, rel=1e-4)
    assert last.vn == pytest.approx(0.3354e-3, rel=1e-4)
    assert noise.larger(first, last) is last
    assert noise.larger(last, first) is last


def test_a_tie_goes_to_the_first():
    first = noise.Decision("first", 0.6, stage_one=0.3e-3, latch=0.4e-3)
    last = noise.Decision("last", 0.6045, stage_one=0.4e-3, latch=0.3e-3)
    assert noise.larger(first, last) is first


# static case

def test_static_case_agrees_on_an_rc(tmp_path):
    density_squared, bandwidth = 1e-16, 1e9
    rms, step = noise.trnoise_setting(density_squared, bandwidth)
    resistance = 2e3
    correlation = noise.POLE_RATIO / (2 * math.pi * bandwidth)
    settle = noise.SETTLE_TIMES * correlation
    deck = (CASES / "noise_static_rc.sp").read_text().format(
        rms=rms, step=step, resistance=resistance, capacitance=correlation / resistance, stop=2 * bandwidth,
        tmax=step / 2, duration=settle + 3000 * correlation)
    gain_path, output_path = noise.run_ngspice(tmp_path / "static", deck, ["gain.txt", "output.txt"])
    spectrum = noise.read_table(gain_path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    wave = noise.read_table(output_path, ["time", "vd"])
    agreement, spread = noise.static_agreement(spectrum, wave, density_squared, bandwidth, settle)

    # trnoise interpolates linearly between its points, so its density falls as sinc**4 towards the bandwidth
    frequency = spectrum["frequency"]
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    expected = math.sqrt(np.trapezoid(np.sinc(frequency * step)**4 * gain**2, frequency)
                         / np.trapezoid(np.where(frequency <= bandwidth, gain**2, 0), frequency))
    assert 0.97 < expected < 0.99
    assert 0.005 < spread < 0.02
    assert abs(agreement - expected) < 5 * spread


def gain_table(split):
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "v(xcomp.dip)": np.full(11, 0.9 - split / 2), "v(xcomp.din)": np.full(11, 0.9 + split / 2)}


def test_stage_one_gain_cancels_the_offset():
    offset = 3e-3
    wave = gain_table(offset + 4 * noise.DIFFERENTIAL)
    reversed_wave = gain_table(offset - 4 * noise.DIFFERENTIAL)
    assert noise.stage_one_gain(wave, reversed_wave, 0.5e-9) == pytest.approx(4.0)
    assert noise.stage_one_gain(reversed_wave, wave, 0.5e-9) == pytest.approx(-4.0)


def test_stage_one_gain_outside_the_transient_fails():
    with pytest.raises(noise.BenchError, match=r"outside the decision transients"):
        noise.stage_one_gain(gain_table(0), gain_table(0), 2e-9)


# stage two

def latch_case(gain=4.0, t_2=1e-9):
    return noise.Decision("first", 0.6, gain=gain, t_2=t_2, drain_p=0.9, drain_n=0.9, out_p=0.3, out_n=0.3)


def test_latch_share_of_a_white_density_by_hand():
    # 20 nV/rtHz at dip over 1/(2 T_2) = 0.5 GHz is 0.4472 mV there, over a gain of 4
    share = noise.latch_share(CASES / "noise_latch_white.txt", latch_case())
    assert share == pytest.approx(0.1118e-3, rel=2e-3)


def test_latch_share_of_a_linear_stage_two_by_hand(tmp_path):
    # Two 20 kohm loads against 100 uS of signal transconductance give sqrt(8 kT / 20 kohm) / 100 uS =
    # 12.88 nV/rtHz at dip, 0.2879 mV over 0.5 GHz and 0.0720 mV over a gain of 4. The cell's cross-coupled
    # 100 uS outweighs the loads, so the held outputs have a negative conductance, as the latch has.
    corner = noise.Corner(1.2, CASES / "noise_header.sp", CASES / "noise_latch_cell.sp", tmp_path)
    decision = latch_case()
    path, = noise.run_ngspice(tmp_path / "latch", noise.latch_deck(corner, decision), ["latch.txt"])
    kt = 1.380649e-23 * 300.15
    hand = math.sqrt(8 * kt / 20e3 / (2 * decision.t_2)) / 100e-6 / decision.gain
    assert hand == pytest.approx(0.0720e-3, rel=1e-3)
    assert noise.latch_share(path, decision) == pytest.approx(hand, rel=2e-3)


@pytest.mark.parametrize("gain", [0.0, -3.5, math.nan])
def test_latch_share_without_a_positive_gain_fails(gain):
    with pytest.raises(noise.BenchError, match=r"stage one's gain at the latch's release is \S+, not positive"):
        noise.latch_share(CASES / "noise_latch_white.txt", latch_case(gain=gain))


def test_latch_share_just_above_no_gain_passes():
    assert noise.latch_share(CASES / "noise_latch_white.txt", latch_case(gain=1e-3)) == pytest.approx(0.4472, rel=2e-3)


@pytest.mark.parametrize("t_2", [0.0, -1e-9, math.nan])
def test_latch_share_without_a_window_fails(t_2):
    with pytest.raises(noise.BenchError, match=r"stage two's window T_2 = \S+ s is not positive"):
        noise.latch_share(CASES / "noise_latch_white.txt", latch_case(t_2=t_2))


def test_missing_latch_result_fails(tmp_path):
    with pytest.raises(noise.BenchError, match=r"latch.txt is missing"):
        noise.latch_share(tmp_path / "latch.txt", latch_case())


def test_garbled_latch_result_fails():
    with pytest.raises(noise.BenchError, match=r"noise_latch_garbled.txt line 3: .* is not a row of numbers"):
        noise.latch_share(CASES / "noise_latch_garbled.txt", latch_case())


def test_latch_result_of_the_output_fails():
    with pytest.raises(noise.BenchError, match=r"columns are frequency onoise_spectrum, not frequency inoise"):
        noise.latch_share(CASES / "noise_latch_columns.txt", latch_case())


def test_latch_window_past_its_sweep_fails():
    # T_2 = 0.1 ns puts the bandwidth at 5 GHz, past the case's 1 GHz
    with pytest.raises(noise.BenchError, match=r"bandwidth 5e\+09 Hz lies outside the sweep"):
        noise.latch_share(CASES / "noise_latch_white.txt", latch_case(t_2=0.1e-9))


def regeneration_case(peak):
    time = np.linspace(0, 2e-9, 2001)
    rise = np.clip((time - 0.5e-9) / 1e-9, 0, 1)
    return time, 0.24 + (peak - 0.24) * rise, 0.24 + 0.02 * rise


def test_latch_window_ends_where_an_output_reaches_half_vdd():
    time, outp, outn = regeneration_case(0.84)
    assert noise.latch_window(time, outn, outp, 0.4e-9, 1.2) == pytest.approx(1.1e-9, abs=1e-13)


def test_latch_window_just_past_half_vdd_passes():
    time, outp, outn = regeneration_case(0.601)
    assert noise.latch_window(time, outp, outn, 0.4e-9, 1.2) == pytest.approx(1.4967e-9, abs=1e-12)


def test_outputs_just_short_of_half_vdd_fail():
    time, outp, outn = regeneration_case(0.599)
    with pytest.raises(noise.BenchError, match=r"neither output rises through 0.5 vdd"):
        noise.latch_window(time, outp, outn, 0.4e-9, 1.2)


# the bench as signoff runs it

def signoff_environment(tmp_path, monkeypatch, balanced=True):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "noise_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_latch_cell.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    if balanced:
        monkeypatch.setattr(noise, "balances", lambda corner, levels: [0.0] * len(levels))


def held_stage_one(corner, decision):
    decision.t_int, decision.gain, decision.stage_one, decision.density = 4e-9, 3.5, 0.15e-3, 1e-16
    time, outp, outn = regeneration_case(0.84)
    wave = {"time": time, "v(clk)": np.full(len(time), 1.2), "v(xcomp.dip)": np.full(len(time), 0.9),
            "v(xcomp.din)": np.full(len(time), 0.9), "v(outp)": outp, "v(outn)": outn}
    return wave, 0.4e-9


@pytest.mark.parametrize("case", ["noise_latch_garbled.txt", "noise_latch_absent.txt"])
def test_bench_fails_on_a_bad_latch_result(tmp_path, monkeypatch, capsys, case):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(noise, "stage_one", held_stage_one)
    monkeypatch.setattr(noise, "run_ngspice", lambda folder, deck, outputs: [CASES / case])
    assert noise.main() == 1
    assert case in capsys.readouterr().err


def test_bench_fails_on_a_bad_gain(tmp_path, monkeypatch, capsys):
    def no_gain(corner, decision):
        wave, release = held_stage_one(corner, decision)
        decision.gain = -3.5
        return wave, release

    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(noise, "stage_one", no_gain)
    monkeypatch.setattr(noise, "run_ngspice", lambda folder, deck, outputs: [CASES / "noise_latch_white.txt"])
    assert noise.main() == 1
    assert "stage one's gain at the latch's release is -3.5, not positive" in capsys.readouterr().err


@pytest.mark.parametrize("first, last, printed", [
    ((0.20e-3, 0.25e-3), (0.15e-3, 0.30e-3), "0.3354"),
    ((0.15e-3, 0.30e-3), (0.20e-3, 0.25e-3), "0.3354"),
    ((0.18e-3, 0.24e-3), (0.18e-3, 0.2401e-3), "0.3001"),
])
def test_bench_prints_the_larger_total(tmp_path, monkeypatch, capsys, first, last, printed):
    shares = {"first": first, "last": last}

    def decide(corner, name, common_mode, balance):
        stage_one, latch = shares[name]
        return noise.Decision(name, common_mode, balance, t_int=4e-9, gain=3.5, stage_one=stage_one, latch=latch,
                              t_2=0.7e-9)

    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(noise, "decide", decide)
    monkeypatch.setattr(noise, "static_case", lambda corner, decision: (0.98, 0.027))
    assert noise.main() == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert values["vn_rms_mv"] == printed
    assert values["vn_stage_one_first_mv"] == f"{first[0] * 1e3:.4f}"
    assert values["vn_latch_last_mv"] == f"{last[1] * 1e3:.4f}"
    assert float(values["vn_first_mv"]) == pytest.approx(math.hypot(*first) * 1e3, abs=1e-4)


# the static case, once

@pytest.mark.parametrize("corner, seed, static", [("typical", "", True), ("typical", "7", False),
                                                  ("slow_hot", "", False), ("fast_cold", "", False)])
def test_static_case_runs_at_typical_without_mismatch_alone(corner, seed, static):
    assert noise.static_run({"SIGNOFF_CORNER": corner, "SIGNOFF_SEED": seed}) is static


def test_unknown_corner_fails():
    with pytest.raises(noise.BenchError, match="SIGNOFF_CORNER is not set"):
        noise.static_run({"SIGNOFF_SEED": ""})


def test_bench_in_a_sample_leaves_the_static_case_out(tmp_path, monkeypatch, capsys):
    def decide(corner, name, common_mode, balance):
        return noise.Decision(name, common_mode, balance, t_int=4e-9, gain=3.5, stage_one=0.15e-3, latch=0.25e-3,
                              t_2=0.7e-9)

    def static_case(corner, decision):
        raise AssertionError("the static case ran in a sample")

    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    monkeypatch.setattr(noise, "decide", decide)
    monkeypatch.setattr(noise, "static_case", static_case)
    assert noise.main() == 0
    out = capsys.readouterr().out
    assert "vn_rms_mv = 0.2915" in out
    assert "noise_agreement" not in out


def test_decision_transient_stops_once_decided():
    corner = noise.Corner(1.2, Path("header.sp"), Path("cell.sp"), Path("."))
    deck = noise.transient_deck(corner, noise.Decision("first", 0.6), (4.0, 0.15, 4))
    assert "stop when v(outp) > 1.08 when v(outn) < 0.12" in deck
    assert "stop when v(outn) > 1.08 when v(outp) < 0.12" in deck
    assert deck.index("stop when") < deck.index("tran ")


# the transients at the switching point

def test_decision_decks_straddle_the_switching_point():
    corner = noise.Corner(1.2, Path("header.sp"), Path("cell.sp"), Path("."))
    decision = noise.Decision("first", 0.6, balance=30e-3)
    def inputs(deck):
        return [float(re.search(rf"^{name} {node} 0 dc (\S+)", deck, re.M)[1]) for name, node in
                (("vinp", "inp"), ("vinn", "inn"))]

    text = noise.transient_deck(corner, decision, (4.0, 0.15, 4))
    assert inputs(text) == pytest.approx([0.6155, 0.5845], abs=1e-12)
    alters = [line.split() for line in text.splitlines() if line.startswith("alter ")]
    assert [fields[1] for fields in alters] == ["vinp", "vinn"]
    assert [float(fields[-1]) for fields in alters] == pytest.approx([0.6145, 0.5855], abs=1e-12)
    lines = text.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == ["decision.txt", "reversed.txt"]
    assert lines.index("destroy") < lines.index(next(line for line in lines if line.startswith("alter ")))


def test_balances_come_from_one_bisection_per_distinct_common_mode(tmp_path, monkeypatch):
    asked = []

    def bisect(corner, levels, folder):
        asked.append(list(levels))
        return [10e-3 * (k + 1) for k in range(len(levels))]

    monkeypatch.setattr(noise.offset, "bisect", bisect)
    corner = noise.Corner(1.2, Path("header.sp"), Path("cell.sp"), tmp_path)
    assert noise.balances(corner, [0.6, 0.6]) == [10e-3, 10e-3]
    assert noise.balances(corner, [0.6, 0.605]) == [10e-3, 20e-3]
    assert asked == [[0.6], [0.6, 0.605]]


def test_bench_fails_when_the_switching_point_is_not_found(tmp_path, monkeypatch, capsys):
    def undecided(folder, deck, outputs):
        raise noise.BenchError(f"{folder}/deck.sp failed: no decision")

    signoff_environment(tmp_path, monkeypatch, balanced=False)
    monkeypatch.setattr(noise.offset, "run_ngspice", undecided)
    assert noise.main() == 1
    assert "balance/deck.sp failed" in capsys.readouterr().err
