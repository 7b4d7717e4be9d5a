import numpy
import pytest

from pixfe import pair, spice

# 40 mV/ke-, OUT 8 mV above and 2 mV below a 450 mV rest, aggressor IN from 300 mV down to 180 mV
LOG = """\
gain = 4.0e-05
victim_rest         =  4.500000e-01 from=  1.000000e-07 to=  1.950000e-07
victim_high         =  4.580000e-01 at=  2.150000e-07
victim_low          =  4.480000e-01 at=  3.200000e-07
aggressor_rest      =  3.000000e-01 from=  1.000000e-07 to=  1.950000e-07
aggressor_low       =  1.800000e-01 at=  2.010000e-07
aggressor_tot = 1.5e-06
"""


def hit_file(path, pulses):
    time = numpy.linspace(0, 3e-6, 3001)
    hit = numpy.zeros_like(time)
    for start, stop in pulses:
        hit[(time >= start) & (time < stop)] = 1.2
    numpy.savetxt(path, numpy.column_stack([time, hit, numpy.full_like(time, 1.2)]))
    return path


def test_known_answer(tmp_path):
    result = pair.figures(LOG, hit_file(tmp_path / "pair_victim", []))
    assert result["positive_e"] == pytest.approx(200, rel=1e-6)
    assert result["negative_e"] == pytest.approx(-50, rel=1e-6)
    assert result["swing_mv"] == pytest.approx(120, rel=1e-6)
    assert result["gain_mv_per_ke"] == pytest.approx(40, rel=1e-6)
    assert result["aggressor_tot_ns"] == pytest.approx(1500, rel=1e-6)
    assert result["edges"] == 0


def test_victim_edges_counted(tmp_path):
    path = hit_file(tmp_path / "pair_victim", [(0.5e-6, 0.6e-6), (1.2e-6, 1.3e-6)])
    assert pair.figures(LOG, path)["edges"] == 2


def test_victim_high_at_rest_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="before the hit"):
        pair.figures(LOG, hit_file(tmp_path / "pair_victim", [(0, 0.5e-6)]))


@pytest.mark.parametrize("text", [
    LOG.replace("victim_low ", "victim_lo "),
    LOG.replace("4.480000e-01", "failed"),
    LOG.replace("gain = 4.0e-05", "gain = nan"),
    LOG.replace("gain = 4.0e-05", "gain = -4.0e-05"),
])
def test_garbled_log_raises(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        pair.figures(text, hit_file(tmp_path / "pair_victim", []))


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        pair.figures(LOG, tmp_path / "pair_victim")
    (tmp_path / "pair_victim").write_text("0 0 1.2\n1e-9 zero 1.2\n")
    with pytest.raises(spice.SimulationError):
        pair.figures(LOG, tmp_path / "pair_victim")


def test_deck_places_the_victim_a_pitch_on(tmp_path):
    text = pair.deck("typical", 0, 30000, tmp_path / "preamp.spice")
    assert text.index(f".include {tmp_path / 'preamp.spice'}") < text.index("pixel_fixture.spice")
    assert "cip " not in text and "rpitch_vssa 0 vssa_victim 0.968" in text
    assert "rpitch_vssd vssd_bus vssd_victim 0.968" in text
    assert "rpitch_vbpre vbpre vbpre_victim 9.68" in text
    assert "201n -0.961306 ]" in text and "tran 0.5n 6e-06 0 20n" in text
    assert "cip in in_victim 2f" in pair.deck("typical", 2, 30000, tmp_path / "preamp.spice")


def test_quiet_limit():
    def rows(fired):
        return [(("typical", cip, 30000), {"edges": int(fire)}, "") for cip, fire in zip(pair.CIP_FF, fired)]
    assert pair.quiet_limit(rows([0, 0, 0, 1, 1]), "typical") == "1 fF"
    assert pair.quiet_limit(rows([0, 0, 1, 0, 1]), "typical") == "0.5 fF"
    assert pair.quiet_limit(rows([1, 1, 1, 1, 1]), "typical").startswith("none")
    assert pair.quiet_limit(rows([0] * 5), "typical").startswith("at least 5")
    broken = rows([0] * 5)
    broken[2] = (broken[2][0], {}, "timestep too small")
    assert pair.quiet_limit(broken, "typical").startswith("unknown")


def test_shared_only():
    rows = [(("typical", 0, charge), {"positive_e": positive, "negative_e": negative, "edges": edges}, "")
            for charge, positive, negative, edges in [(10000, 3, -4, 0), (30000, 7, -86, 0), (100000, 11, -182, 1)]]
    assert pair.shared_only(rows, "typical") == "up to +11 e- and -182 e-, victim fires at 100 ke-"
    assert pair.shared_only(rows[:2], "typical").startswith("unknown")
