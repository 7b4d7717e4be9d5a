import numpy
import pytest

from pixfe import double_pulse, spice

GAIN = 44e-6
TIME = numpy.arange(0, 8e-6, 0.5e-9)
HITS = [(200e-9, 30000), (5.2e-6, 1000)]


def hit_wave(pulses):
    """HIT at 1.2 V with 1 ns ramps; each pulse is (rise, fall) at the 0.6 V crossings."""
    hit = numpy.zeros_like(TIME)
    for rise, fall in pulses:
        hit += numpy.clip((TIME - rise) / 1e-9 + 0.5, 0, 1) * numpy.clip((fall - TIME) / 1e-9 + 0.5, 0, 1)
    return 1.2 * hit


def out_wave(undershoot=-10e-3):
    """OUT at rest 0.45 V up to the first hit, then held at the undershoot."""
    return numpy.where(TIME < 3.5e-6, 0.45, 0.45 + undershoot)


def figures(pulses, hits=HITS, out=None):
    out = out_wave() if out is None else out
    return double_pulse.figures(TIME, hit_wave(pulses), out, numpy.full_like(TIME, 1.2), GAIN, hits)


def test_known_answer():
    found = figures([(220e-9, 3.2e-6), (5.2185e-6, 5.4265e-6)])
    assert not found["merged"] and not found["missed"] and found["edges"] == 2
    assert found["toa_ns"] == pytest.approx(18.0, abs=0.01)
    assert found["tot_ns"] == pytest.approx(208.0, abs=0.01)
    assert found["rest_mv"] == pytest.approx(450.0, abs=1e-6)
    assert found["shift_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert found["shift_e"] == pytest.approx(-227.27, abs=0.01)


def test_merged_gives_the_whole_pulse():
    found = figures([(220e-9, 3.2e-6)], hits=[(200e-9, 30000), (2.2e-6, 1000)])
    assert found["merged"] and "toa_ns" not in found
    assert found["tot_ns"] == pytest.approx(2980.0, abs=0.01)


def test_first_pulse_after_the_hit_in_either_order():
    short, long = (5.22e-6, 5.32e-6), (5.4e-6, 5.7e-6)
    assert figures([(220e-9, 3.2e-6), short, long])["tot_ns"] == pytest.approx(100.0, abs=0.01)
    short, long = (5.62e-6, 5.72e-6), (5.22e-6, 5.52e-6)
    found = figures([(220e-9, 3.2e-6), long, short])
    assert found["tot_ns"] == pytest.approx(300.0, abs=0.01) and found["edges"] == 3


def test_pulse_before_the_hit_is_not_taken():
    early, late = (4e-6, 4.05e-6), (5.22e-6, 5.42e-6)
    found = figures([(220e-9, 3.2e-6), early, late])
    assert found["toa_ns"] == pytest.approx(19.5, abs=0.01) and found["tot_ns"] == pytest.approx(200.0, abs=0.01)


def test_missed_hit():
    found = figures([(220e-9, 3.2e-6)])
    assert found["missed"] and not found["merged"]


def test_failures_raise():
    with pytest.raises(spice.SimulationError):
        figures([(220e-9, 3.2e-6), (5.22e-6, 9e-6)])
    with pytest.raises(spice.SimulationError):
        figures([])
    with pytest.raises(spice.SimulationError):
        figures([(220e-9, 3.2e-6)], hits=[(50e-9, 30000), (2.2e-6, 1000)])
    with pytest.raises(spice.SimulationError):
        double_pulse.figures(TIME, hit_wave([(220e-9, 3.2e-6)]), out_wave(), numpy.full_like(TIME, 1.2), -GAIN, HITS)


def test_missing_or_garbled_output(tmp_path):
    text = "gain = 4.4E-05\ntrip_time = 1.5E-06\n"
    with pytest.raises(spice.SimulationError):
        double_pulse.measure(tmp_path, text, HITS)
    columns = numpy.column_stack([TIME, hit_wave([(220e-9, 3.2e-6)]), out_wave(), numpy.full_like(TIME, 1.2)])
    numpy.savetxt(tmp_path / "hits", columns)
    assert double_pulse.measure(tmp_path, text, HITS)["missed"]
    with pytest.raises(spice.SimulationError):
        double_pulse.measure(tmp_path, "trip_time = 1.5E-06\n", HITS)
    with pytest.raises(spice.SimulationError):
        double_pulse.measure(tmp_path, "gain = 4.4E-0x5\ntrip_time = 1.5E-06\n", HITS)
    with pytest.raises(spice.SimulationError):
        double_pulse.measure(tmp_path, "gain = 4.4E-05\ntrip_time = 3E-06\n", HITS)
    (tmp_path / "hits").write_text("0 0 0.45 1.2\n1e-9 x 0.45 1.2\n")
    with pytest.raises(spice.SimulationError):
        double_pulse.measure(tmp_path, text, HITS)


def test_deck():
    text = double_pulse.deck("slow_hot", HITS)
    assert text.startswith("* double pulse at slow_hot")
    assert text.index("build/extracted/preamp.spice") < text.index("fixtures/pixel_fixture.spice")
    assert "alter @vtest[pwl] = [ 0 0 2e-07 0 2.01e-07 -0.96130598 5.2e-06 -0.96130598 5.201e-06 -0.993349513 ]" in text
    assert "wrdata hits v(hit) v(xdut.out) v(vddd)" in text
