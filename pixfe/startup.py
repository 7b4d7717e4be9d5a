"""Settling time of the startup bench, from the waveform and rest value that its deck wrote."""

import sys
from pathlib import Path

import numpy

from .spice import SimulationError, values
from .waves import read, settle_time

TOLERANCE = 2e-3


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SimulationError("run.log was not written")
    (rest,) = values(log.read_text(errors="replace"), ["rest_out"])
    time, out, hit, supply = read(folder / "startup", 4)
    settle = settle_time(time, out, hit, rest, TOLERANCE, numpy.median(supply[len(supply) // 2:]) / 2)
    print(f"settle_us = {settle * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SimulationError, TypeError) as error:
        sys.exit(f"startup: {error}")
