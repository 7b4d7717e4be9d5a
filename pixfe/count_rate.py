"""Counted fraction and baseline shift of the pixel under Poisson trains of 13.5 ke- hits, outside sign-off."""

import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice, study, tables, waves

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "count-rate"
BENCH = "count_rate"

CORNERS = ("typical", "slow_hot")
IKRUM = ("3n", "10n")
RATES = ("10k", "30k", "100k", "200k", "300k", "500k", "700k", "1meg", "1.5meg")

# A long step can land in a HIT edge and stop the train on a vanishing timestep, so such a run is
# repeated once at the shorter step.
RETRY_STEP = "5n"
MINUTES = 240

# counting starts this many Cc time constants into the train
SETTLE = 3
BURST = 20e-6

# a hit in the last 100 ns of a train may fire after the run ends
TAIL = 100e-9

# OUT is back on its baseline this long after HIT falls
GUARD = 500e-9

# a HIT edge later than this after the last hit has no hit of its own
LATE = 1e-6

THRESHOLD_MOVE = 100.0
STOPPED = 0.1
CHECKED_RATES = (100e3, 300e3)

FIGURES = ["gain_uv_per_e", "tau_us", "tot_ns", "train_start_us", "train_us", "hits", "rest"]


def injected(time, current, expected):
    """Start times of the hits, read from the current that left IN; a count other than expected raises."""
    current = numpy.asarray(current, float)
    if expected == 0:
        return numpy.array([])
    if current.max() <= 0:
        raise spice.SimulationError(f"the injected current never rises, but the deck placed {expected:g} hits")
    found = waves.crossings(time, current, current.max() / 2)
    if len(found) != expected:
        raise spice.SimulationError(f"{len(found)} hits in the injected current, but the deck placed {expected:g}")
    return found


def attribute(hits, edges, late=LATE):
    """For each HIT edge, the index of the last hit before it, or -1 for an edge with no hit within late."""
    hits, edges = numpy.asarray(hits, float), numpy.asarray(edges, float)
    index = numpy.searchsorted(hits, edges, side="right") - 1
    stray = (index < 0) | (edges - hits[numpy.maximum(index, 0)] > late) if len(hits) else numpy.ones(len(edges), bool)
    return numpy.where(stray, -1, index)


def replay(hits, tot):
    """Which hits find HIT low when each hit adds its single-hit ToT to the busy time."""
    counted = numpy.zeros(len(hits), bool)
    free = -math.inf
    for number, time in enumerate(hits):
        if time >= free:
            counted[number] = True
            free = time + tot
        else:
            free += tot
    return counted


def paralysable(rate, tot):
    return math.exp(-rate * tot)


def poisson_error(counted, hits):
    """One sigma of the counted fraction from the Poisson error of the count."""
    return math.sqrt(max(counted, 1)) / hits


def quiet_mask(time, hit, level, hits, guard=GUARD):
    """Where OUT sits on its baseline: HIT low, and guard past the last hit and the last fall of HIT."""
    time = numpy.asarray(time, float)
    low = numpy.asarray(hit, float) < level
    falls = waves.crossings(time, hit, level, rising=False)
    quiet = low.copy()
    for events in (numpy.asarray(hits, float), falls):
        if not len(events):
            continue
        last = numpy.searchsorted(events, time, side="right") - 1
        since = time - events[numpy.maximum(last, 0)]
        quiet &= (last < 0) | (since >= guard)
    return quiet


def baseline(time, out, quiet, begin, end, step=10e-9):
    """Time average of OUT where it is quiet between begin and end, or None without quiet time."""
    grid = numpy.arange(begin, end, step)
    if not len(grid):
        raise spice.SimulationError(f"no time between {begin:g} and {end:g} s")
    time = numpy.asarray(time, float)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise spice.SimulationError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, not {begin:g} to {end:g} s")
    inside = numpy.interp(grid, time, numpy.asarray(quiet, float)) > 0.999
    if not inside.any():
        return None
    return float(numpy.interp(grid[inside], time, numpy.asarray(out, float)).mean())


