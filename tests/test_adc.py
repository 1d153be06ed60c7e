from pathlib import Path

import klayout.db as db
import pytest

from benches.studies import wiring as study
from hearthlay import tech
from hearthlay.checks import wiring
from hearthlay.shapes import METALS
from sar8 import adc, build, core, logic, switching
from signoff_cell import made

ROOT = Path(__file__).resolve().parents[1]
JOINED = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def labels(cell):
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (layout.get_info(index), shape.text.position())
    return found


def mirrored(box):
    return db.Box(-box.right, box.bottom, -box.left, box.top)


@pytest.fixture(scope="module")
def sizes():
    found = adc.load_sizes(folder=ROOT / "build")
    for path in (found["core_gds"], found["logic_gds"]):
        made(path.relative_to(ROOT))
    return found


@pytest.fixture(scope="module")
def drawn(sizes):
    return adc.layout(sizes, tech.new_layout())


@pytest.fixture(scope="module")
def nets(drawn):
    """The drawn ADC flattened and its metal joined through the vias: a net at a point on a metal."""
    layout = tech.new_layout()
    flat = layout.create_cell("flat")
    flat.copy_tree(drawn.canvas.cell)
    flat.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = {name: extractor.make_layer(layout.layer(*tech.layer(name)), name) for name in JOINED}
    for name in JOINED:
        extractor.connect(layers[name])
    for lower, via, upper in zip(JOINED[0::2], JOINED[1::2], JOINED[2::2]):
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    extractor.extract_netlist()

    def probe(metal, point):
        net = extractor.probe_net(layers[metal], point)
        return net.cluster_id if net else None

    return probe


# netlist

def test_ports_follow_the_plan():
    assert adc.PORTS == ["vdd", "vss", "vinp", "vinn", "clk", "pd", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0",
                         "done"]


def test_the_adc_places_the_core_and_the_loop_on_their_ports(sizes):
    scheme = sizes["scheme"]
    cell = adc.subckt(sizes)
    by_model = {instance.model: instance for instance in cell.instances}
    assert set(by_model) == {core.NAME, logic.NAME}
    assert by_model[core.NAME].nets == core.ports(scheme)
    assert by_model[logic.NAME].nets == logic.build(scheme).ports
    assert all(not instance.params for instance in cell.instances)


def test_the_loop_drives_every_control_and_the_comparator_clock(sizes):
    controls = [port for port, *_ in logic.controls(sizes["scheme"])]
    assert adc.shared(sizes["scheme"]) == ["vdd", "vss", "clk", "pd", "ck", *controls, "outp", "outn"]


def test_the_subcircuits_hold_the_core_below_and_leave_the_loop_to_its_own_netlist(sizes):
    names = [cell.name for cell in adc.cells(sizes)]
    assert names[-1] == adc.NAME
    assert core.NAME in names and logic.NAME not in names


# layout

def test_every_port_is_a_labelled_pin_of_the_top_cell(drawn):
    found = labels(drawn.canvas.cell)
    assert set(found) == set(adc.PORTS)
    layout = drawn.canvas.layout
    for net, (info, spot) in found.items():
        metal = next(name for name in METALS if tech.layer(name, "text") == (info.layer, info.datatype))
        pins = db.Region(drawn.canvas.cell.shapes(layout.layer(*tech.layer(metal, "pin"))))
        assert not pins.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))).is_empty(), net


def test_placed_cells_lose_their_labels(drawn):
    for placed in (drawn.core, drawn.logic):
        assert not labels(placed.cell)
        layout = placed.cell.layout()
        for metal in METALS:
            assert placed.cell.shapes(layout.layer(*tech.layer(metal, "pin"))).is_empty()


def test_every_shared_net_reaches_both_cells_and_no_two_meet(drawn, nets, sizes):
    found = {}
    for net in adc.shared(sizes["scheme"]):
        at_core = nets(drawn.core.pins[net][0], drawn.core.pin(net).center())
        at_logic = nets(drawn.logic.pins[net][0], drawn.logic.pin(net).center())
        assert at_core is not None and at_core == at_logic, net
        found[net] = at_core
    assert len(set(found.values())) == len(found)


