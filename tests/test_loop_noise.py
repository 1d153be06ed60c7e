import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop_noise, loop_offsets, noise, offset
from benches.common import BenchError, Corner, read_table
from sar8 import core, switching
from sizing.adc import TYPICAL
from sizing.spice import header
from signoff_cell import extracted, made
from deck_text import points, sources, statements

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "offset_header.sp"
CORE = CASES / "loop_offsets_core.spice"
EXTRACTED = Path("build/core/extracted/sar8_core.spice")
COMPARATOR = Path("build/gds/sar8_comparator.gds")
DEVICE = (4.0, 0.15, 4)


@pytest.fixture(scope="module")
def scheme():
    return switching.load()


def held(name="first", common_mode=0.6, balance=2e-3):
    one = loop_noise.Held(noise.Decision(name, common_mode, balance, t_int=4.5e-9, hold_p=1.33, hold_n=1.32,
                                         t_2=0.2e-9, drain_p=0.9, drain_n=0.8, out_p=0.5, out_n=0.4))
    one.plates = {"p": 0.6012, "n": 0.5991}
    one.latch_plates = {"p": 0.6010, "n": 0.5989}
    return one


def table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{float(value)!r}" for value in row) + "\n" for row in rows))
    return path


# the decks

def test_transients_straddle_each_switching_point_in_one_session(scheme):
    decisions = [held().decision, held("last", 0.6045, -3e-3).decision]
    text = loop_noise.transient_deck(HEADER, CORE, 1.2, scheme, decisions, DEVICE)
    lines = [line.strip() for line in text.splitlines()]
    assert f".include {HEADER.resolve()}" in lines
    assert f".include {CORE.resolve()}" in lines
    assert "set num_threads=1" in lines
    alters = [line for line in lines if line.startswith("alter ")]
    # each balance plus and minus the noise bench's 1 mV
    assert alters == ["alter vvinp dc = 0.6015", "alter vvinn dc = 0.5985",
                      "alter vvinp dc = 0.6005", "alter vvinn dc = 0.5995",
                      "alter vvinp dc = 0.6035", "alter vvinn dc = 0.6055",
                      "alter vvinp dc = 0.6025", "alter vvinn dc = 0.6065"]
    transients = [line for line in lines if line.startswith("tran ")]
    assert transients == [f"tran {loop_noise.TIME_STEP!r} {loop_offsets.RISE + noise.DECISION_WINDOW!r} 0 "
                          f"{loop_noise.TIME_STEP!r}"] * 4
    assert lines.index("stop when v(outp) > 1.08 when v(outn) < 0.12") < lines.index(transients[0])
    assert lines.index("stop when v(outn) > 1.08 when v(outp) < 0.12") < lines.index(transients[0])
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == [
        "first_decision.txt", "first_reversed.txt", "last_decision.txt", "last_reversed.txt"]
    assert f"wrdata first_decision.txt {' '.join(loop_noise.WAVE[1:])}" in lines
    assert lines.count("destroy") == 4


def test_noise_deck_holds_drains_and_plates_and_drives_between_the_plates(scheme):
    text = loop_noise.noise_deck(HEADER, CORE, 1.2, scheme, held())
    elements = statements(text)
    assert f"lholdp {loop_noise.DIP} holdp {noise.HOLD_INDUCTANCE}".lower() in elements
    assert "vholdp holdp 0 1.33" in elements
    assert f"ltopp {loop_noise.TOPP} tophold{'p'} {loop_noise.PLATE_HOLD}".lower() in elements
    assert "vtopp tophold" + "p 0 0.6012" in elements
    assert "vtopn tophold" + "n 0 0.5991" in elements
    assert f"iplate {loop_noise.TOPN} {loop_noise.TOPP} dc 0 ac 1" in elements
    found = sources(text)
    assert found["clk"] == "0" and found["ck"] == "1.2"
    lines = [line.strip() for line in text.splitlines()]
    bandwidth = 1 / (2 * 4.5e-9)
    assert f"noise v({loop_noise.DIP},{loop_noise.DIN}) iplate dec 20 1000.0 {2 * bandwidth}" in lines
    assert f"ac dec 20 1000.0 {4 * bandwidth}" in lines


