import copy
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from sar8.comparator import load_sizes
from sizing.adc import SizingError, T_CONV
from sizing.cells import CellDelays
from sizing.quarter import THIN, Quarter, quarter_sizes, quarter_tail


def sizes_with(fingers, finger=0.3):
    sizes = copy.deepcopy(load_sizes())
    sizes["tail"].update(w=fingers * finger, fingers=fingers)
    sizes["tail"].pop("finger", None)
    return sizes


def delays(fall=0.1, rise=0.2, q_rise=0.4, q_fall=0.3):
    return CellDelays("slow_hot", 20e-15, 5e-15, fall, rise, 0.05, 0.05, q_rise, q_fall, 0.05, "nor2", "register")


def quarter(times, cells, outputs_low, own=100.0):
    study = SimpleNamespace(total=own)
    return Quarter({}, study, tuple(times), cells, outputs_low, "reset")


# quarter sizes

@pytest.mark.parametrize("fingers, kept", [(4, 1), (8, 2)])
def test_quarter_keeps_each_finger(fingers, kept):
    sizes = sizes_with(fingers)
    cut = quarter_sizes(sizes)
    assert cut["tail"]["fingers"] == kept
    assert cut["tail"]["w"] == pytest.approx(kept * 0.3)
    assert sizes["tail"]["fingers"] == fingers


@pytest.mark.parametrize("fingers", [2, 6])
def test_quarter_of_uneven_fingers_fails(fingers):
    with pytest.raises(SizingError, match=rf"the tail has {fingers} fingers, which do not split into quarters"):
        quarter_sizes(sizes_with(fingers))


# the conversion with a quarter tail

def test_loop_by_hand():
    # 8 x (0.1 + max(0.5, 0.4) + 0.2) = 6.4
    found = quarter([10.0] * 8, delays(), 0.5)
    assert found.loop == pytest.approx(6.4)
    assert found.total == pytest.approx(86.4)


@pytest.mark.parametrize("outputs_low, register, bit", [(0.5, 0.4, 0.8), (0.4, 0.5, 0.8)])
def test_loop_takes_the_slower_of_outputs_and_register(outputs_low, register, bit):
    found = quarter([10.0] * 8, delays(q_rise=register, q_fall=0.1), outputs_low)
    assert found.bit_loop == pytest.approx(bit)


@pytest.mark.parametrize("q_rise, q_fall", [(0.6, 0.3), (0.3, 0.6)])
def test_register_takes_the_slower_edge(q_rise, q_fall):
    assert quarter([1.0] * 8, delays(q_rise=q_rise, q_fall=q_fall), 0.1).register == pytest.approx(0.6)


def conversion(total):
    """A quarter whose conversion takes total ns: a loop of 8 ns and the rest in the first decision."""
    cells = delays(fall=0.25, rise=0.25, q_rise=0.5, q_fall=0.5)
    return quarter([total - 8.0] + [0.0] * 7, cells, 0.1)


def test_margin_just_under_twenty_percent_is_thin():
    found = conversion(T_CONV * (1 + THIN) - 0.01)
    assert found.margin == pytest.approx(THIN - 0.01 / T_CONV)
    assert found.thin


def test_margin_just_past_twenty_percent_is_not_thin():
    found = conversion(T_CONV * (1 + THIN) + 0.01)
    assert not found.thin


def test_conversion_short_of_the_limit_has_a_negative_margin():
    found = conversion(T_CONV - 0.01)
    assert found.margin < 0 and found.thin


def test_sized_comparator_without_a_slowest_input_fails():
    design = SimpleNamespace(slowest=None, failure="no decision within 200 ns")
    with pytest.raises(SizingError, match="no slowest input at slow_hot: no decision within 200 ns"):
        quarter_tail(None, sizes_with(4), design, None, None, 10.0)


def test_quarter_without_curves_fails():
    design = SimpleNamespace(slowest=SimpleNamespace(residues=(0.001,) * 8))
    failed = SimpleNamespace(curves=None, failure="no decision within 200 ns")
    with pytest.raises(SizingError, match="the quarter tail has no curves at slow_hot: no decision"):
        quarter_tail(None, sizes_with(4), design, None, lambda *args: failed, 10.0)


# the planted fault

FAULT = Path(__file__).parent / "faults" / "tail_quarter.patch"
ROOT = Path(__file__).parent.parent


def test_fault_patch_is_the_quarter_study(tmp_path):
    assert FAULT.read_text().startswith("deliberate test bug:")
    (tmp_path / "sar8").mkdir()
    shutil.copy(ROOT / "sar8" / "sizes.toml", tmp_path / "sar8" / "sizes.toml")
    subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, check=True)
    planted = load_sizes(tmp_path / "sar8" / "sizes.toml")
    expected = quarter_sizes(load_sizes())
    assert planted == expected
    assert planted["tail"]["fingers"] * 4 == load_sizes()["tail"]["fingers"]
