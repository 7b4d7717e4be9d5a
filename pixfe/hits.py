"""HIT edge counts of the ripple, function and tot benches, from the waveforms that their decks wrote."""

import sys
from pathlib import Path

import numpy

from .spice import SimulationError
from .waves import crossings, hit_errors, read

CODES = (0, 8, 15)
CHARGES = (1000, 3000, 10000, 30000, 100000)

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


def extra_pulses(rising):
    """HIT pulses beyond the first one of a single hit."""
    return max(len(rising) - 1, 0)


# figure name, waveform suffixes and count for each bench
BENCHES = {
    "ripple": ("false_hits", [f"code_{code}" for code in CODES], false_hits),
    "function": ("errors", [f"code_{code}" for code in CODES], sequence_errors),
    "tot": ("extra_pulses", [str(charge) for charge in CHARGES], extra_pulses),
}


def main(bench, folder):
    figure, suffixes, count = BENCHES[bench]
    worst = 0
    for suffix in suffixes:
        number = count(edges(Path(folder) / f"{bench}_{suffix}"))
        print(f"{figure}_{suffix} = {number}")
        worst = max(worst, number)
    print(f"{figure} = {worst}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3 or sys.argv[1] not in BENCHES:
            raise SimulationError("usage: python3 -m pixfe.hits ripple|function|tot FOLDER")
        main(*sys.argv[1:])
    except SimulationError as error:
        sys.exit(f"hits: {error}")