def count(hits, owners, begin, end):
    """Hits in [begin, end), and HIT edges that belong to them."""
    hits = numpy.asarray(hits, float)
    inside = (hits >= begin) & (hits < end)
    owned = owners[owners >= 0]
    return int(inside.sum()), int(inside[owned].sum())


def measure(figures, time, out, hit, supply, current, rate):
    """Counted fraction, reference, baseline shift and burst figures of one train."""
    gain = figures["gain_uv_per_e"] * 1e-6
    tau, tot = figures["tau_us"] * 1e-6, figures["tot_ns"] * 1e-9
    start = figures["train_start_us"] * 1e-6
    stop = start + figures["train_us"] * 1e-6
    if gain <= 0 or tau <= 0 or tot <= 0:
        raise spice.SimulationError(f"gain {gain:g} V/e-, time constant {tau:g} s or ToT {tot:g} s is not positive")
    if figures["train_us"] * 1e-6 < 5 * tau * (1 - 1e-6):
        raise spice.SimulationError(f"a train of {figures['train_us']:g} us is shorter than five time constants of {tau * 1e6:g} us")

    level = float(numpy.median(supply)) / 2
    hits = injected(time, current, figures["hits"])
    edges = waves.crossings(time, hit, level)
    if (edges < start).any():
        raise spice.SimulationError(f"HIT rose at {edges[0] * 1e6:.3g} us, before the train")
    owners = attribute(hits, edges)
    quiet = quiet_mask(time, hit, level, hits)
    begin, end = start + SETTLE * tau, stop - TAIL

    total, counted = count(hits, owners, begin, end)
    reference = int(replay(hits, tot)[(hits >= begin) & (hits < end)].sum())
    steady = baseline(time, out, quiet, begin, end)
    burst_hits, burst_counted = count(hits, owners, start, start + BURST)
    burst = baseline(time, out, quiet, start, start + BURST)
    owned = owners[owners >= 0]
    extra = int((owners < 0).sum()) + len(owned) - len(set(owned.tolist()))

    def shift(level):
        return None if level is None else (level - figures["rest"]) / gain

    return {
        "tau_us": tau * 1e6, "train_us": figures["train_us"], "window_us": (end - begin) * 1e6,
        "hits": total, "window_kcps": total / (end - begin) / 1e3, "counted": counted,
        "fraction": counted / total if total else None,
        "poisson_error": poisson_error(counted, total) if total else None,
        "reference": reference / total if total else None,
        "paralysable": paralysable(total / (end - begin) if total else rate, tot),
        "tot_ns": tot * 1e9, "gain_uv_per_e": gain * 1e6,
        "shift_e": shift(steady), "extra_edges": extra,
        "burst_hits": burst_hits, "burst_counted": burst_counted,
        "burst_fraction": burst_counted / burst_hits if burst_hits else None,
        "burst_shift_e": shift(burst),
    }


def result(run):
    """One run's row; a failed run, a missing waveform or an unparsed figure raises."""
    figures = dict(zip(FIGURES, run.values(FIGURES)))
    time, out, hit, supply, current = waves.read(run.folder / "train", 5)
    found = measure(figures, time, out, hit, supply, current, run.param("rate"))
    notes = []
    if not found["hits"]:
        notes.append("no hit in the window")
    if found["shift_e"] is None:
        notes.append("OUT never quiet in the window")
    if not found["burst_hits"]:
        notes.append("no hit in the burst")
    row = {**run.label(), "ikrum_na": f"{run.param('ikrum') * 1e9:g}", "rate_kcps": f"{run.param('rate') / 1e3:g}"}
    for key, value in found.items():
        if value is None or isinstance(value, int):
            row[key] = "" if value is None else value
        else:
            row[key] = f"{value:.1f}" if key.endswith("shift_e") else f"{value:.4g}"
    row["note"] = "; ".join(notes)
    return row


