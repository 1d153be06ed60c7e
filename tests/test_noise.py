import math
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
    first = noise.Decision("first", 0.6, vn=first_vn)
    last = noise.Decision("last", 1.1655, vn=last_vn)
    assert noise.larger(first, last).name == chosen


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
