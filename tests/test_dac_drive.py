from pathlib import Path

import pytest

from benches.common import BenchError, read_values
from benches.studies import dac_drive, wiring
from hearthlay.checks import dac
from hearthlay.checks import wiring as check_wiring
from sizing.adc import SLOW_HOT

CASES = Path(__file__).parent / "cases"


def test_switching_resistance_is_three_quarters_of_vdd_over_idsat():
    values = {"idsat_n": 200e-6, "idsat_p": 100e-6, "rlin_n": 1100.0, "rlin_p": 2900.0}
    found = dac_drive.resistances(values, 1.08)
    assert found["n"] == pytest.approx((0.75 * 1.08 / 200e-6 / 1e3, 1.1))
    assert found["p"] == pytest.approx((8.1, 2.9))
    assert found["p"][0] == pytest.approx(2 * found["n"][0])


@pytest.mark.parametrize("name", ["idsat_n", "idsat_p", "rlin_n", "rlin_p"])
@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_a_device_that_does_not_conduct_fails(name, value):
    values = {"idsat_n": 200e-6, "idsat_p": 100e-6, "rlin_n": 1100.0, "rlin_p": 2900.0} | {name: value}
    with pytest.raises(BenchError, match=rf"{name} = .*: a device at full gate drive conducts"):
        dac_drive.resistances(values, 1.08)


def test_drive_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(BenchError, match=r"is missing"):
        read_values(tmp_path / "drive.txt", dac_drive.NAMES)
    (tmp_path / "drive.txt").write_text("idsat_n = 2.1e-04\nidsat_p = 1.2e-04\nrlin_n = 1.1e+03\n")
    with pytest.raises(BenchError, match=r"lacks rlin_p"):
        read_values(tmp_path / "drive.txt", dac_drive.NAMES)
    (tmp_path / "drive.txt").write_text("idsat_n = 2.1e-04\nidsat_p = abc\n")
    with pytest.raises(BenchError, match=r"is not 'name = number'"):
        read_values(tmp_path / "drive.txt", dac_drive.NAMES)


def test_drive_deck_biases_both_devices_at_full_gate_drive():
    text = dac_drive.deck(SLOW_HOT)
    assert ".temp 125" in text and "set num_threads=1" in text
    assert "vsat dn 0 1.08" in text and "xn dn vdd 0 0 sg13_lv_nmos w=1u l=0.13u" in text
    assert "xp dp 0 vdd vdd sg13_lv_pmos w=1u l=0.13u" in text
    assert "print idsat_n idsat_p rlin_n rlin_p > drive.txt" in text


def test_mims_count_on_both_plates_by_the_model():
    netlist = check_wiring.read(CASES / "dac_groups.spice")
    unit = dac.mim_capacitance(2, 2, dac.mim_model())
    found = wiring.mim_capacitance(netlist, ["topp", "bpa", "bpb", "vss"])
    assert found["topp"] == pytest.approx(5 * unit)
    assert found["bpa"] == pytest.approx(3 * unit)
    assert found["bpb"] == pytest.approx(unit)
    assert found["vss"] == pytest.approx(unit)


def test_dac_table_needs_a_known_cell(tmp_path):
    netlist = check_wiring.read(CASES / "dac_groups.spice")
    with pytest.raises(BenchError, match=r"knows the bias of sar8_comparator, sar8_cdac, sar8_sample, sar8_core, sar8_adc, lib_mirror_typical, not of dac"):
        wiring.cell_of(netlist)
