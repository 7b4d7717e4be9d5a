"""HIT edge counts of the ripple and function benches, from the waveforms that their decks wrote."""

import sys
from pathlib import Path

import numpy

from .spice import SimulationError
from .waves import crossings, hit_errors, read

CODES = (0, 8, 15)

# injection times and whether each charge lies above the 500 e- threshold
RIPPLE_HIT = 2e-6
SEQUENCE = ((1e-6, False), (3e-6, True), (5e-6, True), (7e-6, True), (9e-6, True))
SLOT = 2e-6


def edges(path):
    time, hit, supply = read(path, 3)
    return crossings(time, hit, numpy.median(supply) / 2)


def false_hits(rising):
    """Every rising edge but the first one in the 10 ke- hit's slot."""
    missed, false, double = hit_errors(rising, [RIPPLE_HIT], [True], SLOT)
    return false + double


def sequence_errors(rising):
    times, expected = zip(*SEQUENCE)
    return sum(hit_errors(rising, times, expected, SLOT))


def main(bench, folder):
    folder = Path(folder)
    worst = 0
    for code in CODES:
        rising = edges(folder / f"{bench}_code_{code}")
        count = false_hits(rising) if bench == "ripple" else sequence_errors(rising)
        print(f"{'false_hits' if bench == 'ripple' else 'errors'}_code_{code} = {count}")
        worst = max(worst, count)
    print(f"{'false_hits' if bench == 'ripple' else 'errors'} = {worst}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3 or sys.argv[1] not in ("ripple", "function"):
            raise SimulationError("usage: python3 -m pixfe.hits ripple|function FOLDER")
        main(*sys.argv[1:])
    except SimulationError as error:
        sys.exit(f"hits: {error}")
