"""What a 300 ke- hit does at IN and to ToT, against 100 ke-, at the four corners."""

import sys
from pathlib import Path

import numpy

from . import spice, study, tables, waves
from .curves import pulse

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "large-hit"
BENCH = "large_hit"

CHARGES = (100000, 300000)
INJECTION = 200.5e-9

# A long step can land in a HIT edge and stop the run on a vanishing timestep, so such a run is
# repeated once at the finer step.
RETRY_STEP = 5e-9


def time_below(time, value, level=0.0):
    """How long value stays below level in all, with linear interpolation between samples.
    A waveform that is still below level when it ends raises, because the time is not known."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float) - level
    if len(time) < 2 or len(time) != len(value):
        raise spice.SimulationError("no waveform to time")
    if value[-1] < 0:
        raise spice.SimulationError(f"the waveform is still below {level:g} V when the run ends")
    start, end = value[:-1], value[1:]
    step = numpy.diff(time)
    both = (start < 0) & (end < 0)
    one = (start < 0) != (end < 0)
    low = numpy.minimum(start, end)
    share = numpy.where(one, -low / numpy.where(one, numpy.abs(end - start), 1.0), 0.0)
    return float(numpy.sum(step[both]) + numpy.sum(step * share))


def hit_figures(time, hit, vin, out, supply):
    """Lowest IN, time of IN below 0 V, ToT, HIT pulse count and peak of OUT of one hit.

    A pixel that fires at rest, never fires or is still high at the end of the run raises.
    """
    toa, tot, count, status = pulse(time, hit, supply, injection=INJECTION)
    if status not in ("ok", "extra_pulses"):
        raise spice.SimulationError(f"HIT: {status}")
    return {
        "in_min_v": float(numpy.min(vin)),
        "in_below_0_ns": time_below(time, vin) * 1e9,
        "tot_us": tot * 1e6,
        "pulses": count,
        "out_peak_v": float(numpy.max(out)),
    }


def measure(folder, text):
    """Calibration and the figures of each charge from a finished run."""
    gain, trip_time, trip, level, step = spice.values(text, ["gain", "trip_time", "trip", "level", "max_step"])
    if gain <= 0:
        raise spice.SimulationError(f"gain {gain:.4g} V/e- is not positive")
    if not 200e-9 < trip_time < 2.6e-6:
        raise spice.SimulationError(f"trip point found at {trip_time:.4g} s, outside the sweep")
    found = {"gain_mv_per_ke": gain * 1e6, "threshold_mv": level * 1e3, "step_ns": step * 1e9}
    for charge in CHARGES:
        found[charge] = hit_figures(*waves.read(Path(folder) / f"large_{charge}", 5))
    return found


def attempt(run):
    """(run, figures, error) of one run; an unreadable result is its error."""
    try:
        if run.error:
            raise spice.SimulationError(run.error)
        return run, measure(run.folder, run.text), ""
    except spice.SimulationError as error:
        return run, {}, str(error)


def rows(results):
    found = []
    for run, figures, error in results:
        if error:
            found.append({**run.known_label(), "charge_ke": "", "status": f"failed: {error}"})
            continue
        small, large = (figures[charge] for charge in CHARGES)
        for charge in CHARGES:
            hit = figures[charge]
            found.append({
                **run.known_label(),
                "charge_ke": charge // 1000,
                "in_min_mv": f"{hit['in_min_v'] * 1e3:.1f}",
                "in_below_0_ns": f"{hit['in_below_0_ns']:.1f}",
                "tot_us": f"{hit['tot_us']:.3f}",
                "tot_ratio": f"{large['tot_us'] / small['tot_us']:.3f}" if charge == CHARGES[-1] else "",
                "pulses": hit["pulses"],
                "out_peak_mv": f"{hit['out_peak_v'] * 1e3:.1f}",
                "gain_mv_per_ke": f"{figures['gain_mv_per_ke']:.2f}",
                "threshold_mv": f"{figures['threshold_mv']:.1f}",
                "step_ns": f"{figures['step_ns']:g}",
                "status": "ok",
            })
    return found


FIELDS = ["config", "corner", "parameters", "cells", "charge_ke", "in_min_mv", "in_below_0_ns", "tot_us", "tot_ratio",
          "pulses", "out_peak_mv", "gain_mv_per_ke", "threshold_mv", "step_ns", "status"]


def text(table):
    columns = [("corner", "corner", 9), ("charge_ke", "ke-", 4), ("in_min_mv", "IN min mV", 10),
               ("in_below_0_ns", "IN<0 ns", 9), ("tot_us", "ToT us", 8), ("tot_ratio", "ratio", 6),
               ("pulses", "pulses", 6), ("out_peak_mv", "OUT peak mV", 11), ("gain_mv_per_ke", "mV/ke-", 7),
               ("threshold_mv", "VTHR mV", 8), ("step_ns", "step ns", 7)]
    lines = [" ".join(f"{title:>{width}}" for key, title, width in columns)]
    for row in table:
        if row["status"] != "ok":
            lines.append(f"{row['corner']:>9} {row['status']}")
            continue
        lines.append(" ".join(f"{row[key]!s:>{width}}" for key, title, width in columns))
    lines += ["", "ratio is ToT at 300 ke- over ToT at 100 ke-; threshold 500 e- above the trip point, code 8, "
              "Ikrum 3 nA, no leakage"]
    return "\n".join(lines) + "\n"


def picture(rows, path):
    """Lowest IN and ToT at 100 and 300 ke- at each corner, from the rows of results.csv."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    done = [row for row in rows if row["status"] == "ok"]
    if not done:
        raise spice.SimulationError("no large-hit rows to draw")
    corners = list(dict.fromkeys(row["corner"] for row in done))
    plot, (in_axes, tot_axes) = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100)
    plot.suptitle(f"{done[0]['config']}: large hits at {', '.join(corners)}\n"
                  "code 8, 500 e- threshold, Ikrum 3 nA, no leakage", fontsize=8)
    width = 0.38
    for shift, charge in ((-width / 2, "100"), (width / 2, "300")):
        chosen = [next(row for row in done if row["corner"] == corner and str(row["charge_ke"]) == charge)
                  for corner in corners]
        places = [index + shift for index in range(len(corners))]
        in_axes.bar(places, [float(row["in_min_mv"]) for row in chosen], width, label=f"{charge} ke-")
        tot_axes.bar(places, [float(row["tot_us"]) for row in chosen], width, label=f"{charge} ke-")
    in_axes.axhline(0, color="black", linewidth=0.8)
    in_axes.set_ylabel("lowest IN (mV)", fontsize=7)
    tot_axes.set_ylabel("ToT (us)", fontsize=7)
    for axes in (in_axes, tot_axes):
        axes.set_xticks(range(len(corners)), corners, rotation=20, fontsize=7)
        axes.tick_params(labelsize=7)
        axes.grid(True, axis="y", alpha=0.3)
        axes.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(path, dpi=100)
    pyplot.close(plot)


def main(jobs):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    runs = study.sim([BENCH], OUTPUT / "runs" / "first", study.CORNERS, jobs=jobs)
    again = [run.corner for run in runs if run.stopped_on_step()]
    if again:
        print(f"repeating {', '.join(again)} at a {RETRY_STEP * 1e9:g} ns step")
        retried = study.sim([BENCH], OUTPUT / "runs" / "retry", again, {"max_step": [RETRY_STEP]}, jobs)
        runs = [run for run in runs if not run.stopped_on_step()] + retried
    runs.sort(key=lambda run: study.CORNERS.index(run.corner))
    results = [attempt(run) for run in runs]

    table = rows(results)
    report = f"Large hits, {study.CONFIG} (make large-hit)\n\n" + text(table)
    tables.write(OUTPUT / "results.csv", table, FIELDS)
    (OUTPUT / "results.txt").write_text(report)
    print(report, end="")
    broken = [(run, error) for run, figures, error in results if error]
    if len(broken) < len(results):
        picture(table, OUTPUT / "large-hit.png")
    for run, error in broken:
        print(f"{run.where()}: FAILED {error}")
    print(f"{len(results) - len(broken)} runs done, {len(broken)} failed; build/large-hit/results.txt and results.csv")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
