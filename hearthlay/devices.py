from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .shapes import Canvas, min_area

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
STRAP = 290  # nm, a strap takes a Via1 with its end enclosure


@dataclass
class Device:
    """A drawn device: its cell, its M1 terminals and the line that describes it."""
    canvas: Canvas
    kind: str
    terminals: dict
    params: dict = field(default_factory=dict)

    @property
    def cell(self):
        return self.canvas.cell

    @property
    def box(self):
        return self.cell.bbox()


def min_finger_width(kit=tech.KIT):
    """Least finger width in nm: Act.a. A finger narrower than contacted_width is drawn as a dog bone."""
    return tech.nm("Act_a", kit)


def contacted_width(kit=tech.KIT):
    """Least Activ width in nm that holds a contact: Cnt.a inside Cnt.c on both sides."""
    return tech.nm("Cnt_a", kit) + 2 * tech.nm("Cnt_c", kit)


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def check_mos(kind, w, l, fingers, units=None):
    """The finger width and gate length in nm; with units, w is a pair side's total width over that many devices."""
    if kind not in MODELS:
        raise tech.RuleError(f"unknown device kind {kind!r}; known kinds are {', '.join(MODELS)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise tech.RuleError(f"fingers = {fingers!r}: a device has a whole number of fingers, at least 1")
    length = tech.to_nm(l, "l")
    rule = "Gat_a1" if kind == "nmos" else "Gat_a2"
    if length < tech.nm(rule):
        raise tech.RuleError(f"l = {l} um is under the kit's least gate length {tech.rule(rule)} um ({rule.replace('_', '.')})")
    total = round(w * 1000, 3)
    finger = total / (fingers * (units or 1))
    if units is None:
        split = f"w = {w} um over {plural(fingers, 'finger')}"
    else:
        split = f"w = {w} um a side over {plural(units, 'unit')} of {plural(fingers, 'finger')}"
    if abs(finger - round(finger)) > 1e-6 or round(finger) % tech.GRID:
        raise tech.RuleError(f"{split} gives {finger / 1000:g} um a finger, off the {tech.GRID} nm grid")
    least = min_finger_width()
    if round(finger) < least:
        raise tech.RuleError(f"{split} gives {finger / 1000:g} um a finger, under the least Activ width "
                             f"{least / 1000:g} um (Act.a)")
    return round(finger), length


def mos(layout, kind, w, l, fingers=1, name=None, short=False):
    """A thin-oxide MOS: vertical gates, source strips joined below, drain strips above, gates joined at the bottom.

    Terminals are horizontal Metal1 straps: 's' and 'g' below the channel, 'd' above it. A short device has one
    finger, straps only over its source strip, its drain strip and its gate contact, and a gate that narrows
    below the channel to that contact, which keeps a long gate's poly and metal off the field. A finger under
    contacted_width is a dog bone: the Activ widens round each contact, Gat.d from the gate.
    """
    finger, length = check_mos(kind, w, l, fingers)
    if short and fingers != 1:
        raise tech.RuleError(f"a short device has one finger, not {fingers}")
    if short and length < tech.short_gate_floor():
        neck = tech.short_gate_floor()
        raise tech.RuleError(f"short {kind} l = {l} um is under its gate contact's neck {neck / 1000:g} um (Cnt.a with "
                             "Cnt.d each side), which would lie beside the channel (Gat.d, Cnt.f)")
    r = tech.mos_rules()
    name = name or f"{kind}_w{round(w * 1000)}_l{length}_f{fingers}" + ("_short" if short else "")
    canvas = Canvas(layout, name)

    bone = finger < contacted_width()
    cont_gate = max(r["cont_gate"], r["poly_to_active"] + r["active_cont"]) if bone else r["cont_gate"]
    end = r["active_cont"] + r["cont"] + cont_gate
    inner = 2 * cont_gate + r["cont"]
    pitch = length + inner
    width = 2 * end + fingers * length + (fingers - 1) * inner
    canvas.rect("Activ", 0, 0, width, finger)

    # contacts and strips
    count = max(1, (finger - 2 * r["active_cont"] + r["cont_space"]) // (r["cont"] + r["cont_space"]))
    span = count * r["cont"] + (count - 1) * r["cont_space"]
    low = (finger - span) // 2
    low -= low % tech.GRID
    high = low + span
    gap = r["m1_space"]
    source_top = low - r["m1_end"] - gap
    source_bottom = source_top - STRAP
    drain_bottom = high + r["m1_end"] + gap
    drain_top = drain_bottom + STRAP
    strips = []
    for index in range(fingers + 1):
        x0 = r["active_cont"] if index == 0 else end + length + (index - 1) * pitch + cont_gate
        if bone:
            canvas.rect("Activ", x0 - r["active_cont"], low - r["active_cont"], x0 + r["cont"] + r["active_cont"],
                        high + r["active_cont"])
        for row in range(count):
            y = low + row * (r["cont"] + r["cont_space"])
            canvas.rect("Cont", x0, y, x0 + r["cont"], y + r["cont"])
        if index % 2 == 0:
            canvas.rect("Metal1", x0, source_bottom, x0 + r["cont"], high + r["m1_end"])
        else:
            canvas.rect("Metal1", x0, low - r["m1_end"], x0 + r["cont"], drain_top)
        strips.append(x0)

    # gates and their bar
    gate_top = source_bottom - gap
    gate_bottom = gate_top - STRAP
    cut_bottom = (gate_top + gate_bottom) // 2 - r["cont"] // 2
    cut_bottom -= cut_bottom % tech.GRID
    bar_bottom = cut_bottom - r["poly_cont"]
    bar_top = cut_bottom + r["cont"] + r["poly_cont"]
    first, last = end, end + (fingers - 1) * pitch + length
    middle = (first + last) // 2
    pad = r["cont"] // 2 + r["poly_cont"]
    if short:
        middle -= middle % tech.GRID
        bar_left, bar_right = middle - pad, middle + pad
        canvas.rect("GatPoly", first, -r["endcap"], last, finger + r["endcap"])
        canvas.rect("GatPoly", bar_left, bar_bottom, bar_right, 0)
    else:
        for index in range(fingers):
            x = end + index * pitch
            canvas.rect("GatPoly", x, bar_bottom, x + length, finger + r["endcap"])
        bar_left = min(first, middle - pad)
        bar_right = max(last, middle + pad)
        bar_left -= bar_left % tech.GRID
        bar_right = tech.snap_up(bar_right)
    canvas.rect("GatPoly", bar_left, bar_bottom, bar_right, bar_top)
    canvas.cuts("Cont", bar_left + r["poly_cont"], cut_bottom, bar_right - r["poly_cont"], cut_bottom + r["cont"],
                r["cont"], r["cont_space"])

    if short:
        # each strap just covers its strip or contact, wide enough for M1.d
        reach = tech.snap_up(-(-min_area(1) // (2 * STRAP)))
        def strap(x, bottom, top):
            return canvas.rect("Metal1", x - reach, bottom, x + reach, top)
        source, drain = strips[0] + r["cont"] // 2, strips[1] + r["cont"] // 2
        terminals = {"d": strap(drain, drain_bottom, drain_top), "s": strap(source, source_bottom, source_top),
                     "g": strap(middle, gate_bottom, gate_top)}
    else:
        left, right = min(0, bar_left), max(width, bar_right)
        terminals = {
            "d": canvas.rect("Metal1", left, drain_bottom, right, drain_top),
            "s": canvas.rect("Metal1", left, source_bottom, right, source_top),
            "g": canvas.rect("Metal1", left, gate_bottom, right, gate_top),
        }

    if kind == "pmos":
        active = db.Region(canvas.cell.shapes(canvas.index("Activ"))).bbox()
        canvas.rect("pSD", -r["psd_active"], min(-r["psd_gate"], active.bottom - r["psd_active"]), width + r["psd_active"],
                    max(finger + r["psd_gate"], active.top + r["psd_active"]))
        canvas.rect("NWell", -r["nwell_active"], active.bottom - r["nwell_active"], width + r["nwell_active"],
                    active.top + r["nwell_active"])

    params = {"model": MODELS[kind], "w": w, "l": length / 1000, "ng": fingers}
    return Device(canvas, kind, terminals, params)


def tap(layout, kind, w, l, name=None):
    """A substrate tie (ptap, P+ Activ outside NWell) or a well tie (ntap, Activ in NWell), with contacts and Metal1."""
    if kind not in ("ptap", "ntap"):
        raise tech.RuleError(f"unknown tap kind {kind!r}; known kinds are ptap, ntap")
    r = tech.mos_rules()
    width, height = tech.to_nm(w, "w"), tech.to_nm(l, "l")
    least = r["cont"] + 2 * r["active_cont"]
    for value, what in ((width, "w"), (height, "l")):
        if value < least:
            raise tech.RuleError(f"{kind} {what} = {value / 1000:g} um is under the least contacted tap {least / 1000:g} um (Cnt.a with Cnt.c)")
    floors = tech.area_rules()
    size = f"{kind} w = {w} um by l = {l} um"
    if width * height < floors["active"]:
        raise tech.RuleError(f"{size} is {width * height / 1e6:g} um2 of Activ, under the least area "
                             f"{floors['active'] / 1e6:g} um2 (Act.d)")
    margin = floors["implant_margin"]
    implant = (width + 2 * margin) * (height + 2 * margin)
    if kind == "ptap" and implant < floors["implant"]:
        raise tech.RuleError(f"{size} has {implant / 1e6:g} um2 of pSD, {margin / 1000:g} um round it (pSD.c1), "
                             f"under the least area {floors['implant'] / 1e6:g} um2 (pSD.k)")
    canvas = Canvas(layout, name or f"{kind}_w{width}_l{height}")
    canvas.rect("Activ", 0, 0, width, height)
    canvas.cuts("Cont", r["active_cont"], r["active_cont"], width - r["active_cont"], height - r["active_cont"],
                r["cont"], r["cont_space"], tech.nm("Cnt_b1"), round(tech.rule("Cnt_b1_nr")))
    metal = canvas.rect("Metal1", 0, 0, width, height)
    if kind == "ptap":
        canvas.rect("pSD", -tech.nm("pSD_c1"), -tech.nm("pSD_c1"), width + tech.nm("pSD_c1"), height + tech.nm("pSD_c1"))
    else:
        canvas.rect("NWell", -r["nwell_tap"], -r["nwell_tap"], width + r["nwell_tap"], height + r["nwell_tap"])
    return Device(canvas, kind, {"t": metal}, {"w": w, "l": l})


def nmos(layout, w, l, fingers=1, name=None):
    return mos(layout, "nmos", w, l, fingers, name)


def pmos(layout, w, l, fingers=1, name=None):
    return mos(layout, "pmos", w, l, fingers, name)


def ptap(layout, w, l, name=None):
    return tap(layout, "ptap", w, l, name)


def ntap(layout, w, l, name=None):
    return tap(layout, "ntap", w, l, name)


def check_cap(w, l, kit=tech.KIT):
    """The MIM's sides in nm; a size under MIM.a, under MIM.f or over MIM.g, or too small for a Vmim, is refused."""
    r = tech.mim_rules(kit)
    width, length = tech.to_nm(w, "w"), tech.to_nm(l, "l")
    for value, what in ((width, "w"), (length, "l")):
        if value < r["width"]:
            raise tech.RuleError(f"cap_cmim {what} = {value / 1000:g} um is under the least MIM width "
                                 f"{r['width'] / 1000:g} um (MIM.a)")
        if value < r["via"] + 2 * r["via_enclosure"]:
            raise tech.RuleError(f"cap_cmim {what} = {value / 1000:g} um holds no Vmim of {r['via'] / 1000:g} um "
                                 f"{r['via_enclosure'] / 1000:g} um inside the MIM (TV1.a, MIM.d)")
    area = width * length
    if area < r["least_area"]:
        raise tech.RuleError(f"cap_cmim w = {w} um by l = {l} um is {area / 1e6:g} um2, under the least MIM area "
                             f"{r['least_area'] / 1e6:g} um2 (MIM.f)")
    if area > r["largest_area"]:
        raise tech.RuleError(f"cap_cmim w = {w} um by l = {l} um is {area / 1e6:g} um2, over the largest MIM area "
                             f"{r['largest_area'] / 1e6:g} um2 (MIM.g)")
    return width, length


def cap_cmim(layout, w, l, name=None):
    """A MIM capacitor: Metal5 bottom plate, MIM, Vmim array and a TopMetal1 top plate.

    The MIM lies at (0, 0) to (w, l). Terminals are the top plate's TopMetal1 and the bottom plate's Metal5.
    """
    width, length = check_cap(w, l)
    r = tech.mim_rules()
    canvas = Canvas(layout, name or f"cap_cmim_w{width}_l{length}")
    canvas.rect("MIM", 0, 0, width, length)
    margin = r["bottom_enclosure"]
    bottom = canvas.rect("Metal5", -margin, -margin, width + margin, length + margin)

    inset = r["via_enclosure"]
    canvas.cuts("Vmim", inset, inset, width - inset, length - inset, r["via"], r["via_space"])
    vias = db.Region(canvas.cell.shapes(canvas.index("Vmim"))).bbox()
    reach = r["top_via_enclosure"]
    left, right = vias.left - reach, vias.right + reach
    low, high = vias.bottom - reach, vias.top + reach
    widen = max(0, r["top_width"] - (right - left))
    left, right = left - tech.snap_up(widen // 2), right + tech.snap_up(widen // 2)
    widen = max(0, r["top_width"] - (high - low))
    low, high = low - tech.snap_up(widen // 2), high + tech.snap_up(widen // 2)
    top = canvas.rect("TopMetal1", left, low, right, high)

    params = {"model": "cap_cmim", "w": width / 1000, "l": length / 1000}
    return Device(canvas, "cap_cmim", {"top": top, "bottom": bottom}, params)
