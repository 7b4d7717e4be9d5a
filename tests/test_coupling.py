import re
from pathlib import Path

import numpy
import pytest

from pixfe import coupling, hits, spice, study

TIME = numpy.arange(0, 12e-6, 0.5e-9)
CALIBRATION = "gain = 4.4e-05\ntrip_time = 1.5e-06\n"


def hit_wave(pulses, time=TIME):
    """HIT at 1.2 V; each pulse is (rise, fall) at the 0.6 V crossings, with 1 ns ramps."""
    hit = numpy.zeros_like(time)
    for rise, fall in pulses:
        hit += numpy.clip((time - rise) / 1e-9 + 0.5, 0, 1) * numpy.clip((fall - time) / 1e-9 + 0.5, 0, 1)
    return 1.2 * hit


def hit_file(path, pulses, stop=12e-6):
    time = numpy.arange(0, stop, 0.5e-9)
    numpy.savetxt(path, numpy.column_stack([time, hit_wave(pulses, time), numpy.full_like(time, 1.2)]))


def function_text(trip=1.5e-6, release=3.8e-6):
    lines = [CALIBRATION]
    for code in coupling.CODES:
        lines.append(f"trip_time_{code} = {trip}\nrelease_time_{code} = {release}\nhysteresis_e_{code} = 210.5\n")
    return "".join(lines)


DECKS = Path(__file__).resolve().parent.parent / "benches" / "studies"


def deck(kind):
    return (DECKS / f"{coupling.BENCHES[kind]}.sp").read_text()


@pytest.mark.parametrize("kind", coupling.KINDS)
def test_deck_matches_the_module(kind):
    text = deck(kind)
    assert text.startswith(f"* {coupling.BENCHES[kind]}: ")
    assert ".include ../fixtures/pixel_fixture.spice\n.include ../fixtures/cells.spice\n" in text
    assert f"chit_in=5a max_step={coupling.STEPS[kind][0] * 1e9:g}n" in text
    assert "+ vdda vddd 0 vssd_bus pixel chit_in={chit_in}" in text
    assert 'echo "max_step = $step"' in text and 'echo "gain = $gain"' in text


def test_decks_loop_over_the_module_cases():
    assert "foreach code " + " ".join(map(str, coupling.CODES)) + "\n" in deck("function")
    assert "wrdata function_code_$code v(hit) v(vddd)" in deck("function")
    assert "foreach charge " + " ".join(map(str, coupling.TOT_CHARGES)) + "\n" in deck("tot")
    assert "wrdata tot_$charge v(hit) v(vddd)" in deck("tot")
    # 0.3, 1, 2, 5 and 15 ke- in total, at the times of the function bench's sequence
    totals = [int(word) for word in re.findall(r"let drop = (\d+) \* unit", deck("function"))]
    assert totals == [300, 1000, 2000, 5000, 15000]
    assert [time for time, expected in hits.SEQUENCE] == [1e-6, 3e-6, 5e-6, 7e-6, 9e-6]


def test_single_pulse_known_answer():
    tot, extra = coupling.single_pulse(TIME, hit_wave([(220e-9, 1420e-9)]), numpy.full_like(TIME, 1.2))
    assert tot == pytest.approx(1200e-9, abs=0.1e-9) and extra == 0


def test_single_pulse_counts_refires():
    pulses = [(220e-9, 1420e-9), (1500e-9, 1550e-9), (1700e-9, 1720e-9)]
    tot, extra = coupling.single_pulse(TIME, hit_wave(pulses), numpy.full_like(TIME, 1.2))
    assert tot == pytest.approx(1200e-9, abs=0.1e-9) and extra == 2


def test_single_pulse_missed_and_broken():
    supply = numpy.full_like(TIME, 1.2)
    assert coupling.single_pulse(TIME, hit_wave([]), supply) == (None, 0)
    with pytest.raises(spice.SimulationError):
        coupling.single_pulse(TIME, hit_wave([(100e-9, 1e-6)]), supply)
    with pytest.raises(spice.SimulationError):
        coupling.single_pulse(TIME, hit_wave([(220e-9, 13e-6)]), supply)
    with pytest.raises(spice.SimulationError):
        coupling.single_pulse(TIME, hit_wave([(220e-9, 11.5e-6)]), supply)


