"""What a 300 ke- hit does at IN and to ToT, against 100 ke-, at the four corners."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice, tables, waves
from .curves import pulse
from .decks import gain_lines, pixel_lines, threshold_lines
from .corners import CORNERS, header

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "fixtures"
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"
OUTPUT = ROOT / "build" / "large-hit"

CHARGES = (100000, 300000)
ELECTRON = 1.602176634e-19
TEST_CAPACITOR = 5e-15
INJECTION = 200.5e-9
THRESHOLD_E = 500

# maximum step of the hit runs in ns, and the one for a retry
STEP_NS = 20
RETRY_STEP_NS = 5


def deck(corner, preamp=EXTRACTED, step_ns=STEP_NS):
    """Gain and trip point as in the tot bench (code 8, Ikrum 3 nA, no leakage), then each charge
    from rest at 500 e- above the trip point. The run lasts 0.2 ns per electron, which leaves
    the 300 ke- hit about twice its expected ToT."""
    calibration = "\n".join(gain_lines() + threshold_lines(electrons=THRESHOLD_E))
    charges = " ".join(str(charge) for charge in CHARGES)
    return header(corner) + f"""* large hit at {corner}: {', '.join(f'{charge // 1000} ke-' for charge in CHARGES)}
.include {preamp}
.include {FIXTURES / "pixel_fixture.spice"}
.include {FIXTURES / "cells.spice"}

.param ileak=0 code=8 ikrum=3n vthr_idle={{vfbk+0.3}}
{pixel_lines()}

.option noinit
.control
save v(in) v(xdut.out) v(vthr) v(hit) v(vddd)
set wr_singlescale

* gain from a 1 ke- hit, threshold out of the way
{calibration}
echo "gain = $gain"
echo "trip_time = $&trip_time"
echo "trip = $&trip"
echo "level = $&level"
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]

* each charge from rest; the quiet tail takes a long step
foreach charge {charges}
  let drop = -$charge * {ELECTRON} / {TEST_CAPACITOR}
  let stop = 1.5u + $charge * 0.2n
  alter @vtest[pwl] = [ 0 0 200n 0 201n $&drop ]
  tran 0.5n $&stop 0 {step_ns}n
  wrdata large_$charge v(hit) v(in) v(xdut.out) v(vddd)
end
.endc
"""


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
    gain, trip_time, trip, level = spice.values(text, ["gain", "trip_time", "trip", "level"])
    if gain <= 0:
        raise spice.SimulationError(f"gain {gain:.4g} V/e- is not positive")
    if not 200e-9 < trip_time < 2.6e-6:
        raise spice.SimulationError(f"trip point found at {trip_time:.4g} s, outside the sweep")
    found = {"gain_mv_per_ke": gain * 1e6, "threshold_mv": level * 1e3}
    for charge in CHARGES:
        found[charge] = hit_figures(*waves.read(Path(folder) / f"large_{charge}", 5))
    return found


def attempt(corner):
    folder = OUTPUT / corner
    try:
        if not EXTRACTED.is_file():
            raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
        spice.fresh_folder(folder)
        text, step = spice.run_stepped(folder / "run.sp", folder, lambda ns: deck(corner, step_ns=ns),
                                       STEP_NS, RETRY_STEP_NS)
        return corner, {**measure(folder, text), "step_ns": step}, ""
    except spice.SimulationError as error:
        return corner, {}, str(error)


def rows(results):
    found = []
    for corner, figures, error in results:
        small, large = (figures[charge] for charge in CHARGES)
        for charge in CHARGES:
            hit = figures[charge]
            found.append({
                "corner": corner,
                "charge_ke": charge // 1000,
                "in_min_mv": f"{hit['in_min_v'] * 1e3:.1f}",
                "in_below_0_ns": f"{hit['in_below_0_ns']:.1f}",
                "tot_us": f"{hit['tot_us']:.3f}",
                "tot_ratio": f"{large['tot_us'] / small['tot_us']:.3f}" if charge == CHARGES[-1] else "",
                "pulses": hit["pulses"],
                "out_peak_mv": f"{hit['out_peak_v'] * 1e3:.1f}",
                "gain_mv_per_ke": f"{figures['gain_mv_per_ke']:.2f}",
                "threshold_mv": f"{figures['threshold_mv']:.1f}",
                "step_ns": figures["step_ns"],
            })
    return found


def text(table):
    columns = [("corner", "corner", 9), ("charge_ke", "ke-", 4), ("in_min_mv", "IN min mV", 10),
               ("in_below_0_ns", "IN<0 ns", 9), ("tot_us", "ToT us", 8), ("tot_ratio", "ratio", 6),
               ("pulses", "pulses", 6), ("out_peak_mv", "OUT peak mV", 11), ("gain_mv_per_ke", "mV/ke-", 7),
               ("threshold_mv", "VTHR mV", 8), ("step_ns", "step ns", 7)]
    lines = [" ".join(f"{title:>{width}}" for key, title, width in columns)]
    lines += [" ".join(f"{row[key]!s:>{width}}" for key, title, width in columns) for row in table]
    lines += ["", "ratio is ToT at 300 ke- over ToT at 100 ke-; threshold 500 e- above the trip point, code 8, "
              "Ikrum 3 nA, no leakage"]
    return "\n".join(lines) + "\n"


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    shutil.rmtree(OUTPUT, ignore_errors=True)
    OUTPUT.mkdir(parents=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(attempt, CORNERS))

    broken = [(corner, error) for corner, figures, error in results if error]
    for corner, error in broken:
        print(f"{corner}: FAILED {error}")
    if broken:
        print(f"{len(results) - len(broken)} runs done, {len(broken)} failed")
        return 1

    table = rows(results)
    report = "Large hits, extracted preamplifier, schematic disc and trim DAC (make large-hit)\n\n" + text(table)
    tables.write(OUTPUT / "results.csv", table)
    (OUTPUT / "results.txt").write_text(report)
    print(report, end="")
    print(f"{len(results)} runs done; build/large-hit/results.txt and results.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
