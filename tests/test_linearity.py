import pytest

from pixfe import linearity, spice, study


def test_boundary_known_answer():
    assert linearity.boundary(lambda charge: charge >= 437, 100, 1500, 20) == pytest.approx(437, abs=0.01)


def test_boundary_outside_its_span_fails():
    with pytest.raises(spice.SimulationError):
        linearity.boundary(lambda charge: True, 100, 1500, 10)
    with pytest.raises(spice.SimulationError):
        linearity.boundary(lambda charge: False, 100, 1500, 10)


def test_s_curve_width_and_side():
    assert linearity.s_curve(500, 500, 80) == pytest.approx(0.5)
    assert linearity.s_curve(580, 500, 80) == pytest.approx(0.8413, abs=1e-4)
    assert linearity.s_curve(420, 500, 80) == pytest.approx(0.1587, abs=1e-4)


def test_every_transistor_point_has_a_model_point():
    for conditions in linearity.linearity_sets():
        assert set(linearity.transistor_charges(conditions)) <= set(linearity.MODEL_CHARGES)
    assert not any(conditions.ileak >= conditions.ikrum for conditions in linearity.linearity_sets())


def model_run(folder, fires_500=0, text_extra=""):
    text = "vthr = 0.468\n" + "".join(
        f"model_fires_{charge} = {0 if charge == 500 and not fires_500 else 1}\n"
        + ("" if charge == 500 and not fires_500 else f"tot_model_ns_{charge} = {charge / 10:g}\n")
        for charge in linearity.MODEL_CHARGES) + text_extra
    (folder / "cells.spice").write_text("* The cells of bench linearity_model\n* preamp, extracted by Magic\n")
    return study.Run("linearity_model", "typical", {"ikrum": "3e-09", "ileak": "0.0"}, folder, text=text)


def test_rows_pair_the_model_with_the_transistor_points(tmp_path):
    conditions = linearity.Conditions("typical")
    rows = linearity.linearity_rows(model_run(tmp_path), conditions, {10000: 1.1e-6})
    by_charge = {row["charge_e"]: row for row in rows}
    assert by_charge[500]["tot_model_ns"] == "" and by_charge[500]["error_pct"] == ""
    assert by_charge[10000]["tot_model_ns"] == "1000" and by_charge[10000]["tot_transistors_ns"] == "1100"
    assert float(by_charge[10000]["error_pct"]) == pytest.approx(-9.09, abs=0.01)
    assert by_charge[1000]["tot_transistors_ns"] == "" and rows[0]["config"] == study.CONFIG
    assert rows[0]["cells"] == "preamp extracted by Magic" and rows[0]["parameters"] == "ikrum=3e-09 ileak=0.0"


def test_model_run_missing_a_tot_fails(tmp_path):
    run = model_run(tmp_path)
    run.text = run.text.replace("tot_model_ns_20000 = 2000\n", "")
    with pytest.raises(spice.SimulationError):
        linearity.linearity_rows(run, linearity.Conditions("typical"), {})
    run = model_run(tmp_path)
    run.text = run.text.replace("model_fires_2000 = 1", "model_fires_2000 = x")
    with pytest.raises(spice.SimulationError):
        linearity.linearity_rows(run, linearity.Conditions("typical"), {})
