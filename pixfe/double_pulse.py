"""A 1 ke- hit shortly after a large one: its time of arrival, ToT and the OUT baseline it sees."""

import math
import shutil
import sys
from pathlib import Path

import numpy

from . import spice, study, tables
from .waves import crossings, read

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "double-pulse"
BENCH = "double_pulse"

CORNERS = ("typical", "slow_hot")
LARGE = (30000, 100000)
SMALL = 1000
DELAYS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)

FIRST = 200e-9
RAMP = 1e-9
WINDOW = 100e-9
RUN_MINUTES = 60

# maximum step between the hits: the deck's default, and the one for a retry
STEP = 20e-9
RETRY_STEP = 5e-9


def mean(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise spice.SimulationError(f"no waveform over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    levels = numpy.interp(points, time, value)
    return float(numpy.sum((levels[1:] + levels[:-1]) * numpy.diff(points)) / 2 / (stop - start))


def pulse_after(rising, falling, start):
    """Rise and fall of the first HIT pulse that starts at or after start, or None."""
    later = rising[rising >= start]
    if not len(later):
        return None
    ends = falling[falling > later[0]]
    if not len(ends):
        raise spice.SimulationError(f"HIT rose at {later[0]:.4g} s and was still high when the run ended")
    return float(later[0]), float(ends[0])


def figures(time, hit, out, supply, gain, hits):
    """ToA and ToT of the last hit, the baseline it sees and whether it merged with the hit before.

    The first hit must give a HIT pulse of its own. When the last hit comes while that pulse is
    still high, there is no ToA and the ToT is the whole pulse.
    """
    if gain <= 0:
        raise spice.SimulationError(f"gain {gain:.4g} V/e- is not positive")
    half = float(numpy.median(supply)) / 2
    rising, falling = crossings(time, hit, half), crossings(time, hit, half, rising=False)
    first, last = hits[0][0], hits[-1][0]
    rest = mean(time, out, first - WINDOW, first)
    before = mean(time, out, last - WINDOW, last)
    result = {"rest_mv": rest * 1e3, "shift_mv": (before - rest) * 1e3, "shift_e": (before - rest) / gain,
              "edges": len(rising), "merged": False, "missed": False}

    opening = pulse_after(rising, falling, first)
    if opening is None or opening[0] > first + 1e-6:
        raise spice.SimulationError(f"the hit at {first:.4g} s gave no HIT pulse within 1 us")
    if len(hits) > 1 and opening[1] > last:
        result.update(merged=True, tot_ns=(opening[1] - opening[0]) * 1e9)
        return result

    pulse = pulse_after(rising, falling, last)
    if pulse is None:
        result["missed"] = True
        return result
    result.update(toa_ns=(pulse[0] - last - RAMP / 2) * 1e9, tot_ns=(pulse[1] - pulse[0]) * 1e9)
    return result


def measure(folder, text, hits):
    """The figures of one run, from what it printed and the waveform that it wrote."""
    gain, trip_time = spice.values(text, ["gain", "trip_time"])
    if not 200e-9 < trip_time < 2.6e-6:
        raise spice.SimulationError(f"trip point found at {trip_time:.4g} s, outside the sweep")
    time, hit, out, supply = read(Path(folder) / "hits", 4)
    return figures(time, hit, out, supply, gain, hits)


def hits_of(run):
    """The (time, charge) of each hit of a run, from the parameters that signoff set."""
    first = (FIRST, round(run.param("first")))
    second = round(run.param("second"))
    return [first, (FIRST + run.param("delay"), second)] if second else [first]


def name_of(hits):
    if len(hits) == 1:
        return f"alone_{hits[0][1] // 1000}ke"
    return f"{hits[0][1] // 1000}ke_{(hits[1][0] - hits[0][0]) * 1e6:g}us"


def attempt(run):
    """The job (corner, name, hits), the figures and the error of one run."""
    hits = hits_of(run)
    job = (run.corner, name_of(hits), hits)
    if run.error:
        return job, {}, run.error
    try:
        step, = run.values(["max_step"])
        return job, {**measure(run.folder, run.text, hits), "step_ns": step * 1e9}, ""
    except spice.SimulationError as error:
        return job, {}, str(error)


def simulations(corners, jobs):
    """The hits alone, then the pairs, each as one call of signoff sim. A run that stopped on a
    vanishing timestep is repeated once on its own, at the shorter step."""
    alone = {"first": [SMALL, *LARGE], "second": [0]}
    pairs = {"first": list(LARGE), "second": [SMALL], "delay": [f"{delay:g}" for delay in DELAYS]}
    runs = []
    for name, at in (("alone", alone), ("pairs", pairs)):
        runs += study.sim([BENCH], FOLDER / name, corners, at, jobs, RUN_MINUTES * 15)

    for index, run in enumerate(runs):
        if not run.stopped_on_step():
            continue
        again = {name: [run.params[name]] for name in ("first", "second", "delay") if name in run.params}
        runs[index], = study.sim([BENCH], FOLDER / f"retry_{run.corner}_{name_of(hits_of(run))}", (run.corner,),
                                {**again, "max_step": [f"{RETRY_STEP:g}"]}, 1, RUN_MINUTES)
    return runs


def order(result):
    (corner, name, hits), found, error = result
    return CORNERS.index(corner), len(hits), hits[0][1], hits[-1][0]


def table(results):
    alone = {(corner, hits[0][1]): found for (corner, name, hits), found, error in results
             if len(hits) == 1 and not error}
    lines = [f"{'corner':9} {'first':>6} {'delay':>6} {'ToA ns':>8} {'alone':>8} {'ToT ns':>9} {'alone':>9} "
             f"{'rest mV':>8} {'shift mV':>9} {'shift e-':>9}"]
    for (corner, name, hits), found, error in results:
        if error:
            lines.append(f"{corner:9} {name}: FAILED {error}")
            continue
        step = found.get("step_ns", STEP * 1e9)
        retried = "" if math.isclose(step, STEP * 1e9) else f"  at a {step:g} ns step"
        if len(hits) == 1:
            lines.append(f"{corner:9} {name}: ToA {found.get('toa_ns', float('nan')):.4g} ns, "
                         f"ToT {found['tot_ns']:.5g} ns, rest {found['rest_mv']:.2f} mV, HIT edges {found['edges']}"
                         + retried)
            continue
        large, delay = hits[0][1], (hits[1][0] - hits[0][0]) * 1e6
        small, big = alone.get((corner, SMALL), {}), alone.get((corner, large), {})
        start = f"{corner:9} {large // 1000:>4}ke {delay:>4g}us "
        if found["merged"]:
            lines.append(start + f"merged: ToT {found['tot_ns']:.5g} ns against {big.get('tot_ns', float('nan')):.5g} ns "
                         f"for {large // 1000} ke- alone" + retried)
            continue
        if found["missed"]:
            lines.append(start + f"missed: no HIT pulse, shift {found['shift_mv']:.2f} mV ({found['shift_e']:.0f} e-)"
                         + retried)
            continue
        note = "" if found["edges"] == 2 else f"  {found['edges']} HIT edges"
        lines.append(start + f"{found['toa_ns']:>8.3f} {small.get('toa_ns', float('nan')):>8.3f} "
                     f"{found['tot_ns']:>9.2f} {small.get('tot_ns', float('nan')):>9.2f} "
                     f"{found['rest_mv']:>8.2f} {found['shift_mv']:>9.3f} {found['shift_e']:>9.1f}" + note + retried)
    return "\n".join(lines) + "\n"


FIELDS = ["config", "corner", "parameters", "cells", "first_e", "second_e", "delay_us", "toa_ns", "tot_ns", "rest_mv",
          "shift_mv", "shift_e", "edges", "merged", "missed", "step_ns", "status", "error"]


def rows(results, labels):
    table = []
    for job, found, error in results:
        corner, name, hits = job
        row = {**labels[name, corner], "first_e": hits[0][1], "second_e": hits[1][1] if len(hits) > 1 else 0,
               "delay_us": f"{(hits[1][0] - hits[0][0]) * 1e6:g}" if len(hits) > 1 else ""}
        if error:
            table.append({**row, "status": "failed", "error": error})
            continue
        for key in ("toa_ns", "tot_ns", "rest_mv", "shift_mv", "shift_e", "step_ns"):
            row[key] = f"{found[key]:.6g}" if key in found else ""
        table.append({**row, "edges": found["edges"], "merged": found["merged"], "missed": found["missed"],
                      "status": "ok"})
    return table


def picture(rows, path):
    """ToA and ToT of the 1 ke- hit against its delay after the large one, with the hit alone as a line."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # as read back from the CSV
    rows = [{key: str(value) for key, value in row.items()} for row in rows]
    figure, (arrival, length) = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100, sharex=True)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    styles = {large: style for large, style in zip(LARGE, ("o-", "s--"))}
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for row in rows:
            if (row["corner"], row["status"], row["first_e"], row["second_e"]) == (corner, "ok", str(SMALL), "0"):
                arrival.axhline(float(row["toa_ns"]), color=color, linewidth=0.8, linestyle=":")
                length.axhline(float(row["tot_ns"]), color=color, linewidth=0.8, linestyle=":")
        for large in LARGE:
            points = sorted((float(row["delay_us"]), float(row["toa_ns"]), float(row["tot_ns"])) for row in rows
                            if row["corner"] == corner and row["status"] == "ok" and row["first_e"] == str(large)
                            and row["second_e"] != "0" and row["toa_ns"])
            if points:
                delays, toas, tots = zip(*points)
                arrival.plot(delays, toas, styles[large], color=color, markersize=3,
                             label=f"{corner}, after {large // 1000} ke-")
                length.plot(delays, tots, styles[large], color=color, markersize=3)
    for axes, name in ((arrival, "arrival of the 1 ke- hit (ns)"), (length, "ToT of the 1 ke- hit (ns)")):
        axes.set_xscale("log")
        axes.set_xticks([delay * 1e6 for delay in DELAYS], [f"{delay * 1e6:g}" for delay in DELAYS])
        axes.minorticks_off()
        axes.set_xlabel("delay after the large hit (us)")
        axes.set_ylabel(name)
        axes.grid(alpha=0.3, which="both")
    arrival.legend(fontsize=6)
    configs = ", ".join(dict.fromkeys(row["config"] for row in rows))
    figure.suptitle(f"Double pulses, {configs}\n{', '.join(corners)}; 1 ke- 2 to 50 us after 30 or 100 ke-, code 8, "
                    "500 e-\nmerged runs left out, dotted: 1 ke- alone", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(workers, corners=CORNERS):
    for stale in FOLDER.glob("retry_*"):
        shutil.rmtree(stale)
    FOLDER.mkdir(parents=True, exist_ok=True)
    runs = simulations(corners, workers)
    results = sorted((attempt(run) for run in runs), key=order)
    labels = {(name_of(hits_of(run)), run.corner): run.known_label() for run in runs}
    report = table(results)
    (FOLDER / "results.txt").write_text(report)
    found = rows(results, labels)
    tables.write(FOLDER / "results.csv", found, FIELDS)
    picture(found, FOLDER / "double-pulse.png")
    print(report, end="")
    failed = sum(1 for job, found, error in results if error)
    print(f"{len(results) - failed} runs done, {failed} failed; build/double-pulse/results.txt, results.csv and "
          "double-pulse.png")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2, tuple(sys.argv[2:]) or CORNERS))
