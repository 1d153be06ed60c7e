import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
GRID = 5  # nm
DBU = 0.001  # um per database unit


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


class KitError(RuntimeError):
    pass


class RuleError(ValueError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's layer map and rule file cannot be read")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under PDK_ROOT ({root})")
    return path


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no file {relative}")
    return path


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """{'Activ.drawing': (1, 0), ...} from the kit's KLayout layer properties."""
    path = kit_file("libs.tech/klayout/tech/sg13g2.lyp", kit)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: not a layer properties file ({error})") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        found.setdefault(name.strip(), (int(number), int(datatype)))
    if "Activ.drawing" not in found:
        raise KitError(f"{path}: no Activ.drawing layer")
    return found


def layer(name, purpose="drawing", kit=KIT):
    key = f"{name}.{purpose}"
    try:
        return layers(kit)[key]
    except KeyError:
        raise KitError(f"the kit's layer map has no layer {key}") from None


@lru_cache(maxsize=None)
def rules(kit=KIT):
    path = kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", kit)
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError) as error:
        raise KitError(f"{path}: not the kit's rule file ({error})") from None
    return values


def rule(name, kit=KIT):
    """A rule value in um, as named in the kit's rule file (Cnt_a, M1_b, ...)."""
    try:
        return float(rules(kit)[name])
    except KeyError:
        raise KitError(f"the kit's rule file has no rule {name}") from None


def nm(rule_name, kit=KIT):
    return round(rule(rule_name, kit) * 1000)


