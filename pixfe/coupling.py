"""The HIT to IN coupling of the pixel swept against re-firing: function errors, extra pulses and ToT."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import hits, spice, tables
from .decks import gain_lines, pixel_lines, threshold_lines
from .corners import header
from .waves import crossings, hit_errors, read

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "coupling"
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"

CORNERS = ("typical", "slow_hot", "fast_hot")
COUPLINGS_AF = (0, 5, 10, 20, 25, 30, 40, 50, 70, 100, 150, 200)
BUDGET_AF = 5

# the function bench's sequence, and the ToT bench's charges
SEQUENCE_CHARGES = (300, 700, 1000, 3000, 10000)
CODES = hits.CODES
TOT_CHARGES = hits.CHARGES

ELECTRON = 1.602176634e-19
TEST_CAPACITOR = 5e-15
INJECTION = 200e-9
THRESHOLD_E = 500

# maximum step of the hit runs in ns, and the one for a retry
STEPS_NS = {"function": (2, 0.5), "tot": (20, 5)}

# A re-fire at the release of HIT comes within a few hundred ns, so every ToT run goes on for at
# least this long after its pulse falls. The runs are 1 us longer than the tot bench's for it.
AFTER_FALL = 1e-6


def drop(charge):
    return -charge * ELECTRON / TEST_CAPACITOR


def tot_stop(charge):
    return 2.5e-6 + charge * 0.15e-9


def sequence_source():
    """The test pulse only steps down, so every charge adds to the level before it."""
    points, level = ["0 0"], 0.0
    for (time, expected), charge in zip(hits.SEQUENCE, SEQUENCE_CHARGES):
        points.append(f"{time:.6g} {level:.6g}")
        level += drop(charge)
        points.append(f"{time + 1e-9:.6g} {level:.6g}")
    return " ".join(points)


def function_control(step_ns):
    """Per code: trip and release with VTHR falling then rising, and the sequence at 500 e-."""
    lines = []
    for code in CODES:
        lines += [
            f"* code {code}",
            f"alterparam code = {code}",
            "reset",
            "alter @vtest[pwl] = [ 0 0 1 0 ]",
            "alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low 5u $high ]",
            "tran 0.5n 5u 0 5n",
            "meas tran trip_time when v(hit)=$half rise=1",
            "meas tran trip find v(vthr) at=trip_time",
            "meas tran release_time when v(hit)=$half fall=1",
            "meas tran release find v(vthr) at=release_time",
            f"echo \"trip_time_{code} = $&trip_time\"",
            f"echo \"release_time_{code} = $&release_time\"",
            "let hysteresis = (release - trip) / $gain",
            f"echo \"hysteresis_e_{code} = $&hysteresis\"",
            f"let level = trip + {THRESHOLD_E} * $gain",
            "alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]",
            f"alter @vtest[pwl] = [ {sequence_source()} ]",
            f"tran 0.2n 11u 0 {step_ns:g}n",
            f"wrdata function_code_{code} v(hit) v(vddd)",
            "",
        ]
    return lines


def tot_control(step_ns):
    """One run a charge from rest at the 500 e- threshold."""
    lines = ["alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]", ""]
    for charge in TOT_CHARGES:
        lines += [
            f"alter @vtest[pwl] = [ 0 0 200n 0 201n {drop(charge):.9g} ]",
            f"tran 0.5n {tot_stop(charge):.6g} 0 {step_ns:g}n",
            f"wrdata tot_{charge} v(hit) v(vddd)",
        ]
    return lines


def deck(corner, coupling_af, kind, step_ns=None, preamp=EXTRACTED):
    fixtures = ROOT / "benches" / "fixtures"
    step_ns = STEPS_NS[kind][0] if step_ns is None else step_ns
    body = function_control(step_ns) if kind == "function" else tot_control(step_ns)
    control = "\n".join([
        "save v(xdut.out) v(vthr) v(hit) v(vddd)",
        "set wr_singlescale",
        "",
        "* gain and trip point at code 8, threshold out of the way",
        *gain_lines(),
        *threshold_lines(electrons=THRESHOLD_E),
        "echo \"gain = $gain\"",
        "echo \"trip_time = $&trip_time\"",
        "",
        *body,
    ])
    return f"""* coupling: {kind} at {corner}, {coupling_af:g} aF from HIT to IN
{header(corner)}.include {preamp}
.include {fixtures}/pixel_fixture.spice
.include {fixtures}/cells.spice

