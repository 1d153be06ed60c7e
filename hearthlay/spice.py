import os
import re
import subprocess
from pathlib import Path

from . import tech

MINUTES = 10

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|singular matrix|could(n't| not) be loaded", re.M)
FAILED_MEASURE = re.compile(r"^\s*(Error: measure\s+\w+|\.?meas(ure)?\s.*failed!)", re.I)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix, or None; inf and nan are not numbers."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match[1]) * (SCALE[match[2].lower()] if match[2] else 1)
    return value if abs(value) != float("inf") and value == value else None


def kit_ngspice(kit=tech.KIT):
    """The kit's ngspice folder, with its .spiceinit and corner libraries."""
    try:
        folder = tech.kit_root(kit) / "libs.tech" / "ngspice"
    except tech.KitError as error:
        raise SpiceError(str(error)) from None
    for needed in (".spiceinit", "models/cornerMOSlv.lib"):
        if not (folder / needed).is_file():
            raise SpiceError(f"no {needed} under {folder}; is {kit} installed under PDK_ROOT?")
    return folder


def run(deck, folder, stale=(), minutes=MINUTES):
    """ngspice -b on deck in folder, beside the kit's .spiceinit with one thread: (exit code, log).

    The deck is deck.sp and the log run.log; the files named in stale are removed first, so that an output
    left by an earlier run is never read as this run's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((kit_ngspice() / ".spiceinit").read_text() + "\nset num_threads=1\n")
    for name in ("run.log", *stale):
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, PDK=tech.KIT)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {minutes} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return done.returncode, log


def failures(log):
    """Error lines of a log; a failed measure is left to the parser, which knows whether it may fail."""
    return [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