def test_every_port_reaches_its_cells(drawn, nets):
    for net, (info, spot) in labels(drawn.canvas.cell).items():
        metal = next(name for name in METALS if tech.layer(name, "text") == (info.layer, info.datatype))
        at_port = nets(metal, spot)
        for placed in (drawn.core, drawn.logic):
            if net in placed.pins:
                assert nets(placed.pins[net][0], placed.pin(net).center()) == at_port, f"{net} in {placed.cell.name}"


def test_each_control_pair_drops_from_the_core_as_mirror_images_to_one_track(drawn, sizes):
    bottom = drawn.core.box.bottom
    for p_net, n_net in adc.pairs(sizes["scheme"]):
        assert drawn.tracks[p_net] == drawn.tracks[n_net]
        drops = {net: sorted(box for metal, box in drawn.routes[net] if metal == "Metal2" and box.top >= bottom)
                 for net in (p_net, n_net)}
        assert drops[p_net] and sorted(mirrored(box) for box in drops[p_net]) == drops[n_net], p_net


def test_comparator_outputs_are_routed_as_mirror_images_above_the_channel(drawn):
    bottom = drawn.core.box.bottom
    shapes = {net: sorted((layer, box) for layer, box in drawn.routes[net] if box.bottom >= bottom)
              for net in ("outp", "outn")}
    assert shapes["outp"]
    assert sorted((layer, mirrored(box)) for layer, box in shapes["outp"]) == shapes["outn"]


def test_the_comparator_clock_comes_down_the_axis(drawn):
    top = drawn.core.box.top
    inside = [box for layer, box in drawn.routes["ck"] if box.bottom < top and box.top > top - 20000
              and layer == "Metal5"]
    assert inside and all(box.center().x == 0 for box in inside)


# refusals

def test_a_missing_built_core_is_refused(tmp_path):
    sizes = adc.load_sizes(folder=tmp_path)
    with pytest.raises(tech.RuleError, match=r"no built sar8_core at .*sar8_core-plain\.gds; the ADC places built "
                                             r"cells only, so python3 -m sar8\.build sar8_core --switch plain must"):
        adc.layout(sizes, tech.new_layout())


def test_a_core_without_a_port_label_is_refused(tmp_path, sizes):
    layout = tech.new_layout()
    layout.read(str(sizes["core_gds"]))
    cell = layout.cell(core.NAME)
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text.string == "ck":
                cell.shapes(index).erase(shape)
    path = tmp_path / "gds" / sizes["core_gds"].name
    path.parent.mkdir()
    layout.write(str(path))
    with pytest.raises(tech.RuleError, match=r"sar8_core has no pin ck, which the ADC wires"):
        adc.layout(dict(sizes, core_gds=path), tech.new_layout())


def test_a_loop_whose_cells_share_a_name_with_the_core_is_refused(tmp_path, sizes):
    layout = tech.new_layout()
    layout.read(str(sizes["logic_gds"]))
    layout.cell("sg13g2_inv_1").name = "sar8_cdac"
    path = tmp_path / "sar8_logic.gds"
    layout.write(str(path))
    with pytest.raises(tech.RuleError, match=r"holds cells named as cells already placed \(sar8_cdac\)"):
        adc.layout(dict(sizes, logic_gds=path), tech.new_layout())


def test_the_build_writes_the_layout_and_the_subcircuit(tmp_path, sizes):
    (tmp_path / "gds").mkdir()
    for path in (sizes["core_gds"], sizes["logic_gds"]):
        (tmp_path / "gds" / path.name).write_bytes(path.read_bytes())
    gds, subckt = build.build(adc.NAME, tmp_path)
    assert gds == tmp_path / "gds" / "sar8_adc.gds" and gds.is_file()
    assert f".subckt {adc.NAME} {' '.join(adc.PORTS)}\n" in subckt.read_text()


