import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.common import BenchError, read_values, run_ngspice
from hearthlay.checks import dac, wiring
from hearthlay.rst import list_table
from sizing.adc import TYPICAL, SizingError
from sizing.extract import extract
from sizing.spice import header

NETS = ("clk", "clkb", "dip", "din", "inp", "inn", "outp", "outn", "tail", "lt")
INSTANCE = "xcomp"
# channel type
MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
VARIABLES = ("cgg", "cgsol", "cgdol", "cdd", "cjd", "css", "cjs")
FEMTO = 1e-15


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    index: int

    @property
    def sign(self):
        return MODELS[self.model]

    def vector(self, variable):
        return f"@n.{INSTANCE}.{self.name}.n{self.model}[{variable}]"

    @property
    def vds(self):
        return f"vds_{self.index}"


def bias(vdd):
    """The comparator in reset: clk low, both inputs at mid-supply."""
    return {"vdd": vdd, "vss": 0.0, "clk": 0.0, "inp": vdd / 2, "inn": vdd / 2}


def dac_bias(vdd):
    """The DAC in its sampling state, both top plates at mid-supply."""
    from sar8 import cdac, switching

    sources = {"vdd": vdd, "vss": 0.0, "topp": vdd / 2, "topn": vdd / 2}
    for side in cdac.SIDES:
        for name, _, level, _ in cdac.switched(switching.load()):
            sources[cdac.control(side, name)] = vdd if level == "vss" else 0.0
    return sources


def dac_nets():
    from sar8 import cdac, switching

    return tuple(["topp", "topn"] + [cdac.bottom(side, name) for side in cdac.SIDES
                                     for name, *_ in cdac.switched(switching.load())])


def mirror_bias(vdd):
    """The gallery's 1:4 mirror at its 0.3 uA point: g at the diode's v(g) of the mirror study, the output at
    mid-supply."""
    return {"g": 0.327, "d1": vdd / 2, "s": 0.0, "b": 0.0}


def sample_bias(vdd):
    """The sampling switches on, inputs and top plates at mid-supply."""
    return {"vdd": vdd, "vss": 0.0, "clk": vdd, "pd": 0.0, "vinp": vdd / 2, "vinn": vdd / 2, "topp": vdd / 2,
            "topn": vdd / 2}


def sample_nets():
    return ("vinp", "vinn", "topp", "topn", "clk", "pd", "gatep", "gaten", "gatebp", "gatebn", "clkbp", "clkbn")


def core_bias(vdd):
    """The core sampling mid-supply: switches on, comparator in reset, every group in its sampling state."""
    sources = {key: value for key, value in dac_bias(vdd).items() if key not in ("topp", "topn")}
    sources.update({"vinp": vdd / 2, "vinn": vdd / 2, "clk": vdd, "pd": 0.0, "ck": 0.0})
    return sources


def core_nets():
    return ("topp", "topn", "vinp", "vinn", "clk", "pd", "ck", "outp", "outn")


def adc_bias(vdd):
    """The ADC sampling mid-supply: clk high clears the loop, so ck is low and the comparator in reset."""
    return {"vdd": vdd, "vss": 0.0, "clk": vdd, "pd": 0.0, "vinp": vdd / 2, "vinn": vdd / 2}


def adc_nets():
    from sar8 import adc, switching

    return tuple([net for pair in adc.pairs(switching.load()) for net in pair] + ["outp", "outn", "ck"])


# cell: (bias, nets of its table)
CELLS = {"sar8_comparator": (bias, lambda: NETS), "sar8_cdac": (dac_bias, dac_nets),
         "sar8_sample": (sample_bias, sample_nets), "sar8_core": (core_bias, core_nets),
         "sar8_adc": (adc_bias, adc_nets), "lib_mirror_typical": (mirror_bias, lambda: ("g", "d1", "s"))}


def devices_of(netlist):
    found = []
    for element in netlist.devices:
        if element.model == dac.MODEL:
            continue
        if element.model not in MODELS:
            raise BenchError(f"{netlist.path} line {element.line}: {element.name} is a {element.model}; the study"
                             f" knows the capacitance of {' and '.join(MODELS)} only")
        if len(element.nodes) != 4:
            raise BenchError(f"{netlist.path} line {element.line}: {element.name} has {len(element.nodes)} nodes,"
                             f" not drain, gate, source and bulk")
        found.append(Device(element.name, *element.nodes, element.model, len(found)))
    if not found:
        raise BenchError(f"{netlist.path}: no sg13_lv_nmos or sg13_lv_pmos in {netlist.name}")
    return found


def node(netlist, net):
    return net if net in netlist.ports else f"{INSTANCE}.{net}"


