import re
import tomllib
from dataclasses import replace

import klayout.db as db
import pytest

from hearthlay import gallery, tech

PRIMITIVES = ["nmos", "pmos", "short_nmos", "short_pmos", "ptap", "ntap", "ring_p", "ring_n", "pair_abba",
              "pair_abab", "mirror", "symmetric", "switch"]

# case, its size, the values stepped down by one grid step, and the rule that refuses the smaller size
FLOORS = [
    ("lib_ptap_least", {"w": 0.44, "l": 0.44}, ["w"], "pSD.k"),
    ("lib_ptap_narrow", {"w": 0.3, "l": 0.635}, ["l"], "pSD.k"),
    ("lib_ntap_least", {"w": 0.35, "l": 0.35}, ["w"], "Act.d"),
    ("lib_ntap_narrow", {"w": 0.3, "l": 0.41}, ["l"], "Act.d"),
    ("lib_ring_p_least", {"w": 0.56, "l": 0.56}, ["w", "l"], "pSD.l"),
    ("lib_ring_p_narrow", {"w": 0.37, "l": 0.87}, ["w"], "pSD.b"),
    ("lib_ring_n_least", {"w": 0.39, "l": 0.39}, ["w", "l"], "Act.e"),
    ("lib_ring_n_narrow", {"w": 0.21, "l": 0.715}, ["l"], "Act.e"),
    ("lib_short_nmos_least", {"w": 0.15, "l": 0.3}, ["l"], "Gat.d, Cnt.f"),
    ("lib_short_pmos_least", {"w": 0.15, "l": 0.3}, ["l"], "Gat.d, Cnt.f"),
    ("lib_nmos_least", {"w": 0.15, "l": 0.13}, ["w"], "Act.a"),
    ("lib_pmos_least", {"w": 0.15, "l": 0.13}, ["w"], "Act.a"),
]


def case_named(name):
    found = [entry for entry in gallery.CASES if entry.name == name]
    assert len(found) == 1, name
    return found[0]


def stepped(entry, keys):
    size = dict(entry.size)
    for key in keys:
        size[key] = round(size[key] - tech.GRID / 1000, 3)
    return replace(entry, size=size)


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(gallery.config_text())


def test_config_check_passes(capsys):
    assert gallery.main(["config", "--check"]) == 0
    assert gallery.CONFIG.read_text() == gallery.config_text()
    assert f"{len(gallery.CASES)} cases" in capsys.readouterr().out


def test_config_lists_every_case_once(config):
    assert config["kind"] == "cells"
    names = [cell["name"] for cell in config["cell"]]
    assert names == [entry.name for entry in gallery.CASES]
    assert len(set(names)) == len(names)
    assert all(cell["row"] is False for cell in config["cell"])


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_every_primitive_has_least_typical_and_large(primitive):
    grades = {entry.name.removeprefix(f"lib_{primitive}_") for entry in gallery.CASES if entry.primitive == primitive}
    assert {"least", "typical", "large"} <= grades


def test_gallery_holds_no_other_primitive():
    assert {entry.primitive for entry in gallery.CASES} == set(PRIMITIVES)


def test_build_writes_every_case(tmp_path, config):
    written = gallery.build(tmp_path)
    assert len(written) == 2 * len(gallery.CASES)
    ports = {cell["name"]: cell["ports"] for cell in config["cell"]}
    for entry in gallery.CASES:
        spice = tmp_path / "spice" / f"{entry.name}.spice"
        lines = spice.read_text().splitlines()
        assert lines[0] == f".subckt {entry.name} {ports[entry.name]}", entry.name
        assert lines[-1] == f".ends {entry.name}"
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{entry.name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [entry.name]


@pytest.mark.parametrize("name, size, keys, rule", FLOORS, ids=[row[0] for row in FLOORS])
def test_least_cases_sit_on_the_floors(name, size, keys, rule):
    entry = case_named(name)
    assert {key: entry.size[key] for key in size} == size
    gallery.draw(entry, tech.new_layout())
    under = stepped(entry, keys)
    with pytest.raises(tech.RuleError, match=re.escape(f"({rule})")):
        gallery.draw(under, tech.new_layout())


def test_unknown_primitive_is_refused():
    entry = gallery.Case("lib_widget_least", "widget", {"w": 1.0, "l": 1.0})
    with pytest.raises(tech.RuleError, match=r"^case lib_widget_least: unknown primitive 'widget'"):
        gallery.draw(entry, tech.new_layout())


def test_bad_size_names_the_case(tmp_path):
    entry = gallery.Case("lib_bad", "ptap", {"w": 0.3, "l": 0.3})
    with pytest.raises(tech.RuleError, match=r"^case lib_bad: ptap w = 0.3 um by l = 0.3 um .*\(Act\.d\)"):
        gallery.build(tmp_path, [entry])
    assert not (tmp_path / "gds" / "lib_bad.gds").exists()