def test_latch_deck_drives_the_drains_and_holds_the_outputs(scheme):
    text = loop_noise.latch_deck(HEADER, CORE, 1.2, scheme, held())
    elements = statements(text)
    assert f"vdip {loop_noise.DIP} 0 dc 0.9 ac 1" in elements
    assert f"vdin {loop_noise.DIN} 0 dc 0.8" in elements
    assert "vholdp holdp 0 0.5" in elements and "vholdn holdn 0 0.4" in elements
    assert "vtopp tophold" + "p 0 0.601" in elements
    lines = [line.strip() for line in text.splitlines()]
    assert f"noise v(outp,outn) vdip dec 20 1000.0 {2 * 1 / (2 * 0.2e-9)}" in lines


# the drains' noise referred to the plates

def test_density_is_the_drains_noise_over_their_split_by_hand(tmp_path):
    frequency = np.geomspace(1e3, 2e8, 107)
    output = table(tmp_path / "output.txt", ["frequency", "onoise_spectrum"],
                   [(f, 35 * 12e-9) for f in frequency])
    # the ac sweep steps differently and reaches further
    at = np.geomspace(1e3, 4e8, 113)
    split = table(tmp_path / "split.txt", ["frequency", "split"], [(f, 35.0) for f in at])
    found, density = loop_noise.referred(read_table(output, ["frequency", "onoise_spectrum"]),
                                         read_table(split, ["frequency", "split"]))
    assert found == pytest.approx(frequency)
    assert density == pytest.approx(np.full(len(frequency), 12e-9))
    # white 12 nV/rtHz over 1 / (2 T_int) of 111 MHz: 126.5 uV
    power = noise.band_power(found, density, 1 / (2 * 4.5e-9))
    assert math.sqrt(power) == pytest.approx(12e-9 * math.sqrt(1 / 9e-9), rel=1e-3)


def test_split_is_interpolated_over_log_f(tmp_path):
    output = table(tmp_path / "output.txt", ["frequency", "onoise_spectrum"], [(1e3, 1.0), (1e5, 1.0)])
    split = table(tmp_path / "split.txt", ["frequency", "split"], [(1e2, 1.0), (1e4, 10.0), (1e6, 100.0)])
    _, density = loop_noise.referred(read_table(output, ["frequency", "onoise_spectrum"]),
                                     read_table(split, ["frequency", "split"]))
    assert density == pytest.approx([1 / math.sqrt(10), 1 / math.sqrt(1000)])


@pytest.mark.parametrize("end", [1.9e8, 1e3])
def test_ac_sweep_short_of_the_noise_sweep_fails(tmp_path, end):
    output = table(tmp_path / "output.txt", ["frequency", "onoise_spectrum"], [(1e3, 1.0), (2e8, 1.0)])
    rows = [(1e3, 30.0), (end, 30.0)] if end > 1e3 else [(2e3, 30.0), (4e8, 30.0)]
    split = table(tmp_path / "split.txt", ["frequency", "split"], rows)
    with pytest.raises(BenchError, match="does not span the noise sweep"):
        loop_noise.referred(read_table(output, ["frequency", "onoise_spectrum"]),
                            read_table(split, ["frequency", "split"]))


def test_zero_split_fails(tmp_path):
    output = table(tmp_path / "output.txt", ["frequency", "onoise_spectrum"], [(1e3, 1.0), (2e8, 1.0)])
    split = table(tmp_path / "split.txt", ["frequency", "split"], [(1e3, 30.0), (4e8, 0.0)])
    with pytest.raises(BenchError, match="split per volt between the plates is zero"):
        loop_noise.referred(read_table(output, ["frequency", "onoise_spectrum"]),
                            read_table(split, ["frequency", "split"]))


