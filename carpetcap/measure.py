"""Running ngspice for our own benches, and reading figures back from its output."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import tech

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A failed source stepping leaves ngspice with a transient "operating point" that need not be one: a slow
# high-impedance node (a long diode stack at -40 C) is still charging its decoupling when it ends.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                     r"could not find|unknown subckt|no such vector|singular matrix|is not a valid .* line|"
                     r"source stepping failed", re.I | re.M)


class MeasureError(RuntimeError):
    """A run or a figure that can't be trusted. Benches exit non-zero on it."""


def figure(text, name):
    """The one value printed as 'name = number'. Missing, repeated, garbled or non-finite values raise."""
    lines = [line for line in text.split("\n") if re.match(rf"\s*{re.escape(name)}\s*=", line, re.I)]
    if len(lines) != 1:
        raise MeasureError(f"{name}: expected one line '{name} = number', found {len(lines)}")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0], re.I)
    if not match:
        raise MeasureError(f"{name}: can't read a number from {lines[0].strip()!r}")
    number = float(match[1])
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {number} is not finite")
    return number


def failures(text):
    return [line.strip() for line in text.split("\n") if FAILURE.search(line)]


def run_ngspice(deck, log, minutes=10):
    """Run a deck in batch mode beside its log, and return the log text.

    Outside signoff there is no SPICE_USERINIT_DIR, so the kit's .spiceinit is copied beside the deck
    to load the OSDI models.
    """
    deck, log = Path(deck), Path(log)
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", deck.parent / ".spiceinit")
    if not shutil.which("ngspice"):
        raise MeasureError("ngspice is not on the PATH")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice took over {minutes} minutes on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if found := failures(text):
        raise MeasureError(f"ngspice: {found[0]}; see {log}")
    return text


def deviation_pct(measured, expected):
    """Absolute deviation in percent, so a row's max holds on both sides."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0:
        raise MeasureError(f"can't compare {measured} with {expected}")
    return abs(measured - expected) / expected * 100
