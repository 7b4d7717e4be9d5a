"""Running a study's decks through `signoff sim` on the configured cells, and reading its runs.

signoff supplies the models of the corner, the parameters given with --at and exactly the cells
that signoff/studies.toml takes from signoff/pixel.toml, extracted where a cell has a layout. Each
run keeps its own folder under OUT/spec/BENCH/ with the deck that ran (run.sp) and its log
(run.log), or a command bench's header.spice and command.log, and the waveforms that it wrote.
This module reads them; it writes no deck text.
"""

import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/studies.toml"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")

MISSED = re.compile(r"^row \w+, missed\b")
FIGURES = re.compile(r"\w+=\S+?(, \w+=\S+?)*( and \d+ more)?")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
CELL = re.compile(r"^\*\s+(\w+),\s+(.+?)\s*$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def number(text):
    """A SPICE number with its scale suffix ('25f', '3e-09', '1meg') as a float. Anything else raises."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise spice.SimulationError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


@dataclass
class Run:
    """One run of a bench at one corner and one set of parameters."""
    bench: str
    corner: str
    params: dict
    folder: Path
    error: str = ""
    text: str = field(default="", repr=False)

    def values(self, names):
        """The figures that the run printed under names; a failed run or a missing figure raises."""
        if self.error:
            raise spice.SimulationError(f"{self.where()}: {self.error}")
        try:
            return spice.values(self.text, names)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{self.where()}: {error}") from None

    def value(self, name):
        return self.values([name])[0]

    def param(self, name):
        """The value that signoff set for a parameter of --at, as a float."""
        if name not in self.params:
            raise spice.SimulationError(f"{self.where()}: no parameter {name} was set")
        return number(self.params[name])

    def where(self):
        return " ".join([self.bench, self.corner] + [f"{key}={value}" for key, value in self.params.items()])

    def label(self):
        """The columns that name the run in a CSV: configuration, corner, parameters and cells."""
        return {**self._named(), "cells": cells(self.folder)}

    def known_label(self):
        """label(), or what is known of a run that stopped before signoff wrote its cells.spice."""
        try:
            return self.label()
        except spice.SimulationError:
            return {**self._named(), "cells": ""}

    def _named(self):
        return {"config": CONFIG, "corner": self.corner,
                "parameters": " ".join(f"{key}={value}" for key, value in self.params.items())}

    def stopped_on_step(self):
        """Whether the run stopped on a vanishing time step, which a shorter maximum step may cure."""
        return "timestep too small" in self.error.lower()


def cells(folder):
    """What signoff supplied for each cell of the run, from the head of its cells.spice:
    'preamp extracted by Magic; disc extracted by Magic; ...'. A run without that file raises."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = CELL.match(line)
        if match and not match[2].startswith("The cells"):
            found.append(f"{match[1]} {match[2]}")
    if not found:
        raise spice.SimulationError(f"{path} names no cells")
    return "; ".join(found)


def settings(deck):
    """The corner's comment and the parameters that signoff set at the head of a run's deck."""
    params = {}
    for line in Path(deck).read_text(errors="replace").splitlines()[1:]:
        if line.lower().startswith(".include") and "cells.spice" in line:
            break
        if match := PARAM.match(line):
            params[match[1].lower()] = match[2]
    for supply in ("vdd", "vddd"):
        params.pop(supply, None)
    return params


def corner_of(name, corners):
    """The corner whose name starts a run folder's name, the longest that matches."""
    matching = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matching:
        raise spice.SimulationError(f"run folder {name} starts with no corner of {', '.join(corners)}")
    return max(matching, key=len)


def read_run(bench, folder, corners):
    """A deck bench leaves run.sp and run.log, a command bench header.spice and command.log."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() and (folder / "header.spice").is_file():
        deck, log = folder / "header.spice", folder / "command.log"
    if not deck.is_file():
        raise spice.SimulationError(f"{deck} was not written")
    run = Run(bench, corner_of(folder.name, corners), settings(deck), folder)
    if not log.is_file():
        run.error = f"{log.name} was not written"
        return run
    run.text = log.read_text(errors="replace")
    bad = [line.strip() for line in run.text.splitlines() if spice.FATAL.search(line)]
    if bad:
        run.error = bad[0]
    return run


def sim(benches, out, corners=("typical",), at=None, jobs=2, minutes=240, config=CONFIG):
    """Run benches through `signoff sim` at the corners and at every combination of at's values
    ({name: [values]}), in out, which it empties first. Returns the runs of the benches that asked for it; a run that failed
    has its error set, and a missing run or a failed command raises. The command's printout is
    kept in out/sim.txt."""
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out.resolve())]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
    except FileNotFoundError as error:
        raise spice.SimulationError("signoff is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError(f"signoff sim {' '.join(benches)} ran past {minutes} minutes") from error
    (out / "sim.txt").write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    # signoff sim exits 1 where a row of the configuration misses at a study's parameters (a
    # sensor of 150 fF misses gain and ENC) or where a run failed, both of which a study reads
    # for itself; any other exit is a failed command
    printed = (done.stdout + done.stderr).strip().splitlines()
    expected = [line for line in printed if MISSED.match(line)]
    expected += [fault for bench in benches for fault in faults("\n".join(printed), bench).values()]
    if done.returncode != 0 and not (done.returncode == 1 and expected):
        raise spice.SimulationError(f"signoff sim {' '.join(benches)} exited {done.returncode}: "
                                    + (printed[-1] if printed else "no output"))
    return collect(benches, out, corners, at)


def collect(benches, out, corners=("typical",), at=None):
    """The runs that signoff sim left in out, at least one for each corner and combination of at.
    A run whose fault signoff printed in sim.txt carries it, as does one whose log shows an error."""
    out = Path(out)
    printed = (out / "sim.txt").read_text(errors="replace") if (out / "sim.txt").is_file() else ""
    runs = []
    for bench in benches:
        named = faults(printed, bench)
        folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
        for folder in folders:
            run = read_run(bench, folder, corners)
            run.error = run.error or named.get(folder.name, "")
            runs.append(run)
    expected = len(corners) * len(list(itertools.product(*(at or {}).values())))
    for bench in benches:
        count = sum(run.bench == bench for run in runs)
        if count < expected:
            raise spice.SimulationError(f"signoff sim left {count} runs of {bench}, not at least {expected}")
    return runs


def faults(printed, bench):
    """The fault that signoff sim printed for each failed run of a bench, by run folder name. A run
    prints 'BENCH CORNER PARAMETERS: name=value, ...' when it went through, anything else when not."""
    found = {}
    for line in printed.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S.*?): (.*)$", line)
        if match and not FIGURES.fullmatch(match[2]):
            found[re.sub(r"[^\w.+-]", "_", match[1])] = match[2]
    return found


def pick(runs, bench=None, corner=None, **params):
    """The one run of bench at corner whose parameters equal params (as numbers); none or several raise."""
    found = [run for run in runs if (bench is None or run.bench == bench) and (corner is None or run.corner == corner)
             and all(key in run.params and number(run.params[key]) == number(value) for key, value in params.items())]
    if len(found) != 1:
        wanted = " ".join([bench or "", corner or ""] + [f"{key}={value}" for key, value in params.items()])
        raise spice.SimulationError(f"{len(found)} runs match {wanted.strip()}, not one")
    return found[0]


def failed(runs):
    """Lines for the runs that failed."""
    return [f"{run.where()}: FAILED {run.error}" for run in runs if run.error]
