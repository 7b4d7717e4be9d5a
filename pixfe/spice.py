"""Running ngspice and reading the figures that it prints."""

import math
import os
import re
import subprocess
from pathlib import Path


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such (vector|command)|unable to open|could not find|measure .* failed|"
                   r"^\s*\w+\s*=\s*failed", re.I)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, minutes=20):
    """Run one deck in batch mode and return what it printed. Any error line or exit code raises."""
    deck, folder = Path(deck), Path(folder)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(text)
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck.name}: " + (bad[0] if bad else f"exit code {done.returncode}"))
    return text


def values(text, names):
    """The last value printed as 'name = number' for each of names. A missing or garbled one raises."""
    wanted, found = {name.lower() for name in names}, {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        word = match[2].rstrip(",")
        if not NUMBER.fullmatch(word) or not math.isfinite(number := float(word)):
            raise SimulationError(f"'{line.strip()}' does not give a number")
        found[match[1].lower()] = number
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError("the run printed no " + ", ".join(missing))
    return [found[name.lower()] for name in names]


def command_bench():
    """Run folder, model header and cell netlist of a sign-off command bench, and the row's leakage."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise SimulationError("not set: " + ", ".join(missing))
    return (*(os.environ[name] for name in names), float(os.environ.get("SIGNOFF_ILEAK", "0")))
