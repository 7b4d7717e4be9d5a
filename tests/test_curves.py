import numpy
import pytest

from pixfe import curves, spice, study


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
    with pytest.raises(spice.SimulationError):
        curves.measure("tot", tmp_path, PRINTOUT)
    (tmp_path / "tot_600").write_text("1e-9 0.0 1.2\n2e-9 garbage 1.2\n")
    with pytest.raises(spice.SimulationError):
        curves.measure("tot", tmp_path, PRINTOUT)


def test_toa_run_takes_a_pulse_without_its_fall(tmp_path):
    for charge in curves.CHARGES["toa"]:
        numpy.savetxt(tmp_path / f"toa_{charge}", numpy.column_stack(square(220.5e-9, 3e-6, stop=1e-6)))
    figures, pulses = curves.measure("toa", tmp_path, PRINTOUT)
    assert figures["threshold_mv"] == pytest.approx(492.0)
    assert all(pulse[0] == pytest.approx(20e-9, abs=0.2e-9) and pulse[3] == "ok" for pulse in pulses.values())


def run_folder(tmp_path, bench="curves_leakage", name="typical_ikrum_2e-09_ileak_5e-10", error=""):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench curves_leakage\n* preamp, extracted by Magic\n"
                                        "* disc, extracted by Magic\n.subckt preamp IN\n")
    params = {"ikrum": "2e-09", "ileak": "5e-10"} if "ikrum" in name else {}
    return study.Run(bench, "typical", params, folder, error, PRINTOUT)


def test_leakage_row_names_its_run(tmp_path):
    run = run_folder(tmp_path)
    for charge, fall in ((10000, 1.2305e-6), (100000, 10.2305e-6)):
        numpy.savetxt(run.folder / f"leakage_{charge}", numpy.column_stack(square(230.5e-9, fall, stop=12e-6)))
    rows = curves.leakage_rows([curves.attempt("leakage", run)])
    assert rows[0]["config"] == "signoff/studies.toml" and rows[0]["corner"] == "typical"
    assert rows[0]["parameters"] == "ikrum=2e-09 ileak=5e-10"
    assert rows[0]["cells"] == "preamp extracted by Magic; disc extracted by Magic"
    assert (rows[0]["ikrum_na"], rows[0]["ileak_na"], rows[0]["status"]) == ("2", "0.5", "ok")
    assert float(rows[0]["tot_10ke_ns"]) == pytest.approx(1000, abs=0.5)
    assert float(rows[0]["tot_100ke_ns"]) == pytest.approx(10000, abs=0.5)
    assert rows[0]["baseline_shift_mv"] == "30"


def test_failed_run_gives_failed_rows(tmp_path):
    run = run_folder(tmp_path, "curves_tot", "typical", "timestep too small")
    rows = curves.charge_rows([curves.attempt("tot", run)], "tot")
    assert len(rows) == len(curves.CHARGES["tot"])
    assert all(row["status"] == "failed" and row["tot_ns"] == "" for row in rows)
    assert rows[0]["cells"].startswith("preamp extracted")


PRINTED = """signoff sim signoff/studies.toml curves_leakage --corner typical

curves_leakage typical ikrum=1e-09 ileak=0.0: baseline=0.45047, quiet=1, trip=0.44445 and 12 more
curves_leakage typical ikrum=1e-09 ileak=5e-10: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log
curves_leakage typical ikrum=1e-09 ileak=7.5e-10: no line 'name = number' was printed
"""


def test_leakage_points_stay_below_ikrum():
    points = curves.leakage_points()
    assert sum(len(leakages) for ikrum, leakages in points) == 39
    assert all(ileak < ikrum for ikrum, leakages in points for ileak in leakages)
    assert dict(points)[1e-9] == [0, 0.1e-9, 0.25e-9, 0.5e-9, 0.75e-9]


def results_rows():
    rows = []
    for corner in ("typical", "slow_hot"):
        for charge in ("1", "10"):
            rows.append({"curve": "tot", "config": "signoff/studies.toml", "corner": corner, "charge_ke": charge,
                         "tot_ns": "1000" if charge == "1" else "", "status": "ok"})
            rows.append({"curve": "toa", "config": "signoff/studies.toml", "corner": corner, "charge_ke": charge,
                         "toa_ns": "20", "status": "ok"})
    rows.append({"curve": "leakage", "config": "signoff/studies.toml", "corner": "typical", "ikrum_na": "3",
                 "ileak_na": "0", "tot_100ke_ns": "9580", "status": "ok"})
    return rows


def test_picture_from_results_rows(tmp_path):
    curves.picture(results_rows(), tmp_path / "curves.png")
    assert (tmp_path / "curves.png").stat().st_size > 1000
    with pytest.raises(spice.SimulationError):
        curves.picture([row for row in results_rows() if row["curve"] != "leakage"], tmp_path / "none.png")
    garbled = results_rows()
    garbled[0]["tot_ns"] = "fast"
    with pytest.raises(ValueError):
        curves.picture(garbled, tmp_path / "garbled.png")


