"""The HIT to IN coupling of the pixel swept against re-firing: function errors, extra pulses and ToT."""

import shutil
import sys
from pathlib import Path

import numpy

from . import hits, spice, study, tables
from .waves import crossings, hit_errors, read

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "coupling"

CORNERS = ("typical", "slow_hot", "fast_hot")
COUPLINGS_AF = (0, 5, 10, 20, 25, 30, 40, 50, 70, 100, 150, 200)
BUDGET_AF = 5

CODES = hits.CODES
TOT_CHARGES = hits.CHARGES
INJECTION = 200e-9
KINDS = ("function", "tot")
BENCHES = {"function": "coupling_function", "tot": "coupling_tot"}

# maximum step of the hit runs: the deck's default, and the one for a retry
STEPS = {"function": (2e-9, 0.5e-9), "tot": (20e-9, 5e-9)}

# A re-fire at the release of HIT comes within a few hundred ns, so every ToT run goes on for at
# least this long after its pulse falls. The deck runs 1 us longer than the tot bench for it.
AFTER_FALL = 1e-6

RUN_MINUTES = 90


def calibration(text):
    """Gain in V/e-; a missing, garbled or absurd one raises."""
    gain, = spice.values(text, ["gain"])
    if not gain > 0:
        raise spice.SimulationError(f"gain {gain:.4g} V/e- is not positive")
    return gain


def trip_checked(text):
    trip_time, = spice.values(text, ["trip_time"])
    if not 200e-9 < trip_time < 2.6e-6:
        raise spice.SimulationError(f"trip point found at {trip_time:.4g} s, outside the sweep")


def function_figures(text, folder):
    """Hysteresis and missed, false and double hits per code.

    A release while VTHR is still falling means that HIT chatters at the trip point, and the
    hysteresis is then flagged rather than taken as one.
    """
    calibration(text)
    found = {}
    for code in CODES:
        trip, release, hysteresis = spice.values(
            text, [f"trip_time_{code}", f"release_time_{code}", f"hysteresis_e_{code}"])
        if not 200e-9 < trip < 2.6e-6 or not trip < release < 5e-6:
            raise spice.SimulationError(f"code {code}: trip at {trip:.4g} s and release at {release:.4g} s "
                                        "lie outside the threshold sweep")
        rising = hits.edges(Path(folder) / f"function_code_{code}")
        times, expected = zip(*hits.SEQUENCE)
        missed, false, double = hit_errors(rising, times, expected, hits.SLOT)
        found[code] = {"hysteresis_e": hysteresis, "chatter": release < 2.6e-6,
                       "missed": missed, "false": false, "double": double}
    return found


def single_pulse(time, hit, supply, injection=INJECTION):
    """ToT in seconds (None when missed) and the HIT pulses beyond the first of one hit."""
    time, hit = numpy.asarray(time, float), numpy.asarray(hit, float)
    level = float(numpy.median(supply)) / 2
    if (hit[time < injection] >= level).any():
        raise spice.SimulationError("HIT is high before the hit")
    rising = crossings(time, hit, level)
    if not len(rising):
        return None, 0
    falling = crossings(time, hit, level, rising=False)
    falling = falling[falling > rising[0]]
    if not len(falling):
        raise spice.SimulationError(f"HIT rose at {rising[0]:.4g} s and was still high when the run ended")
    if time[-1] - falling[0] < AFTER_FALL:
        raise spice.SimulationError(f"the run ended {(time[-1] - falling[0]) * 1e9:.0f} ns after HIT fell")
    return float(falling[0] - rising[0]), hits.extra_pulses(rising)


def tot_figures(text, folder):
    """ToT and extra pulses per charge."""
    calibration(text)
    trip_checked(text)
    found = {}
    for charge in TOT_CHARGES:
        try:
            tot, extra = single_pulse(*read(Path(folder) / f"tot_{charge}", 3))
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{charge} e-: {error}") from None
        found[charge] = {"tot_ns": None if tot is None else tot * 1e9, "extra": extra}
    return found


def monotonic(tots):
    """Whether ToT rises strictly with charge; tots in order of charge, None for a missed hit."""
    if any(tot is None for tot in tots):
        return False
    return all(later > earlier for earlier, later in zip(tots, tots[1:]))


def extra_pulses(kind, cases):
    """Codes with double or false hits in the sequence, or charges with HIT pulses beyond the first."""
    if kind == "function":
        return [f"code {code}" for code, case in cases.items() if case["false"] + case["double"]]
    return [f"{charge // 1000} ke-" for charge, case in cases.items() if case["extra"]]


def chatter(kind, cases):
    """Codes at which HIT falls again while VTHR still sweeps down through the trip point."""
    return [f"code {code}" for code, case in cases.items() if kind == "function" and case["chatter"]]