# results that ngspice did not write

def fake_runs(tmp_path, monkeypatch, broken):
    """run_ngspice that writes plausible results, except the file named broken, which it garbles or leaves out."""
    time = np.linspace(0, 6e-9, 601)
    ck = np.clip((time - 1.2e-9) / 20e-12, 0, 1) * 1.2
    integrating = np.clip((time - 1.2e-9) / 4.5e-9, 0, 1)
    dip, din = 1.2 - 0.62 * integrating, 1.2 - 0.6 * integrating
    late = np.clip((time - 5.7e-9) / 0.2e-9, 0, 1)
    outp, outn = 0.1 + 1.0 * late, 0.1 + 0.1 * late
    wave = [time, ck, dip, din, outp, outn, np.full(len(time), 0.6), np.full(len(time), 0.6)]
    frequency = np.geomspace(1e3, 2.3e8, 110)
    contents = {
        "threshold.txt": "threshold = 0.7\n",
        "first_decision.txt": (loop_noise.WAVE, np.array(wave).T),
        "first_reversed.txt": (loop_noise.WAVE, np.array([time, ck, din, dip, outp, outn, wave[6], wave[7]]).T),
        "last_decision.txt": (loop_noise.WAVE, np.array(wave).T),
        "last_reversed.txt": (loop_noise.WAVE, np.array([time, ck, din, dip, outp, outn, wave[6], wave[7]]).T),
        "output.txt": (["frequency", "onoise_spectrum"], [(f, 35 * 12e-9) for f in frequency]),
        "split.txt": (["frequency", "split"], [(f, 35.0) for f in np.geomspace(1e3, 5e8, 120)]),
        "latch.txt": (["frequency", "inoise_spectrum"], [(f, 20e-9) for f in np.geomspace(1e3, 2e10, 150)]),
    }

    def run(folder, deck, outputs):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name in outputs:
            if name == broken[0] and broken[1] == "absent":
                continue
            content = contents[name]
            if isinstance(content, str):
                text = content
            else:
                names, rows = content
                text = " ".join(names) + "\n" + "".join(" ".join(f"{float(v)!r}" for v in row) + "\n" for row in rows)
            if name == broken[0]:
                # the last value's decimal point turned to a comma
                text = text[::-1].replace(".", ",", 1)[::-1]
            (folder / name).write_text(text)
        return [folder / name for name in outputs]

    monkeypatch.setattr(loop_noise, "run_ngspice", run)
    monkeypatch.setattr(loop_noise, "check_core_netlist", lambda netlist, scheme: None)
    monkeypatch.setattr(noise, "input_device", lambda: DEVICE)


def test_plausible_results_give_a_total(tmp_path, monkeypatch, scheme):
    fake_runs(tmp_path, monkeypatch, (None, None))
    measured = loop_noise.measure(HEADER, CORE, 1.2, tmp_path, scheme, [0.0] * 8)
    first = measured.decisions[0]
    # from ck's rise to outp through vdd/5
    assert first.t_int == pytest.approx(4.5e-9 + 0.028e-9, rel=0.01)
    assert first.stage_one == pytest.approx(12e-9 * math.sqrt(1 / (2 * first.t_int)), rel=1e-3)
    assert measured.worst.vn == pytest.approx(math.hypot(first.stage_one, first.latch), rel=1e-2)


@pytest.mark.parametrize("name", ["threshold.txt", "first_decision.txt", "last_reversed.txt", "output.txt",
                                  "split.txt", "latch.txt"])
@pytest.mark.parametrize("how", ["garbled", "absent"])
def test_a_bad_result_fails(tmp_path, monkeypatch, scheme, name, how):
    fake_runs(tmp_path, monkeypatch, (name, how))
    with pytest.raises(BenchError, match=name.replace(".", r"\.")):
        loop_noise.measure(HEADER, CORE, 1.2, tmp_path, scheme, [0.0] * 8)


