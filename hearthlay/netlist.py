import re
from dataclasses import dataclass, field

from . import tech

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        values = " ".join(f"{key}={format_value(key, value)}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model}" + (f" {values}" if values else "")


def format_value(key, value):
    if key in ("w", "l"):
        return f"{round(value, 4):g}u"
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return str(value)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def add(self, name, nets, model, **params):
        if not NAME.match(name):
            raise tech.RuleError(f"instance name {name!r} is not a plain SPICE name")
        if any(other.name == name for other in self.instances):
            raise tech.RuleError(f"instance name {name!r} is used twice in {self.name}")
        if "m" in params and model not in KIT_MODELS:
            raise tech.RuleError(f"m on subcircuit {model} of {name}: repeat the instance instead")
        self.instances.append(Instance(name, list(nets), model, params))
        return self.instances[-1]

    def nets(self):
        return sorted({net for instance in self.instances for net in instance.nets} | set(self.ports))

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def mos_subckt(kind, w, l, fingers=1, name=None):
    from .devices import MODELS, check_mos
    check_mos(kind, w, l, fingers)
    cell = Subckt(name or f"{kind}_w{round(w * 1000)}_l{round(l * 1000)}_f{fingers}", ["d", "g", "s", "b"])
    cell.add("M1", ["d", "g", "s", "b"], MODELS[kind], w=w, l=l, ng=fingers, m=1)
    return cell


def tap_subckt(kind, w, l, name=None):
    if kind not in ("ptap", "ntap"):
        raise tech.RuleError(f"unknown tap kind {kind!r}; known kinds are ptap, ntap")
    cell = Subckt(name or f"{kind}_w{round(w * 1000)}_l{round(l * 1000)}", ["t", "b"])
    cell.add("R1", ["t", "b"], f"{kind}1", w=w, l=l)
    return cell


def cap_subckt(w, l, name=None):
    from .devices import check_cap
    width, length = check_cap(w, l)
    cell = Subckt(name or f"cap_cmim_w{width}_l{length}", ["top", "bottom"])
    cell.add("C1", ["top", "bottom"], "cap_cmim", w=w, l=l, m=1)
    return cell


def pair_subckt(kind, w, l, fingers=1, units=2, name=None):
    """Two matched devices A and B sharing a source; w is each side's total width."""
    from .devices import MODELS, check_mos
    if not isinstance(units, int) or units < 1:
        raise tech.RuleError(f"units = {units!r}: a side has a whole number of units, at least 1")
    check_mos(kind, w / units, l, fingers)
    cell = Subckt(name or f"pair_{kind}_w{round(w * 1000)}_l{round(l * 1000)}", ["da", "db", "ga", "gb", "s", "b"])
    cell.add("MA", ["da", "ga", "s", "b"], MODELS[kind], w=w, l=l, ng=fingers * units, m=1)
    cell.add("MB", ["db", "gb", "s", "b"], MODELS[kind], w=w, l=l, ng=fingers * units, m=1)
    return cell


def ring_subckt(kind, w, l):
    """The closed guard ring as the schematic sees it: one tap between its metal and the body."""
    if kind not in ("ptap", "ntap"):
        raise tech.RuleError(f"unknown ring kind {kind!r}; known kinds are ptap, ntap")
    cell = Subckt(f"ring_{kind[0]}", ["t", "b"])
    cell.add("R1", ["t", "b"], f"{kind}1", w=w, l=l)
    return cell


def cap_array_subckt(counts, names=None, w=1.145, name=None):
    """The groups of a capacitor array on one top plate; the shorted dummies are left out, as LVS drops them."""
    from .devices import check_cap
    check_cap(w, w)
    names = list(names) if names is not None else [f"g{index}" for index in range(len(counts))]
    if len(names) != len(counts) or len(set(names)) != len(names):
        raise tech.RuleError(f"names {names!r} do not name each of the {len(counts)} groups once")
    cell = Subckt(name or "cap_array_" + "_".join(str(count) for count in counts), ["top"] + names)
    for index, (group, count) in enumerate(zip(names, counts)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise tech.RuleError(f"group {group}: count {count!r} is not a whole number of units, at least 1")
        cell.add(f"C{index}", ["top", group], "cap_cmim", w=w, l=w, m=count)
    return cell


def inverters_subckt(sizes, name=None):
    """A bank of inverters, each {"n": {w, l, fingers}, "p": {...}}: ports in<k> and out<k>, then vdd and vss."""
    from .devices import MODELS
    from .structures import inverter_size
    if not sizes:
        raise tech.RuleError("an inverter bank needs at least one inverter")
    count = len(sizes)
    ports = [f"in{index}" for index in range(count)] + [f"out{index}" for index in range(count)] + ["vdd", "vss"]
    cell = Subckt(name or f"inverters_{count}", ports)
    for index, size in enumerate(sizes):
        for kind, key, rail in (("nmos", "n", "vss"), ("pmos", "p", "vdd")):
            w, l, fingers = inverter_size(size.get(key), f"inverter {index} {key}")
            cell.add(f"M{key.upper()}{index}", [f"out{index}", f"in{index}", rail, rail], MODELS[kind], w=w, l=l,
                     ng=fingers, m=1)
    return cell


def mirror_subckt(kind, w, l, counts, fingers=1, name=None):
    """A current mirror as its layout draws it: every unit and both dummies an instance, in row order."""
    from .devices import MODELS
    from .structures import mirror_name, mirror_units
    _, _, units = mirror_units(kind, w, l, counts, fingers)
    outputs = [f"d{index}" for index in range(1, len(counts))]
    cell = Subckt(name or mirror_name(kind, w, l, counts), ["g", *outputs, "s", "b"])
    for unit in units:
        cell.add(unit.name, [unit.nets["d"], unit.nets["g"], unit.nets["s"], "b"], MODELS[kind], w=w, l=l,
                 ng=fingers, m=1)
    return cell


def switch_subckt(sizes, name=None):
    """A transmission gate from a to b with the inverter that drives its PMOS, the devices of structures.switch:
    ports a b en vdd vss, NMOS bodies on vss and PMOS bodies on vdd."""
    from .devices import MODELS
    from .structures import SWITCH_NETS, SWITCH_PORTS, switch_name, switch_units
    n_units, p_units = switch_units(sizes, SWITCH_NETS)
    cell = Subckt(name or switch_name(sizes), list(SWITCH_PORTS))
    for units, body in ((n_units, "vss"), (p_units, "vdd")):
        for unit in units:
            cell.add(unit.name, [unit.nets[key] for key in "dgs"] + [body], MODELS[unit.kind], w=unit.w, l=unit.l,
                     ng=unit.fingers, m=1)
    return cell
