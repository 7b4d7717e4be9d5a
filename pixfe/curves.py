"""ToT, time of arrival and leakage curves of the pixel on transistors, outside sign-off."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import spice, tables, waves
from .decks import pixel_lines, threshold_lines
from .corners import CORNERS, header

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "fixtures"
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"
OUTPUT = ROOT / "build" / "curves"

ELECTRON = 1.602176634e-19
TEST_CAPACITOR = 5e-15
INJECTION = 200.5e-9
THRESHOLD_E = 500

TOT_CHARGES = (600, 1000, 2000, 3000, 5000, 10000, 20000, 30000, 50000, 100000, 200000, 300000)
TOA_CHARGES = (600, 700, 800, 1000, 1500, 2000, 3000, 5000, 10000, 30000, 100000)
LEAKAGE_CHARGES = (10000, 100000)
IKRUM = (1e-9, 2e-9, 3e-9, 5e-9, 10e-9)
ILEAK = (0, 0.1e-9, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 5e-9)

# a rest window that moves by more than this has no baseline
REST_SPREAD = 2e-3

# statuses that mean the check itself could not finish
BROKEN = ("failed", "no_fall")


@dataclass(frozen=True)
class Job:
    curve: str
    corner: str
    charges: tuple
    ikrum: float = 3e-9
    ileak: float = 0.0

    @property
    def name(self):
        return f"{self.corner}_ikrum_{self.ikrum * 1e9:g}n_ileak_{self.ileak * 1e9:g}n"

    @property
    def stretch(self):
        # the discharge is (Ikrum - Ileak)/2, so runs lengthen against the 3 nA default
        return 3e-9 / max(self.ikrum - self.ileak, 0.1e-9)


def jobs():
    found = [Job("tot", corner, TOT_CHARGES) for corner in CORNERS]
    found += [Job("toa", corner, TOA_CHARGES) for corner in CORNERS]
    found += [Job("leakage", "typical", LEAKAGE_CHARGES, ikrum, ileak)
              for ikrum in IKRUM for ileak in ILEAK if ileak < ikrum]
    return found


def charge_run(job):
    """Control lines of one charge's transient. ToA runs are short with a fine step, ToT runs
    last past the discharge and take a long step in the quiet tail."""
    if job.curve == "toa":
        return "tran 0.1n 1u"
    return (f"let stop = 1.5u + $charge * 0.15n * {job.stretch:.6g}\n"
            "  tran 0.5n $&stop 0 20n")


def deck(job, preamp=EXTRACTED):
    """One run's deck. Like the tot bench, it measures its own gain from a 1 ke- hit, finds the trip
    point with VTHR falling and no charge, sets the threshold 500 e- above it and injects each charge
    from rest. HIT is written for each charge, and we take its edges in pulse()."""
    charges = " ".join(str(charge) for charge in job.charges)
    calibration = "\n".join(f"  {line}" if line else "" for line in threshold_lines(electrons=THRESHOLD_E))
    return header(job.corner) + f"""* curves: {job.curve}, Ikrum {job.ikrum:g} A, leakage {job.ileak:g} A
.include {preamp}
.include {FIXTURES / "pixel_fixture.spice"}
.include {FIXTURES / "cells.spice"}

.param ileak={job.ileak:g} ikrum={job.ikrum:g} vthr_idle={{vfbk+0.3}}
{pixel_lines()}

.option noinit
.control
save v(xdut.out) v(vfbk) v(vthr) v(hit) v(vddd)
set wr_singlescale

* rest and gain from a 1 ke- hit, threshold out of the way
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran rest_low min v(xdut.out) from=100n to=195n
meas tran rest_high max v(xdut.out) from=100n to=195n
meas tran vfbk_rest avg v(vfbk) from=100n to=195n
meas tran rest_hit max v(hit) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
let half = supply / 2
let quiet = (rest_hit lt half) & (rest_high - rest_low lt {REST_SPREAD})
print baseline rest_low rest_high vfbk_rest rest_hit peak supply quiet

* a pixel that fires at rest or has no steady baseline gets no threshold
if quiet
{calibration}
  print trip level
  alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]

  * each charge from rest
  foreach charge {charges}
  let drop = -$charge * {ELECTRON} / {TEST_CAPACITOR}
  alter @vtest[pwl] = [ 0 0 200n 0 201n $&drop ]
  {charge_run(job)}
  wrdata {job.curve}_$charge v(hit) v(vddd)
  end
end
.endc
"""


def rest(text):
    """Rest figures and gain from a run's printout, in mV and mV/ke-. A missing or garbled one raises."""
    names = ["baseline", "vfbk_rest", "rest_hit", "peak", "supply", "quiet"]
    baseline, vfbk, rest_hit, peak, supply, quiet = spice.values(text, names)
    return {
        "baseline_shift_mv": (baseline - vfbk) * 1e3,
        "hit_at_rest": rest_hit > supply / 2,
        "gain_mv_per_ke": (peak - baseline) * 1e3,
        "quiet": quiet > 0.5,
    }


