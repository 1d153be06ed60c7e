import math
from pathlib import Path

import pytest

from benches.common import BenchError
from benches.studies import clock_edge

CASES = Path(__file__).parent / "cases"
PICO = 1e-12


def read(name):
    return clock_edge.read_edges(CASES / name)


# reading ngspice output

def test_edges_are_read_from_the_printed_values():
    edges = read("clock_edge_values.txt")
    assert edges["fall"] / PICO == pytest.approx(62.78444)
    assert edges["rise"] / PICO == pytest.approx(57.55947)


def test_missing_measure_fails():
    with pytest.raises(BenchError, match=r"clock_edge_no_rise.txt lacks rise"):
        read("clock_edge_no_rise.txt")


def test_garbled_measure_fails():
    with pytest.raises(BenchError, match=r"clock_edge_garbled.txt line 2: 'rise = 5.75594x7e-11' is not 'name = number'"):
        read("clock_edge_garbled.txt")


def test_negative_delay_fails():
    with pytest.raises(BenchError, match=r"measure rise = -5.75595e-11 is not a positive delay"):
        read("clock_edge_negative.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match=r"edges.txt is missing"):
        clock_edge.read_edges(tmp_path / "edges.txt")


def test_edge_that_never_comes_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match=r"stuck/edges.txt lacks fall, rise"):
        clock_edge.edges(CASES / "clock_edge_header.sp", CASES / "clock_edge_stuck.sp", 1.2, tmp_path / "stuck")


# hand calculation

@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_switched_rc_gives_rc_ln2_on_each_edge(tmp_path, vdd):
    capacitance, down, up = 20e-15, 5e3, 10e3
    edges = clock_edge.edges(CASES / "clock_edge_header.sp", CASES / "clock_edge_ideal.sp", vdd, tmp_path / "ideal")
    assert edges["fall"] == pytest.approx(down * capacitance * math.log(2), rel=0.05)
    assert edges["rise"] == pytest.approx(up * capacitance * math.log(2), rel=0.05)


# sizes and tables

def test_multiples_of_the_first_inverter():
    base = {"clock_n": {"w": 1.8, "l": 0.13, "fingers": 2}, "clock_p": {"w": 3.6, "l": 0.13, "fingers": 2},
            "latch_tail": {"w": 0.6, "l": 0.13, "fingers": 2}}
    first, third = clock_edge.scaled(base, 1), clock_edge.scaled(base, 3)
    assert first["clock_n"] == {"w": 0.6, "l": 0.13, "fingers": 1}
    assert first["clock_p"] == {"w": 1.2, "l": 0.13, "fingers": 1}
    assert third["clock_n"] == {"w": 1.8, "l": 0.13, "fingers": 2}
    assert third["clock_p"] == {"w": 3.6, "l": 0.13, "fingers": 2}
    assert first["latch_tail"] == third["latch_tail"] == base["latch_tail"]
    assert base["clock_n"]["w"] == 1.8


def test_table_holds_one_row_per_multiple_and_corner():
    delays = {(kind, name): value * PICO for (kind, name), value in
              zip([(kind, name) for kind in clock_edge.NETLISTS for name in clock_edge.MEASURES], [40, 38, 16, 15])}
    rows = [(2, "typical", delays, 7.2e-15, 53.7e-15), (2, "slow_hot", delays, 7.2e-15, 53.7e-15)]
    text = clock_edge.table(rows)
    assert text.startswith(".. list-table::\n   :header-rows: 1\n")
    assert text.count("   * - ") == 3
    assert "   * - 2\n     - 1.2/2.4\n     - slow_hot\n     - 40.0\n     - 38.0\n     - 16.0\n     - 15.0\n" \
           "     - 7.20\n     - 53.70" in text
    assert clock_edge.lines(rows)[1] == "2 1.2/2.4 typical 40.0 38.0 16.0 15.0 7.20 53.70"


@pytest.mark.parametrize("text", ["0", "-1", "1.5", "two"])
def test_bad_multiple_is_refused(text):
    with pytest.raises(SystemExit):
        clock_edge.main(["--multiples", text])
