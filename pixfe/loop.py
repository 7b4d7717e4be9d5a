"""Loop gain from Tian's probe, and the phase margin at unity gain.

The probe is a 0 V source from AMP to OUT (V(OUT) - V(AMP) = vac) and a current source into AMP.
The first AC run drives the voltage source, the second the current source. With v the voltage at OUT
in the first run and i the current from AMP to OUT in the second, 1/(1 + T) = v + i (Middlebrook's
double injection, which holds for a bilateral loop).
"""

import sys

import numpy

from .spice import SimulationError
from .waves import read


def loop_gain(voltage, current):
    return 1 / (numpy.asarray(voltage) + numpy.asarray(current)) - 1


def margins(frequency, gain):
    """(phase margin in degrees, frequency) at each point where |T| falls through 1."""
    frequency = numpy.asarray(frequency, float)
    magnitude = numpy.log(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    found = []
    for n in numpy.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]:
        share = magnitude[n] / (magnitude[n] - magnitude[n + 1])
        where = numpy.exp(numpy.log(frequency[n]) + share * numpy.log(frequency[n + 1] / frequency[n]))
        found.append((180 + phase[n] + share * (phase[n + 1] - phase[n]), float(where)))
    if not found:
        raise SimulationError("the loop gain never falls through 1")
    return found


def worst_margin(frequency, gain):
    return min(margins(frequency, gain))


def main(voltage_file, current_file):
    frequency, voltage_real, voltage_imag = read(voltage_file, 3)
    other, current_real, current_imag = read(current_file, 3)
    if len(other) != len(frequency) or not numpy.allclose(other, frequency):
        raise SimulationError("the two AC runs have different frequencies")
    # ngspice's i(vprobe) flows from OUT to AMP inside the source
    gain = loop_gain(voltage_real + 1j * voltage_imag, -(current_real + 1j * current_imag))
    margin, crossover = worst_margin(frequency, gain)
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"crossover_mhz = {crossover / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (SimulationError, TypeError) as error:
        sys.exit(f"loop: {error}")
