import tomllib

import pytest

from sar8 import switching


def table(bits, **keys):
    base = {"units": 128, "fixed": 1, "input_common_mode": 0.5, "array_gain": 0.95}
    base.update(keys)
    base["scheme"] = {"test": [{"weight": w, "vss": s, "vdd": d} for w, s, d in bits]}
    return base


SPLIT = [(64, 32, 32), (32, 16, 16), (16, 8, 8), (8, 4, 4), (4, 2, 2), (2, 1, 1), (1, 1, 0)]
PLAIN = [(weight, weight, 0) for weight in (64, 32, 16, 8, 4, 2, 1)]


def test_plain_common_modes_by_hand():
    levels = switching.load("plain").common_modes(1.2)
    # 0.6 V, then half of each switched step of 1.2 V * weight / 128, times 0.95
    hand = [0.6, 0.885, 1.0275, 1.09875, 1.134375, 1.1521875, 1.16109375, 1.165546875]
    assert levels == pytest.approx(hand, abs=1e-12)


def test_split_common_modes_by_hand():
    levels = switching.load("split").common_modes(1.08)
    # only the single unit moves the common mode, by 1.08 V / 256 * 0.95 = 4.0078 mV
    assert levels[:7] == [0.54] * 7
    assert levels[7] == pytest.approx(0.54 + 0.0040078125, abs=1e-12)


def test_the_list_in_sar8_chooses_split():
    scheme = switching.load()
    assert scheme.name == "split"
    assert [(bit.weight, bit.vss, bit.vdd) for bit in scheme.bits] == SPLIT
    assert scheme.decisions == 8
    assert scheme.bits[0].halves() == [("vss", 32), ("vdd", 32)]
    assert scheme.bits[-1].halves() == [("vss", 1)]


def test_every_scheme_in_the_list_fills_a_side():
    names = tomllib.loads(switching.LIST.read_text())["scheme"]
    for name in names:
        scheme = switching.load(name)
        assert sum(bit.weight for bit in scheme.bits) + scheme.fixed == scheme.units == 128


def test_a_vdd_half_lowers_the_common_mode():
    scheme = switching.parse(table([(127, 0, 127)]), "test")
    assert scheme.common_modes(1.0) == pytest.approx([0.5, 0.5 - 0.95 * 127 / 256])


def test_halves_short_of_the_weight_are_refused():
    bits = list(SPLIT)
    bits[0] = (64, 32, 31)
    with pytest.raises(switching.SchemeError, match=r"bit 1: halves of 32 at vss and 31 at vdd add up to 63, not to "
                                                    r"the bit's weight of 64"):
        switching.parse(table(bits), "test")


def test_halves_past_the_weight_are_refused():
    bits = list(SPLIT)
    bits[5] = (2, 2, 1)
    with pytest.raises(switching.SchemeError, match=r"bit 6: halves of 2 at vss and 1 at vdd add up to 3"):
        switching.parse(table(bits), "test")


def test_a_side_of_the_wrong_size_is_refused():
    with pytest.raises(switching.SchemeError, match=r"holds 127 switched units and 0 fixed, not the 128 units"):
        switching.parse(table(PLAIN, fixed=0), "test")


def test_a_fractional_half_is_refused():
    bits = list(SPLIT)
    bits[0] = (64, 32.5, 31.5)
    with pytest.raises(switching.SchemeError, match=r"bit 1 vss = 32.5 is not a whole number"):
        switching.parse(table(bits), "test")


def test_a_missing_half_is_refused():
    source = table(SPLIT)
    del source["scheme"]["test"][2]["vdd"]
    with pytest.raises(switching.SchemeError, match=r"bit 3 needs exactly weight, vss and vdd"):
        switching.parse(source, "test")


def test_an_unknown_scheme_is_refused():
    with pytest.raises(switching.SchemeError, match=r"no scheme 'mirrored'; it holds plain, split"):
        switching.load("mirrored")


def test_a_gain_past_one_is_refused():
    with pytest.raises(switching.SchemeError, match=r"array_gain = 1.05 is not a fraction"):
        switching.parse(table(SPLIT, array_gain=1.05), "test")


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(switching.SchemeError, match=r"no switching list"):
        switching.load(path=tmp_path / "switching.toml")


def test_a_garbled_list_fails(tmp_path):
    path = tmp_path / "switching.toml"
    path.write_text('chosen = "split"\n[[scheme.split]\nweight = 64\n')
    with pytest.raises(switching.SchemeError, match=r"switching.toml: "):
        switching.load(path=path)