def crossing(points, limit):
    """The rate at which value first reaches limit, from (rate, value) points in any order, and how
    it was found. Between grid points it is interpolated on log rate. A value of None (no baseline)
    counts as reached at its grid point. Returns (rate, 'interpolated' | 'grid point' | 'below grid'
    | 'above grid')."""
    if not points:
        raise spice.SimulationError("no points to cross")
    points = sorted(points)
    for index, (rate, value) in enumerate(points):
        if value is not None and value < limit:
            continue
        if index == 0:
            return rate, "below grid"
        before, low = points[index - 1]
        if value is None:
            return rate, "grid point"
        share = (limit - low) / (value - low)
        return math.exp(math.log(before) + share * (math.log(rate) - math.log(before))), "interpolated"
    return points[-1][0], "above grid"


def limits(rows):
    """Per corner and Ikrum: the rate at which the threshold has moved by 100 e- and the rate at which
    the counted fraction has fallen to 10 %, both against the rate of the hits in the counting window."""
    found = {}
    for key in dict.fromkeys((row["corner"], row["ikrum_na"]) for row in rows):
        mine = [row for row in rows if (row["corner"], row["ikrum_na"]) == key and row["window_kcps"] != ""
                and float(row["window_kcps"]) > 0]
        moved = [(float(row["window_kcps"]), None if row["shift_e"] == "" else abs(float(row["shift_e"]))) for row in mine]
        counting = [(float(row["window_kcps"]), None if row["fraction"] == "" else 1 - float(row["fraction"]))
                    for row in mine if row["fraction"] != ""]
        found[key] = (crossing(moved, THRESHOLD_MOVE), crossing(counting, 1 - STOPPED))
    return found


def agreement(rows):
    """Counted fraction against the reference at the checked rates, in Poisson sigmas."""
    lines = []
    for row in rows:
        if float(row["rate_kcps"]) * 1e3 not in CHECKED_RATES or row["fraction"] == "":
            continue
        difference = float(row["fraction"]) - float(row["reference"])
        sigma = float(row["poisson_error"])
        verdict = "within" if abs(difference) <= sigma else "outside"
        lines.append(f"  {row['corner']:9} Ikrum {row['ikrum_na']:>3} nA {row['rate_kcps']:>5} kcps: "
                     f"{row['fraction']} - {row['reference']} = {difference:+.3f}, Poisson error {sigma:.3f} "
                     f"({row['counted']} of {row['hits']}), {verdict} one sigma")
    return lines


def describe(rate, how, unit="kcps"):
    if how == "below grid":
        return f"below {rate:g} {unit} (already at the first grid point)"
    if how == "above grid":
        return f"above {rate:g} {unit} (not reached on the grid)"
    return f"{rate:.0f} {unit} ({how})"


