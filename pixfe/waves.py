"""Reading ngspice wrdata files and finding edges in them."""

import math
from pathlib import Path

import numpy

from .spice import SimulationError


def read(path, columns=2):
    """The columns of a wrdata file (time or frequency first). A missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns or not numpy.isfinite(data).all():
        raise SimulationError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    return data.T


def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level upward (or downward)."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float) - level
    if rising:
        index = numpy.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = numpy.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def hit_errors(edges, injections, expected, window):
    """Missed, false and double hits of a charge sequence.

    injections are the injection times, expected says whether each charge lies above the threshold,
    and window is how long after an injection its HIT edge may come. An edge outside every window is false.
    """
    edges = numpy.asarray(edges, float)
    missed = false = double = 0
    claimed = numpy.zeros(len(edges), bool)
    for start, wanted in zip(injections, expected):
        inside = (edges >= start) & (edges < start + window)
        claimed |= inside
        count = int(inside.sum())
        if wanted:
            missed += count == 0
            double += max(count - 1, 0)
        else:
            false += count
    false += int((~claimed).sum())
    return missed, false, double


def settle_time(time, out, hit, rest, tolerance, hit_level):
    """The last time at which OUT is off its rest value by more than tolerance or HIT is high, or 0."""
    time = numpy.asarray(time, float)
    wrong = (numpy.abs(numpy.asarray(out, float) - rest) > tolerance) | (numpy.asarray(hit, float) > hit_level)
    if not wrong.any():
        return 0.0
    last = int(numpy.nonzero(wrong)[0][-1])
    return float(time[min(last + 1, len(time) - 1)])


def finite(number, what):
    if not math.isfinite(number):
        raise SimulationError(f"{what} is not a number")
    return number
