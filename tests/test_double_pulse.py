import itertools
from pathlib import Path

import numpy
import pytest

from pixfe import double_pulse, spice, study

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


DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "double_pulse.sp"


def test_deck_matches_the_module():
    text = DECK.read_text()
    assert text.startswith("* double_pulse: ")
    assert ".include ../fixtures/pixel_fixture.spice\n.include ../fixtures/cells.spice\n" in text
    assert f"first=30000 second=1000 delay=5u max_step={double_pulse.STEP * 1e9:g}n" in text
    assert "tran 0.5n $stop 0 $step" in text and 'echo "max_step = $step"' in text
    assert "vtest pulse 0 pwl(0 0 200n 0 201n {-first * 32.04353268u} {200n + delay}" in text
    assert double_pulse.FIRST == 200e-9 and double_pulse.RAMP == 1e-9
    assert 1.602176634e-19 / 5e-15 == pytest.approx(32.04353268e-6, rel=1e-9)
    assert "wrdata hits v(hit) v(xdut.out) v(vddd)" in text
    assert 'echo "gain = $gain"' in text and 'echo "trip_time = $&trip_time"' in text


def run_with(tmp_path, **params):
    return study.Run("double_pulse", "typical", {key: str(value) for key, value in params.items()}, tmp_path)


def test_hits_of_a_run(tmp_path):
    pair = double_pulse.hits_of(run_with(tmp_path, first=100000.0, second=1000.0, delay=5e-06))
    assert pair[0] == (200e-9, 100000) and pair[1][1] == 1000
    assert pair[1][0] == pytest.approx(5.2e-6)
    assert double_pulse.name_of(pair) == "100ke_5us"
    alone = double_pulse.hits_of(run_with(tmp_path, first=1000.0, second=0.0))
    assert alone == [(200e-9, 1000)] and double_pulse.name_of(alone) == "alone_1ke"
    with pytest.raises(spice.SimulationError):
        double_pulse.hits_of(run_with(tmp_path, first=30000.0, second=1000.0))


def test_attempt_keeps_a_failed_run(tmp_path):
    run = run_with(tmp_path, first=30000.0, second=1000.0, delay=2e-06)
    run.error = "doAnalyses: TRAN:  Timestep too small"
    job, found, error = double_pulse.attempt(run)
    assert job[1] == "30ke_2us" and found == {} and "too small" in error
    run.error, run.text = "", "gain = 4.4E-05\ntrip_time = 1.5E-06\n"
    assert "max_step" in double_pulse.attempt(run)[2]
    run.text += "max_step = 2e-08\n"
    assert "hits was not written" in double_pulse.attempt(run)[2]
    numpy.savetxt(tmp_path / "hits", numpy.column_stack([TIME, hit_wave([(220e-9, 3.2e-6)]), out_wave(),
                                                         numpy.full_like(TIME, 1.2)]))
    job, found, error = double_pulse.attempt(run)
    assert error == "" and found["merged"] and found["step_ns"] == pytest.approx(20)


def test_simulations_repeat_a_collapsed_step(tmp_path, monkeypatch):
    calls = []

    def simulate(benches, out, corners, at, jobs, minutes):
        calls.append((corners, at))
        runs = []
        for values in itertools.product(*at.values()):
            params = {key: str(value) for key, value in zip(at, values)}
            collapsed = params.get("delay") == "1e-05" and "max_step" not in params
            runs.append(study.Run("double_pulse", corners[0], params, out, "Timestep too small" if collapsed else ""))
        return runs

    monkeypatch.setattr(double_pulse.study, "sim", simulate)
    monkeypatch.setattr(double_pulse, "FOLDER", tmp_path)
    runs = double_pulse.simulations(("slow_hot",), 2)
    assert len(runs) == 13 and not any(run.error for run in runs)
    assert calls[2:] == [(("slow_hot",), {"first": ["30000"], "second": ["1000"], "delay": ["1e-05"], "max_step": ["5e-09"]}),
                         (("slow_hot",), {"first": ["100000"], "second": ["1000"], "delay": ["1e-05"], "max_step": ["5e-09"]})]


def test_rows_and_picture(tmp_path):
    label = {"config": "signoff/studies.toml", "corner": "typical", "parameters": "", "cells": "preamp extracted"}
    results = [(("typical", "alone_1ke", [(200e-9, 1000)]), {"toa_ns": 18.3, "tot_ns": 208.0, "rest_mv": 450.0,
                 "shift_mv": 0.0, "shift_e": 0.0, "edges": 1, "merged": False, "missed": False}, ""),
               (("typical", "30ke_5us", HITS), figures([(220e-9, 3.2e-6), (5.2185e-6, 5.4265e-6)]), ""),
               (("typical", "30ke_2us", [(200e-9, 30000), (2.2e-6, 1000)]), {}, "timestep too small")]
    labels = {(name, corner): label for (corner, name, hits), found, error in results}
    found = double_pulse.rows(results, labels)
    assert [row["status"] for row in found] == ["ok", "ok", "failed"]
    assert found[1]["delay_us"] == "5" and found[1]["toa_ns"] == "18" and found[0]["second_e"] == 0
    assert "at a" not in double_pulse.table(results)
    results[1][1]["step_ns"] = 5.0
    assert "-227.3  at a 5 ns step" in double_pulse.table(results)
    double_pulse.picture([{key: str(value) for key, value in row.items()} for row in found], tmp_path / "pulses.png")
    assert (tmp_path / "pulses.png").stat().st_size > 1000