def text(rows):
    columns = [("corner", "corner", 9), ("ikrum_na", "Ikrum", 5), ("rate_kcps", "kcps", 5), ("hits", "hits", 5),
               ("counted", "count", 5), ("fraction", "frac", 6), ("poisson_error", "err", 6),
               ("reference", "ref", 6), ("paralysable", "paral", 6), ("tot_ns", "ToT ns", 6),
               ("shift_e", "shift e", 7), ("burst_fraction", "b.frac", 6), ("burst_shift_e", "b.shift", 7),
               ("extra_edges", "extra", 5)]
    lines = [" ".join(f"{title:>{width}}" for key, title, width in columns)]
    lines += [" ".join(f"{str(row[key]) or '-':>{width}}" for key, title, width in columns) for row in rows]
    lines += ["", "kcps is the train's nominal rate. Counting starts three Cc time constants into each train and",
              "ends 100 ns before it. frac is HIT rising edges over injected hits there, err its Poisson error",
              "sqrt(count)/hits, ref the replay of the same hits with the single-hit ToT added to the busy time",
              "for every hit, and paral exp(-n ToT) at the rate n of the hits in the window (window_kcps in",
              "the CSV). shift is OUT's baseline between pulses (HIT low, 0.5 us past the last hit and fall)",
              "less its rest before the train, over the gain. The burst columns are the same over the first",
              "20 us of the train.", ""]
    lines += ["The threshold moves by less than 100 e- up to the rate where |shift| reaches 100 e-, and the",
              "pixel stops counting where frac falls to 0.1. Both are against the rate of the hits in the",
              "window, interpolated on log rate between the grid points around the first point past the",
              "limit (a grid point without a baseline counts as past it)."]
    for (corner, ikrum), (moved, stopped) in limits(rows).items():
        lines.append(f"  {corner:9} Ikrum {ikrum:>3} nA: threshold within 100 e- up to {describe(*moved)}, "
                     f"stops counting at {describe(*stopped)}")
    lines += ["", "The Cc time constant comes from a 50 pA step into IN in the same run. OUT jumps with the fast",
              "loop and then creeps to its final shift, and the time constant is taken from the creep 10 and",
              "40 us after the step (scaled by 3 nA/Ikrum) against its mean over the end of the run:"]
    for corner, ikrum in dict.fromkeys((row["corner"], row["ikrum_na"]) for row in rows):
        mine = [row for row in rows if (row["corner"], row["ikrum_na"]) == (corner, ikrum)]
        lines.append(f"  {corner:9} Ikrum {ikrum:>3} nA: {mine[0]['tau_us']} us, trains of {mine[0]['train_us']} us "
                     f"counted over the last {mine[0]['window_us']} us, single-hit ToT {mine[0]['tot_ns']} ns")
    if checked := agreement(rows):
        lines += ["", "Counted fraction less reference at 100 and 300 kcps:"] + checked
    return "\n".join(lines) + "\n"


def picture(rows, path):
    """Counted fraction with its reference and the paralysable curve, and the baseline shift, against the
    rate of the hits in the counting window."""
    from matplotlib import pyplot

    plot, (counting, shifting) = pyplot.subplots(1, 2, figsize=(7, 4), dpi=100)
    corners = " and ".join(dict.fromkeys(row["corner"] for row in rows))
    ikrums = " and ".join(dict.fromkeys(row["ikrum_na"] for row in rows))
    trains = " and ".join(dict.fromkeys(row["train_us"] for row in rows))
    plot.suptitle(f"count rate: {study.CONFIG}, {corners}, Ikrum {ikrums} nA (make count-rate)\n"
                  f"Poisson trains of 13.5 ke- hits, {trains} us, code 8, threshold 500 e- above the trip point",
                  fontsize=8)
    colors = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, key in enumerate(dict.fromkeys((row["corner"], row["ikrum_na"]) for row in rows)):
        mine = sorted((row for row in rows if (row["corner"], row["ikrum_na"]) == key and row["window_kcps"] != ""
                       and float(row["window_kcps"]) > 0), key=lambda row: float(row["window_kcps"]))
        color, label = colors[index % len(colors)], f"{key[0]}, {key[1]} nA"
        counted = [row for row in mine if row["fraction"] != ""]
        rates = [float(row["window_kcps"]) for row in counted]
        counting.errorbar(rates, [float(row["fraction"]) for row in counted],
                          yerr=[float(row["poisson_error"]) for row in counted],
                          color=color, marker="o", markersize=3, linewidth=1, capsize=2, label=label)
        counting.plot(rates, [float(row["reference"]) for row in counted], color=color, linestyle="--", linewidth=1)
        counting.plot([float(row["window_kcps"]) for row in mine], [float(row["paralysable"]) for row in mine],
                      color=color, linestyle=":", linewidth=1)
        shifted = [row for row in mine if row["shift_e"] != ""]
        shifting.plot([float(row["window_kcps"]) for row in shifted], [float(row["shift_e"]) for row in shifted],
                      color=color, marker="o", markersize=3, linewidth=1, label=label)
    counting.plot([], [], color="gray", linestyle="--", linewidth=1, label="replay with ToT")
    counting.plot([], [], color="gray", linestyle=":", linewidth=1, label="exp(-n ToT)")
    counting.set_ylabel("counted fraction", fontsize=8)
    counting.set_ylim(-0.05, 1.1)
    shifting.set_ylabel("baseline shift (e-)", fontsize=8)
    for limit in (-THRESHOLD_MOVE, THRESHOLD_MOVE):
        shifting.axhline(limit, color="gray", linestyle="--", linewidth=1)
    for axes in (counting, shifting):
        axes.set_xscale("log")
        axes.set_xlabel("rate per pixel in the counting window (kcps)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6)
    plot.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path)
    pyplot.close(plot)


