"""ToT, time of arrival and leakage curves of the pixel on the configured cells, outside sign-off."""

import itertools
import re
import sys
from pathlib import Path

import numpy

from . import spice, study, tables, waves

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "curves"

INJECTION = 200.5e-9

BENCHES = {"tot": "curves_tot", "toa": "curves_toa", "leakage": "curves_leakage"}
CHARGES = {
    "tot": (600, 1000, 2000, 3000, 5000, 10000, 20000, 30000, 50000, 100000, 200000, 300000),
    "toa": (600, 700, 800, 1000, 1500, 2000, 3000, 5000, 10000, 30000, 100000),
    "leakage": (10000, 100000),
}
IKRUM = (1e-9, 2e-9, 3e-9, 5e-9, 10e-9)
ILEAK = (0, 0.1e-9, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 5e-9)

# statuses that mean the check itself could not finish
BROKEN = ("failed", "no_fall")

# the line that signoff sim prints for a run with figures, name=value with commas
FIGURES = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?|no line 'name = number' was printed")


def leakage_points():
    """(Ikrum, [leakages]) for each Ikrum, the leakage below Ikrum, where the compensation holds."""
    return [(ikrum, [ileak for ileak in ILEAK if ileak < ikrum]) for ikrum in IKRUM]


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


def measure(curve, folder, text):
    """Figures of a finished run: rest and threshold, and a pulse for each charge."""
    figures = rest(text)
    pulses = {}
    if figures["quiet"]:
        figures.update(threshold(text))
        for charge in CHARGES[curve]:
            time, hit, supply = waves.read(Path(folder) / f"{curve}_{charge}", 3)
            pulses[charge] = pulse(time, hit, supply, falls=curve != "toa")
    return figures, pulses


def attempt(curve, run):
    """(curve, run, figures, pulses, error) of one run; an unreadable result is its error."""
    try:
        if run.error:
            raise spice.SimulationError(run.error)
        return curve, run, run.known_label(), *measure(curve, run.folder, run.text), ""
    except spice.SimulationError as error:
        return curve, run, run.known_label(), {}, {}, str(error)


def _number(value, scale=1.0):
    return "" if value is None else f"{value * scale:.5g}"


