"""Gain, ENC and time of arrival of the whole pixel against sensor capacitance, outside sign-off."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice, tables
from .decks import ONE_KE, pixel_lines
from .corners import header

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"
OUTPUT = ROOT / "build" / "sensor-cap"

CORNERS = ("typical", "slow_hot")
CAPACITANCES = (25e-15, 50e-15, 75e-15, 100e-15, 150e-15)
LEAKAGES = (0.0, 1e-9)
CODES = (0, 8, 15)

# limits of the specification's rows
GAIN_LIMITS = (35.0, 65.0)
ENC_LIMIT = 110.0
TOA_LIMIT = 25.0

# what each sign-off bench prints
FIGURES = {
    "gain": ["gain_mv_per_ke"],
    "enc": ["enc_e"],
    "toa": [f"delay_ns_code_{code}" for code in CODES] + ["delay_ns"],
}

# The deck prints what the sensor's devices really got, so that a parameter that did not reach
# them fails the run instead of giving a curve of one capacitance.
SENSOR_CHECK = """* what the sensor got
let sensor_capacitance = @c.xsensor.csensor[capacitance]
let sensor_leakage = @i.xsensor.ileakage[dc]
print sensor_capacitance sensor_leakage
"""


@dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    capacitance: float
    ileak: float = 0.0

    @property
    def name(self):
        return f"{self.bench}_{self.capacitance * 1e15:g}f_{self.ileak * 1e9:g}n"


def jobs():
    found = []
    for corner in CORNERS:
        for capacitance in CAPACITANCES:
            found += [Job("gain", corner, capacitance, ileak) for ileak in LEAKAGES]
            found += [Job("enc", corner, capacitance, ileak) for ileak in LEAKAGES]
            found.append(Job("toa", corner, capacitance))
    return found


def control(bench):
    """The .control block of a sign-off bench, as it stands, so that the study measures exactly as sign-off does."""
    text = (BENCHES / f"{bench}.sp").read_text()
    start, end = text.find("\n.control\n"), text.find("\n.endc")
    if start < 0 or end < start:
        raise spice.SimulationError(f"benches/{bench}.sp has no .control block")
    return text[start + 1:end + 1]


def deck(job, preamp=EXTRACTED):
    """The bench's own measurement on the pixel of pixel_lines(), with the extracted preamplifier
    ahead of the schematic that the cell fixture includes."""
    body = control(job.bench).replace(".control\n", ".control\n" + SENSOR_CHECK + "\n", 1)
    test = ONE_KE + " ac 1" if job.bench == "enc" else ONE_KE
    return header(job.corner) + f"""* sensor capacitance: {job.bench} bench, {job.capacitance * 1e15:g} fF, leakage {job.ileak:g} A
.include {preamp}
.include {BENCHES / "fixtures" / "pixel_fixture.spice"}
.include {BENCHES / "fixtures" / "cells.spice"}

.param ileak={job.ileak:g} csensor={job.capacitance:g} vthr_idle={{vfbk+0.3}}
{pixel_lines(test=test)}

.option noinit
{body}.endc
"""


def figures(job, text):
    """The bench's figures from a run's printout, after checking that the sensor got the job's values."""
    capacitance, leakage = spice.values(text, ["sensor_capacitance", "sensor_leakage"])
    if abs(capacitance - job.capacitance) > 1e-3 * job.capacitance:
        raise spice.SimulationError(f"the sensor got {capacitance:.4g} F, not {job.capacitance:.4g} F")
    if abs(leakage - job.ileak) > 1e-15:
        raise spice.SimulationError(f"the sensor leaks {leakage:.4g} A, not {job.ileak:.4g} A")

    found = dict(zip(FIGURES[job.bench], spice.values(text, FIGURES[job.bench])))
    if job.bench == "enc" and found["enc_e"] <= 0:
        raise spice.SimulationError(f"ENC of {found['enc_e']:.4g} e- is not positive")
    if job.bench == "toa":
        delays = [found[f"delay_ns_code_{code}"] for code in CODES]
        if min(delays) <= 0:
            raise spice.SimulationError(f"HIT rose before the test pulse: {delays} ns")
        if abs(found["delay_ns"] - max(delays)) > 1e-3:
            raise spice.SimulationError(f"worst delay {found['delay_ns']:.4g} ns is not the worst of {delays} ns")
    return found


def attempt(job):
    folder = OUTPUT / job.corner / job.name
    try:
        if not EXTRACTED.is_file():
            raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
        spice.fresh_folder(folder)
        path = folder / "run.sp"
        path.write_text(deck(job))
        return job, figures(job, spice.run(path, folder, minutes=60)), ""
    except spice.SimulationError as error:
        return job, {}, str(error)


