import pytest

from pixfe import linearity, spice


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