def charge_rows(results, curve):
    """Rows of the ToT or time-of-arrival curve."""
    rows = []
    for name, run, label, figures, pulses, error in results:
        if name != curve:
            continue
        for charge in CHARGES[curve]:
            toa, tot, count, status = pulses.get(charge, (None, None, 0, "failed" if error else "not_run"))
            if not error and not figures.get("quiet"):
                status = "hit_at_rest" if figures["hit_at_rest"] else "no_baseline"
            rows.append({
                **label,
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
    for name, run, label, figures, pulses, error in results:
        if name != "leakage":
            continue
        row = {**label, "ikrum_na": f"{run.param('ikrum') * 1e9:g}", "ileak_na": f"{run.param('ileak') * 1e9:g}"}
        if error:
            statuses = ["failed"]
        elif not figures["quiet"]:
            statuses = ["hit_at_rest" if figures["hit_at_rest"] else "no_baseline"]
        else:
            statuses = sorted({pulses[charge][3] for charge in CHARGES["leakage"]} - {"ok"}) or ["ok"]
        row["baseline_shift_mv"] = _number(figures.get("baseline_shift_mv"))
        row["hit_at_rest"] = "" if error else ("yes" if figures["hit_at_rest"] else "no")
        row["gain_mv_per_ke"] = _number(figures.get("gain_mv_per_ke"))
        for charge in CHARGES["leakage"]:
            tot = pulses.get(charge, (None, None))[1]
            row[f"tot_{charge // 1000}ke_ns"] = _number(tot, 1e9)
        row["status"] = " ".join(statuses)
        rows.append(row)
    return rows


def _grid(rows, column, scale, fmt):
    """A table of one column, charges down and corners across."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = [f"{'ke-':>6} " + " ".join(f"{corner:>10}" for corner in corners)]
    for charge in dict.fromkeys(row["charge_ke"] for row in rows):
        cells = []
        for corner in corners:
            row = next(row for row in rows if row["corner"] == corner and row["charge_ke"] == charge)
            value = format(float(row[column]) * scale, fmt) if row[column] else row["status"]
            cells.append(f"{value:>10}")
        lines.append(f"{charge:>6} " + " ".join(cells))
    return lines


def text(tot, toa, leakage):
    lines = ["ToT at a 500 e- threshold, code 8, Ikrum 3 nA, no leakage (us)"]
    lines += _grid(tot, "tot_ns", 1e-3, ".3f")
    lines += ["", "Time of arrival at a 500 e- threshold (ns)"]
    lines += _grid(toa, "toa_ns", 1, ".1f")
    lines += ["", "Leakage at typical", f"{'Ikrum/nA':>8} {'Ileak/nA':>8} {'shift/mV':>8} {'ToT 10ke/us':>11} "
              f"{'ToT 100ke/us':>12} status"]
    for row in leakage:
        tot10, tot100 = (f"{float(row[key]) / 1000:.3f}" if row[key] else "" for key in ("tot_10ke_ns", "tot_100ke_ns"))
        lines.append(f"{row['ikrum_na']:>8} {row['ileak_na']:>8} {row['baseline_shift_mv']:>8} {tot10:>11} "
                     f"{tot100:>12} {row['status']}")
    return "\n".join(lines) + "\n"


def _series(rows, x, y, scale=1.0, **match):
    points = sorted((float(row[x]), float(row[y]) * scale) for row in rows
                    if row[y] and all(row[key] == value for key, value in match.items()))
    return [a for a, b in points], [b for a, b in points]


def picture(rows, path):
    """ToT and time of arrival against charge at each corner, and ToT against leakage at each Ikrum,
    from the rows of results.csv."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    by_curve = {curve: [row for row in rows if row["curve"] == curve] for curve in BENCHES}
    if not all(by_curve.values()):
        raise spice.SimulationError(f"no rows of {', '.join(curve for curve, found in by_curve.items() if not found)}")
    corners = list(dict.fromkeys(row["corner"] for row in by_curve["tot"]))
    plot, (tot_axes, toa_axes, leakage_axes) = pyplot.subplots(1, 3, figsize=(6, 4), dpi=100)
    plot.suptitle(f"{rows[0]['config']}: curves at {', '.join(corners)}\ncode 8, 500 e- threshold, "
                  "Ikrum 3 nA and no leakage; leakage at typical", fontsize=8)
    for corner in corners:
        tot_axes.plot(*_series(by_curve["tot"], "charge_ke", "tot_ns", 1e-3, corner=corner), marker="o",
                      markersize=2, label=corner)
        toa_axes.plot(*_series(by_curve["toa"], "charge_ke", "toa_ns", corner=corner), marker="o", markersize=2,
                      label=corner)
    for ikrum in sorted({row["ikrum_na"] for row in by_curve["leakage"]}, key=float):
        leakage_axes.plot(*_series(by_curve["leakage"], "ileak_na", "tot_100ke_ns", 1e-3, ikrum_na=ikrum),
                          marker="o", markersize=2, label=f"{ikrum} nA")
    tot_axes.set(xscale="log", yscale="log", xlabel="charge (ke-)", ylabel="ToT (us)")
    toa_axes.set(xscale="log", xlabel="charge (ke-)", ylabel="time of arrival (ns)")
    leakage_axes.set(yscale="log", xlabel="leakage (nA)", ylabel="ToT at 100 ke- (us)")
    tot_axes.legend(fontsize=6)
    leakage_axes.legend(title="Ikrum", fontsize=6, title_fontsize=6)
    for axes in (tot_axes, toa_axes, leakage_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(7)
        axes.yaxis.label.set_size(7)
    plot.tight_layout()
    plot.savefig(path, dpi=100)
    pyplot.close(plot)


def main(jobs):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    runs = [(curve, run) for run in study.sim([BENCHES["tot"], BENCHES["toa"]], OUTPUT / "runs" / "corners",
                                             study.CORNERS, jobs=jobs)
            for curve in ("tot", "toa") if run.bench == BENCHES[curve]]
    for ikrum, leakages in leakage_points():
        found = study.sim([BENCHES["leakage"]], OUTPUT / "runs" / f"leakage_ikrum_{ikrum * 1e9:g}n", ("typical",),
                         {"ikrum": [ikrum], "ileak": leakages}, jobs)
        runs += [("leakage", run) for run in found]
    results = [attempt(curve, run) for curve, run in runs]
    results.sort(key=lambda result: (list(BENCHES).index(result[0]), study.CORNERS.index(result[1].corner),
                                     [study.number(value) for _, value in sorted(result[1].params.items())]))

    written = {
        "tot_vs_charge.csv": charge_rows(results, "tot"),
        "timewalk.csv": charge_rows(results, "toa"),
        "leakage.csv": leakage_rows(results),
    }
    everything = []
    for name, rows in written.items():
        tables.write(OUTPUT / name, rows)
        curve = {"tot_vs_charge.csv": "tot", "timewalk.csv": "toa", "leakage.csv": "leakage"}[name]
        everything += [{"curve": curve, **row} for row in rows]
    fields = list(dict.fromkeys(itertools.chain.from_iterable(everything)))
    tables.write(OUTPUT / "results.csv", everything, fields)
    report = text(*written.values())
    (OUTPUT / "results.txt").write_text(f"Curves, {study.CONFIG} (make curves)\n\n" + report)
    picture(everything, OUTPUT / "curves.png")
    print(report, end="")

    broken = [result for result in results if result[5] or any(pulse[3] in BROKEN for pulse in result[4].values())]
    for curve, run, label, figures, pulses, error in broken:
        print(f"{curve} {run.where()}: FAILED {error or 'a hit did not end'}")
    print(f"{len(results) - len(broken)} runs passed, {len(broken)} failed; build/curves")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