def test_switching_points_of_another_count_fail(tmp_path, monkeypatch, scheme):
    fake_runs(tmp_path, monkeypatch, (None, None))
    with pytest.raises(BenchError, match="7 switching points for the 8 decisions"):
        loop_noise.measure(HEADER, CORE, 1.2, tmp_path, scheme, [0.0] * 7)


@pytest.mark.parametrize("first, last, printed", [((0.20e-3, 0.25e-3), (0.15e-3, 0.30e-3), "0.3354"),
                                                  ((0.15e-3, 0.30e-3), (0.20e-3, 0.25e-3), "0.3354")])
def test_report_prints_the_larger_total_in_either_order(first, last, printed):
    decisions = [noise.Decision(name, 0.6, stage_one=one, latch=two, t_int=4e-9, t_2=0.2e-9, gain=5.0)
                 for name, (one, two) in (("first", first), ("last", last))]
    found = dict(line.split(" = ") for line in loop_noise.report(loop_noise.Measured(decisions, 5.0)))
    assert found["core_vn_rms_mv"] == printed
    assert found["core_vn_first_mv"] == f"{math.hypot(*first) * 1e3:.4f}"


def test_the_switching_points_are_those_of_the_first_and_last_decisions(tmp_path, monkeypatch):
    scheme = switching.load("plain")
    seen = []

    def stage_one(header, netlist, vdd, scheme, one, waves, threshold, folder):
        seen.append((one.decision.name, one.decision.common_mode, one.decision.balance))
        one.decision.stage_one, one.decision.t_int = 0.1e-3, 4e-9
        return None, 0.0

    def stage_two(header, netlist, vdd, scheme, one, wave, release, folder):
        one.decision.latch = 0.2e-3

    monkeypatch.setattr(loop_noise, "transients", lambda *args: ({"first": None, "last": None}, 0.7))
    monkeypatch.setattr(loop_noise, "stage_one", stage_one)
    monkeypatch.setattr(loop_noise, "stage_two", stage_two)
    monkeypatch.setattr(loop_noise, "check_core_netlist", lambda netlist, scheme: None)
    levels = scheme.common_modes(1.2)
    loop_noise.measure(HEADER, CORE, 1.2, tmp_path, scheme, [k * 1e-3 for k in range(8)])
    assert seen == [("first", levels[0], 0.0), ("last", levels[-1], 7e-3)]


# the extracted core at typical against the noise bench on the comparator alone

@pytest.fixture(scope="module")
def typical(tmp_path_factory, scheme):
    netlist = made(EXTRACTED)
    made(COMPARATOR)
    folder = tmp_path_factory.mktemp("loop_noise")
    comparator = extracted(noise.CELL, folder)
    models = folder / "header.spice"
    models.write_text(header(TYPICAL))
    points = loop_offsets.measure(models, netlist, TYPICAL.vdd, folder, scheme)
    inside = loop_noise.measure(models, netlist, TYPICAL.vdd, folder, scheme, points.offsets)
    corner = Corner(TYPICAL.vdd, models, comparator, folder / "alone")
    levels = scheme.common_modes(TYPICAL.vdd)
    alone = noise.decide(corner, "first", levels[0], noise.balances(corner, [levels[0]])[0])
    return inside, alone


def test_typical_noise_inside_the_core_agrees_with_the_comparator_alone(typical):
    # the floating plates and the core's wiring move stage one's share by about 8 %, the total far less
    inside, alone = typical
    first = inside.decisions[0]
    assert first.vn == pytest.approx(alone.vn, rel=0.05)
    assert first.stage_one == pytest.approx(alone.stage_one, rel=0.15)
    assert first.gain == pytest.approx(alone.gain, rel=0.1)
    assert first.t_int == pytest.approx(alone.t_int, rel=0.02)
