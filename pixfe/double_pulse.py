"""A 1 ke- hit shortly after a large one: its time of arrival, ToT and the OUT baseline it sees."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice
from .decks import gain_lines, pixel_lines, threshold_lines
from .corners import header
from .waves import crossings, read

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "double-pulse"
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"

CORNERS = ("typical", "slow_hot")
LARGE = (30000, 100000)
SMALL = 1000
DELAYS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)

ELECTRON = 1.602176634e-19
TEST_CAPACITOR = 5e-15
FIRST = 200e-9
RAMP = 1e-9
WINDOW = 100e-9

# maximum steps: fine through each hit's rise and the 1 ke- ToT, coarse between
FINE_STEP = 0.5e-9
FINE_SPAN = 600e-9
QUIET_STEP = 20e-9


def drop(charge):
    return -charge * ELECTRON / TEST_CAPACITOR


def stop_time(hits):
    return max(time + 3e-6 + charge * 0.2e-9 for time, charge in hits)


def pulse_source(hits):
    points, level = ["0 0"], 0.0
    for time, charge in hits:
        points.append(f"{time:.6g} {level:.9g}")
        level += drop(charge)
        points.append(f"{time + RAMP:.6g} {level:.9g}")
    return " ".join(points)


def grid_source(hits):
    """PWL corners every FINE_STEP near each hit, on a node of its own.

    ngspice stops at every PWL corner, so this caps the step near the edges while the
    quiet spans run at QUIET_STEP.
    """
    times = numpy.unique(numpy.concatenate([
        numpy.arange(time - 5e-9, time + FINE_SPAN, FINE_STEP) for time, charge in hits]))
    pairs = [f"{time:.6g} {index % 2}m" for index, time in enumerate(times)]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "vgrid grid 0 pwl(\n+ " + "\n+ ".join(lines) + ")\nrgrid grid 0 1k\n"


def deck(corner, hits, preamp=EXTRACTED):
    fixtures = ROOT / "benches" / "fixtures"
    stop = stop_time(hits)
    calibration = "\n".join(gain_lines() + threshold_lines())
    return f"""* double pulse at {corner}: {', '.join(f'{charge} e- at {time * 1e6:.4g} us' for time, charge in hits)}
{header(corner)}.include {preamp}
.include {fixtures}/pixel_fixture.spice
.include {fixtures}/cells.spice

.param ileak=0 code=8 vthr_idle={{vfbk+0.3}}
{pixel_lines()}
{grid_source(hits)}

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd)
set wr_singlescale

* gain from a 1 ke- hit, threshold out of the way
{calibration}
echo "gain = $gain"
echo "trip_time = $&trip_time"
echo "trip = $&trip"

* the hits at a 500 e- threshold
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
alter @vtest[pwl] = [ {pulse_source(hits)} ]
tran 0.5n {stop:.6g} 0 {QUIET_STEP:.6g}
wrdata hits v(hit) v(xdut.out) v(vddd)
.endc
"""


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


def run(corner, name, hits):
    """One deck in its own folder; the figures of its wrdata file."""
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
    folder = FOLDER / corner / name
    spice.fresh_folder(folder)
    path = folder / "run.sp"
    path.write_text(deck(corner, hits))
    return measure(folder, spice.run(path, folder, minutes=60), hits)


def measure(folder, text, hits):
    """The figures of one run, from what it printed and the waveform that it wrote."""
    gain, trip_time = spice.values(text, ["gain", "trip_time"])
    if not 200e-9 < trip_time < 2.6e-6:
        raise spice.SimulationError(f"trip point found at {trip_time:.4g} s, outside the sweep")
    time, hit, out, supply = read(Path(folder) / "hits", 4)
    return figures(time, hit, out, supply, gain, hits)


def cases():
    for corner in CORNERS:
        yield corner, "alone_1ke", [(FIRST, SMALL)]
        for large in LARGE:
            yield corner, f"alone_{large // 1000}ke", [(FIRST, large)]
            for delay in DELAYS:
                yield corner, f"{large // 1000}ke_{delay * 1e6:g}us", [(FIRST, large), (FIRST + delay, SMALL)]


def attempt(job):
    corner, name, hits = job
    try:
        return job, run(corner, name, hits), ""
    except spice.SimulationError as error:
        return job, {}, str(error)


def table(results):
    alone = {(corner, hits[0][1]): found for (corner, name, hits), found, error in results
             if len(hits) == 1 and not error}
    lines = [f"{'corner':9} {'first':>6} {'delay':>6} {'ToA ns':>8} {'alone':>8} {'ToT ns':>9} {'alone':>9} "
             f"{'rest mV':>8} {'shift mV':>9} {'shift e-':>9}"]
    for (corner, name, hits), found, error in results:
        if error:
            lines.append(f"{corner:9} {name}: FAILED {error}")
            continue
        if len(hits) == 1:
            lines.append(f"{corner:9} {name}: ToA {found.get('toa_ns', float('nan')):.4g} ns, "
                         f"ToT {found['tot_ns']:.5g} ns, rest {found['rest_mv']:.2f} mV, HIT edges {found['edges']}")
            continue
        large, delay = hits[0][1], (hits[1][0] - hits[0][0]) * 1e6
        small, big = alone.get((corner, SMALL), {}), alone.get((corner, large), {})
        start = f"{corner:9} {large // 1000:>4}ke {delay:>4g}us "
        if found["merged"]:
            lines.append(start + f"merged: ToT {found['tot_ns']:.5g} ns against {big.get('tot_ns', float('nan')):.5g} ns "
                         f"for {large // 1000} ke- alone")
            continue
        if found["missed"]:
            lines.append(start + f"missed: no HIT pulse, shift {found['shift_mv']:.2f} mV ({found['shift_e']:.0f} e-)")
            continue
        note = "" if found["edges"] == 2 else f"  {found['edges']} HIT edges"
        lines.append(start + f"{found['toa_ns']:>8.3f} {small.get('toa_ns', float('nan')):>8.3f} "
                     f"{found['tot_ns']:>9.2f} {small.get('tot_ns', float('nan')):>9.2f} "
                     f"{found['rest_mv']:>8.2f} {found['shift_mv']:>9.3f} {found['shift_e']:>9.1f}" + note)
    return "\n".join(lines) + "\n"


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(attempt, list(cases())))
    report = table(results)
    (FOLDER / "results.txt").write_text(report)
    print(report, end="")
    failed = sum(1 for job, found, error in results if error)
    print(f"{len(results) - failed} runs done, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
