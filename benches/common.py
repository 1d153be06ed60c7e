import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hearthlay import spice

RUN_MINUTES = 10


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environment=os.environ):
        values = {}
        for key in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not environment.get(key):
                raise BenchError(f"{key} is not set; the bench runs under signoff, once for each corner and sample")
            values[key] = environment[key]
        try:
            vdd = float(values["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD = {values['SIGNOFF_VDD']!r} is not a number") from None
        if not vdd > 0:
            raise BenchError(f"SIGNOFF_VDD = {vdd} is not a positive supply")
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(values[key]).is_file():
                raise BenchError(f"{key} names {values[key]}, which is not a file")
        header, netlist, folder = (Path(values[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                                           "SIGNOFF_DIR"))
        return cls(vdd, header, netlist, folder)


# ngspice

def run_ngspice(folder, deck, outputs):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        code, log = spice.run(deck, folder, minutes=RUN_MINUTES)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if code != 0:
        raise BenchError(f"{folder}/deck.sp: ngspice exited with {code}; see run.log there")
    if problems := spice.failures(log):
        raise BenchError(f"{folder}/deck.sp failed: {problems[0]}")
    return [folder / name for name in outputs]


def read_values(path, names):
    """Values that ngspice printed as 'name = number', one a line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; the simulation printed no values")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise BenchError(f"{path} line {number}: {line.strip()!r} is not 'name = number'")
        found[name.strip()] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, checked against their names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; the simulation wrote no table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if header != list(names):
        raise BenchError(f"{path}: the columns are {' '.join(header)}, not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path} line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(row) != len(names):
            raise BenchError(f"{path} line {number}: {len(row)} values where {len(names)} columns are named")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number}: {line.strip()!r} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} rows, too few for a sweep")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


# the extracted core

# waveforms

def crossings(time, values, level, rising):
    """Times at which values pass level in the given sense, by linear interpolation."""
    below = values < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    start, end = values[found], values[found + 1]
    return time[found] + (level - start) / (end - start) * (time[found + 1] - time[found])


def first_after(times, moment):
    later = times[times > moment]
    return float(later[0]) if later.size else None


def check_core_netlist(path, scheme):
    """The netlist's one subcircuit must be sar8_core with the scheme's ports and both top plates."""
    from hearthlay.checks import wiring
    from sar8 import core

    try:
        netlist = wiring.read(path)
    except wiring.CheckError as error:
        raise BenchError(str(error)) from None
    if netlist.name != core.NAME:
        raise BenchError(f"{path}: the subcircuit is {netlist.name}, not {core.NAME}")
    expected = core.ports(scheme)
    if netlist.ports != expected:
        raise BenchError(f"{path}: {netlist.name} has the ports {' '.join(netlist.ports)}, not those of the "
                         f"{scheme.name} scheme, {' '.join(expected)}")
    if missing := [net for net in ("topp", "topn") if net not in netlist.nets]:
        raise BenchError(f"{path}: no net {', '.join(missing)} in {netlist.name}, so the top plates cannot be read")
    return netlist