def snap_up(value_nm):
    return -(-value_nm // GRID) * GRID


def to_nm(microns, what):
    """microns on the 5 nm grid, as integer nm; off-grid values are refused."""
    value = round(microns * 1000, 3)
    if abs(value - round(value)) > 1e-6 or round(value) % GRID:
        raise RuleError(f"{what} = {microns} um is off the {GRID} nm grid")
    return int(round(value))


# rule values in nm, by the kit's rule names
def mos_rules(kit=KIT):
    return {
        "active_width": nm("Act_a", kit),
        "active_space": nm("Act_b", kit),
        "gate_length": nm("Gat_a1", kit),
        "gate_space": nm("Gat_b", kit),
        "poly_to_active": nm("Gat_d", kit),
        "endcap": 180 if "Gat_c" not in rules(kit) else nm("Gat_c", kit),
        "cont": nm("Cnt_a", kit),
        "cont_space": nm("Cnt_b", kit),
        "active_cont": nm("Cnt_c", kit),
        "poly_cont": nm("Cnt_d", kit),
        "poly_cont_active": nm("Cnt_e", kit),
        "cont_gate": nm("Cnt_f", kit),
        "m1_width": nm("M1_a", kit),
        "m1_space": nm("M1_b", kit),
        "m1_end": nm("M1_c1", kit),
        "psd_gate": nm("pSD_i", kit),
        "psd_active": nm("pSD_c", kit),
        "psd_nfet_gate": nm("pSD_j", kit),
        "psd_space": nm("pSD_d", kit),
        "nwell_active": nm("NW_c", kit),
        "nwell_nactive": nm("NW_d", kit),
        "nwell_tap": nm("NW_e", kit),
        "nwell_ptap": nm("NW_f", kit),
        "nwell_width": nm("NW_a", kit),
        "nwell_space": nm("NW_b", kit),
    }


def metal_rules(index, kit=KIT):
    """width, space, wide-line space (nm) and the via below's size, space and enclosure, for Metal1 to Metal5."""
    if index == 1:
        return {"width": nm("M1_a", kit), "space": nm("M1_b", kit), "wide_space": nm("M1_e", kit),
                "wide": nm("M1_e_w", kit), "end": nm("M1_c1", kit)}
    values = rules(kit)
    width = values.get(f"M{index}_a", values.get("Mn_a"))
    space = values.get(f"M{index}_b", values.get("Mn_b"))
    wide_space = values.get(f"M{index}_e", values.get("Mn_e"))
    wide = values.get(f"M{index}_e_w", values.get("Mn_e_w"))
    if None in (width, space, wide_space, wide):
        raise KitError(f"the kit's rule file lacks the Metal{index} width or space rules")
    return {"width": round(width * 1000), "space": round(space * 1000), "wide_space": round(wide_space * 1000),
            "wide": round(wide * 1000), "end": nm("V1_c1", kit)}


def via_rules(index, kit=KIT):
    """Via<index> joins Metal<index> to Metal<index + 1>; index 0 is Cont, 5 is TopVia1 and 6 is TopVia2."""
    if index == 0:
        return {"size": nm("Cnt_a", kit), "space": nm("Cnt_b", kit), "below": nm("Cnt_c", kit), "above": nm("M1_c", kit),
                "above_end": nm("M1_c1", kit)}
    if index in (5, 6):
        name = f"TV{index - 4}"
        return {"size": nm(f"{name}_a", kit), "space": nm(f"{name}_b", kit), "below": nm(f"{name}_c", kit),
                "below_end": nm(f"{name}_c", kit), "above": nm(f"{name}_d", kit), "above_end": nm(f"{name}_d", kit)}
    values = rules(kit)
    name = "V1" if index == 1 else "Vn"
    size, space = values.get(f"V{index}_a", values.get(f"{name}_a")), values.get(f"V{index}_b", values.get(f"{name}_b"))
    below, below_end = values.get(f"V{index}_c", values.get(f"{name}_c")), values.get(f"V{index}_c1", values.get(f"{name}_c1"))
    if None in (size, space, below, below_end):
        raise KitError(f"the kit's rule file lacks the Via{index} rules")
    return {"size": round(size * 1000), "space": round(space * 1000), "below": round(below * 1000),
            "below_end": round(below_end * 1000), "above": 5, "above_end": 50}


def mim_floor(kit=KIT):
    """Smallest legal square MIM side in nm: the larger of MIM.a and the root of MIM.f, on the grid."""
    values = rules(kit)
    width, area = values.get("Mim_a"), values.get("Mim_f")
    if width is None or area is None:
        raise KitError("the kit's rule file lacks MIM.a or MIM.f")
    side = snap_up(round(width * 1000))
    while side * side < round(area * 1e6):
        side += GRID
    return side


def mim_rules(kit=KIT):
    """MIM and Vmim rule values in nm (areas in nm2), and the TopMetal1 rules that a top plate meets."""
    values = rules(kit)
    missing = [name for name in ("Mim_a", "Mim_b", "Mim_c", "Mim_d", "Mim_e", "Mim_f", "Mim_g", "TV1_a", "TV1_b",
                                 "TV1_d", "TM1_a", "TM1_b") if name not in values]
    if missing:
        raise KitError(f"the kit's rule file lacks {', '.join(missing)}")
    return {
        "width": nm("Mim_a", kit),
        "space": nm("Mim_b", kit),
        "bottom_enclosure": nm("Mim_c", kit),
        "via_enclosure": nm("Mim_d", kit),
        "top_space": nm("Mim_e", kit),
        "least_area": round(values["Mim_f"] * 1e6),
        "largest_area": round(values["Mim_g"] * 1e6),
        "via": nm("TV1_a", kit),
        "via_space": nm("TV1_b", kit),
        "top_via_enclosure": nm("TV1_d", kit),
        "top_width": nm("TM1_a", kit),
        "top_metal_space": nm("TM1_b", kit),
        "via4_space": magic_spacing("mimcap", "via4/m5", kit),
    }


@lru_cache(maxsize=None)
def magic_spacing(first, second, kit=KIT):
    """A spacing rule in nm from the kit's Magic DRC deck, for rules that its KLayout rule file does not hold."""
    path = kit_file("libs.tech/magic/ihp-sg13g2-drc.tech", kit)
    found = re.search(rf"^\s*spacing\s+{re.escape(first)}\s+{re.escape(second)}\s+(\d+)\b", path.read_text(), re.M)
    if not found:
        raise KitError(f"{path}: no spacing rule from {first} to {second}")
    return int(found[1])


def area_rules(kit=KIT):
    """Least areas in nm2 that the deck sets on taps and rings, and the implant's margins and space in nm."""
    values = rules(kit)
    missing = [name for name in ("Act_d", "Act_e", "pSD_k", "pSD_l", "pSD_c1", "pSD_b") if name not in values]
    if missing:
        raise KitError(f"the kit's rule file lacks {', '.join(missing)}")
    return {
        "active": round(values["Act_d"] * 1e6),
        "active_hole": round(values["Act_e"] * 1e6),
        "implant": round(values["pSD_k"] * 1e6),
        "implant_hole": round(values["pSD_l"] * 1e6),
        "implant_margin": nm("pSD_c1", kit),
        "implant_space": nm("pSD_b", kit),
    }


def short_gate_floor(kit=KIT):
    """Least gate length in nm of a short device: its neck down to the gate contact, Cnt.a with Cnt.d each side."""
    return nm("Cnt_a", kit) + 2 * nm("Cnt_d", kit)