def test_the_dac_check_names_the_plates_as_the_extraction_does():
    found = adc.sides(switching.load())
    assert found[0].startswith("xcore_topp=xcore_xdac_bpp1_vss:32,xcore_xdac_bpp1_vdd:32,")
    assert found[1].startswith("xcore_topn=xcore_xdac_bpn1_vss:32,")


# the extracted ADC's wiring

def flat_netlist(path, name, nets, farads):
    lines = [f".subckt {name} vdd vss", *[f"Cw{k} {net} vss {farads}" for k, net in enumerate(nets)], ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return wiring.read(path)


def routed_nets(scheme):
    return [net for pair in adc.pairs(scheme) for net in pair] + ["outp", "outn", "ck"]


def device_table(path, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - net", "     - devices (fF)", "     - wiring (fF)"]
    for net, value in rows:
        lines += [f"   * - ``{net}``", f"     - {value}", "     - 1.00"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_wiring_table_leaves_the_routing_what_the_cells_alone_do_not_carry(tmp_path):
    scheme = switching.load()
    nets = routed_nets(scheme)
    found = [flat_netlist(tmp_path / f"{name}.spice", name, nets, value)
             for name, value in ((adc.NAME, "10f"), (core.NAME, "2f"), (logic.NAME, "3f"))]
    devices = adc.read_devices(device_table(tmp_path / "devices.txt", [(net, "4.50") for net in nets]))
    text = adc.wiring_table(*found, scheme, devices)
    assert "   * - ``cp1_vss``\n     - 4.50\n     - 10.00\n     - 2.00\n     - 3.00\n     - 5.00" in text
    assert text.count("   * - ``") == len(nets) == 29


def test_the_wiring_table_takes_its_nets_from_the_study():
    scheme = switching.load()
    assert study.adc_nets() == tuple(routed_nets(scheme))


def test_the_wiring_table_names_a_net_the_extraction_lacks(tmp_path):
    scheme = switching.load()
    nets = routed_nets(scheme)
    whole = flat_netlist(tmp_path / "adc.spice", adc.NAME, nets, "10f")
    short = flat_netlist(tmp_path / "core.spice", core.NAME, [net for net in nets if net != "ck"], "2f")
    devices = dict.fromkeys(nets, 1e-15)
    with pytest.raises(wiring.CheckError, match=r"core\.spice: no net ck in sar8_core"):
        adc.wiring_table(whole, short, whole, scheme, devices)
    del devices["ck"]
    with pytest.raises(wiring.CheckError, match=r"the device table gives no figure for ck$"):
        adc.wiring_table(whole, whole, whole, scheme, devices)


def test_a_missing_device_table_is_refused(tmp_path):
    with pytest.raises(wiring.CheckError, match=r"no device table at .*absent\.txt"):
        adc.read_devices(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new, message", [
    ("- 4.50", "- 4.5x", r"line 8: '4\.5x' on ck is not a capacitance in fF"),
    ("- 4.50", "- -1.00", r"line 8: '-1\.00' on ck is not a capacitance in fF"),
    ("     - 1.00\n", "", r"line 7: the row of ck has 2 cells, not 3"),
    ("- devices (fF)", "- devices", r"no table with a 'devices \(fF\)' column"),
])
def test_a_garbled_device_table_is_refused(tmp_path, old, new, message):
    path = device_table(tmp_path / "devices.txt", [("ck", "4.50")])
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(wiring.CheckError, match=message):
        adc.read_devices(path)


def test_the_command_refuses_a_missing_device_table(tmp_path, capsys):
    nets = routed_nets(switching.load())
    paths = []
    for name in (adc.NAME, core.NAME, logic.NAME):
        flat_netlist(tmp_path / f"{name}.spice", name, nets, "1f")
        paths.append(str(tmp_path / f"{name}.spice"))
    assert adc.main(["wiring", *paths, "--devices", str(tmp_path / "absent.txt")]) == 1
    assert "error: no device table at" in capsys.readouterr().err
