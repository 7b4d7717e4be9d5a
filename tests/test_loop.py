import math

import numpy
import pytest

from pixfe import loop, spice


def two_pole(frequency, dc_gain=1000.0, first=1e3, second=20e6):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def analytic_margin(dc_gain=1000.0, first=1e3, second=20e6):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second)), low


def probe_runs(gain):
    """Split 1/(1 + T) unevenly between the two runs, as a bilateral loop would."""
    share = 1 / (1 + gain)
    return 0.3 * share, 0.7 * share


def test_two_pole_margin():
    frequency = numpy.logspace(3, 10, 281)
    voltage, current = probe_runs(two_pole(frequency))
    margin, crossover = loop.worst_margin(frequency, loop.loop_gain(voltage, current))
    expected_margin, expected_crossover = analytic_margin()
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_worst_of_two_crossings_in_both_orders():
    frequency = numpy.logspace(0, 4, 401)
    magnitude = numpy.interp(numpy.log10(frequency), [0, 1, 2, 3, 4], numpy.log([10, 0.5, 2, 0.1, 0.01]))
    for first, second in ((-100, -150), (-150, -100)):
        phase = numpy.radians(numpy.where(frequency < 30, first, second))
        found = loop.margins(frequency, numpy.exp(magnitude + 1j * phase))
        assert len(found) == 2
        assert sorted(round(margin) for margin, _ in found) == [30, 80]
        margin, where = loop.worst_margin(frequency, numpy.exp(magnitude + 1j * phase))
        assert margin == pytest.approx(30, abs=0.5)
        assert (where < 30) == (first == -150)


def test_no_crossing_fails():
    frequency = numpy.logspace(3, 6, 31)
    with pytest.raises(spice.SimulationError):
        loop.margins(frequency, numpy.full(len(frequency), 0.5 + 0j))


def test_files(tmp_path):
    frequency = numpy.logspace(3, 10, 281)
    voltage, current = probe_runs(two_pole(frequency))
    numpy.savetxt(tmp_path / "v", numpy.column_stack([frequency, voltage.real, voltage.imag]))
    # ngspice's i(vprobe) has the other sign
    numpy.savetxt(tmp_path / "i", numpy.column_stack([frequency, -current.real, -current.imag]))
    loop.main(tmp_path / "v", tmp_path / "i")
    (tmp_path / "bad").write_text("1 2 x\n3 4 5\n")
    with pytest.raises(spice.SimulationError):
        loop.main(tmp_path / "bad", tmp_path / "i")
    with pytest.raises(spice.SimulationError):
        loop.main(tmp_path / "absent", tmp_path / "i")