def threshold(text):
    trip, level = spice.values(text, ["trip", "level"])
    return {"trip_mv": trip * 1e3, "threshold_mv": level * 1e3}


def pulse(time, hit, supply, injection=INJECTION, falls=True):
    """Time of arrival, ToT and pulse count of one hit, in seconds, and a status word.

    HIT is cut at half the supply. A HIT edge before the injection means the pixel fires at rest.
    A short run for the time of arrival ends before HIT falls, so falls=False takes it as it is.
    """
    level = numpy.median(supply) / 2
    time, hit = numpy.asarray(time, float), numpy.asarray(hit, float)
    if (hit[time < injection] > level).any():
        return None, None, 0, "hit_at_rest"
    rising = waves.crossings(time, hit, level)
    rising = rising[rising > injection]
    if not len(rising):
        return None, None, 0, "no_hit"
    falling = waves.crossings(time, hit, level, rising=False)
    falling = falling[falling > rising[0]]
    if not len(falling):
        return rising[0] - injection, None, len(rising), "no_fall" if falls else "ok"
    status = "ok" if len(rising) == 1 else "extra_pulses"
    return rising[0] - injection, falling[0] - rising[0], len(rising), status


def measure(job, folder, text):
    """Figures of a finished run: rest and threshold, and a pulse for each charge."""
    figures = rest(text)
    pulses = {}
    if figures["quiet"]:
        figures.update(threshold(text))
        for charge in job.charges:
            time, hit, supply = waves.read(folder / f"{job.curve}_{charge}", 3)
            pulses[charge] = pulse(time, hit, supply, falls=job.curve != "toa")
    return figures, pulses


def attempt(job):
    folder = OUTPUT / job.curve / job.name
    try:
        if not EXTRACTED.is_file():
            raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
        spice.fresh_folder(folder)
        path = folder / "run.sp"
        path.write_text(deck(job))
        text = spice.run(path, folder, minutes=60)
        return job, *measure(job, folder, text), ""
    except spice.SimulationError as error:
        return job, {}, {}, str(error)


def _number(value, scale=1.0):
    return "" if value is None else f"{value * scale:.5g}"


def charge_rows(results, curve):
    """Rows of the ToT or time-of-arrival curve."""
    rows = []
    for job, figures, pulses, error in results:
        if job.curve != curve:
            continue
        for charge in job.charges:
            toa, tot, count, status = pulses.get(charge, (None, None, 0, "failed" if error else "not_run"))
            if not error and not figures.get("quiet"):
                status = "hit_at_rest" if figures["hit_at_rest"] else "no_baseline"
            rows.append({
                "corner": job.corner,
                "charge_ke": f"{charge / 1000:g}",
                f"{curve}_ns": _number(tot if curve == "tot" else toa, 1e9),
                "pulses": count,
                "gain_mv_per_ke": _number(figures.get("gain_mv_per_ke")),
                "trip_mv": _number(figures.get("trip_mv")),
                "threshold_mv": _number(figures.get("threshold_mv")),
                "status": status,
            })
    return rows


def leakage_rows(results):
    rows = []
    for job, figures, pulses, error in results:
        if job.curve != "leakage":
            continue
        row = {"ikrum_na": f"{job.ikrum * 1e9:g}", "ileak_na": f"{job.ileak * 1e9:g}"}
        if error:
            statuses = ["failed"]
        elif not figures["quiet"]:
            statuses = ["hit_at_rest" if figures["hit_at_rest"] else "no_baseline"]
        else:
            statuses = sorted({pulses[charge][3] for charge in job.charges} - {"ok"}) or ["ok"]
        row["baseline_shift_mv"] = _number(figures.get("baseline_shift_mv"))
        row["hit_at_rest"] = "" if error else ("yes" if figures["hit_at_rest"] else "no")
        row["gain_mv_per_ke"] = _number(figures.get("gain_mv_per_ke"))
        for charge in job.charges:
            tot = pulses.get(charge, (None, None))[1]
            row[f"tot_{charge // 1000}ke_ns"] = _number(tot, 1e9)
        row["status"] = " ".join(statuses)
        rows.append(row)
    return rows


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(attempt, jobs()))

    written = {
        "tot_vs_charge.csv": charge_rows(results, "tot"),
        "timewalk.csv": charge_rows(results, "toa"),
        "leakage.csv": leakage_rows(results),
    }
    for name, rows in written.items():
        tables.write(OUTPUT / name, rows)
        print(f"wrote build/curves/{name}")

    broken = [job for job, figures, pulses, error in results
              if error or any(pulse[3] in BROKEN for pulse in pulses.values())]
    for job, figures, pulses, error in results:
        if error:
            print(f"{job.curve} {job.name}: FAILED {error}")
    print(f"{len(results) - len(broken)} passed, {len(broken)} failed")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