def missed_hits(kind, cases):
    if kind == "function":
        return [f"code {code}" for code, case in cases.items() if case["missed"]]
    return [f"{charge // 1000} ke-" for charge, case in cases.items() if case["tot_ns"] is None]


def onset(results, corner, faults=extra_pulses):
    """The smallest coupling at one corner at which faults finds something, and where it shows.
    A failed run at or below that coupling leaves the onset unknown."""
    runs = {(coupling, kind): (found, error) for (name, coupling, kind), found, error in results if name == corner}
    for coupling in sorted({coupling for coupling, kind in runs}):
        shown = []
        for kind in KINDS:
            found, error = runs.get((coupling, kind), ({}, "not run"))
            if error:
                return f"unknown, the {kind} run at {coupling:g} aF failed"
            shown += [f"{kind} {where}" for where in faults(kind, found["cases"])]
        if shown:
            clean = [point for point, kind in runs if point < coupling]
            if not clean:
                return f"from {coupling:g} aF, the smallest coupling run: " + ", ".join(shown)
            return (f"from {coupling:g} aF, {coupling / BUDGET_AF:g} times the {BUDGET_AF:g} aF budget "
                    f"(clean at {max(clean):g} aF): " + ", ".join(shown))
    return f"none up to {max(coupling for coupling, kind in runs):g} aF"


def count(value):
    return "-" if value is None else f"{value:.0f}"


def report(results, config=study.CONFIG):
    function = [f"{'corner':9} {'C/aF':>5} {'step/ns':>7} " + " ".join(f"{'hyst' + str(code) + '/e':>8}" for code in CODES)
                + "  " + " ".join(f"{'code ' + str(code) + ' m/f/d':>13}" for code in CODES)]
    tot = [f"{'corner':9} {'C/aF':>5} {'step/ns':>7} "
           + " ".join(f"{str(charge // 1000) + 'ke ToT/ns':>13}" for charge in TOT_CHARGES)
           + f"  {'extra pulses':>12}  monotonic"]
    for (corner, coupling, kind), found, error in results:
        start = f"{corner:9} {coupling:>5g} "
        lines = function if kind == "function" else tot
        if error:
            lines.append(start + f"FAILED {error}")
            continue
        cases = found["cases"]
        start += f"{found['step_ns']:>7g} "
        if kind == "function":
            hysteresis = [f"{'chatter' if case['chatter'] else format(case['hysteresis_e'], '.1f'):>8}"
                          for case in (cases[code] for code in CODES)]
            lines.append(start + " ".join(hysteresis) + "  "
                         + " ".join(f"{'{missed}/{false}/{double}'.format(**cases[code]):>13}" for code in CODES))
        else:
            tots = [cases[charge]["tot_ns"] for charge in TOT_CHARGES]
            extra = " ".join(str(cases[charge]["extra"]) for charge in TOT_CHARGES)
            lines.append(start + " ".join(f"{count(value):>13}" for value in tots)
                         + f"  {extra:>12}  {'yes' if monotonic(tots) else 'no'}")
    corners = [corner for corner in CORNERS if any(job[0] == corner for job, _, _ in results)]
    summary = []
    for corner in corners:
        summary += [f"{corner}: double, false or extra HIT pulses {onset(results, corner)}",
                    f"{corner}: HIT chatter on the threshold sweep {onset(results, corner, chatter)}",
                    f"{corner}: missed hits {onset(results, corner, missed_hits)}"]
    return "\n".join([
        f"HIT to IN coupling (chit_in), the pixel as {config} configures it (make coupling)",
        "",
        "Function sequence (0.3, 0.7, 1, 3 and 10 ke- at 500 e-): hysteresis at OUT and missed/false/double hits",
        *function,
        "",
        "Single hits (1 to 100 ke- at 500 e-): ToT and HIT pulses beyond the first",
        *tot,
        "",
        *summary,
    ]) + "\n"


FIELDS = ["config", "corner", "parameters", "cells", "coupling_af", "bench", "code", "charge", "hysteresis_e",
          "chatter", "missed", "false", "double", "tot_ns", "extra", "step_ns", "status", "error"]


def rows(results, labels):
    """One CSV row per corner, coupling, bench and code or charge; labels names each job's run."""
    table = []
    for job, found, error in results:
        corner, coupling, kind = job
        base = {**labels[job], "coupling_af": f"{coupling:g}", "bench": kind}
        if error:
            table.append({**base, "status": "failed", "error": error})
            continue
        for case, figures in found["cases"].items():
            row = {**base, "code": case if kind == "function" else "", "charge": case if kind == "tot" else ""}
            row.update({key: "" if value is None else f"{value:.6g}" for key, value in figures.items()})
            table.append({**row, "step_ns": f"{found['step_ns']:g}", "status": "ok"})
    return table


