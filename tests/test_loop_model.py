import math
import re

import numpy as np
import pytest

from benches import loop_model
from benches.common import BenchError
from sar8 import cdac, logic, switching

VDD = 1.2
SCHEMES = ["split", "plain"]


def scheme_and_weights(name):
    scheme = switching.load(name)
    return scheme, loop_model.ideal_weights(scheme)


def lsb(scheme, weights):
    return loop_model.full_scale(scheme, weights, VDD) / 2**scheme.decisions


def unit_deleted(scheme, control):
    """Weights of an array of 128 units with no parasitic, one unit gone from control's group."""
    weights = {}
    for name, bit, level, units in cdac.switched(scheme):
        for side in cdac.SIDES:
            port = cdac.control(side, name)
            total = scheme.units - (side == control[1])
            weights[port] = (units - (port == control)) / total
    return weights


# the loop against the logic

def logic_moves(scheme):
    built = logic.build(scheme)
    driver = {net: instance.name for instance in built.instances for pin, net in instance.pins.items()
              if pin in ("X", "Y", "Q")}
    found = {}
    for port, bit, side, level in logic.controls(scheme):
        kind, winner = re.fullmatch(r"(latch|hold)_gate([pn])\d+", driver[port]).groups()
        # a set latch drives its control high, and the driver's inverter takes the bottom plate to vss
        found.setdefault(bit, {s: [] for s in cdac.SIDES})[winner].append((port, side, -1 if kind == "latch" else 1))
    return built, driver, found


@pytest.mark.parametrize("name", SCHEMES)
def test_groups_move_as_the_logic_drives_them(name):
    scheme = switching.load(name)
    built, driver, found = logic_moves(scheme)
    model = loop_model.moves(scheme)
    assert sorted(model) == sorted(found) == list(range(1, 8))
    for bit in found:
        for winner in cdac.SIDES:
            assert sorted(model[bit][winner]) == sorted(found[bit][winner])

    # d7 is the first decision's outp latch
    by_name = {instance.name: instance for instance in built.instances}
    for k in range(1, 9):
        source = driver[f"d{8 - k}"]
        if source.startswith("code_buffer"):
            source = driver[by_name[source].pins["A"]]
        assert source == f"latch_gatep{k}"


@pytest.mark.parametrize("name", SCHEMES)
def test_every_code_at_its_centre(name):
    scheme, weights = scheme_and_weights(name)
    step = lsb(scheme, weights)
    difference = (np.arange(256) - 127.5) * step
    codes = loop_model.convert(scheme, weights, VDD, 0.6 + difference / 2, 0.6 - difference / 2)
    assert list(codes) == list(range(256))
    assert list(loop_model.convert(scheme, weights, VDD, [0.6 + step / 4], [0.6 - step / 4])) == [128]


# ideal weights

@pytest.mark.parametrize("name", SCHEMES)
def test_ideal_weights_give_a_quantiser(name):
    scheme, weights = scheme_and_weights(name)
    assert loop_model.full_scale(scheme, weights, VDD) == pytest.approx(2 * VDD * 0.95)
    figures = loop_model.report(scheme, weights, VDD)

    # the same samples through a quantiser whose ties go down, as the comparator's do
    step = lsb(scheme, weights)
    plate_p, plate_n = loop_model.sine(2 * VDD * 0.95, 0.6)
    quantised = np.clip(np.ceil((plate_p - plate_n) / step) + 127, 0, 255)
    assert figures.sndr_db == pytest.approx(loop_model.sndr(quantised), abs=1e-9)
    # 1024 samples of this sine leave 1.042 LSB^2/12 of quantisation noise, 0.18 dB over the textbook's
    assert figures.sndr_db == pytest.approx(48.751, abs=1e-3)
    assert figures.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)
    assert figures.dnl_lsb < 0.01 and figures.inl_lsb < 0.01
    assert figures.missing == ()


# one unit deleted from the msb

@pytest.mark.parametrize("control, code", [("cp1_vss", 127), ("cn1_vss", 128)])
def test_plain_msb_unit_deleted(control, code):
    scheme = switching.load("plain")
    figures = loop_model.report(scheme, unit_deleted(scheme, control), VDD)

    # 63 of 127 against 64 of 128, the deleted side's other bits 1/127 a unit
    t127 = (63 / 128 - 63 / 127) * VDD
    t128 = 0.0
    t129 = (64 / 128 - 63 / 127) * VDD
    step = (127 / 128 + 126 / 127) * VDD / 254
    narrow, wide = (t128 - t127) / step - 1, (t129 - t128) / step - 1
    assert narrow == pytest.approx(-0.504, abs=5e-4)
    assert wide == pytest.approx(-0.496, abs=5e-4)

    assert figures.dnl_code == code
    assert figures.dnl_lsb == pytest.approx(-narrow, abs=1e-6)
    assert figures.missing == ()
    dnl, _, _ = loop_model.linearity(loop_model.transitions(scheme, unit_deleted(scheme, control), VDD))
    assert dnl[[126, 127]] == pytest.approx([narrow, wide] if code == 127 else [wide, narrow], abs=1e-6)


@pytest.mark.parametrize("control, code", [("cp1_vss", 127), ("cp1_vdd", 128)])
def test_split_msb_unit_deleted(control, code):
    scheme = switching.load("split")
    figures = loop_model.report(scheme, unit_deleted(scheme, control), VDD)

    # in LSB of vdd/128: the msb moves 31 of 127 and 32 of 128, and the rest of the deleted side 1/127 a unit
    msb = 31 * 128 / 127 + 32
    assert 64 - msb == pytest.approx(0.756, abs=5e-4)
    rest = 31 * 128 / 127 + 32 if control.endswith("vss") else 32 * 128 / 127 + 31
    width = 1 - (64 - msb) - (rest - 63)
    assert width == pytest.approx(0 if code == 127 else -1 / 127, abs=1e-12)

    assert figures.missing == (code,)
    assert figures.dnl_code == code
    assert figures.dnl_lsb == pytest.approx(1, abs=1e-6)


