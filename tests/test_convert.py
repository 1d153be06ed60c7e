import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import convert
from benches.common import BenchError
from benches.studies.core_settle import SLOWEST
from sar8 import switching
from deck_text import NANO, points, sources, statements

CASES = Path(__file__).parent / "cases"
WAKE = CASES / "convert_wake.txt"
DECK = Path(__file__).parents[1] / "benches" / "convert.sp"
VDD = 1.2
GAIN = 0.95
LSB = VDD * GAIN / 128

# edges of the fixture, ns: each crossing lies halfway through a 0.1 or 0.2 ns ramp
PD_FALL = 2.05
SECOND_RISE = 262.05
SECOND_FALL = 312.05
FIRST_DONE = 190.1
SECOND_DONE = 380.1
CODE = 148


@pytest.fixture
def table():
    return convert.read(WAKE)


def hold(table, name, start, stop, value):
    """name at value on every row from start to stop (ns)."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    table[name] = np.where(inside, value, table[name])


def hold_code(table, start, stop, code):
    for k, name in enumerate(convert.DATA):
        hold(table, name, start, stop, VDD * (code >> (convert.BITS - 1 - k) & 1))


def write(table, path):
    names = list(convert.COLUMNS)
    rows = np.column_stack([table["time"] * NANO, *[table[name] for name in names[1:]]])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def run_main(folder, vdd="1.2"):
    return convert.main({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd})


# figures against the hand calculation

def test_conversion_time_runs_from_the_fall_of_clk_to_done(table):
    figures, notes = convert.measure(table, VDD, GAIN)
    assert figures["t_conv_ns"] == pytest.approx(SECOND_DONE - SECOND_FALL)
    assert figures["t_conv_ns"] == pytest.approx(68.05)
    assert not notes


def test_supply_current_is_the_mean_over_the_period_from_the_second_sample(table):
    # 30 uA throughout, 100 uA more for 10 ns plus two 0.1 ns ramps in the sample and 50 uA more for 68 ns plus two
    # ramps in the conversion; the 170 uA pulse at 150 ns lies before the period
    figures, _ = convert.measure(table, VDD, GAIN)
    assert figures["idd_avg_ua"] == pytest.approx(30 + 100 * 10.1 / 200 + 50 * 68.1 / 200)
    assert figures["idd_avg_ua"] == pytest.approx(52.075)


def test_wake_runs_from_the_fall_of_pd_to_the_first_correct_code(table):
    figures, _ = convert.measure(table, VDD, GAIN)
    assert figures["t_wake_ns"] == pytest.approx(FIRST_DONE - PD_FALL)
    assert figures["wake_code_error_lsb"] == 0
    assert figures["first_code"] == figures["steady_code"] == CODE


def test_plate_errors_are_each_plate_against_its_own_input(table):
    figures, _ = convert.measure(table, VDD, GAIN)
    assert figures["topp_error_lsb"] == pytest.approx(-0.5e-3 / LSB)
    assert figures["topn_error_lsb"] == pytest.approx(0.3e-3 / LSB)


# the first code

def test_wake_comes_from_the_first_correct_code_and_not_the_first_code(table):
    hold_code(table, 190, 262.5, CODE + 3)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert figures["first_code"] == CODE + 3
    assert figures["wake_code_error_lsb"] == 3
    assert figures["t_wake_ns"] == pytest.approx(SECOND_DONE - PD_FALL)
    assert not notes


@pytest.mark.parametrize("offset", [1, -1])
def test_a_first_code_within_one_lsb_ends_the_wake(table, offset):
    hold_code(table, 190, 262.5, CODE + offset)
    figures, _ = convert.measure(table, VDD, GAIN)
    assert figures["wake_code_error_lsb"] == 1
    assert figures["t_wake_ns"] == pytest.approx(FIRST_DONE - PD_FALL)


def test_a_code_is_read_while_done_holds_it(table):
    hold_code(table, 262.1, 262.7, 0)
    figures, _ = convert.measure(table, VDD, GAIN)
    assert figures["first_code"] == CODE


# top plates at the end of the wake sample

@pytest.mark.parametrize("plate, source", [("topp", "v(vinp)"), ("topn", "v(vinn)")])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_plate_just_outside_half_an_lsb_fails_the_wake(table, plate, source, sign):
    hold(table, plate, 90, 262, table[source][-1] + sign * 0.501 * LSB)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert "t_wake_ns" not in figures and "wake_code_error_lsb" not in figures
    assert figures[f"{plate}_error_lsb"] == pytest.approx(sign * 0.501)
    assert len(notes) == 1
    assert f"{plate} lies {sign * 0.501:+.4f} LSB from {source[2:-1]} as the wake sample ends at 112.050 ns, past " \
           "the 0.5 LSB allowed" in notes[0]
    assert figures["t_conv_ns"] == pytest.approx(68.05)


@pytest.mark.parametrize("plate, source", [("topp", "v(vinp)"), ("topn", "v(vinn)")])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_plate_just_inside_half_an_lsb_passes(table, plate, source, sign):
    hold(table, plate, 90, 262, table[source][-1] + sign * 0.499 * LSB)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert figures["t_wake_ns"] == pytest.approx(FIRST_DONE - PD_FALL)
    assert not notes


def test_plates_are_read_as_clk_falls(table):
    # the plate is off by a whole LSB only after the sample has ended
    hold(table, "topp", 112.1, 262, table["v(vinp)"][-1] + LSB)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert "t_wake_ns" in figures and not notes


# the loop asleep until the first sample has ended

@pytest.mark.parametrize("name, column", [("ck", "ck"), ("done", "v(done)")])
def test_a_rise_before_clk_has_risen_and_fallen_fails_the_wake(table, name, column):
    hold(table, column, 89, 91, VDD)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert "t_wake_ns" not in figures and "wake_code_error_lsb" not in figures
    assert len(notes) == 1
    rise = 62.1 + (90 - 62.1) / 2
    assert re.search(rf"{name} rises at {rise:.3f} ns, and it must stay low until clk has risen and fallen once "
                     r"after pd fell at 2\.050 ns, which clk does at 112\.050 ns", notes[0])


def test_a_comparator_clock_high_from_the_start_fails_the_wake(table):
    hold(table, "ck", 0, 1, VDD)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert "t_wake_ns" not in figures
    assert re.search(r"ck rises at 0\.000 ns", notes[0])


def test_a_comparator_clock_that_rises_between_pd_and_clk_fails_the_wake(table):
    hold(table, "ck", 61.9, 62.05, VDD)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert "t_wake_ns" not in figures
    assert re.search(r"ck rises at", notes[0])


def test_the_comparator_clock_may_rise_once_clk_has_fallen(table):
    figures, notes = convert.measure(table, VDD, GAIN)
    assert not notes and "t_wake_ns" in figures


# a conversion cut short

def test_a_first_conversion_cut_short_leaves_the_other_figures(table):
    hold(table, "v(done)", 112, 262.6, 0)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert figures["t_conv_ns"] == pytest.approx(68.05)
    assert figures["idd_avg_ua"] == pytest.approx(52.075)
    assert figures["t_wake_ns"] == pytest.approx(SECOND_DONE - PD_FALL)
    assert "wake_code_error_lsb" not in figures and "first_code" not in figures
    assert notes == ["wake_code_error_lsb not measured: done did not rise after clk fell at 112.050 ns, before the "
                     "next sample at 262.050 ns"]


def test_a_second_conversion_cut_short_leaves_the_current(table):
    hold(table, "v(done)", 312, 463, 0)
    figures, notes = convert.measure(table, VDD, GAIN)
    assert figures["idd_avg_ua"] == pytest.approx(52.075)
    assert figures["first_code"] == CODE
    assert not {"t_conv_ns", "steady_code", "t_wake_ns", "wake_code_error_lsb"} & set(figures)
    assert notes[0] == ("t_conv_ns not measured: done did not rise after clk fell at 312.050 ns, before the run ended "
                        "at 462.500 ns")
    assert "no steady code" in notes[1]


def test_a_cut_conversion_prints_the_others_and_exits_cleanly(tmp_path, table, capsys):
    hold(table, "v(done)", 112, 262.6, 0)
    write(table, tmp_path / convert.TABLE)
    assert run_main(tmp_path) == 0
    out = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in out if " = " in line)
    assert set(printed) == {"t_conv_ns", "idd_avg_ua", "t_wake_ns", "steady_code", "topp_error_lsb", "topn_error_lsb"}
    assert float(printed["t_conv_ns"]) == pytest.approx(68.05)
    assert [line for line in out if " = " not in line] == [
        "convert: wake_code_error_lsb not measured: done did not rise after clk fell at 112.050 ns, before the next "
        "sample at 262.050 ns"]


# the printed form

def test_main_prints_every_figure_as_name_equals_number(tmp_path, capsys):
    shutil.copy(WAKE, tmp_path / convert.TABLE)
    assert run_main(tmp_path) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["t_conv_ns = 68.0500", "idd_avg_ua = 52.0750", "t_wake_ns = 188.0500", "wake_code_error_lsb = 0",
                   "steady_code = 148", "first_code = 148", "topp_error_lsb = -0.0561", "topn_error_lsb = 0.0337"]


def test_the_fixture_lsb_takes_the_switching_list_gain():
    assert switching.load().array_gain == GAIN


# results that cannot be read

def test_a_missing_table_fails(tmp_path, capsys):
    assert run_main(tmp_path) == 1
    assert re.search(r"convert\.txt is missing", capsys.readouterr().err)


def test_a_garbled_row_fails(tmp_path, capsys):
    lines = WAKE.read_text().splitlines()
    lines[5] = lines[5].replace("e+00", "e+0x", 1)
    (tmp_path / convert.TABLE).write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path) == 1
    assert re.search(r"line 6: .* is not a row of numbers", capsys.readouterr().err)


def test_a_short_row_fails(tmp_path, capsys):
    lines = WAKE.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    (tmp_path / convert.TABLE).write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path) == 1
    assert re.search(r"line 8: 17 values where 18 columns are named", capsys.readouterr().err)


def test_a_value_that_is_not_finite_fails(tmp_path, capsys):
    lines = WAKE.read_text().splitlines()
    fields = lines[9].split()
    fields[6] = "nan"
    lines[9] = " ".join(fields)
    (tmp_path / convert.TABLE).write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path) == 1
    assert re.search(r"line 10: .* not finite", capsys.readouterr().err)


def test_other_columns_fail(tmp_path, capsys):
    text = WAKE.read_text().replace("topp", "v(xadc.xcore_topp)", 1)
    (tmp_path / convert.TABLE).write_text(text)
    assert run_main(tmp_path) == 1
    assert re.search(r"the columns are .*v\(xadc\.xcore_topp\)", capsys.readouterr().err)


def test_an_empty_table_fails(tmp_path, capsys):
    (tmp_path / convert.TABLE).write_text("")
    assert run_main(tmp_path) == 1
    assert re.search(r"convert\.txt is empty", capsys.readouterr().err)


def test_time_that_does_not_rise_fails(tmp_path, table):
    table["time"][10] = table["time"][9]
    write(table, tmp_path / convert.TABLE)
    with pytest.raises(BenchError, match="does not rise"):
        convert.read(tmp_path / convert.TABLE)


@pytest.mark.parametrize("vdd", ["", "one", "-1.2", "nan"])
def test_a_supply_that_is_not_a_positive_number_fails(tmp_path, capsys, vdd):
    shutil.copy(WAKE, tmp_path / convert.TABLE)
    assert run_main(tmp_path, vdd) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_no_run_folder_fails(capsys):
    assert convert.main({"SIGNOFF_VDD": "1.2"}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the stimulus in the table

def test_a_run_that_ends_inside_the_measured_period_fails(table):
    keep = table["time"] <= 400
    for name in table:
        table[name] = table[name][keep]
    with pytest.raises(BenchError, match=r"the run ends at 380\.200 ns, before the period from 262\.050 ns ends "
                                         r"200 ns later"):
        convert.measure(table, VDD, GAIN)


def test_a_missing_clk_pulse_fails(table):
    hold(table, "v(clk)", 262, 313, 0)
    with pytest.raises(BenchError, match=r"clk has 1 rises and 1 falls; the bench needs two pulses after pd falls"):
        convert.measure(table, VDD, GAIN)


def test_clk_must_stay_low_after_the_second_sample(table):
    hold(table, "v(clk)", 380.15, 380.25, VDD)
    with pytest.raises(BenchError, match=r"clk rises again at .* it must stay low after the second sample"):
        convert.measure(table, VDD, GAIN)


def test_pd_must_fall_once_from_high(table):
    hold(table, "v(pd)", 0, 463, 0)
    with pytest.raises(BenchError, match=r"pd falls 0 times from 0\.000 V"):
        convert.measure(table, VDD, GAIN)


# the deck

def deck_text():
    """The deck with each {expression} worked out at vdd = VDD from its own .param lines."""
    text = DECK.read_text()
    names = {"vdd": VDD}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text):
        names[name] = float(value)
    return re.sub(r"\{([^}]*)\}", lambda match: f"{eval(match[1], {}, names):.9g}", text), names


def crossings(source, level):
    """(ns, rising) of each time a pwl source passes level."""
    values = points(source)
    pairs = list(zip(values[::2], values[1::2]))
    return [((start + end) / 2 / NANO, after > level) for (start, before), (end, after) in zip(pairs, pairs[1:])
            if (before > level) != (after > level)]


def test_deck_holds_only_the_supply_pd_clk_and_inputs_around_the_adc():
    text, _ = deck_text()
    elements = statements(text)
    assert sorted(sources(text)) == ["clk", "pd", "vdd", "vinn", "vinp", "vss"]
    others = [line for line in elements if not line.startswith("v")]
    assert others == ["xadc vdd vss vinp vinn clk pd d7 d6 d5 d4 d3 d2 d1 d0 done sar8_adc"]
    assert "{vdd}" in DECK.read_text().split("vdd vdd 0 ", 1)[1].split("\n")[0]


def test_deck_releases_pd_at_the_early_end_of_its_window():
    text, _ = deck_text()
    found = sources(text)
    (pd_fall, rising), = crossings(found["pd"], VDD / 2)
    assert not rising
    clk = crossings(found["clk"], VDD / 2)
    assert [rising for _, rising in clk] == [True, False, True, False]
    times = [moment for moment, _ in clk]
    assert times[0] - pd_fall == pytest.approx(60)
    assert times[1] - times[0] == pytest.approx(50)
    assert times[2] - times[0] == pytest.approx(convert.PERIOD)
    assert times[3] - times[2] == pytest.approx(50)


def test_deck_steps_the_input_from_negative_full_scale_to_the_slowest_input_as_pd_falls():
    text, names = deck_text()
    found = sources(text)
    assert names["gain"] == switching.load().array_gain
    assert names["slowest"] == SLOWEST
    inputs = {side: points(found[side]) for side in ("vinp", "vinn")}
    assert inputs["vinp"][1] - inputs["vinn"][1] == pytest.approx(-VDD * GAIN)
    assert inputs["vinp"][-1] - inputs["vinn"][-1] == pytest.approx(SLOWEST)
    assert (inputs["vinp"][-1] + inputs["vinn"][-1]) / 2 == pytest.approx(VDD / 2)
    (pd_fall, _), = crossings(found["pd"], VDD / 2)
    step = (inputs["vinp"][-2] + inputs["vinp"][-4]) / 2 / NANO
    assert step == pytest.approx(pd_fall)


def test_deck_runs_through_the_measured_period_and_writes_the_table():
    text, _ = deck_text()
    control = text.split(".control", 1)[1].split(".endc", 1)[0].split("\n")
    assert "set num_threads=1" in control
    stop, = [line.split() for line in control if line.startswith("stop ")]
    tran, = [line.split() for line in control if line.startswith("tran ")]
    assert control.index(" ".join(stop)) < control.index(" ".join(tran))
    clk = crossings(sources(text)["clk"], VDD / 2)
    period_end = clk[2][0] + convert.PERIOD
    assert stop[1:4] == ["when", "time", ">"] and float(stop[4][:-1]) >= period_end
    assert float(tran[2][:-1]) >= period_end + 100
    wrdata, = [line.split() for line in control if line.startswith("wrdata ")]
    assert wrdata[1] == convert.TABLE
    assert ["time", *wrdata[2:]] == list(convert.COLUMNS)
    probes = dict(re.findall(r"(?m)^let (\w+) = (\S+)$", text))
    assert probes == {"topp": "v(xadc.xcore.topp)", "topn": "v(xadc.xcore.topn)", "ck": "v(xadc.ck)"}


def test_deck_stops_only_once_done_has_passed_half_of_every_corner_supply():
    text, _ = deck_text()
    stop, = re.findall(r"(?m)^stop when time > \S+ when v\(done\) > (\S+)$", text)
    corners = tomllib.loads((Path(__file__).parents[1] / "signoff" / "sar8.limits.toml").read_text())["corner"]
    supplies = [corner["vdd"] for corner in corners]
    assert max(supplies) / 2 < float(stop) < 0.9 * min(supplies)


def test_deck_starts_the_plates_at_the_sample_of_negative_full_scale():
    text, _ = deck_text()
    found = sources(text)
    start = {plate: float(value) for plate, value in re.findall(r"v\(xadc\.xcore\.(top[pn])\)=(\S+)", text)}
    assert start == pytest.approx({"topp": points(found["vinp"])[1], "topn": points(found["vinn"])[1]})
    assert start["topp"] - start["topn"] == pytest.approx(-VDD * GAIN)


def test_deck_gmin_moves_a_held_plate_by_under_a_hundredth_of_an_lsb():
    gmin, = re.findall(r"(?m)^\.option gmin=(\S+)$", DECK.read_text())
    junctions, longest, plate = 4, 300e-9, 315e-15
    drift = junctions * float(gmin) * VDD * longest / plate
    assert drift < 0.01 * VDD * GAIN / 128