def picture(rows, path):
    """ToT of the 1 ke- hit against the coupling at each corner, with the points that re-fire or chatter."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # as read back from the CSV
    rows = [{key: str(value) for key, value in row.items()} for row in rows]
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner and row["status"] == "ok"]
        points = sorted((float(row["coupling_af"]), float(row["tot_ns"])) for row in mine
                        if row["bench"] == "tot" and row["charge"] == "1000" and row["tot_ns"])
        line, = axes.plot(*zip(*points), "o-", markersize=3, label=corner) if points else axes.plot([], [], label=corner)
        tot = dict(points)
        extra = {float(row["coupling_af"]) for row in mine
                 if (row["bench"] == "tot" and row["extra"] not in ("", "0"))
                 or (row["bench"] == "function" and (row["false"] not in ("", "0") or row["double"] not in ("", "0")))}
        shaky = {float(row["coupling_af"]) for row in mine if row["bench"] == "function" and row["chatter"] in ("1", "True")}
        for marks, symbol in ((extra, "x"), (shaky, "^")):
            marked = sorted(point for point in marks if point in tot)
            if marked:
                axes.plot(marked, [tot[point] for point in marked], symbol, color=line.get_color(), markersize=8,
                          fillstyle="none")
    axes.plot([], [], "kx", label="double, false or extra pulses")
    axes.plot([], [], "k^", fillstyle="none", label="chatter on the threshold sweep")
    axes.axvline(BUDGET_AF, color="grey", linestyle=":", linewidth=1)
    axes.set_xscale("symlog", linthresh=10)
    axes.set_xlabel("HIT to IN coupling (aF)")
    axes.set_ylabel("ToT of a 1 ke- hit (ns)")
    configs = ", ".join(dict.fromkeys(row["config"] for row in rows))
    couplings = [float(row["coupling_af"]) for row in rows if row["coupling_af"]]
    axes.set_title(f"HIT to IN coupling, {configs}\n{', '.join(corners)}; chit_in {min(couplings, default=0):g} to "
                   f"{max(couplings, default=0):g} aF, 500 e-, ToT at code 8", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def measure(run, kind):
    """The figures of one run; its error instead when it failed or cannot be read."""
    if run.error:
        return {}, run.error
    try:
        step, = run.values(["max_step"])
        cases = (function_figures if kind == "function" else tot_figures)(run.text, run.folder)
    except spice.SimulationError as error:
        return {}, str(error)
    return {"step_ns": step * 1e9, "cases": cases}, ""


def sweep(corners, jobs):
    """Every run at every corner and coupling. A run that stopped on a vanishing timestep is
    repeated once, at the shorter step, with the other failures of its bench and corner."""
    for stale in FOLDER.glob("retry_*"):
        shutil.rmtree(stale)
    at = {"chit_in": [f"{coupling * 1e-18:g}" for coupling in COUPLINGS_AF]}
    runs = study.sim(list(BENCHES.values()), FOLDER / "runs", corners, at, jobs, RUN_MINUTES * len(at["chit_in"]))
    final = {}
    for run in runs:
        kind = next(kind for kind, bench in BENCHES.items() if bench == run.bench)
        final[(run.corner, round(run.param("chit_in") * 1e18, 3), kind)] = run

    for kind, bench in BENCHES.items():
        for corner in corners:
            again = sorted(coupling for (where, coupling, which), run in final.items()
                           if where == corner and which == kind and run.stopped_on_step())
            if not again:
                continue
            retry = {"chit_in": [f"{coupling * 1e-18:g}" for coupling in again], "max_step": [f"{STEPS[kind][1]:g}"]}
            for run in study.sim([bench], FOLDER / f"retry_{kind}_{corner}", (corner,), retry, jobs,
                                RUN_MINUTES * len(again)):
                final[(corner, round(run.param("chit_in") * 1e18, 3), kind)] = run
    return final


def main(jobs, corners=CORNERS):
    runs = sweep(corners, jobs)
    results, labels = [], {}
    for job in sorted(runs, key=lambda job: (CORNERS.index(job[0]), job[1], job[2])):
        found, error = measure(runs[job], job[2])
        results.append((job, found, error))
        labels[job] = runs[job].known_label()

    text = report(results)
    (FOLDER / "results.txt").write_text(text)
    table = rows(results, labels)
    tables.write(FOLDER / "results.csv", table, FIELDS)
    picture(table, FOLDER / "coupling.png")
    print(text, end="")
    failed = sum(1 for _, _, error in results if error)
    print(f"{len(results) - failed} runs passed, {failed} failed; build/coupling/results.txt, results.csv and coupling.png")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2, tuple(sys.argv[2:]) or CORNERS))