# offsets

@pytest.mark.parametrize("name", SCHEMES)
@pytest.mark.parametrize("change", [0.3, -0.3])
def test_offset_step_moves_the_msb_transition_alone(name, change):
    scheme, weights = scheme_and_weights(name)
    step = lsb(scheme, weights)
    level = 2e-3
    before = loop_model.transitions(scheme, weights, VDD, loop_model.Offsets.nominal(scheme, VDD, [level] * 8))
    after = loop_model.transitions(scheme, weights, VDD, loop_model.Offsets.nominal(
        scheme, VDD, [level + change * step] + [level] * 7))
    moved = (after - before) / step
    assert moved[127] == pytest.approx(change, abs=1e-6)
    assert np.max(np.abs(np.delete(moved, 127))) < 1e-6


def test_offsets_follow_the_curve_from_their_own_point():
    offsets = loop_model.Offsets([0.6, 0.6, 0.7], [1e-3, 3e-3, 5e-3])
    assert offsets(1, 0.6) == pytest.approx(1e-3)
    assert offsets(2, 0.6) == pytest.approx(3e-3)
    assert offsets(1, 0.65) == pytest.approx(1e-3 + 3.5e-3 - 2e-3)
    assert offsets(3, 0.65) == pytest.approx(3.5e-3)
    assert offsets(3, 0.8) == pytest.approx(5e-3)


# noise

def test_noise_repeats_with_its_seed():
    scheme, weights = scheme_and_weights("split")
    plate_p, plate_n = loop_model.sine(loop_model.full_scale(scheme, weights, VDD), 0.6)
    noise = dict(comparator_noise=0.5e-3, plate_noise=0.3e-3)
    first = loop_model.convert(scheme, weights, VDD, plate_p, plate_n, seed=3, **noise)
    assert np.array_equal(first, loop_model.convert(scheme, weights, VDD, plate_p, plate_n, seed=3, **noise))
    assert not np.array_equal(first, loop_model.convert(scheme, weights, VDD, plate_p, plate_n, seed=4, **noise))


@pytest.mark.parametrize("comparator, plate", [(0.5, 0.0), (0.0, 0.5 / math.sqrt(2)), (0.3, 0.3)])
def test_noise_adds_to_quantisation_in_power(comparator, plate):
    scheme, weights = scheme_and_weights("split")
    step = lsb(scheme, weights)
    figures = loop_model.report(scheme, weights, VDD, comparator_noise=comparator * step, plate_noise=plate * step)
    amplitude = 128 * 10 ** (-1 / 20)
    hand = 10 * math.log10(amplitude**2 / 2 / (1 / 12 + comparator**2 + 2 * plate**2))
    assert figures.sndr_db == pytest.approx(hand, abs=0.6)
    assert figures.dnl_lsb < 0.01


def test_kt_over_c():
    assert loop_model.sampled_noise(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)


# worst of two

def test_worst_is_the_larger_magnitude_in_either_order():
    assert loop_model.worst([0.5, -0.6]) == 1
    assert loop_model.worst([-0.6, 0.5]) == 0
    assert loop_model.worst([0.3, 0.3]) == 0


# bad input

@pytest.mark.parametrize("value", [0.0, -0.1, math.nan, math.inf, "0.2", True])
def test_a_bad_weight_fails(value):
    scheme, weights = scheme_and_weights("split")
    weights["cn3_vdd"] = value
    with pytest.raises(BenchError, match=r"weight cn3_vdd = .* is not a finite positive number"):
        loop_model.report(scheme, weights, VDD)


def test_a_missing_weight_fails():
    scheme, weights = scheme_and_weights("split")
    del weights["cp7_vss"]
    with pytest.raises(BenchError, match=r"no weight for cp7_vss; every switched group of scheme split needs one"):
        loop_model.convert(scheme, weights, VDD, [0.6], [0.6])


def test_a_weight_of_no_group_fails():
    scheme, weights = scheme_and_weights("plain")
    weights["cp1_vdd"] = 0.2
    with pytest.raises(BenchError, match=r"weight for cp1_vdd, which is no switched group of scheme plain"):
        loop_model.convert(scheme, weights, VDD, [0.6], [0.6])


def test_offsets_of_the_wrong_count_fail():
    scheme, weights = scheme_and_weights("split")
    offsets = loop_model.Offsets(scheme.common_modes(VDD)[:7], [0.0] * 7)
    with pytest.raises(BenchError, match=r"7 offsets given; scheme split makes 8 decisions"):
        loop_model.report(scheme, weights, VDD, offsets)
    with pytest.raises(BenchError, match=r"7 offsets at 8 common modes"):
        loop_model.Offsets.nominal(scheme, VDD, [0.0] * 7)


@pytest.mark.parametrize("key", ["comparator_noise", "plate_noise"])
def test_a_negative_noise_fails(key):
    scheme, weights = scheme_and_weights("split")
    with pytest.raises(BenchError, match=rf"{key} = -0.001 is not a finite rms of zero or more"):
        loop_model.report(scheme, weights, VDD, **{key: -1e-3})


def test_a_bad_plate_capacitance_fails():
    with pytest.raises(BenchError, match=r"plate capacitance = -1e-12 is not a finite positive number"):
        loop_model.sampled_noise(-1e-12, 300)
