import pytest

from pixfe import sensor_cap, spice, study

TOA = """delay_ns_code_0 = 19.5
delay_ns_code_8 = 21.25
delay_ns_code_15 = 20.0
delay_ns = 21.25
"""


def run(bench, text, corner="typical", error="", **params):
    params = {"csensor": "100f", **params}
    return study.Run(bench, corner, params, None, error=error, text=text)


def point(gain_0=44.0, gain_1=44.0, enc_0=80.0, enc_1=90.0, toa=20.0):
    return {"gain_0na": gain_0, "gain_1na": gain_1, "enc_0na": enc_0, "enc_1na": enc_1, "toa_ns": toa}


def test_figures_known_answer():
    assert sensor_cap.figures(run("enc", "enc_e = 9.649820e+01\n")) == {"enc_e": pytest.approx(96.4982)}
    assert sensor_cap.figures(run("gain", "gain_mv_per_ke = 4.127e+01\n")) == {"gain_mv_per_ke": pytest.approx(41.27)}
    toa = sensor_cap.figures(run("toa", TOA, "slow_hot"))
    assert toa["delay_ns"] == pytest.approx(21.25) and toa["delay_ns_code_0"] == pytest.approx(19.5)


def test_point_picks_each_bench_at_its_capacitance_and_leakage():
    runs = [run("gain", f"gain_mv_per_ke = {40 + index}\n", csensor=capacitance, ileak=ileak)
            for index, (capacitance, ileak) in enumerate([("50f", "0.0"), ("50f", "1e-09"), ("100f", "0.0"), ("100f", "1e-09")])]
    runs += [run("enc", f"enc_e = {80 + index}\n", csensor=capacitance, ileak=ileak)
             for index, (capacitance, ileak) in enumerate([("50f", "0.0"), ("50f", "1e-09"), ("100f", "0.0"), ("100f", "1e-09")])]
    runs += [run("toa", TOA, csensor="50f"), run("toa", TOA.replace("21.25", "22.5"), csensor="100f")]
    found = sensor_cap.point(runs, "typical", "100f")
    assert found["gain_0na"] == 42 and found["gain_1na"] == 43 and found["enc_1na"] == 83 and found["toa_ns"] == 22.5


def test_failed_missing_or_garbled_run_raises():
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(run("enc", ""))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(run("enc", "enc_e = 9.6e+0x1\n"))
    with pytest.raises(spice.SimulationError, match="timestep"):
        sensor_cap.figures(run("enc", "enc_e = 96.5\n", error="doAnalyses: timestep too small"))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(run("enc", "enc_e = 0\n"))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(run("toa", TOA.replace("delay_ns_code_15 = 20.0\n", "")))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(run("toa", TOA.replace("delay_ns = 21.25", "delay_ns = 20.0")))
    with pytest.raises(spice.SimulationError):
        sensor_cap.figures(run("toa", TOA.replace("delay_ns_code_0 = 19.5", "delay_ns_code_0 = -3")))
    with pytest.raises(spice.SimulationError, match="0 runs"):
        sensor_cap.point([run("toa", TOA)], "typical", "100f")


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
