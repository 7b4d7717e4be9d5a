"""Bounce of the pixel's VSSA pin (and the substrate) against node 0: the largest square ripple with no false hit."""

import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice, study, tables
from .hits import CODES, RIPPLE_HIT, SLOT
from .waves import crossings, hit_errors, read

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "ground-bounce"
BENCH = "ground_bounce"

CORNERS = ("typical", "slow_hot")

# peak-to-peak amplitudes, stepped up to the first failure, then bisected down to the resolution
STEPS_MV = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
RESOLUTION_MV = 0.05

# maximum step of the bounce run: the deck's default, and the one for a retry
STEP = 0.5e-9
RETRY_STEP = 0.2e-9
RUN_MINUTES = 60

STOP = 10e-6

# OUT ripple is taken after the start-up and before the 10 ke- hit
QUIET = (1e-6, 1.95e-6)

# The source starts at its low level in the operating point, so its first edge is a whole
# peak-to-peak step and OUT overshoots for a few hundred ns. False hits are also counted
# after this onset, to tell a bounce that starts from a quiet ground from a steady one.
ONSET = 0.5e-6


def peak_to_peak(time, value, start, stop):
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise spice.SimulationError(f"no waveform over {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise spice.SimulationError(f"fewer than two points over {start:.4g} to {stop:.4g} s")
    return float(value[inside].max() - value[inside].min())


def code_figures(time, hit, out, supply, gain):
    """False and missed hits of one code's run, counted as the ripple bench does, and OUT's ripple."""
    if not gain > 0:
        raise spice.SimulationError(f"gain {gain:.4g} V/e- is not positive")
    rising = crossings(time, hit, float(numpy.median(supply)) / 2)
    missed, false, double = hit_errors(rising, [RIPPLE_HIT], [True], SLOT)
    _, late_false, late_double = hit_errors(rising[rising >= ONSET], [RIPPLE_HIT], [True], SLOT)
    ripple = peak_to_peak(time, out, *QUIET)
    return {"false_hits": false + double, "late_false_hits": late_false + late_double, "missed": missed,
            "out_pp_mv": ripple * 1e3,
            "out_pp_e": ripple / gain, "gain_mv_per_ke": gain * 1e6}


def measure(folder, text):
    """Figures of every code of one run, from its printout and its waveforms. Anything missing raises."""
    figures = {}
    for code in CODES:
        gain, trip_time, trip, level = spice.values(
            text, [f"gain_{code}", f"trip_time_{code}", f"trip_{code}", f"level_{code}"])
        if not 200e-9 < trip_time < 2.6e-6:
            raise spice.SimulationError(f"code {code}: trip point found at {trip_time:.4g} s, outside the sweep")
        time, hit, out, supply = read(Path(folder) / f"bounce_code_{code}", 4)
        if time[-1] < STOP * 0.999:
            raise spice.SimulationError(f"code {code}: the waveform ends at {time[-1]:.4g} s")
        figures[code] = {**code_figures(time, hit, out, supply, gain),
                         "trip_mv": trip * 1e3, "threshold_mv": level * 1e3}
    return figures


def run(corner, amplitude_mv):
    """One run in its own folder, repeated once on a shorter step if it stops on a vanishing timestep."""
    folder = FOLDER / corner / f"{amplitude_mv:g}mV"
    at = {"bounce": [f"{amplitude_mv * 1e-3:g}"]}
    found, = study.sim([BENCH], folder, (corner,), at, 1, RUN_MINUTES)
    if found.stopped_on_step():
        found, = study.sim([BENCH], folder.with_name(folder.name + "_retry"), (corner,),
                          {**at, "max_step": [f"{RETRY_STEP:g}"]}, 1, RUN_MINUTES)
    if found.error:
        raise spice.SimulationError(f"{found.where()}: {found.error}")
    step, = found.values(["max_step"])
    try:
        codes = measure(found.folder, found.text)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{found.where()}: {error}") from None
    return {"codes": codes, "step_ns": step * 1e9, "label": found.known_label()}


def worst(result, figure="false_hits"):
    return max(figures[figure] for figures in result["codes"].values())


def bisections(passed, failed):
    """Fixed number of halvings that brings the gap between a pass and a failure to the resolution."""
    if not 0 <= passed < failed:
        raise ValueError(f"no gap between {passed} and {failed} mV")
    return max(math.ceil(math.log2((failed - passed) / RESOLUTION_MV)), 0)


def search(probe):
    """Step up the amplitude list to the first failure, then bisect between the last pass and it.

    probe(amplitude_mv) returns a run's result. The answer is the runs in order, the largest passing
    amplitude (None if the smallest one fails) and the smallest failing one (None if none fails).
    """
    runs, passed, failed = [], None, None
    for amplitude in STEPS_MV:
        result = probe(amplitude)
        runs.append((amplitude, result))
        if worst(result):
            failed = amplitude
            break
        passed = amplitude
    if passed is None or failed is None:
        return runs, passed, failed

    for _ in range(bisections(passed, failed)):
        amplitude = round((passed + failed) / 2, 4)
        result = probe(amplitude)
        runs.append((amplitude, result))
        if worst(result):
            failed = amplitude
        else:
            passed = amplitude
    return runs, passed, failed


def corner_search(corner):
    """A corner's runs and limits; a failed run ends the search and is returned as the error."""
    runs = []

    def probe(amplitude):
        result = run(corner, amplitude)
        runs.append((amplitude, result))
        return result

    try:
        _, passed, failed = search(probe)
    except spice.SimulationError as error:
        return corner, runs, None, None, str(error)
    return corner, runs, passed, failed, ""


def out_ripple(runs, amplitude):
    """The largest OUT ripple over the codes at one amplitude, in mV and e-."""
    for step, result in runs:
        if step == amplitude:
            codes = result["codes"].values()
            return max(figures["out_pp_mv"] for figures in codes), max(figures["out_pp_e"] for figures in codes)
    raise spice.SimulationError(f"no run at {amplitude} mV")


def summary(corner, runs, passed, failed, error):
    if error:
        return f"{corner}: FAILED {error}"
    if passed is None:
        return f"{corner}: false hits already at {failed:g} mV pp, the smallest amplitude"
    pp_mv, pp_e = out_ripple(runs, passed)
    limit = f"{passed:g} mV pp" if failed else f"at least {passed:g} mV pp (no false hit up to the top of the list)"
    first = f", first failure at {failed:g} mV pp" if failed else ""
    return f"{corner}: largest amplitude with no false hit at codes 0, 8 and 15: {limit}{first}; " \
           f"OUT ripple there {pp_mv:.2f} mV pp ({pp_e:.0f} e-)"


def after_onset(corner, runs, error):
    """The largest run amplitude with no false hit after the onset, below the first one with such a hit."""
    if error:
        return f"{corner}: FAILED {error}"
    ordered = sorted(runs, key=lambda item: item[0])
    late = [amplitude for amplitude, result in ordered if worst(result, "late_false_hits")]
    quiet = [amplitude for amplitude, result in ordered if not late or amplitude < late[0]]
    if not quiet:
        return f"{corner}: false hits after {ONSET * 1e6:g} us already at {late[0]:g} mV pp, the smallest amplitude run"
    if not late:
        return f"{corner}: no false hit after {ONSET * 1e6:g} us in any run, up to {quiet[-1]:g} mV pp"
    return f"{corner}: no false hit after {ONSET * 1e6:g} us up to {quiet[-1]:g} mV pp, " \
           f"the first at {late[0]:g} mV pp (runs of the search only, not bisected)"


def table(searches, config=study.CONFIG):
    codes = " ".join(f"{'code ' + str(code):>7}" for code in CODES)
    lines = [
        "Ground bounce on VSSA against node 0 (make ground-bounce): 40 MHz square, 1 ns edges, 10 us, "
        "10 ke- at 2 us, 500 e- threshold.",
        f"The pixel as {config} configures it, cells as signoff supplied them (cells column of results.csv).",
        "False hits are counted per trim code over the whole 10 us, as the ripple bench counts them. The source",
        "starts at its low level, so its first edge is a whole peak-to-peak step, and the next column gives the",
        f"worst code's false hits after {ONSET * 1e6:g} us, once that overshoot has passed. OUT ripple is the largest",
        "over the codes, OUT against node 0 from 1 to 1.95 us.",
        "",
        f"{'':<9} {'':>12} {'false hits':^23} {'after':>6}",
        f"{'corner':<9} {'bounce/mV pp':>12} {codes} {f'{ONSET * 1e6:g} us':>6} {'missed':>6} {'OUT/mV pp':>9} "
        f"{'OUT/e-':>7} {'step/ns':>7}",
    ]
    for corner, runs, passed, failed, error in searches:
        for amplitude, result in sorted(runs, key=lambda item: item[0]):
            figures = result["codes"]
            counts = " ".join(f"{figures[code]['false_hits']:>7}" for code in CODES)
            missed = sum(figures[code]["missed"] for code in CODES)
            pp_mv, pp_e = out_ripple(runs, amplitude)
            lines.append(f"{corner:<9} {amplitude:>12.4g} {counts} {worst(result, 'late_false_hits'):>6} "
                         f"{missed:>6} {pp_mv:>9.2f} {pp_e:>7.0f} "
                         f"{result['step_ns']:>7g}")
    lines.append("")
    lines += [summary(*found) for found in searches]
    lines += [after_onset(corner, runs, error) for corner, runs, _, _, error in searches]
    return "\n".join(lines) + "\n"


FIELDS = ["config", "corner", "parameters", "cells", "bounce_mv_pp", "code", "false_hits", "false_hits_after_onset",
          "missed", "out_mv_pp", "out_e_pp", "gain_mv_per_ke", "trip_mv", "threshold_mv", "step_ns", "status", "error"]


def rows(searches):
    found = []
    for corner, runs, passed, failed, error in searches:
        for amplitude, result in sorted(runs, key=lambda item: item[0]):
            for code, figures in result["codes"].items():
                found.append({
                    **result["label"], "bounce_mv_pp": f"{amplitude:g}", "code": code,
                    "false_hits": figures["false_hits"], "false_hits_after_onset": figures["late_false_hits"],
                    "missed": figures["missed"],
                    "out_mv_pp": f"{figures['out_pp_mv']:.4g}", "out_e_pp": f"{figures['out_pp_e']:.4g}",
                    "gain_mv_per_ke": f"{figures['gain_mv_per_ke']:.4g}", "trip_mv": f"{figures['trip_mv']:.4g}",
                    "threshold_mv": f"{figures['threshold_mv']:.4g}", "step_ns": f"{result['step_ns']:g}",
                    "status": "ok",
                })
        if error:
            found.append({"config": study.CONFIG, "corner": corner, "status": "failed", "error": error})
    return found


def picture(rows, path):
    """OUT ripple against the bounce at each corner, with the runs that gave a false hit."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # as read back from the CSV
    rows = [{key: str(value) for key, value in row.items()} for row in rows]
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for corner in corners:
        runs = {}
        for row in rows:
            if row["corner"] == corner and row["status"] == "ok":
                ripple, false = runs.get(float(row["bounce_mv_pp"]), (0.0, 0))
                runs[float(row["bounce_mv_pp"])] = (max(ripple, float(row["out_mv_pp"])), false + int(row["false_hits"]))
        if not runs:
            continue
        amplitudes = sorted(runs)
        line, = axes.plot(amplitudes, [runs[amplitude][0] for amplitude in amplitudes], "o-", markersize=3,
                          label=corner)
        failing = [amplitude for amplitude in amplitudes if runs[amplitude][1]]
        axes.plot(failing, [runs[amplitude][0] for amplitude in failing], "x", color=line.get_color(), markersize=8)
    axes.plot([], [], "kx", label="false hit at code 0, 8 or 15")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("bounce of VSSA against node 0 (mV pp)")
    axes.set_ylabel("OUT ripple, largest code (mV pp)")
    configs = ", ".join(dict.fromkeys(row["config"] for row in rows))
    axes.set_title(f"Ground bounce, {configs}\n{', '.join(corners)}; 40 MHz square, 10 ke- at 2 us, 500 e-, "
                   "codes 0, 8, 15", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(workers, corners=CORNERS):
    for corner in corners:
        shutil.rmtree(FOLDER / corner, ignore_errors=True)
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, min(workers, len(corners)))) as pool:
        searches = list(pool.map(corner_search, corners))

    report = table(searches)
    (FOLDER / "results.txt").write_text(report)
    found = rows(searches)
    tables.write(FOLDER / "results.csv", found, FIELDS)
    picture(found, FOLDER / "ground-bounce.png")
    print(report, end="")
    failed = [corner for corner, _, _, _, error in searches if error]
    print(f"{len(searches) - len(failed)} corners done, {len(failed)} failed; build/ground-bounce/results.txt, "
          "results.csv and ground-bounce.png")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2, tuple(sys.argv[2:]) or CORNERS))
