import numpy as np
import pytest

from benches import convert
from benches.common import BenchError
from benches.studies import clock_phases

from test_convert import SECOND_FALL, VDD, WAKE

STEP = 0.01  # ns
# eight pulses of ck after the second fall of clk: 1 ns ramps (0.8 ns from 10 to 90%), 5 ns high and 3 ns low
# between the crossings of vdd/2, which is 40 ns high and 21 ns low in all
FIRST = SECOND_FALL + 1.0
HIGH, LOW, RAMP = 5.0, 3.0, 1.0


def pulses(time, starts, high=HIGH, ramp=RAMP):
    ck = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - (start - ramp / 2)) / ramp, 0, 1)
        fall = np.clip((time - (start + high - ramp / 2)) / ramp, 0, 1)
        ck = np.maximum(ck, rise - fall)
    return ck * VDD


def fixture(starts=None, high=HIGH):
    table = convert.read(WAKE)
    time = np.arange(0, table["time"][-1], STEP)
    found = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    if starts is None:
        starts = [FIRST + k * (HIGH + LOW) for k in range(convert.BITS)]
    found["ck"] = pulses(time, starts, high)
    return found


def test_high_and_low_times_and_the_rise_by_hand():
    found = clock_phases.phases(fixture(), VDD)
    assert found["ck_high_ns"] == pytest.approx(convert.BITS * HIGH, abs=0.01)
    assert found["ck_low_ns"] == pytest.approx((convert.BITS - 1) * LOW, abs=0.01)
    assert found["ck_rise_ns"] == pytest.approx(0.8 * RAMP, abs=0.01)


def test_pulses_before_the_second_fall_of_clk_do_not_count():
    early = [SECOND_FALL - 40 + k * 10 for k in range(3)]
    table = fixture(early + [FIRST + k * (HIGH + LOW) for k in range(convert.BITS)])
    assert clock_phases.phases(table, VDD)["ck_high_ns"] == pytest.approx(convert.BITS * HIGH, abs=0.01)


@pytest.mark.parametrize("count", [convert.BITS - 1, convert.BITS + 1])
def test_a_decision_too_few_or_too_many_fails(count):
    table = fixture([FIRST + k * (HIGH + LOW) for k in range(count)])
    with pytest.raises(BenchError, match=f"ck rises {count} times"):
        clock_phases.phases(table, VDD)


def test_a_clock_still_high_at_the_end_fails():
    table = fixture()
    table["ck"][table["time"] > FIRST + 7 * (HIGH + LOW) + 1] = VDD
    with pytest.raises(BenchError, match="does not fall before the run ends"):
        clock_phases.phases(table, VDD)


def test_a_first_rise_short_of_ninety_percent_fails():
    table = fixture()
    table["ck"] = np.minimum(table["ck"], 0.85 * VDD)
    with pytest.raises(BenchError, match="does not reach 90%"):
        clock_phases.phases(table, VDD)


def test_a_missing_or_garbled_run_fails(tmp_path, capsys):
    assert clock_phases.main(["--vdd", "1.2", str(tmp_path)]) == 1
    assert "convert.txt" in capsys.readouterr().err
    (tmp_path / convert.TABLE).write_text(WAKE.read_text().replace("1.2000000000e+00", "x", 1))
    assert clock_phases.main(["--vdd", "1.2", str(tmp_path)]) == 1


def test_a_supply_that_is_not_positive_fails(tmp_path):
    with pytest.raises(SystemExit):
        clock_phases.main(["--vdd", "0", str(tmp_path)])