def point(results, corner, capacitance):
    """Gain at each leakage, ENC at each leakage and time of arrival at each code, for one corner and capacitance.
    A run that failed or did not happen raises."""
    found = {}
    for job, figures, error in results:
        if job.corner != corner or job.capacitance != capacitance:
            continue
        if error:
            raise spice.SimulationError(f"{corner} {job.name}: {error}")
        if job.bench == "toa":
            found.update({f"toa_code_{code}_ns": figures[f"delay_ns_code_{code}"] for code in CODES})
            found["toa_ns"] = figures["delay_ns"]
        else:
            key, figure = ("gain", "gain_mv_per_ke") if job.bench == "gain" else ("enc", "enc_e")
            found[f"{key}_{job.ileak * 1e9:g}na"] = figures[figure]
    wanted = [f"{key}_{ileak * 1e9:g}na" for key in ("gain", "enc") for ileak in LEAKAGES] + ["toa_ns"]
    if missing := [key for key in wanted if key not in found]:
        raise spice.SimulationError(f"{corner} at {capacitance * 1e15:g} fF has no " + ", ".join(missing))
    return found


def failures(found):
    """The rows that one point misses."""
    missed = []
    gains = [found[f"gain_{ileak * 1e9:g}na"] for ileak in LEAKAGES]
    if not all(GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1] for gain in gains):
        missed.append("gain")
    if max(found[f"enc_{ileak * 1e9:g}na"] for ileak in LEAKAGES) > ENC_LIMIT:
        missed.append("enc")
    if found["toa_ns"] > TOA_LIMIT:
        missed.append("toa")
    return missed


def largest(passes):
    """The largest capacitance up to which every point passes, from {capacitance: passes}, or None
    when the smallest one fails. A point above a failing one does not count."""
    if not passes:
        raise spice.SimulationError("no points")
    best = None
    for capacitance in sorted(passes):
        if not passes[capacitance]:
            break
        best = capacitance
    return best


def rows(results):
    found = []
    for corner in CORNERS:
        for capacitance in CAPACITANCES:
            figures = point(results, corner, capacitance)
            missed = failures(figures)
            found.append({"corner": corner, "csensor_ff": f"{capacitance * 1e15:g}",
                          **{key: f"{value:.4g}" for key, value in figures.items()},
                          "missed": " ".join(missed) or "none"})
    return found


def summary(table):
    """Largest capacitance meeting every row, per corner and over both, in fF."""
    passes = {}
    for row in table:
        passes.setdefault(row["corner"], {})[float(row["csensor_ff"])] = row["missed"] == "none"
    both = {capacitance: all(corner[capacitance] for corner in passes.values()) for capacitance in passes[CORNERS[0]]}
    return {**{corner: largest(points) for corner, points in passes.items()}, "overall": largest(both)}


def text(table, best):
    columns = [("corner", "corner", 9), ("csensor_ff", "C fF", 5), ("gain_0na", "gain 0nA", 9),
               ("gain_1na", "gain 1nA", 9), ("enc_0na", "ENC 0nA", 8), ("enc_1na", "ENC 1nA", 8)]
    columns += [(f"toa_code_{code}_ns", f"ToA c{code}", 8) for code in CODES]
    columns += [("toa_ns", "ToA max", 8), ("missed", "missed", 8)]
    lines = [" ".join(f"{title:>{width}}" for key, title, width in columns)]
    lines += [" ".join(f"{row[key]:>{width}}" for key, title, width in columns) for row in table]
    lines += ["", "gain in mV/ke-, ENC in e- rms, ToA in ns; limits: gain 35 to 65, ENC at most 110, ToA at most 25",
              "largest sensor capacitance of the grid meeting every row (no interpolation):"]
    lines += [f"  {name:9} " + ("none" if value is None else f"{value:g} fF") for name, value in best.items()]
    return "\n".join(lines) + "\n"


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    shutil.rmtree(OUTPUT, ignore_errors=True)
    OUTPUT.mkdir(parents=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(attempt, jobs()))

    broken = [(job, error) for job, figures, error in results if error]
    for job, error in broken:
        print(f"{job.corner} {job.name}: FAILED {error}")
    if broken:
        print(f"{len(results) - len(broken)} runs done, {len(broken)} failed")
        return 1

    table = rows(results)
    report = "Sensor capacitance study, extracted preamplifier, schematic disc and trim DAC (make sensor-cap)\n\n"
    report += text(table, summary(table))
    tables.write(OUTPUT / "results.csv", table)
    (OUTPUT / "results.txt").write_text(report)
    print(report, end="")
    print(f"{len(results)} runs done; build/sensor-cap/results.txt and results.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
