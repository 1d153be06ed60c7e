import copy
import re
from pathlib import Path

import pytest

from benches import loop_weights
from benches.common import BenchError, check_core_netlist
from hearthlay.checks import dac
from benches.loop_weights import EDGE, FALL, START, WINDOW, Row
from sar8 import cdac, core, switching
from sizing.adc import TYPICAL
from sizing.spice import header
from signoff_cell import made
from deck_text import NANO, points, sources, statements

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VALUES = CASES / "loop_weights_values.txt"
NETLIST = CASES / "loop_weights_core.spice"
HEADER = CASES / "offset_header.sp"
EXTRACTED = Path("build/core/extracted/sar8_core.spice")


@pytest.fixture(scope="module")
def scheme():
    return switching.load()


def values(path=VALUES):
    return dict(line.split(" = ") for line in path.read_text().splitlines())


def write_values(path, found):
    path.write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    return path


# the reader

def test_steps_and_weights_follow_the_reads(scheme):
    measured = loop_weights.parse(VALUES, scheme, 1.2)
    read = {name: float(value) for name, value in values().items()}
    side = measured.sides["p"]
    assert side.plate == read["plate_p"]
    assert side.steps["cp1_vss"] == pytest.approx(read["cp1_vss_toggled"] - read["cp1_vss_before"])
    assert side.returns["cp1_vss"] == pytest.approx(read["cp1_vss_back"] - read["cp1_vss_toggled"])
    assert side.weights["cp1_vss"] == pytest.approx(side.steps["cp1_vss"] / 1.2)
    assert side.weights["cp1_vdd"] == pytest.approx(-side.steps["cp1_vdd"] / 1.2)
    assert measured.sides["n"].weights["cn7_vss"] == pytest.approx(
        (read["cn7_vss_toggled"] - read["cn7_vss_before"]) / 1.2)
    assert list(measured.weights) == core.ports(scheme)[7:-2]


def test_fixed_share_is_the_mean_switched_unit(scheme):
    measured = loop_weights.parse(VALUES, scheme, 1.2)
    units = sum(count for *_, count in cdac.switched(scheme))
    assert units == 127
    for side in cdac.SIDES:
        found = measured.sides[side]
        switched = sum(found.weights.values())
        assert found.fixed == pytest.approx(scheme.fixed * switched / units)
        assert found.gain == pytest.approx(switched * 128 / 127)


def test_missing_result_fails(tmp_path, scheme):
    with pytest.raises(BenchError, match=r"weights.txt is missing"):
        loop_weights.parse(tmp_path / "weights.txt", scheme, 1.2)


def test_garbled_result_fails(scheme):
    with pytest.raises(BenchError, match=r"loop_weights_garbled.txt line 7: 'cp1_vdd_toggled = 3.306776000e-0l' is "
                                         r"not 'name = number'"):
        loop_weights.parse(CASES / "loop_weights_garbled.txt", scheme, 1.2)


def test_incomplete_result_fails(scheme):
    with pytest.raises(BenchError, match=r"loop_weights_short.txt lacks cn7_vss_back$"):
        loop_weights.parse(CASES / "loop_weights_short.txt", scheme, 1.2)


@pytest.mark.parametrize("control, level", [("cp1_vss", "rises"), ("cn6_vdd", "falls")])
def test_step_against_its_bottom_plate_fails(tmp_path, scheme, control, level):
    found = values()
    before, toggled = float(found[f"{control}_before"]), float(found[f"{control}_toggled"])
    found[f"{control}_toggled"], found[f"{control}_back"] = str(2 * before - toggled), str(before)
    path = write_values(tmp_path / "weights.txt", found)
    with pytest.raises(BenchError, match=rf"{control} moved top{control[1]} by .* mV, but its bottom plate {level}"):
        loop_weights.parse(path, scheme, 1.2)


