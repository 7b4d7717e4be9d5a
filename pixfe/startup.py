"""Settling time of the startup bench, from the waveform and rest value that its deck wrote."""

import sys
from pathlib import Path

import numpy

from .spice import SimulationError, values
from .waves import crossings, read, settle_time

TOLERANCE = 2e-3


def power_up_pulses(time, hit, level):
    """HIT pulses while the pixel powers up, and the time at which HIT last falls (0 without one).
    A pulse that is still high at the end of the run raises."""
    rising = list(crossings(time, hit, level))
    falling = crossings(time, hit, level, rising=False)
    if numpy.asarray(hit, float)[0] >= level:
        rising.insert(0, float(time[0]))
    if len(rising) != len(falling) or (len(rising) and falling[-1] < rising[-1]):
        raise SimulationError("HIT is still high at the end of the power-up run")
    return len(rising), float(falling[-1]) if len(falling) else 0.0


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SimulationError("run.log was not written")
    (rest,) = values(log.read_text(errors="replace"), ["rest_out"])
    time, out, hit, supply = read(folder / "startup", 4)
    half = numpy.median(supply[len(supply) // 2:]) / 2
    settle = settle_time(time, out, hit, rest, TOLERANCE, half)
    pulses, release = power_up_pulses(time, hit, half)
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"power_up_pulses = {pulses}")
    print(f"hit_release_us = {release * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SimulationError, TypeError) as error:
        sys.exit(f"startup: {error}")