.param ileak=0 code=8 vthr_idle={{vfbk+0.3}}
{pixel_lines(chit_in=coupling_af * 1e-18)}

.option noinit
.control
{control}
.endc
"""


def calibration(text):
    """Gain in V/e-, checked with the last trip time printed. A missing, garbled or absurd one raises."""
    gain, trip_time = spice.values(text, ["gain", "trip_time"])
    if not gain > 0:
        raise spice.SimulationError(f"gain {gain:.4g} V/e- is not positive")
    if not 200e-9 < trip_time < 2.6e-6:
        raise spice.SimulationError(f"trip point found at {trip_time:.4g} s, outside the sweep")
    return gain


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


def run(corner, coupling_af, kind):
    """One deck in its own folder, retried once on a shorter step if the timestep collapses."""
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
    folder = spice.fresh_folder(FOLDER / corner / f"{kind}_{coupling_af:g}af")
    step, retry = STEPS_NS[kind]
    text, step = spice.run_stepped(folder / "run.sp", folder, lambda ns: deck(corner, coupling_af, kind, ns),
                                   step, retry)
    measure = function_figures if kind == "function" else tot_figures
    return {"step_ns": step, "cases": measure(text, folder)}


def attempt(job):
    try:
        return job, run(*job), ""
    except spice.SimulationError as error:
        return job, {}, str(error)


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
        for kind in ("function", "tot"):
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


def report(results):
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
        "HIT to IN coupling, pixel with the extracted preamplifier and the disc and trim_dac schematics (make coupling)",
        "",
        "Function sequence (0.3, 0.7, 1, 3 and 10 ke- at 500 e-): hysteresis at OUT and missed/false/double hits",
        *function,
        "",
        "Single hits (1 to 100 ke- at 500 e-): ToT and HIT pulses beyond the first",
        *tot,
        "",
        *summary,
    ]) + "\n"


def rows(results):
    """One CSV row per corner, coupling, bench and code or charge."""
    table = []
    for (corner, coupling, kind), found, error in results:
        base = {"corner": corner, "coupling_af": f"{coupling:g}", "bench": kind}
        if error:
            table.append({**base, "status": "failed"})
            continue
        for case, figures in found["cases"].items():
            row = {**base, "code": case if kind == "function" else "", "charge": case if kind == "tot" else ""}
            row.update({key: "" if value is None else f"{value:.6g}" for key, value in figures.items()})
            table.append({**row, "step_ns": f"{found['step_ns']:g}", "status": "ok"})
    return table


FIELDS = ["corner", "coupling_af", "bench", "code", "charge", "hysteresis_e", "chatter", "missed", "false", "double",
          "tot_ns", "extra", "step_ns", "status"]


def jobs():
    # the longer function runs first, so that the two queues end together
    return [(corner, coupling, kind) for kind in ("function", "tot") for corner in CORNERS for coupling in COUPLINGS_AF]


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(attempt, jobs()))
    results.sort(key=lambda result: (CORNERS.index(result[0][0]), result[0][1], result[0][2]))
    text = report(results)
    (FOLDER / "results.txt").write_text(text)
    tables.write(FOLDER / "results.csv", rows(results), FIELDS)
    print(text, end="")
    failed = sum(1 for _, _, error in results if error)
    print(f"{len(results) - failed} runs passed, {failed} failed; build/coupling/results.txt and results.csv")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
