"""Crosstalk between two neighbouring pixels on one bias column, through the sensor and the shared lines."""

import sys
from pathlib import Path

import numpy

from . import spice, study, tables
from .waves import crossings, read

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "pair"
BENCH = "pair"

CORNERS = ("typical", "slow_hot")
CHARGES = (10000, 30000, 100000)
CIP_FF = (0, 0.5, 1, 2, 5)
QUIET_CHARGE = 30000
INJECTION = 200e-9

# A long step can land in a HIT edge and stop the run on a vanishing timestep, so such a run is
# repeated once at the finer step.
RETRY_STEP = 5e-9

FIGURES = ["gain", "max_step", "victim_rest", "victim_high", "victim_low", "aggressor_rest", "aggressor_low",
           "aggressor_tot"]


def victim_edges(path):
    """Rising HIT edges of the victim. HIT must be low before the aggressor's charge arrives."""
    time, hit, supply = read(path, 3)
    level = numpy.median(supply) / 2
    if (hit[time < INJECTION] >= level).any():
        raise spice.SimulationError(f"{Path(path).name}: victim HIT is high before the hit")
    return crossings(time, hit, level)


def figures(text, path):
    """Induced charge both ways in electrons, HIT edges, aggressor IN swing in mV and ToT in ns."""
    gain, step, rest, high, low, aggressor_rest, aggressor_low, tot = spice.values(text, FIGURES)
    if not gain > 0:
        raise spice.SimulationError(f"victim gain of {gain:.4g} V/e- is not positive")
    if not tot > 0:
        raise spice.SimulationError(f"aggressor ToT of {tot:.4g} s is not positive")
    return {
        "gain_mv_per_ke": gain * 1e6,
        "positive_e": (high - rest) / gain,
        "negative_e": (low - rest) / gain,
        "edges": len(victim_edges(path)),
        "swing_mv": (aggressor_rest - aggressor_low) * 1e3,
        "aggressor_tot_ns": tot * 1e9,
        "step_ns": step * 1e9,
    }


def key(run):
    """(corner, Cip in fF, charge in e-) of a run."""
    return run.corner, round(run.param("cip") * 1e15, 3), int(round(run.param("charge")))


def attempt(run):
    """(key, figures, error) of one run; an unreadable result is its error."""
    try:
        if run.error:
            raise spice.SimulationError(run.error)
        return key(run), figures(run.text, run.folder / "pair_victim"), ""
    except spice.SimulationError as error:
        return key(run), {}, str(error)


def quiet_limit(rows, corner):
    """The largest Cip below the first one at which the 30 ke- hit fires the victim."""
    runs = sorted((cip, result) for (name, cip, charge), result, _ in rows
                  if name == corner and charge == QUIET_CHARGE)
    if len(runs) != len(CIP_FF) or any(not result for _, result in runs):
        return "unknown, a 30 ke- run failed"
    limit = None
    for cip, result in runs:
        if result["edges"]:
            break
        limit = cip
    if limit is None:
        return "none, the victim fires at Cip = 0"
    if limit == CIP_FF[-1]:
        return f"at least {limit:g} fF (quiet at every Cip)"
    return f"{limit:g} fF"