@pytest.mark.parametrize("margin, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_back_turns_at_an_eighth_of_an_lsb(tmp_path, scheme, margin, fails, sign):
    found = {name: float(value) for name, value in values().items()}
    gain = loop_weights.parse(VALUES, scheme, 1.2).sides["n"].gain
    limit = loop_weights.lsb(1.2, gain, scheme) / 8
    found["cn3_vdd_back"] = found["cn3_vdd_before"] + sign * margin * limit
    path = write_values(tmp_path / "weights.txt", {name: f"{value:.12e}" for name, value in found.items()})
    if fails:
        with pytest.raises(BenchError, match=r"topn came back [-+]\d.\d+ mV off its level before cn3_vdd toggled, "
                                             r"beyond LSB/8"):
            loop_weights.parse(path, scheme, 1.2)
    else:
        assert loop_weights.parse(path, scheme, 1.2).sides["n"].returns["cn3_vdd"] == pytest.approx(
            found["cn3_vdd_back"] - found["cn3_vdd_toggled"])


# the deck







@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_deck_holds_the_header_and_only_the_bench_sources(scheme, vdd):
    text = loop_weights.deck(HEADER, NETLIST, vdd, scheme)
    lines = text.splitlines()
    assert f".include {HEADER.resolve()}" in lines
    assert f".include {NETLIST.resolve()}" in lines
    assert "set num_threads=1" in lines

    ports = core.ports(scheme)
    elements = statements(text)
    assert [line for line in elements if line[0] != "v"] == [f"xcore {' '.join(ports)} {core.NAME}"]
    found = sources(text)
    assert len(found) == len([line for line in elements if line[0] == "v"])
    assert sorted(found) == sorted(ports[:-2])
    assert float(found["vdd"]) == vdd
    assert float(found["vss"]) == float(found["pd"]) == float(found["ck"]) == 0.0
    assert float(found["vinp"]) == float(found["vinn"]) == pytest.approx(vdd / 2)
    assert points(found["clk"]) == pytest.approx([0, vdd, FALL * NANO, vdd, (FALL + EDGE) * NANO, 0])


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_each_group_toggles_from_its_sampling_level_and_back_in_turn(scheme, vdd):
    found = sources(loop_weights.deck(HEADER, NETLIST, vdd, scheme))
    controls = core.ports(scheme)[7:-2]
    assert len(controls) == 26
    for index, control in enumerate(controls):
        start = vdd if control.endswith("_vss") else 0.0
        toggled = vdd - start
        t = (START + 2 * WINDOW * index) * NANO
        edge, window = EDGE * NANO, WINDOW * NANO
        assert points(found[control]) == pytest.approx([0, start, t, start, t + edge, toggled, t + window, toggled,
                                                        t + window + edge, start]), control


def test_reads_fall_on_the_toggles(scheme):
    lines = loop_weights.deck(HEADER, NETLIST, 1.2, scheme).splitlines()
    assert f"meas tran plate_n find v(xcore.topn) at={START:g}n" in lines
    t = START + 2 * WINDOW * 13
    assert f"meas tran cn1_vss_before find v(xcore.topn) at={t:g}n" in lines
    assert f"meas tran cn1_vss_toggled find v(xcore.topn) at={t + WINDOW:g}n" in lines
    assert f"meas tran cn1_vss_back find v(xcore.topn) at={t + 2 * WINDOW:g}n" in lines
    assert len([line for line in lines if line.startswith("meas tran ")]) == 2 + 3 * 26


def test_control_outside_the_naming_rule_fails():
    with pytest.raises(BenchError, match=r"control cp1_mid ends in neither _vss nor _vdd"):
        loop_weights.sampling_level("cp1_mid", 1.2)


def test_netlist_without_a_top_plate_fails_before_any_run(tmp_path, monkeypatch, scheme):
    monkeypatch.setattr(loop_weights, "run_ngspice", lambda *args: pytest.fail("ran ngspice"))
    with pytest.raises(BenchError, match=r"loop_weights_no_topn.spice: no net topn in sar8_core"):
        loop_weights.measure(HEADER, CASES / "loop_weights_no_topn.spice", 1.2, tmp_path, scheme)


def test_netlist_without_a_core_port_fails(tmp_path, scheme):
    path = tmp_path / "sar8_core.spice"
    path.write_text(NETLIST.read_text().replace(" ck ", " "))
    with pytest.raises(BenchError, match=r"sar8_core.spice: sar8_core has the ports .*, not those of the split scheme"):
        check_core_netlist(path, scheme)


def test_netlist_of_another_cell_fails(tmp_path, scheme):
    path = tmp_path / "sar8_cdac.spice"
    path.write_text(NETLIST.read_text().replace(".subckt sar8_core", ".subckt sar8_cdac"))
    with pytest.raises(BenchError, match=r"sar8_cdac.spice: the subcircuit is sar8_cdac, not sar8_core"):
        check_core_netlist(path, scheme)


# the worst row

@pytest.mark.parametrize("first, second", [(1.004, 1.012), (1.004, 0.98), (0.999, 1.0005)])
@pytest.mark.parametrize("swapped", [False, True])
def test_worst_row_has_the_larger_error(first, second, swapped):
    rows = [Row("cp1_vss", first, 1.0), Row("cn7_vss", second, 1.0)]
    if swapped:
        rows.reverse()
    assert loop_weights.worst(rows) is max(rows, key=lambda row: abs(row.error))
    assert abs(loop_weights.worst(rows).error) == pytest.approx(max(abs(first - 1), abs(second - 1)))


def test_worst_of_no_rows_fails():
    with pytest.raises(BenchError, match=r"no weights to compare"):
        loop_weights.worst([])


# the command

def run_bench(tmp_path, monkeypatch, capsys, result):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    folders = []

    def fake(folder, deck, outputs):
        folders.append(folder)
        assert outputs == [loop_weights.RESULTS]
        return [result]
    monkeypatch.setattr(loop_weights, "run_ngspice", fake)
    code = loop_weights.main([])
    assert folders == [tmp_path / "weights"]
    return code, capsys.readouterr()


def test_bench_prints_weights_gain_and_fixed_share(tmp_path, monkeypatch, capsys, scheme):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, VALUES)
    assert code == 0
    found = dict(line.split(" = ") for line in printed.out.splitlines())
    measured = loop_weights.parse(VALUES, scheme, 1.2)
    for control, weight in measured.weights.items():
        assert float(found[f"weight_{control}"]) == pytest.approx(weight, abs=1e-6)
    for side in cdac.SIDES:
        assert float(found[f"gain_{side}"]) == pytest.approx(measured.sides[side].gain, abs=1e-6)
        assert float(found[f"fixed_share_{side}"]) == pytest.approx(measured.sides[side].fixed, abs=1e-6)
    assert "weights_cpu_s" in found


