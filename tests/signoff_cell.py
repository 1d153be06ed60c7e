import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_checks(folder, name, layout, checks, schematic=None):
    """signoff's named checks on one cell of a written layout, at typical: the finished process."""
    folder = Path(folder)
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', "[[cell]]", f'name = "{name}"', f'layout = "{gds}"']
    if schematic is not None:
        (folder / f"{name}.spice").write_text(schematic)
        lines.append(f'schematic = "{folder / f"{name}.spice"}"')
    lines += ["[[corner]]", 'name = "typical"', 'process = "tt"', "vdd = 1.2", "temp = 27"]
    config = folder / f"{name}.toml"
    config.write_text("\n".join(lines) + "\n")
    return subprocess.run(["signoff", "run", str(config), "--only", ",".join(checks), "--out", str(folder / "signoff")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def made(target):
    """A file of the build, made by its make target unless it is there."""
    if not (ROOT / target).is_file():
        result = subprocess.run(["make", str(target)], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, f"make {target} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return ROOT / target


def extracted(cell, folder):
    """signoff's extracted netlist of one cell of signoff/sar8.toml, in folder/extracted."""
    folder = Path(folder)
    result = subprocess.run(["signoff", "extract", "signoff/sar8.toml", cell, "--out", str(folder / "signoff"), "--to",
                             str(folder / "extracted")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return folder / "extracted" / f"{cell}.spice"