def shared_only(rows, corner):
    runs = [(charge, result) for (name, cip, charge), result, _ in rows if name == corner and cip == 0]
    if len(runs) != len(CHARGES) or any(not result for _, result in runs):
        return "unknown, a run failed"
    positive = max(result["positive_e"] for _, result in runs)
    negative = min(result["negative_e"] for _, result in runs)
    fired = [charge // 1000 for charge, result in runs if result["edges"]]
    fires = "fires at " + ", ".join(f"{charge} ke-" for charge in fired) if fired else "never fires"
    return f"up to {positive:+.0f} e- and {negative:+.0f} e-, victim {fires}"


def report(rows):
    lines = [f"{'corner':<9} {'Cip/fF':>6} {'Q/ke':>5} {'swing/mV':>9} {'pos/e':>8} {'neg/e':>8} "
             f"{'edges':>5} {'fires':>5} {'gain/(mV/ke)':>12} {'ToT/ns':>8} {'step/ns':>7}"]
    for (corner, cip, charge), result, error in rows:
        head = f"{corner:<9} {cip:>6g} {charge // 1000:>5}"
        if error:
            lines.append(f"{head} FAILED {error}")
            continue
        lines.append(f"{head} {result['swing_mv']:>9.1f} {result['positive_e']:>8.1f} {result['negative_e']:>8.1f} "
                     f"{result['edges']:>5} {'yes' if result['edges'] else 'no':>5} "
                     f"{result['gain_mv_per_ke']:>12.2f} {result['aggressor_tot_ns']:>8.0f} {result['step_ns']:>7g}")
    lines.append("")
    for corner in sorted({job[0] for job, _, _ in rows}, key=CORNERS.index):
        lines.append(f"{corner}: largest Cip with the neighbour quiet after 30 ke-: {quiet_limit(rows, corner)}")
        lines.append(f"{corner}: through the shared supplies and bias lines alone (Cip = 0): {shared_only(rows, corner)}")
    return "\n".join(lines) + "\n"


def csv_rows(rows, runs):
    """Rows of results.csv, each with the label of the run that made it."""
    found = []
    for (corner, cip, charge), result, error in rows:
        row = {**runs[corner, cip, charge].known_label(), "cip_ff": f"{cip:g}", "charge_ke": charge // 1000}
        if error:
            found.append({**row, "status": f"failed: {error}"})
            continue
        found.append({
            **row,
            "swing_mv": f"{result['swing_mv']:.1f}",
            "positive_e": f"{result['positive_e']:.1f}",
            "negative_e": f"{result['negative_e']:.1f}",
            "edges": result["edges"],
            "fires": "yes" if result["edges"] else "no",
            "gain_mv_per_ke": f"{result['gain_mv_per_ke']:.2f}",
            "aggressor_tot_ns": f"{result['aggressor_tot_ns']:.0f}",
            "step_ns": f"{result['step_ns']:g}",
            "status": "ok",
        })
    return found


FIELDS = ["config", "corner", "parameters", "cells", "cip_ff", "charge_ke", "swing_mv", "positive_e", "negative_e",
          "edges", "fires", "gain_mv_per_ke", "aggressor_tot_ns", "step_ns", "status"]


def picture(rows, path):
    """Charge induced in the victim against Cip, one line for each aggressor charge and corner, from the
    rows of results.csv. A filled marker is a run in which the victim fired."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    done = [row for row in rows if row["status"] == "ok"]
    if not done:
        raise spice.SimulationError("no pair rows to draw")
    corners = list(dict.fromkeys(row["corner"] for row in done))
    plot, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(f"{done[0]['config']}: pixel pair at {', '.join(corners)}\n"
                   "aggressor 10, 30, 100 ke-, victim at 500 e- above its trip point, code 8", fontsize=8)
    colours = {}
    for corner, style in zip(corners, ("-", "--", ":")):
        for charge in sorted({int(row["charge_ke"]) for row in done}):
            chosen = sorted((float(row["cip_ff"]), float(row["positive_e"]), row["fires"] == "yes")
                            for row in done if row["corner"] == corner and int(row["charge_ke"]) == charge)
            line, = axes.plot([cip for cip, _, _ in chosen], [max(induced, 1) for _, induced, _ in chosen], style,
                              color=colours.get(charge), label=f"{charge} ke-, {corner}")
            colours[charge] = line.get_color()
            for cip, induced, fired in chosen:
                axes.plot(cip, max(induced, 1), "o", color=line.get_color(), markersize=4,
                          markerfacecolor=line.get_color() if fired else "none")
    axes.axhline(500, color="black", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("Cip (fF)", fontsize=8)
    axes.set_ylabel("charge induced in the victim (e-)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    plot.tight_layout()
    plot.savefig(path, dpi=100)
    pyplot.close(plot)


def main(jobs):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    at = {"cip": [cip * 1e-15 for cip in CIP_FF], "charge": list(CHARGES)}
    found = study.sim([BENCH], OUTPUT / "runs" / "first", CORNERS, at, jobs)
    runs = {key(run): run for run in found}
    for number, run in enumerate(run for run in found if run.stopped_on_step()):
        corner, cip, charge = key(run)
        print(f"repeating {corner} Cip {cip:g} fF {charge // 1000} ke- at a {RETRY_STEP * 1e9:g} ns step")
        retried = study.sim([BENCH], OUTPUT / "runs" / f"retry_{number}", (corner,),
                           {"cip": [cip * 1e-15], "charge": [charge], "max_step": [RETRY_STEP]}, jobs)
        runs[corner, cip, charge] = retried[0]
    rows = sorted((attempt(run) for run in runs.values()),
                  key=lambda row: (CORNERS.index(row[0][0]), row[0][1], row[0][2]))
    table = csv_rows(rows, runs)
    text = f"Pixel pair, {study.CONFIG} (make pair)\n\n" + report(rows)
    tables.write(OUTPUT / "results.csv", table, FIELDS)
    (OUTPUT / "results.txt").write_text(text)
    failed = sum(1 for _, _, error in rows if error)
    if failed < len(rows):
        picture(table, OUTPUT / "pair.png")
    print(text, end="")
    print(f"{len(rows) - failed} runs passed, {failed} failed; build/pair/results.txt and results.csv")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