def test_bench_with_an_incomplete_result_exits_non_zero(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, CASES / "loop_weights_short.txt")
    assert code == 1
    assert re.search(r"lacks cn7_vss_back", printed.err)


def figures_for(measured, scheme, total=350e-15):
    """DAC check figures whose ratios are the measured weights and gains exactly."""
    found = {}
    for side in cdac.SIDES:
        weights = measured.sides[side].weights
        totals = {core.DAC_PREFIX + cdac.bottom(side, name): weights[cdac.control(side, name)] * total
                  for name, *_ in cdac.switched(scheme)}
        figure = dac.Figures(f"top{side}", 0.0, 0.0, totals)
        figure.array = sum(totals.values())
        figure.other_mims = measured.sides[side].fixed * total
        figure.parasitic = total - figure.array - figure.other_mims - loop_weights.DEVICES
        found[side] = figure
    return found


@pytest.mark.parametrize("factor, code", [(1.0, 0), (2.0, 1)])
def test_bench_check_fails_beyond_the_devices_share(tmp_path, monkeypatch, capsys, scheme, factor, code):
    figures = figures_for(loop_weights.parse(VALUES, scheme, 1.2), scheme)
    figures["n"].totals["xdac_bpn5_vdd"] *= factor
    monkeypatch.setattr(loop_weights, "check_figures", lambda netlist, scheme: figures)
    monkeypatch.setattr(loop_weights, "run_ngspice", lambda folder, deck, outputs: [VALUES])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_weights.main(["--check"]) == code
    printed = capsys.readouterr()
    limit = loop_weights.tolerance(figures) * 100
    if code:
        assert re.search(rf"cn5_vdd is -50.000 % off the DAC check, beyond {limit:.3f} %", printed.err)
    else:
        assert re.fullmatch(rf"worst \w+: [-+]0.000 % against \+/-{limit:.3f} %", printed.out.splitlines()[-1])


def test_bench_exits_non_zero_without_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert loop_weights.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# the extracted core at typical against the DAC check

@pytest.fixture(scope="module")
def typical(tmp_path_factory, scheme):
    """One transient of the extracted core at typical, and the DAC check's figures of the same netlist."""
    made(EXTRACTED)
    folder = tmp_path_factory.mktemp("loop_weights")
    models = folder / "header.spice"
    models.write_text(header(TYPICAL))
    measured = loop_weights.measure(models, ROOT / EXTRACTED, TYPICAL.vdd, folder, scheme)
    return measured, loop_weights.check_figures(ROOT / EXTRACTED, scheme)


def test_typical_weights_agree_with_the_dac_check(typical, scheme):
    measured, figures = typical
    rows = loop_weights.compare(measured, figures, scheme)
    assert [row.name for row in rows] == core.ports(scheme)[7:20] + ["gain_p"] + core.ports(scheme)[20:33] + ["gain_n"]
    limit = loop_weights.tolerance(figures)
    assert 0.015 < limit < 0.025
    worst = loop_weights.worst(rows)
    assert abs(worst.error) <= limit, f"{worst.name}: {worst.measured:.6f} against {worst.expected:.6f}"


def test_typical_comparison_catches_a_doubled_or_swapped_group(typical, scheme):
    measured, figures = typical
    limit = loop_weights.tolerance(figures)

    doubled = copy.deepcopy(measured)
    doubled.sides["n"].weights["cn4_vdd"] *= 2
    worst = loop_weights.worst(loop_weights.compare(doubled, figures, scheme))
    assert worst.name == "cn4_vdd" and worst.error > limit

    swapped = copy.deepcopy(measured)
    weights = swapped.sides["p"].weights
    weights["cp2_vss"], weights["cp3_vss"] = weights["cp3_vss"], weights["cp2_vss"]
    worst = loop_weights.worst(loop_weights.compare(swapped, figures, scheme))
    assert worst.name == "cp3_vss" and worst.error > limit


def test_typical_plates_sample_mid_supply_and_the_fixed_unit_weighs_a_unit(typical):
    measured, _ = typical
    for side in cdac.SIDES:
        found = measured.sides[side]
        assert found.plate == pytest.approx(TYPICAL.vdd / 2, abs=2e-3)
        assert 0.85 < found.gain < 0.95
        assert found.fixed == pytest.approx(found.weights[f"c{side}7_vss"], rel=0.02)
