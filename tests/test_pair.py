import numpy
import pytest

from pixfe import pair, spice, study

# 40 mV/ke-, OUT 8 mV above and 2 mV below a 450 mV rest, aggressor IN from 300 mV down to 180 mV
LOG = """\
gain = 4.0e-05
max_step            =  2.000000e-08 from=  1.000000e-07 to=  1.950000e-07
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
    assert result["step_ns"] == pytest.approx(20)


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
    LOG.replace("max_step ", "step "),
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


def run_in(folder, cip="2e-15", charge="30000.0", error="", corner="typical"):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text("* The cells of bench pair\n* preamp, extracted by Magic\n")
    return study.Run("pair", corner, {"charge": charge, "cip": cip}, folder, error, LOG)


def test_run_gives_a_named_row_and_a_picture(tmp_path):
    run = run_in(tmp_path / "a")
    hit_file(run.folder / "pair_victim", [(0.5e-6, 0.6e-6)])
    assert pair.key(run) == ("typical", 2, 30000)
    assert pair.key(run_in(tmp_path / "b", cip="5e-16")) == ("typical", 0.5, 30000)
    rows = [pair.attempt(run)]
    table = pair.csv_rows(rows, {pair.key(run): run})
    assert table[0]["config"] == "signoff/studies.toml" and table[0]["parameters"] == "charge=30000.0 cip=2e-15"
    assert table[0]["cells"] == "preamp extracted by Magic"
    assert (table[0]["cip_ff"], table[0]["charge_ke"], table[0]["fires"]) == ("2", 30, "yes")
    assert table[0]["positive_e"] == "200.0" and table[0]["status"] == "ok"
    pair.picture(table, tmp_path / "pair.png")
    assert (tmp_path / "pair.png").stat().st_size > 1000


def test_failed_run_gives_a_failed_row(tmp_path):
    run = run_in(tmp_path / "a", error="doAnalyses: TRAN:  Timestep too small")
    assert run.stopped_on_step() and not run_in(tmp_path / "b").stopped_on_step()
    rows = [pair.attempt(run)]
    assert rows[0][2].startswith("doAnalyses")
    table = pair.csv_rows(rows, {pair.key(run): run})
    assert table[0]["status"].startswith("failed") and table[0]["cip_ff"] == "2"
    with pytest.raises(spice.SimulationError):
        pair.picture(table, tmp_path / "none.png")
    assert "FAILED" in pair.report(rows)


def test_quiet_limit():
    def rows(fired):
        return [(("typical", cip, 30000), {"edges": int(fire)}, "") for cip, fire in zip(pair.CIP_FF, fired)]
    assert pair.quiet_limit(rows([0, 0, 0, 1, 1]), "typical") == "1 fF"
    assert pair.quiet_limit(rows([0, 0, 0, 1, 1])[::-1], "typical") == "1 fF"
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
