"""Bounce of the pixel's VSSA pin (and the substrate) against node 0: the largest square ripple with no false hit."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice, tables
from .corners import header
from .decks import gain_lines, pixel_lines, threshold_lines
from .hits import CODES, RIPPLE_HIT, SLOT
from .waves import crossings, hit_errors, read

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "ground-bounce"
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"

CORNERS = ("typical", "slow_hot")

# peak-to-peak amplitudes, stepped up to the first failure, then bisected down to the resolution
STEPS_MV = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
RESOLUTION_MV = 0.05

# maximum step of the bounce run in ns, and the one for a retry
STEP_NS = 0.5
RETRY_STEP_NS = 0.2

STOP = 10e-6
ELECTRON = 1.602176634e-19
TEST_CAPACITOR = 5e-15
CHARGE = 10000

# OUT ripple is taken after the start-up and before the 10 ke- hit
QUIET = (1e-6, 1.95e-6)

# The source starts at its low level in the operating point, so its first edge is a whole
# peak-to-peak step and OUT overshoots for a few hundred ns. False hits are also counted
# after this onset, to tell a bounce that starts from a quiet ground from a steady one.
ONSET = 0.5e-6


def bounce_source(amplitude_mv):
    """The square wave on VSSA against node 0, with the edges and period of the ripple bench."""
    half = amplitude_mv * 1e-3 / 2
    return f"pulse({-half:.6g} {half:.6g} 0 1n 1n 11.5n 25n)"


def deck(corner, amplitude_mv, step_ns=STEP_NS, preamp=EXTRACTED):
    fixtures = ROOT / "benches" / "fixtures"
    calibration = "\n".join(f"  {line}" if line else "" for line in gain_lines() + threshold_lines())
    drop = -CHARGE * ELECTRON / TEST_CAPACITOR
    return f"""* ground bounce at {corner}: {amplitude_mv:g} mV pp, 40 MHz square on VSSA against node 0, {CHARGE // 1000} ke- at 2 us
{header(corner)}.include {preamp}
.include {fixtures}/pixel_fixture.spice
.include {fixtures}/cells.spice

.param ileak=0 code=8 vthr_idle={{vfbk+0.3}}
{pixel_lines(ground="vssa")}

* VSSA and every body in the pixel move against the sensor's return, the test pulse and the column
vbounce vssa_s 0 {bounce_source(amplitude_mv)}
rssa vssa_s vssa 1

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd)
set wr_singlescale

foreach code {' '.join(str(code) for code in CODES)}
  alterparam code = $code
  reset

  * gain and trip point, bounce off
  alter @vbounce[pulse] = [ 0 0 0 1n 1n 11.5n 25n ]
{calibration}
  set threshold = $&level
  echo "gain_$code = $gain"
  echo "trip_time_$code = $&trip_time"
  echo "trip_$code = $&trip"
  echo "level_$code = $threshold"

  * 10 us of bounce at a 500 e- threshold, {CHARGE // 1000} ke- at 2 us
  reset
  alter @vthreshold[pwl] = [ 0 $threshold 1 $threshold ]
  alter @vtest[pwl] = [ 0 0 {RIPPLE_HIT:g} 0 {RIPPLE_HIT + 1e-9:g} {drop:.6g} ]
  tran 0.1n {STOP:g} 0 {step_ns:g}n
  wrdata bounce_code_$code v(hit) v(xdut.out) v(vddd)
end
.endc
"""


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
    """One deck in its own folder, retried once on a shorter step if it stops on a vanishing timestep."""
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
    folder = spice.fresh_folder(FOLDER / corner / f"{amplitude_mv:g}mV")
    text, step = spice.run_stepped(folder / "run.sp", folder, lambda ns: deck(corner, amplitude_mv, ns),
                                   STEP_NS, RETRY_STEP_NS)
    return {"codes": measure(folder, text), "step_ns": step}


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


def table(searches):
    codes = " ".join(f"{'code ' + str(code):>7}" for code in CODES)
    lines = [
        "Ground bounce on VSSA against node 0 (make ground-bounce): 40 MHz square, 1 ns edges, 10 us, "
        "10 ke- at 2 us, 500 e- threshold.",
        "Extracted preamplifier (build/extracted/preamp.spice), discriminator and trim DAC from their schematics.",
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


def rows(searches):
    found = []
    for corner, runs, passed, failed, error in searches:
        for amplitude, result in sorted(runs, key=lambda item: item[0]):
            for code, figures in result["codes"].items():
                found.append({
                    "corner": corner, "bounce_mv_pp": f"{amplitude:g}", "code": code,
                    "false_hits": figures["false_hits"], "false_hits_after_onset": figures["late_false_hits"],
                    "missed": figures["missed"],
                    "out_mv_pp": f"{figures['out_pp_mv']:.4g}", "out_e_pp": f"{figures['out_pp_e']:.4g}",
                    "gain_mv_per_ke": f"{figures['gain_mv_per_ke']:.4g}", "trip_mv": f"{figures['trip_mv']:.4g}",
                    "threshold_mv": f"{figures['threshold_mv']:.4g}", "step_ns": f"{result['step_ns']:g}",
                })
    return found


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(workers) as pool:
        searches = list(pool.map(corner_search, CORNERS))

    report = table(searches)
    (FOLDER / "results.txt").write_text(report)
    if found := rows(searches):
        tables.write(FOLDER / "results.csv", found)
    print(report, end="")
    failed = [corner for corner, _, _, _, error in searches if error]
    print(f"{len(searches) - len(failed)} corners done, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