def key(run):
    return run.corner, run.param("ikrum"), run.param("rate")


def find(runs, corner, ikrum, rate):
    if (corner, study.number(ikrum), study.number(rate)) not in runs:
        raise spice.SimulationError(f"no run of {BENCH} at {corner}, Ikrum {ikrum}, {rate}cps")
    return runs[(corner, study.number(ikrum), study.number(rate))]


def sweep(corners, workers):
    """Every run of the grid, with the runs that stopped on a vanishing timestep repeated. Each
    corner and Ikrum repeats in its own call, and the calls share the cores."""
    runs = {key(run): run for run in study.sim([BENCH], OUTPUT / "runs", corners, {"ikrum": IKRUM, "rate": RATES}, workers, MINUTES)}
    again = {}
    for corner in corners:
        for ikrum in IKRUM:
            rates = [rate for rate in RATES if find(runs, corner, ikrum, rate).stopped_on_step()]
            if rates:
                print(f"repeating {corner} Ikrum {ikrum} at {', '.join(rates)} with a {RETRY_STEP} step")
                again[(corner, ikrum)] = rates

    def repeat(group):
        (corner, ikrum), rates = group
        at = {"ikrum": [ikrum], "rate": rates, "max_step": [RETRY_STEP]}
        return study.sim([BENCH], OUTPUT / f"retry_{corner}_{ikrum}", (corner,), at, 1, MINUTES)

    with ThreadPoolExecutor(max(workers, 1)) as pool:
        for found in pool.map(repeat, again.items()):
            runs.update((key(run), run) for run in found)
    return runs


def main(workers, corners=CORNERS):
    for stale in OUTPUT.glob("retry_*"):
        shutil.rmtree(stale)
    runs = sweep(corners, workers)
    problems = study.failed(runs.values())
    table = []
    for corner in corners:
        for ikrum in IKRUM:
            for rate in RATES:
                run = find(runs, corner, ikrum, rate)
                if run.error:
                    continue
                try:
                    table.append(result(run))
                except spice.SimulationError as error:
                    problems.append(f"{run.where()}: {error}")
    if not table:
        print("\n".join(problems))
        return 1

    report = (f"Count-rate study on the configured cells ({study.CONFIG}; {table[0]['cells']})\n"
              "13.5 ke- hits of 2.5 ns, trim code 8, threshold 500 e- above the trip point (make count-rate)\n\n")
    report += text(table)
    if problems:
        report += "\nFailed:\n" + "\n".join(f"  {line}" for line in problems) + "\n"
    tables.write(OUTPUT / "results.csv", table)
    (OUTPUT / "results.txt").write_text(report)
    picture(table, OUTPUT / "count_rate.png")
    print(report, end="")
    print(f"{len(runs)} runs, {len(problems)} failed; build/count-rate/results.txt, results.csv and count_rate.png")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2, tuple(sys.argv[2].split(",")) if len(sys.argv) > 2 else CORNERS))
