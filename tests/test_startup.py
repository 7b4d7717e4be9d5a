"""HIT pulses at power-up, as the startup bench's post-processing counts them."""

import numpy
import pytest

from pixfe.spice import SimulationError
from pixfe.startup import power_up_pulses

TIME = numpy.linspace(0, 500e-6, 5001)


def pulse(start, stop, high=1.2):
    return numpy.where((TIME >= start) & (TIME < stop), high, 0.0)


def test_one_pulse_and_its_release():
    pulses, release = power_up_pulses(TIME, pulse(10e-6, 140e-6), 0.6)
    assert pulses == 1
    assert release == pytest.approx(140e-6, abs=0.2e-6)


def test_the_last_release_counts():
    for first, second in ((pulse(10e-6, 40e-6), pulse(100e-6, 300e-6)), (pulse(100e-6, 300e-6), pulse(10e-6, 40e-6))):
        pulses, release = power_up_pulses(TIME, first + second, 0.6)
        assert pulses == 2
        assert release == pytest.approx(300e-6, abs=0.2e-6)


def test_high_from_the_start():
    pulses, release = power_up_pulses(TIME, pulse(0, 70e-6), 0.6)
    assert (pulses, release) == (1, pytest.approx(70e-6, abs=0.2e-6))


def test_quiet_power_up():
    assert power_up_pulses(TIME, numpy.zeros_like(TIME), 0.6) == (0, 0.0)


def test_stuck_high_fails():
    with pytest.raises(SimulationError):
        power_up_pulses(TIME, pulse(200e-6, 1), 0.6)
