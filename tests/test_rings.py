import klayout.db as db
import pytest

from hearthlay import devices, structures, tech
from hearthlay.checks import rings
from hearthlay.shapes import Canvas


def cut(canvas, box):
    """Remove box from the ring's Activ and Metal1."""
    for name in ("Activ", "Metal1"):
        index = canvas.index(name)
        region = db.Region(canvas.cell.shapes(index)) - db.Region(box)
        canvas.cell.shapes(index).clear()
        canvas.cell.shapes(index).insert(region)


def write(tmp_path, gaps=(None,), name="block", with_device=True):
    """A top cell with one device inside each ring; gaps[i] is a gap width in nm cut from ring i's left side."""
    layout = tech.new_layout()
    top = Canvas(layout, name)
    device = devices.mos(layout, "nmos", 1.0, 0.13)
    for index, gap in enumerate(gaps):
        x = index * 20000
        if with_device:
            top.place(device.canvas, x, 0)
        inner = device.box.moved(x, 0).enlarged(600, 600)
        guard = structures.ring(layout, "p", inner, "vss", f"p_{index}")
        if gap is not None:
            middle = (inner.bottom + inner.top) // 2
            middle -= middle % tech.GRID
            cut(guard.canvas, db.Box(guard.outer.left, middle, inner.left, middle + gap))
        top.place(guard.canvas)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    findings, count = rings.check_layout(write(tmp_path))
    assert count == 1 and findings == []


def test_gap_of_one_grid_step_fails(tmp_path):
    findings, _ = rings.check_layout(write(tmp_path, gaps=(tech.GRID,)))
    assert {finding.what for finding in findings} == {"open ring (Activ)", "open ring (Metal1)"}
    assert all(finding.place[0] < 0 for finding in findings)


def test_gap_just_under_least_space_is_a_gap(tmp_path):
    gap = tech.nm("Act_b") - tech.GRID
    findings, _ = rings.check_layout(write(tmp_path, gaps=(gap,)))
    assert any(finding.what == "open ring (Activ)" for finding in findings)


@pytest.mark.parametrize("gaps, open_ring", [((tech.GRID, None), "ring_p_0"), ((None, tech.GRID), "ring_p_1")])
def test_two_rings_are_both_judged(tmp_path, gaps, open_ring):
    findings, count = rings.check_layout(write(tmp_path, gaps=gaps))
    assert count == 2
    assert {finding.ring for finding in findings} == {open_ring}


def test_ring_around_nothing_fails(tmp_path):
    findings, _ = rings.check_layout(write(tmp_path, with_device=False))
    assert findings and all(finding.what.startswith("empty ring") for finding in findings)


def test_layout_without_ring_fails(tmp_path):
    layout = tech.new_layout()
    top = Canvas(layout, "bare")
    top.place(devices.mos(layout, "nmos", 1.0, 0.13).canvas)
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(rings.CheckError, match=r"no guard ring"):
        rings.check_layout(path)


def test_garbled_and_missing_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(rings.CheckError, match=r"not a readable layout"):
        rings.check_layout(garbled)
    with pytest.raises(rings.CheckError, match=r"no layout"):
        rings.check_layout(tmp_path / "absent.gds")


def test_command_prints_open_ring_and_fails(tmp_path, capsys):
    assert rings.main([str(write(tmp_path, gaps=(tech.GRID,)))]) == 1
    assert "open ring" in capsys.readouterr().out
    assert rings.main([str(write(tmp_path, name="clean"))]) == 0
