import pytest

from benches import loop_model
from benches.common import BenchError
from benches.studies import steady_code
from sar8 import switching

VDD = 1.2


@pytest.fixture(scope="module")
def scheme():
    return switching.load()


def loop_figures(path, scheme, offsets=None, gain=0.9):
    weights = loop_model.ideal_weights(scheme, gain)
    offsets = offsets or [0.0] * scheme.decisions
    lines = ["sndr_db = 48.658"] + [f"weight_{control} = {weight!r}" for control, weight in weights.items()]
    lines += [f"offset_{k}_mv = {value * 1e3!r}" for k, value in enumerate(offsets, start=1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_code_by_hand(tmp_path, scheme):
    # 177.7148 mV over an LSB of 2 x 1.2 x 0.9 / 256 = 8.4375 mV is 21.06 LSB above mid-scale
    path = loop_figures(tmp_path / "loop.txt", scheme)
    assert steady_code.model_code(path, scheme, VDD) == 149


def test_offset_moves_the_model_code(tmp_path, scheme):
    # a switching point 2 LSB above zero at every decision takes the input 2 LSB lower
    path = loop_figures(tmp_path / "loop.txt", scheme, offsets=[2 * 8.4375e-3] * 8)
    assert steady_code.model_code(path, scheme, VDD) == 147


@pytest.mark.parametrize("model, measured, good", [(149, 150, True), (150, 149, True), (149, 151, False),
                                                   (151, 149, False), (149, 149, True)])
def test_codes_within_one_pass_and_two_apart_fail(model, measured, good):
    difference, passed = steady_code.verdict(model, measured)
    assert difference == measured - model
    assert passed is good


def test_missing_weight_fails(tmp_path, scheme):
    path = loop_figures(tmp_path / "loop.txt", scheme)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "cn4_vdd" not in line) + "\n")
    with pytest.raises(BenchError, match="lacks weight_cn4_vdd"):
        steady_code.model_code(path, scheme, VDD)


@pytest.mark.parametrize("text, message", [("steady_code = 14x\n", "is not 'name = number'"),
                                           ("steady_code = 148.5\n", "not a code"),
                                           ("steady_code = 256\n", "not a code"),
                                           ("t_conv_ns = 71.2\n", "lacks steady_code")])
def test_bad_steady_code_fails(tmp_path, text, message):
    path = tmp_path / "convert.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        steady_code.steady_code(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        steady_code.log_values(tmp_path / "run.log", tmp_path / "out.txt")


@pytest.mark.parametrize("measured, code", [(150, 0), (151, 1)])
def test_command_exits_on_the_verdict(tmp_path, scheme, capsys, measured, code):
    loop = loop_figures(tmp_path / "loop.log", scheme)
    convert = tmp_path / "convert.log"
    convert.write_text(f"t_conv_ns = 71.275\nsteady_code = {measured}\n")
    assert steady_code.main(["--loop", str(loop), "--convert", str(convert), "--vdd", "1.2", "--out",
                             str(tmp_path / "out")]) == code
    assert "model_code = 149" in capsys.readouterr().out
