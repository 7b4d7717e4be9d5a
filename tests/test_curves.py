import numpy
import pytest

from pixfe import curves, spice


def square(rise, fall, stop=2e-6, supply=1.2):
    time = numpy.linspace(0, stop, 20001)
    hit = numpy.where((time >= rise) & (time < fall), supply, 0.0)
    return time, hit, numpy.full_like(time, supply)


def test_pulse_known_answer():
    toa, tot, count, status = curves.pulse(*square(230.5e-9, 1230.5e-9))
    assert toa == pytest.approx(30e-9, abs=0.2e-9)
    assert tot == pytest.approx(1000e-9, abs=0.2e-9)
    assert (count, status) == (1, "ok")


def test_pulse_cut_at_half_supply():
    # edges of 200 ns pass 0.6 V halfway
    time = numpy.linspace(0, 1e-6, 10001)
    hit = numpy.interp(time, [0, 300e-9, 500e-9, 700e-9, 900e-9], [0, 0, 1.2, 1.2, 0])
    toa, tot, count, status = curves.pulse(time, hit, numpy.full_like(time, 1.2))
    assert toa == pytest.approx(400e-9 - curves.INJECTION, abs=0.2e-9)
    assert tot == pytest.approx(400e-9, abs=0.2e-9)


def test_pulse_outcomes():
    assert curves.pulse(*square(150e-9, 1e-6))[3] == "hit_at_rest"
    assert curves.pulse(*square(3e-6, 4e-6))[:2] == (None, None)
    assert curves.pulse(*square(3e-6, 4e-6))[3] == "no_hit"
    assert curves.pulse(*square(300e-9, 3e-6))[3] == "no_fall"
    assert curves.pulse(*square(300e-9, 3e-6), falls=False)[3] == "ok"
    time, hit, supply = square(300e-9, 400e-9)
    hit[(time > 600e-9) & (time < 700e-9)] = 1.2
    assert curves.pulse(time, hit, supply)[2:] == (2, "extra_pulses")


PRINTOUT = """baseline            =  4.800000e-01 from=  1.000000e-07 to=  1.950000e-07
vfbk_rest = 4.500000e-01
rest_hit = 1.000000e-03
peak = 5.240000e-01
supply = 1.200000e+00
quiet = 1.000000e+00
trip = 4.700000e-01
level = 4.920000e-01
"""


def test_rest_and_threshold_known_answer():
    figures = curves.rest(PRINTOUT)
    assert figures["baseline_shift_mv"] == pytest.approx(30.0)
    assert figures["gain_mv_per_ke"] == pytest.approx(44.0)
    assert figures["hit_at_rest"] is False and figures["quiet"] is True
    assert curves.threshold(PRINTOUT) == pytest.approx({"trip_mv": 470.0, "threshold_mv": 492.0})
    assert curves.rest(PRINTOUT.replace("rest_hit = 1.000000e-03", "rest_hit = 1.19"))["hit_at_rest"] is True


def test_missing_or_garbled_printout_raises():
    with pytest.raises(spice.SimulationError):
        curves.rest(PRINTOUT.replace("peak = 5.240000e-01\n", ""))
    with pytest.raises(spice.SimulationError):
        curves.threshold(PRINTOUT.replace("trip = 4.700000e-01", "trip = nan"))
    with pytest.raises(spice.SimulationError):
        curves.threshold(PRINTOUT.replace("level = 4.920000e-01", "level = 4.9e-01e"))


def test_missing_or_garbled_waveform_raises(tmp_path):
    job = curves.Job("tot", "typical", (1000,))
    with pytest.raises(spice.SimulationError):
        curves.measure(job, tmp_path, PRINTOUT)
    (tmp_path / "tot_1000").write_text("1e-9 0.0 1.2\n2e-9 garbage 1.2\n")
    with pytest.raises(spice.SimulationError):
        curves.measure(job, tmp_path, PRINTOUT)
    time, hit, supply = square(300e-9, 500e-9)
    numpy.savetxt(tmp_path / "tot_1000", numpy.column_stack([time, hit, supply]))
    figures, pulses = curves.measure(job, tmp_path, PRINTOUT)
    assert pulses[1000][1] == pytest.approx(200e-9, abs=0.2e-9)


def test_leakage_jobs_stay_below_ikrum():
    leakage = [job for job in curves.jobs() if job.curve == "leakage"]
    assert len(leakage) == 39
    assert all(job.ileak < job.ikrum for job in leakage)
    assert max(job.stretch for job in leakage) == pytest.approx(12.0)


def test_deck_puts_extracted_preamplifier_first(tmp_path):
    text = curves.deck(curves.Job("leakage", "slow_hot", (10000,), 2e-9, 0.5e-9), tmp_path / "preamp.spice")
    assert text.startswith("* corner slow_hot")
    assert text.index(f".include {tmp_path / 'preamp.spice'}") < text.index("pixel_fixture.spice")
    assert ".param ileak=5e-10 ikrum=2e-09" in text
    assert "0.15n * 2\n" in text and "wrdata leakage_$charge" in text