def test_tot_figures(tmp_path):
    for charge, fall in zip(coupling.TOT_CHARGES, (400e-9, 600e-9, 1.4e-6, 3.4e-6, 9.8e-6)):
        hit_file(tmp_path / f"tot_{charge}", [(220e-9, fall)] + ([(10.9e-6, 10.95e-6)] if charge == 30000 else []))
    found = coupling.tot_figures(CALIBRATION, tmp_path)
    assert found[1000]["tot_ns"] == pytest.approx(180, abs=0.1)
    assert found[100000]["tot_ns"] == pytest.approx(9580, abs=0.1)
    assert [found[charge]["extra"] for charge in coupling.TOT_CHARGES] == [0, 0, 0, 1, 0]


def test_tot_figures_missing_or_garbled(tmp_path):
    for charge in coupling.TOT_CHARGES:
        hit_file(tmp_path / f"tot_{charge}", [(220e-9, 1e-6)])
    coupling.tot_figures(CALIBRATION, tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.tot_figures("trip_time = 1.5e-06\n", tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.tot_figures("gain = -4.4e-05\ntrip_time = 1.5e-06\n", tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.tot_figures("gain = 4.4e-0x5\ntrip_time = 1.5e-06\n", tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.tot_figures("gain = 4.4e-05\ntrip_time = 3e-06\n", tmp_path)
    (tmp_path / "tot_3000").write_text("0 0 1.2\n1e-9 x 1.2\n")
    with pytest.raises(spice.SimulationError):
        coupling.tot_figures(CALIBRATION, tmp_path)
    (tmp_path / "tot_3000").unlink()
    with pytest.raises(spice.SimulationError):
        coupling.tot_figures(CALIBRATION, tmp_path)


def test_function_figures(tmp_path):
    # 0.3 ke- fires once (false), 0.7 ke- is missed, 3 ke- fires twice (double)
    hit_file(tmp_path / "function_code_0", [(1.02e-6, 1.1e-6), (5.02e-6, 5.2e-6), (7.02e-6, 7.5e-6),
                                             (7.6e-6, 7.65e-6), (9.02e-6, 10.2e-6)])
    for code in (8, 15):
        hit_file(tmp_path / f"function_code_{code}", [(3.02e-6, 3.1e-6), (5.02e-6, 5.2e-6), (7.02e-6, 7.5e-6),
                                                     (9.02e-6, 10.2e-6)])
    found = coupling.function_figures(function_text(), tmp_path)
    assert {key: found[0][key] for key in ("missed", "false", "double")} == {"missed": 1, "false": 1, "double": 1}
    assert {key: found[8][key] for key in ("missed", "false", "double")} == {"missed": 0, "false": 0, "double": 0}
    assert found[15]["hysteresis_e"] == pytest.approx(210.5) and not found[15]["chatter"]
    assert all(case["chatter"] for case in coupling.function_figures(function_text(release=1.6e-6), tmp_path).values())


def test_function_figures_missing_or_garbled(tmp_path):
    for code in coupling.CODES:
        hit_file(tmp_path / f"function_code_{code}", [])
    coupling.function_figures(function_text(), tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.function_figures(function_text(trip=2.8e-6), tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.function_figures(function_text(release=1.4e-6), tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.function_figures(function_text().replace("hysteresis_e_8 = 210.5", "hysteresis_e_8 = nan"), tmp_path)
    with pytest.raises(spice.SimulationError):
        coupling.function_figures(function_text().replace("release_time_15", "release_15"), tmp_path)
    (tmp_path / "function_code_8").unlink()
    with pytest.raises(spice.SimulationError):
        coupling.function_figures(function_text(), tmp_path)


def test_monotonic_in_both_orders():
    assert coupling.monotonic([180, 430, 1160, 3180, 9570])
    assert not coupling.monotonic([180, 430, 1160, 9570, 3180])
    assert not coupling.monotonic([430, 180, 1160, 3180, 9570])
    assert not coupling.monotonic([180, 180, 1160, 3180, 9570])
    assert not coupling.monotonic([None, 430, 1160, 3180, 9570])


def result(corner, coupling_af, kind, double=0, extra=0, missed=0, chatter=False, error=""):
    if error:
        return (corner, coupling_af, kind), {}, error
    if kind == "function":
        cases = {code: {"hysteresis_e": 200.0, "chatter": chatter and code == 0, "missed": missed if code == 8 else 0,
                        "false": 0, "double": double if code == 15 else 0} for code in coupling.CODES}
    else:
        cases = {charge: {"tot_ns": None if missed and charge == 1000 else 100.0 * (index + 1),
                          "extra": extra if charge == 3000 else 0}
                 for index, charge in enumerate(coupling.TOT_CHARGES)}
    return (corner, coupling_af, kind), {"step_ns": 2, "cases": cases}, ""


def sweep(faulty, corner="typical", **fault):
    return [result(corner, point, kind, **(fault if point in faulty and kind == faulty[point] else {}))
            for point in (0, 5, 20, 50, 100) for kind in ("function", "tot")]


def test_onset_takes_the_smallest_coupling_in_either_order():
    runs = sweep({50: "tot", 100: "function"}, extra=2) + sweep({100: "function"}, corner="slow_hot", double=1)
    for results in (runs, runs[::-1]):
        assert coupling.onset(results, "typical") == "from 50 aF, 10 times the 5 aF budget (clean at 20 aF): tot 3 ke-"
        assert coupling.onset(results, "slow_hot").startswith("from 100 aF, 20 times")
        assert coupling.onset(results, "slow_hot").endswith("function code 15")
    double_first = sweep({20: "function", 50: "tot"}, double=1, extra=1)
    assert coupling.onset(double_first, "typical").endswith("(clean at 5 aF): function code 15")


def test_onset_none_at_zero_and_unknown():
    assert coupling.onset(sweep({}), "typical") == "none up to 100 aF"
    assert coupling.onset(sweep({0: "tot"}, extra=1), "typical").startswith("from 0 aF, the smallest coupling run")
    broken = sweep({5: "tot", 50: "function"}, error="timestep too small")
    assert coupling.onset(broken, "typical") == "unknown, the tot run at 5 aF failed"


def test_chatter_and_missed_hits():
    results = sweep({20: "function"}, chatter=True)
    assert coupling.onset(results, "typical", coupling.chatter).startswith("from 20 aF")
    assert coupling.onset(results, "typical", coupling.chatter).endswith(": function code 0")
    assert coupling.onset(results, "typical") == "none up to 100 aF"
    assert coupling.onset(results, "typical", coupling.missed_hits) == "none up to 100 aF"
    assert coupling.onset(sweep({50: "function"}, missed=1), "typical", coupling.missed_hits).endswith(": function code 8")
    assert coupling.onset(sweep({5: "tot"}, missed=1), "typical", coupling.missed_hits).endswith(": tot 1 ke-")


def test_report():
    text = coupling.report(sweep({50: "tot"}, extra=3) + [result("slow_hot", 0, "tot", error="tot_3000 was not written")])
    assert "typical: double, false or extra HIT pulses from 50 aF" in text
    assert "slow_hot      0 FAILED tot_3000 was not written" in text
    assert "slow_hot: double, false or extra HIT pulses unknown, the function run at 0 aF failed" in text
    assert "0 3 0 0 0  yes" in text


def test_report_of_a_missed_hit():
    lines = coupling.report(sweep({5: "tot"}, missed=1)).splitlines()
    assert any(line.split()[:4] == ["typical", "5", "2", "-"] and line.endswith("  no") for line in lines)
    assert "typical: missed hits from 5 aF, 1 times the 5 aF budget (clean at 0 aF): tot 1 ke-" in lines


def test_rows_and_picture(tmp_path):
    results = sweep({50: "tot"}, extra=1) + [result("slow_hot", 0, "tot", error="timestep too small")]
    labels = {job: {"config": "signoff/studies.toml", "corner": job[0], "parameters": f"chit_in={job[1] * 1e-18:g}",
                    "cells": "preamp extracted by Magic"} for job, found, error in results}
    table = coupling.rows(results, labels)
    assert {row["config"] for row in table} == {"signoff/studies.toml"}
    assert table[-1]["status"] == "failed" and table[-1]["error"] == "timestep too small"
    assert [row["extra"] for row in table if row["coupling_af"] == "50" and row["bench"] == "tot"] == ["0", "1", "0", "0", "0"]
    coupling.picture([{key: str(value) for key, value in row.items()} for row in table], tmp_path / "coupling.png")
    assert (tmp_path / "coupling.png").stat().st_size > 1000


def test_measure_keeps_the_error(tmp_path):
    run = study.Run("coupling_tot", "typical", {"chit_in": "0.0"}, tmp_path, "Timestep too small")
    assert coupling.measure(run, "tot") == ({}, "Timestep too small")
    run.error, run.text = "", CALIBRATION + "max_step = 2e-08\n"
    found, error = coupling.measure(run, "tot")
    assert found == {} and "tot_1000 was not written" in error
    run.text = CALIBRATION
    assert "max_step" in coupling.measure(run, "tot")[1]