def deck(netlist, devices, vdd):
    sources = cell_of(netlist)[0](vdd)
    if missing := [port for port in sources if port not in netlist.ports]:
        raise BenchError(f"{netlist.path}: {netlist.name} has no port {', '.join(missing)}")
    lines = [f"* {netlist.name} device capacitance in reset", header(TYPICAL).rstrip(),
             f".include {Path(netlist.path).resolve()}"]
    lines += [f"v{port} {port} 0 {value!r}" for port, value in sources.items()]
    lines += [f"{INSTANCE} {' '.join(netlist.ports)} {netlist.name}", ".control", "set num_threads=1", "op"]
    for device in devices:
        lines.append(f"let {device.vds} = v({node(netlist, device.drain)}) - v({node(netlist, device.source)})")
        names = " ".join(device.vector(variable) for variable in VARIABLES)
        lines.append(f"print {device.vds} {names} {'>' if device.index == 0 else '>>'} op.txt")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_op(path, devices):
    names = []
    for device in devices:
        names += [device.vds] + [device.vector(variable) for variable in VARIABLES]
    return read_values(path, names)


def own_capacitance(devices, values, nets):
    """Each net's capacitance from the device terminals on it, in F.

    In PSP103, cgg, cdd and css come from the intrinsic charges alone, so the overlaps and junctions are
    added. An overlap loads its diffusion as well as its gate. A device biased backwards reports its drain
    figures for the terminal that acts as the drain, so they are swapped back to the netlist's terminals.
    """
    sums = dict.fromkeys(nets, 0.0)
    counted = dict.fromkeys(nets, 0)
    for device in devices:
        value = {variable: values[device.vector(variable)] for variable in VARIABLES}
        drain, source = ("cdd", "cgdol", "cjd"), ("css", "cgsol", "cjs")
        if device.sign * values[device.vds] < 0:
            drain, source = source, drain
        terminals = ((device.gate, ("cgg", "cgsol", "cgdol")), (device.drain, drain), (device.source, source))
        for net, variables in terminals:
            if net in sums:
                sums[net] += sum(value[variable] for variable in variables)
                counted[net] += 1
        if device.bulk in sums:
            raise BenchError(f"{device.name} has its bulk on {device.bulk}, and the study counts no bulk terminal")
    if empty := [net for net in nets if not counted[net]]:
        raise BenchError(f"no device terminal on {', '.join(empty)}")
    return sums


def cell_of(netlist):
    if netlist.name not in CELLS:
        raise BenchError(f"{netlist.path}: the study knows the bias of {', '.join(CELLS)}, not of {netlist.name}")
    return CELLS[netlist.name]


def mim_capacitance(netlist, nets):
    """Each net's capacitance from the MIMs on it, by the kit's model at typical; a MIM counts on both plates."""
    sums = dict.fromkeys(nets, 0.0)
    mims = [element for element in netlist.devices if element.model == dac.MODEL]
    if not mims:
        return sums
    _, found = dac.read(netlist.path)
    model = dac.mim_model()
    for mim in found:
        for net in {mim.top, mim.bottom}:
            if net in sums and mim.top != mim.bottom:
                sums[net] += dac.mim_capacitance(mim.w, mim.l, model)
    return sums


def measure(netlist, nets, folder, vdd=TYPICAL.vdd):
    missing = [net for net in nets if net not in netlist.nets]
    if missing:
        raise BenchError(f"{netlist.path}: no net {', '.join(missing)} in {netlist.name}")
    devices = devices_of(netlist)
    (path,) = run_ngspice(folder, deck(netlist, devices, vdd), ["op.txt"])
    terminals = {net for device in devices for net in (device.drain, device.gate, device.source)}
    mos = own_capacitance(devices, read_op(path, devices), [net for net in nets if net in terminals])
    mims = mim_capacitance(netlist, nets)
    if bare := [net for net in nets if net not in terminals and not mims[net]]:
        raise BenchError(f"no device terminal on {', '.join(bare)}")
    return {net: mos.get(net, 0.0) + mims[net] for net in nets}


def table(nets, devices, wires):
    rows = [("net", "devices (fF)", "wiring (fF)", "wiring / devices")]
    rows += [(f"``{net}``", f"{devices[net] / FEMTO:.2f}", f"{wires[net] / FEMTO:.2f}",
              f"{wires[net] / devices[net]:.2f}") for net in nets]
    return list_table(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.wiring")
    commands = parser.add_subparsers(dest="command", required=True)
    extraction = commands.add_parser("extract", help="extract the comparator's layout with signoff")
    extraction.add_argument("gds")
    extraction.add_argument("schematic")
    extraction.add_argument("--out", default="build/wiring")
    study = commands.add_parser("table", help="device and wiring capacitance of each net, as an rst table")
    study.add_argument("netlist")
    study.add_argument("--out", default="build/studies/wiring")
    args = parser.parse_args(argv)
    try:
        if args.command == "extract":
            folder = Path(args.out).resolve()
            for path in (args.gds, args.schematic):
                if not Path(path).is_file():
                    raise BenchError(f"no {path} to extract")
            folder.mkdir(parents=True, exist_ok=True)
            extract(Path(args.gds).resolve(), Path(args.schematic).resolve(), folder)
            print(f"wrote {folder / 'extracted' / 'sar8_comparator.spice'}")
            return 0
        netlist = wiring.read(args.netlist)
        nets = cell_of(netlist)[1]()
        devices = measure(netlist, nets, Path(args.out))
        print(table(nets, devices, wiring.per_net(netlist)))
    except (BenchError, SizingError, wiring.CheckError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
