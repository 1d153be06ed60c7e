import hashlib
import json
import re
import subprocess
from pathlib import Path

from hearthlay import tech
from sar8 import build, comparator

from .adc import SizingError

MINUTES = 5

CONFIG = """kind = "analog"
kit = "{kit}"

[[cell]]
name = "{cell}"
layout = "{layout}"
schematic = "{schematic}"
ports = "{ports}"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
"""


def sizes_key(sizes):
    return hashlib.sha256(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:16]


def check_netlist(text, where):
    """The extracted subcircuit must be the comparator's, with its ports in the schematic's order."""
    found = re.search(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", text, re.M | re.I)
    if not found or found[1] != comparator.NAME:
        raise SizingError(f"{where}: no .subckt {comparator.NAME} in the extracted netlist")
    if found[2].split() != comparator.PORTS:
        raise SizingError(f"{where}: extracted ports {found[2].split()} differ from {comparator.PORTS}")
    if not re.search(r"^\s*\.ends\b", text, re.M | re.I):
        raise SizingError(f"{where}: the extracted netlist has no .ends")
    devices = len(re.findall(r"^\s*X\S*\s.*\bsg13_lv_[np]mos\b", text, re.M | re.I))
    if devices == 0:
        raise SizingError(f"{where}: the extracted netlist holds no transistor")
    return text


def extract(gds, schematic, folder):
    """The comparator's layout extracted by the sign-off tool in folder: the netlist's text, checked."""
    folder = Path(folder)
    config = folder / "extract.toml"
    config.write_text(CONFIG.format(kit=tech.KIT, cell=comparator.NAME, layout=gds, schematic=schematic,
                                    ports=" ".join(comparator.PORTS)))

    netlist = folder / "extracted" / f"{comparator.NAME}.spice"
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), comparator.NAME, "--out", str(folder / "signoff"),
               "--to", str(folder / "extracted")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise SizingError("signoff is not on the path, so the comparator cannot be extracted") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"signoff extract ran over {MINUTES} minutes in {folder}") from None
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.is_file():
        raise SizingError(f"signoff extract failed in {folder} (exit {done.returncode}); see extract.log there")
    return check_netlist(netlist.read_text(), netlist)


class Extractor:
    """The comparator drawn at the given sizes and extracted by the sign-off tool, one folder a set of sizes."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve() / "extracted"
        self.netlists = {}
        self.extractions = 0

    def __call__(self, sizes):
        key = sizes_key(sizes)
        if key in self.netlists:
            return self.netlists[key]
        folder = self.folder / key
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sizes.json").write_text(json.dumps(sizes, indent=1, sort_keys=True))

        # layout and schematic
        gds, schematic = folder / f"{comparator.NAME}.gds", folder / f"{comparator.NAME}.spice"
        try:
            build.write(comparator, sizes, gds, schematic)
        except tech.RuleError as error:
            raise SizingError(f"comparator at sizes {key}: {error}") from None

        # extraction
        text = extract(gds, schematic, folder)
        self.netlists[key] = text
        self.extractions += 1
        return text
