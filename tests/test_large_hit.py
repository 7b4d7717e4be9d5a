import numpy
import pytest

from pixfe import large_hit, spice, study

TIME = numpy.linspace(0, 20e-6, 40001)
LOG = ("gain = 4.4e-05\nmax_step            =  2.000000e-08 from=  1.000000e-07 to=  1.950000e-07\n"
       "trip_time = 1.5e-06\ntrip = 0.4667\nlevel = 0.4887\n")


def waves(rise=220.5e-9, fall=10.2205e-6, low=-0.2):
    """HIT high from rise to fall; IN from 0.3 V down to low at 201 ns and back to 0.3 V at 3.201 us."""
    hit = numpy.where((TIME >= rise) & (TIME < fall), 1.2, 0.0)
    vin = numpy.interp(TIME, [0, 200e-9, 201e-9, 3.201e-6], [0.3, 0.3, low, 0.3])
    out = numpy.interp(TIME, [0, 200e-9, 220e-9, 12e-6], [0.45, 0.45, 1.19, 0.45])
    return TIME, hit, vin, out, numpy.full_like(TIME, 1.2)


def test_time_below_known_answer():
    # IN passes 0 V at 200.6 ns and at 201 ns + 2/5 of 3 us
    time, hit, vin, out, supply = waves()
    assert large_hit.time_below(time, vin) == pytest.approx(1.2004e-6, rel=1e-4)
    time = numpy.array([0, 1, 2, 3, 4, 5.0])
    assert large_hit.time_below(time, [1, -1, -1, 1, -3, 1]) == pytest.approx(1 + 0.5 + 0.5 + 0.75 + 0.75)
    assert large_hit.time_below(time, [1, -1, -1, 1, -3, 1], level=-2) == pytest.approx(0.5)
    assert large_hit.time_below(time, [1, 2, 3, 2, 1, 0.5]) == 0.0


def test_time_below_raises_when_unfinished_or_empty():
    with pytest.raises(spice.SimulationError):
        large_hit.time_below([0, 1, 2], [1, -1, -0.5])
    with pytest.raises(spice.SimulationError):
        large_hit.time_below([0], [1])


def test_hit_figures_known_answer():
    found = large_hit.hit_figures(*waves())
    assert found["tot_us"] == pytest.approx(10.0, abs=1e-3)
    assert found["in_min_v"] == pytest.approx(-0.2, abs=1e-3)
    assert found["in_below_0_ns"] == pytest.approx(1200, rel=1e-3)
    assert found["out_peak_v"] == pytest.approx(1.19, abs=1e-3)
    assert found["pulses"] == 1
    shallow = large_hit.hit_figures(*waves(low=0.1))
    assert shallow["in_below_0_ns"] == 0.0 and shallow["in_min_v"] == pytest.approx(0.1, abs=1e-3)


def test_hit_that_fires_at_rest_never_fires_or_never_ends_raises():
    with pytest.raises(spice.SimulationError, match="hit_at_rest"):
        large_hit.hit_figures(*waves(rise=100e-9))
    with pytest.raises(spice.SimulationError, match="no_hit"):
        large_hit.hit_figures(*waves(rise=30e-6, fall=40e-6))
    with pytest.raises(spice.SimulationError, match="no_fall"):
        large_hit.hit_figures(*waves(fall=30e-6))


def save(folder, charge, **shape):
    numpy.savetxt(folder / f"large_{charge}", numpy.column_stack(waves(**shape)))


def run_in(folder, corner="typical", error="", params=None):
    (folder / "cells.spice").write_text("* The cells of bench large_hit\n* preamp, extracted by Magic\n")
    return study.Run("large_hit", corner, params or {}, folder, error, LOG)


def test_measure_and_ratio(tmp_path):
    save(tmp_path, 100000, fall=10.2205e-6, low=0.1)
    save(tmp_path, 300000, fall=16.2205e-6)
    found = large_hit.measure(tmp_path, LOG)
    assert found["gain_mv_per_ke"] == pytest.approx(44.0) and found["threshold_mv"] == pytest.approx(488.7)
    assert found["step_ns"] == pytest.approx(20)
    assert found[100000]["tot_us"] == pytest.approx(10.0, abs=1e-3)
    assert found[300000]["tot_us"] == pytest.approx(16.0, abs=1e-3)
    rows = large_hit.rows([large_hit.attempt(run_in(tmp_path, params={"max_step": "5e-09"}))])
    assert [row["charge_ke"] for row in rows] == [100, 300]
    assert rows[1]["tot_ratio"] == "1.600" and rows[0]["tot_ratio"] == ""
    assert rows[0]["config"] == "signoff/studies.toml" and rows[0]["parameters"] == "max_step=5e-09"
    assert rows[0]["cells"] == "preamp extracted by Magic" and rows[0]["status"] == "ok"
    large_hit.picture(rows, tmp_path / "large-hit.png")
    assert (tmp_path / "large-hit.png").stat().st_size > 1000


def test_failed_run_is_a_failed_row(tmp_path):
    run = run_in(tmp_path, "slow_hot", "doAnalyses: TRAN:  Timestep too small")
    assert run.stopped_on_step()
    assert not run_in(tmp_path).stopped_on_step()
    rows = large_hit.rows([large_hit.attempt(run)])
    assert len(rows) == 1 and rows[0]["status"].startswith("failed") and rows[0]["corner"] == "slow_hot"
    with pytest.raises(spice.SimulationError):
        large_hit.picture(rows, tmp_path / "none.png")


def test_missing_or_garbled_input_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG)
    save(tmp_path, 100000)
    save(tmp_path, 300000)
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG.replace("level = 0.4887\n", ""))
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG.replace("max_step ", "step "))
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG.replace("gain = 4.4e-05", "gain = 4.4e-0x5"))
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG.replace("gain = 4.4e-05", "gain = -4.4e-05"))
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG.replace("trip_time = 1.5e-06", "trip_time = 3e-06"))
    (tmp_path / "large_300000").write_text("0 0 0.3 0.45 1.2\n1e-9 x 0.3 0.45 1.2\n")
    with pytest.raises(spice.SimulationError):
        large_hit.measure(tmp_path, LOG)
