import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from pixfe import model, spice

ROOT = Path(__file__).resolve().parents[1]
TAIL, MIRROR, TAU = 3.1e-9, 1.58e-9, 34e-6


def droop_currents(tail=TAIL, mirror=MIRROR, tau=TAU):
    return [tail - mirror / (1 + time / tau) for time in model.DROOP_READS]


def test_droop_known_answer():
    tail, mirror, tau = model.fit_droop(model.DROOP_READS, droop_currents())
    assert tail == pytest.approx(TAIL, rel=1e-6)
    assert mirror == pytest.approx(MIRROR, rel=1e-6)
    assert tau == pytest.approx(TAU, rel=1e-4)


def test_droop_that_falls_fails():
    with pytest.raises(spice.SimulationError):
        model.fit_droop(model.DROOP_READS, droop_currents()[::-1])


def test_pair_slope_known_answer():
    n_ut, start = 0.031, 0.04
    rest = TAIL / (1 + math.exp(-start)) - MIRROR
    steps = [(swing, TAIL / (1 + math.exp(-(start + swing / n_ut))) - MIRROR) for _, swing in model.STEPS]
    fitted, fitted_start = model.fit_pair(rest, steps, TAIL, MIRROR)
    assert fitted == pytest.approx(n_ut, rel=1e-9)
    assert fitted_start == pytest.approx(start, rel=1e-9)


def test_pair_current_that_falls_with_out_fails():
    rest = TAIL / 2 - MIRROR
    with pytest.raises(spice.SimulationError):
        model.fit_pair(rest, [(0.02, rest - 1e-10), (0.04, rest - 2e-10)], TAIL, MIRROR)


def test_capacitance_known_answer():
    cf, gate, tail = 3.15e-15, 0.45e-15, 2.7e-15
    shares = numpy.array([0.35, 0.51, 0.67, 0.79, 0.93, 1.0])
    values = cf + gate * shares ** 2 - tail * shares * (1 - shares)
    assert model.fit_capacitance(shares, values) == pytest.approx((cf, gate, tail), rel=1e-9)


def test_quasi_static_removes_both_poles():
    frequencies = numpy.array(model.PAIR_FREQUENCIES)
    measured = 3.6e-15 - 1.7e5 ** 2 * 1e-15 / frequencies ** 2 - 2e-29 * frequencies ** 2
    assert model.quasi_static(measured) == pytest.approx(3.6e-15, rel=1e-9)


def test_rise_time_of_a_first_order_step():
    time = numpy.linspace(0, 200e-9, 20001)
    value = numpy.where(time > 10e-9, 1 - numpy.exp(-(time - 10e-9) / 5e-9), 0)
    assert model.rise_time(time, value, 0) == pytest.approx(5e-9 * math.log(9), rel=1e-3)


def write_pulses(path, edges, supply=1.2):
    time = numpy.linspace(0, 4e-6, 4001)
    hit = numpy.zeros_like(time)
    for rise, fall in edges:
        hit[(time >= rise) & (time < fall)] = supply
    numpy.savetxt(path, numpy.stack([time, hit, numpy.full_like(time, supply)], axis=1))


def test_tot_of_one_pulse(tmp_path):
    write_pulses(tmp_path / "hit", [(1.0e-6, 2.2e-6)])
    assert model.tot(tmp_path / "hit") == pytest.approx(1.2e-6, abs=2e-9)


def test_two_pulses_or_none_fail(tmp_path):
    write_pulses(tmp_path / "two", [(1.0e-6, 1.5e-6), (2.0e-6, 2.2e-6)])
    write_pulses(tmp_path / "none", [])
    for name in ("two", "none", "missing"):
        with pytest.raises(spice.SimulationError):
            model.tot(tmp_path / name)


def test_error_sign_in_both_orders():
    assert model.error_pct(1.1e-6, 1.0e-6) == pytest.approx(10)
    assert model.error_pct(1.0e-6, 1.1e-6) == pytest.approx(-100 / 11)
    with pytest.raises(spice.SimulationError):
        model.error_pct(1e-6, 0)


def test_garbled_or_missing_block_output_fails():
    names = ["baseline", "saturated"]
    assert spice.values("baseline = 0.45\nsaturated = 1.19\n", names) == [0.45, 1.19]
    for text in ("baseline = 0.45\n", "baseline = 0.45\nsaturated = nan\n", "baseline = 0.45\nsaturated = 1.1x\n"):
        with pytest.raises(spice.SimulationError):
            spice.values(text, names)


def test_bench_without_its_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "pixfe.model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not set" in done.stderr
