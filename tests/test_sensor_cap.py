import pytest

from pixfe import sensor_cap, spice
from pixfe.sensor_cap import Job

SENSOR = "sensor_capacitance = 1.000000e-13\nsensor_leakage = 1.000000e-09\n"
TOA = """sensor_capacitance = 1.000000e-13
sensor_leakage = 0.000000e+00
delay_ns_code_0 = 19.5
delay_ns_code_8 = 21.25
delay_ns_code_15 = 20.0
delay_ns = 21.25
"""


def point(gain_0=44.0, gain_1=44.0, enc_0=80.0, enc_1=90.0, toa=20.0):
    return {"gain_0na": gain_0, "gain_1na": gain_1, "enc_0na": enc_0, "enc_1na": enc_1, "toa_ns": toa}


def test_figures_known_answer():
    enc = sensor_cap.figures(Job("enc", "typical", 100e-15, 1e-9), SENSOR + "enc_e = 9.649820e+01\n")
    assert enc == {"enc_e": pytest.approx(96.4982)}
    gain = sensor_cap.figures(Job("gain", "typical", 100e-15, 1e-9), SENSOR + "gain_mv_per_ke = 4.127e+01\n")
    assert gain == {"gain_mv_per_ke": pytest.approx(41.27)}
    toa = sensor_cap.figures(Job("toa", "slow_hot", 100e-15), TOA)
    assert toa["delay_ns"] == pytest.approx(21.25) and toa["delay_ns_code_0"] == pytest.approx(19.5)


def test_sensor_that_did_not_get_its_values_raises():
    with pytest.raises(spice.SimulationError, match="sensor got"):
        sensor_cap.figures(Job("enc", "typical", 50e-15, 1e-9), SENSOR + "enc_e = 96.5\n")
    with pytest.raises(spice.SimulationError, match="leaks"):
        sensor_cap.figures(Job("enc", "typical", 100e-15, 0.0), SENSOR + "enc_e = 96.5\n")


def test_missing_or_garbled_printout_raises():
    job = Job("enc", "typical", 100e-15, 1e-9)
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(job, SENSOR)
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(job, SENSOR + "enc_e = 9.6e+0x1\n")
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(job, "enc_e = 96.5\n")
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(job, SENSOR + "enc_e = 0\n")
    toa = Job("toa", "typical", 100e-15)
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(toa, TOA.replace("delay_ns_code_15 = 20.0\n", ""))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(toa, TOA.replace("delay_ns = 21.25", "delay_ns = 20.0"))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(toa, TOA.replace("delay_ns_code_0 = 19.5", "delay_ns_code_0 = -3"))


def test_failures_in_both_orders():
    assert sensor_cap.failures(point()) == []
    assert sensor_cap.failures(point(gain_0=35.0, gain_1=65.0, enc_0=110.0, toa=25.0)) == []
    assert sensor_cap.failures(point(enc_0=120.0, enc_1=100.0)) == ["enc"]
    assert sensor_cap.failures(point(enc_0=100.0, enc_1=120.0)) == ["enc"]
    assert sensor_cap.failures(point(gain_0=34.0, gain_1=44.0)) == ["gain"]
    assert sensor_cap.failures(point(gain_0=44.0, gain_1=66.0)) == ["gain"]
    assert sensor_cap.failures(point(toa=25.1, enc_1=111.0)) == ["enc", "toa"]


def test_largest_counts_up_to_the_first_failure():
    assert sensor_cap.largest({150: False, 25: True, 100: True, 50: True, 75: True}) == 100
    assert sensor_cap.largest({25: True, 50: False, 75: True, 100: True}) == 25
    assert sensor_cap.largest({75: True, 25: True, 50: True}) == 75
    assert sensor_cap.largest({50: True, 25: False}) is None
    with pytest.raises(spice.SimulationError):
        sensor_cap.largest({})


def table(typical, slow_hot):
    return [{"corner": corner, "csensor_ff": f"{capacitance:g}", "missed": "none" if good else "enc"}
            for corner, points in (("typical", typical), ("slow_hot", slow_hot))
            for capacitance, good in points.items()]


def test_summary_takes_the_worse_corner_in_either_order():
    best = sensor_cap.summary(table({25: True, 50: True, 75: True}, {25: True, 50: False, 75: False}))
    assert best == {"typical": 75, "slow_hot": 25, "overall": 25}
    best = sensor_cap.summary(table({25: True, 50: False, 75: False}, {25: True, 50: True, 75: True}))
    assert best == {"typical": 25, "slow_hot": 75, "overall": 25}


def test_point_with_a_failed_or_missing_run_raises():
    runs = [(Job("gain", "typical", 50e-15, 0.0), {"gain_mv_per_ke": 44.0}, ""),
            (Job("gain", "typical", 50e-15, 1e-9), {"gain_mv_per_ke": 44.1}, ""),
            (Job("enc", "typical", 50e-15, 0.0), {"enc_e": 75.0}, ""),
            (Job("enc", "typical", 50e-15, 1e-9), {"enc_e": 82.0}, ""),
            (Job("toa", "typical", 50e-15), {"delay_ns_code_0": 18.0, "delay_ns_code_8": 19.0,
                                             "delay_ns_code_15": 20.0, "delay_ns": 20.0}, "")]
    found = sensor_cap.point(runs, "typical", 50e-15)
    assert (found["enc_0na"], found["enc_1na"], found["gain_1na"], found["toa_ns"]) == (75.0, 82.0, 44.1, 20.0)
    with pytest.raises(spice.SimulationError):
        sensor_cap.point(runs[:-1], "typical", 50e-15)
    with pytest.raises(spice.SimulationError):
        sensor_cap.point(runs[:2] + [(runs[2][0], {}, "timestep too small")] + runs[3:], "typical", 50e-15)


def test_deck_sets_the_sensor_after_the_fixture(tmp_path):
    text = sensor_cap.deck(Job("enc", "slow_hot", 150e-15, 1e-9), tmp_path / "preamp.spice")
    assert text.startswith("* corner slow_hot")
    assert text.index(str(tmp_path / "preamp.spice")) < text.index("pixel_fixture.spice") < text.index("csensor=1.5e-13")
    assert ".param ileak=1e-09 csensor=1.5e-13" in text
    assert "-32.04m) ac 1" in text and "noise v(xdut.out) vtest" in text
    assert text.index("sensor_capacitance") < text.index("tran ") and text.rstrip().endswith(".endc")
    toa = sensor_cap.deck(Job("toa", "typical", 25e-15))
    assert "foreach code 0 8 15" in toa and "ac 1" not in toa
    assert len(sensor_cap.jobs()) == 2 * 5 * 5
