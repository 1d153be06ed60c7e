import math
import re
from pathlib import Path

import pytest

from hearthlay import tech
from sizing import cells
from sizing.adc import SLOW_HOT, SizingError
from sizing.cells import cell_delays, nor2_deck, parse_nor2, parse_register, register_deck
from sizing.spice import Runner

CASES = Path(__file__).parent / "cases"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
WHERE = "run cases"

# loads of the comparison, also the report's clock and register loads
CLOCK_LOAD = 20e-15
REGISTER_LOAD = 5e-15

# relative; the register's rise and fall delays lie only about 9% apart
NOR2_TOLERANCE = 0.10
REGISTER_TOLERANCE = 0.03


def case(name):
    return (CASES / name).read_text()


class LibertyError(ValueError):
    pass


def groups(text, kind, name):
    """Bodies of the groups kind (name) { ... } in text; name is a regular expression."""
    bodies = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*{name}\s*\)\s*\{{", text):
        depth, end = 1, match.end()
        while depth:
            if end == len(text):
                raise LibertyError(f"{kind} ({match.group(0)}) is never closed")
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        bodies.append(text[match.end():end - 1])
    return bodies


def only(bodies, what):
    if len(bodies) != 1:
        raise LibertyError(f"{len(bodies)} groups for {what}, expected one")
    return bodies[0]


def numbers(text, what):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what}: unreadable numbers {text!r}") from None


def table(text, cell, pin, related, kind):
    """(index_1, index_2, rows) of a cell's timing table; index_1 is the input transition, index_2 the load."""
    what = f"{cell} {pin} from {related} {kind}"
    body = only(groups(text, "cell", re.escape(cell)), f"cell {cell}")
    body = only(groups(body, "pin", re.escape(pin)), f"{cell} pin {pin}")
    timings = [timing for timing in groups(body, "timing", "")
               if re.search(rf'^\s*related_pin\s*:\s*"{related}"\s*;', timing, re.M)]
    body = only(groups(only(timings, f"{cell} {pin} from {related}"), kind, r"\w+"), what)
    match = re.fullmatch(r'\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"\s*\)\s*;'
                           r'\s*values\s*\(\s*\\?((?:\s*"[^"]*"\s*,?\s*\\?)+)\s*\)\s*;\s*', body)
    if not match:
        raise LibertyError(f"{what}: not an index_1, index_2, values table")
    slews, loads = numbers(match.group(1), what), numbers(match.group(2), what)
    rows = [numbers(row, what) for row in re.findall(r'"([^"]*)"', match.group(3))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{what}: values are not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def bracket(axis, point):
    for k in range(len(axis) - 1):
        if axis[k] <= point <= axis[k + 1]:
            return k, (point - axis[k]) / (axis[k + 1] - axis[k])
    raise LibertyError(f"{point:.4g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")


def interpolate(lookup, slew, load):
    slews, loads, rows = lookup
    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


@pytest.fixture(scope="module")
def liberty():
    text = tech.kit_file(LIBERTY).read_text()
    for setting in (r'time_unit : "1ns"', r"capacitive_load_unit \(1,pf\)", r"input_threshold_pct_(rise|fall) : 50",
                    r"output_threshold_pct_(rise|fall) : 50", r"slew_lower_threshold_pct_(rise|fall) : 20",
                    r"slew_upper_threshold_pct_(rise|fall) : 80", r"slew_derate_from_library : 1"):
        assert len(re.findall(rf"^\s*{setting};", text, re.M)) == setting.count("|") + 1, setting
    return text


# logs

def test_nor2_log_is_read():
    found = parse_nor2(case("cells_nor2.txt"), None, WHERE, 1.08)
    assert found == pytest.approx({"nor2_fall": 0.1179183, "nor2_rise": 0.2432039, "input_rise": 0.0300782,
                                   "input_fall": 0.02541814})


def test_register_log_is_read():
    found = parse_register(case("cells_register.txt"), None, WHERE, 1.08)
    assert found == pytest.approx({"clock_to_q_rise": 0.3160418, "clock_to_q_fall": 0.2860335,
                                   "clock_slew": 0.03049925})


def test_garbled_measure_fails():
    with pytest.raises(SizingError, match=r"run cases: no number for nor2_rise .*'2\.4320#9e-10'"):
        parse_nor2(case("cells_nor2_garbled.txt"), None, WHERE, 1.08)


def test_missing_measure_fails():
    with pytest.raises(SizingError, match="run cases: no number for nor2_rise"):
        parse_nor2(case("cells_nor2_no_rise.txt"), None, WHERE, 1.08)


def test_output_short_of_its_rail_fails():
    with pytest.raises(SizingError, match=r"run cases: before_fall = 0\.7697 V, not within 10% of vdd"):
        parse_register(case("cells_register_slow.txt"), None, WHERE, 1.08)


def test_non_finite_measure_fails():
    log = case("cells_register.txt").replace("3.160418e-10", "nan")
    with pytest.raises(SizingError, match="clock_to_q_rise = nan is not a finite number"):
        parse_register(log, None, WHERE, 1.08)


def test_empty_log_fails():
    with pytest.raises(SizingError, match="no number for before_fall"):
        parse_nor2("", None, WHERE, 1.08)


# decks

@pytest.mark.parametrize("load", [0, -1e-15, math.nan, math.inf, True, "20f", None])
def test_a_bad_load_is_refused(load):
    with pytest.raises(SizingError, match="nor2 load"):
        nor2_deck(SLOW_HOT, load)
    with pytest.raises(SizingError, match="register load"):
        register_deck(SLOW_HOT, load)


def test_decks_carry_the_corner_and_the_kit_cells():
    for deck in (nor2_deck(SLOW_HOT, CLOCK_LOAD), register_deck(SLOW_HOT, REGISTER_LOAD)):
        assert "cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck and "Vdd vdd 0 1.08" in deck
        assert f".include {tech.kit_file(cells.CELLS)}" in deck and "subckt" not in deck.lower()
        assert deck.count("sg13g2_inv_1") == deck.count("PULSE(")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="ihp-sg13g2"):
        nor2_deck(SLOW_HOT, CLOCK_LOAD)


def test_failed_run_names_its_folder(monkeypatch, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    monkeypatch.setattr(cells, "cell_library", lambda: empty)
    with Runner(tmp_path / "runner", workers=2) as runner:
        with pytest.raises(SizingError, match=rf"run {re.escape(str(tmp_path))}/runner/runs/cells-\w+: ngspice"):
            cell_delays(runner, SLOW_HOT, CLOCK_LOAD, REGISTER_LOAD)


# liberty reader

LIBRARY = """library (small) {
  cell (sg13g2_nor2_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (T) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "1, 2", \\
            "3, 4" \\
          );
        }
      }
    }
  }
}
"""


def test_liberty_reader_interpolates():
    lookup = table(LIBRARY, "sg13g2_nor2_1", "Y", "A", "cell_rise")
    assert lookup == ([0.1, 0.2], [0.01, 0.02], [[1, 2], [3, 4]])
    assert interpolate(lookup, 0.15, 0.0125) == pytest.approx(2.25)


@pytest.mark.parametrize("cell, related, kind, message", [
    ("sg13g2_nor2_2", "A", "cell_rise", "0 groups for cell sg13g2_nor2_2"),
    ("sg13g2_nor2_1", "B", "cell_rise", "0 groups for sg13g2_nor2_1 Y from B"),
    ("sg13g2_nor2_1", "A", "cell_fall", "0 groups for sg13g2_nor2_1 Y from A cell_fall")])
def test_liberty_reader_fails_on_a_missing_group(cell, related, kind, message):
    with pytest.raises(LibertyError, match=message):
        table(LIBRARY, cell, "Y", related, kind)


def test_liberty_reader_fails_on_a_short_row():
    with pytest.raises(LibertyError, match="values are not 2 by 2"):
        table(LIBRARY.replace('"3, 4"', '"3"'), "sg13g2_nor2_1", "Y", "A", "cell_rise")


def test_liberty_reader_fails_outside_the_table():
    with pytest.raises(LibertyError, match="outside"):
        interpolate(table(LIBRARY, "sg13g2_nor2_1", "Y", "A", "cell_rise"), 0.05, 0.015)


# against the kit's liberty

def test_delays_match_the_kit_liberty(liberty, tmp_path):
    with Runner(tmp_path, workers=2) as runner:
        delays = cell_delays(runner, SLOW_HOT, CLOCK_LOAD, REGISTER_LOAD)
    assert runner.ran == 2
    checks = [("sg13g2_nor2_1", "Y", "A", "cell_fall", delays.nor2_input_rise, CLOCK_LOAD, delays.nor2_fall,
               NOR2_TOLERANCE),
              ("sg13g2_nor2_1", "Y", "A", "cell_rise", delays.nor2_input_fall, CLOCK_LOAD, delays.nor2_rise,
               NOR2_TOLERANCE),
              ("sg13g2_dfrbp_1", "Q", "CLK", "cell_rise", delays.clock_slew, REGISTER_LOAD, delays.clock_to_q_rise,
               REGISTER_TOLERANCE),
              ("sg13g2_dfrbp_1", "Q", "CLK", "cell_fall", delays.clock_slew, REGISTER_LOAD, delays.clock_to_q_fall,
               REGISTER_TOLERANCE)]
    expected = {}
    for cell, pin, related, kind, slew, load, simulated, tolerance in checks:
        expected[cell, kind] = interpolate(table(liberty, cell, pin, related, kind), slew, load * 1e12)
    for cell, pin, related, kind, slew, load, simulated, tolerance in checks:
        gap = abs(expected[cell, "cell_rise"] - expected[cell, "cell_fall"])
        assert tolerance * expected[cell, kind] < gap / 2, f"{cell} {kind}: the tolerance would let a swap pass"
        assert simulated == pytest.approx(expected[cell, kind], rel=tolerance), f"{cell} {kind} against the liberty"
