from pathlib import Path

import numpy
import pytest

from pixfe import ground_bounce, spice, study

GAIN = 44e-6
TIME = numpy.arange(0, 10e-6 + 0.25e-9, 0.5e-9)
LOG = "".join(f"gain_{code} = 4.4e-05\ntrip_time_{code} = 1.5e-06\ntrip_{code} = 0.45\nlevel_{code} = 0.472\n"
              for code in ground_bounce.CODES)


def hit_wave(rises):
    """HIT at 1.2 V with a 100 ns pulse at each rise."""
    hit = numpy.zeros_like(TIME)
    for rise in rises:
        hit[(TIME >= rise) & (TIME < rise + 100e-9)] = 1.2
    return hit


def out_wave(amplitude=8e-3):
    """OUT at 0.45 V with a 40 MHz square of the given peak-to-peak amplitude."""
    return 0.45 + amplitude / 2 * numpy.where((TIME % 25e-9) < 12.5e-9, 1, -1)


def code_figures(rises, out=None, gain=GAIN):
    out = out_wave() if out is None else out
    return ground_bounce.code_figures(TIME, hit_wave(rises), out, numpy.full_like(TIME, 1.2), gain)


def write_waves(folder, rises=(2.02e-6,), codes=ground_bounce.CODES):
    for code in codes:
        columns = numpy.column_stack([TIME, hit_wave(rises), out_wave(), numpy.full_like(TIME, 1.2)])
        numpy.savetxt(folder / f"bounce_code_{code}", columns)


def test_known_answer():
    found = code_figures([2.02e-6])
    assert found["false_hits"] == 0 and found["missed"] == 0
    assert found["out_pp_mv"] == pytest.approx(8.0, abs=1e-6)
    assert found["out_pp_e"] == pytest.approx(181.82, abs=0.01)
    assert found["gain_mv_per_ke"] == pytest.approx(44.0, abs=1e-6)


def test_false_hits_counted_as_the_ripple_bench():
    assert code_figures([0.5e-6, 2.02e-6, 2.5e-6, 6e-6])["false_hits"] == 3
    found = code_figures([6e-6, 0.5e-6])
    assert found["false_hits"] == 2 and found["missed"] == 1


def test_false_hits_after_the_onset():
    found = code_figures([0.04e-6, 2.02e-6, 3.2e-6])
    assert (found["false_hits"], found["late_false_hits"]) == (2, 1)
    found = code_figures([0.04e-6, 0.3e-6, 2.02e-6])
    assert (found["false_hits"], found["late_false_hits"]) == (2, 0)


def test_out_ripple_before_the_hit_only():
    out = out_wave(4e-3)
    out[(TIME > 2e-6) & (TIME < 3e-6)] += 0.44
    assert code_figures([2.02e-6], out)["out_pp_mv"] == pytest.approx(4.0, abs=1e-6)


def test_bisections():
    assert ground_bounce.bisections(2, 5) == 6
    assert ground_bounce.bisections(0.1, 0.2) == 1
    with pytest.raises(ValueError):
        ground_bounce.bisections(5, 2)


def result(false_hits):
    """A run whose codes 0, 8 and 15 give the listed false hits."""
    return {"codes": {code: {"false_hits": count} for code, count in zip(ground_bounce.CODES, false_hits)}}


def probe_with_limit(limit_mv, code=0):
    """A pixel that gives false hits at one code above limit_mv."""
    def probe(amplitude):
        counts = [0, 0, 0]
        counts[code] = 2 if amplitude > limit_mv else 0
        return result(counts)
    return probe


def test_search_known_answer():
    runs, passed, failed = ground_bounce.search(probe_with_limit(3.3, code=2))
    assert [amplitude for amplitude, _ in runs][:6] == [0.1, 0.2, 0.5, 1, 2, 5]
    assert len(runs) == 12
    assert passed <= 3.3 < failed and failed - passed <= ground_bounce.RESOLUTION_MV
    assert passed == pytest.approx(3.3, abs=0.05)


def test_search_takes_the_worst_code():
    for code in (0, 1, 2):
        assert ground_bounce.search(probe_with_limit(0.7, code))[1] == pytest.approx(0.7, abs=0.05)


def test_search_ends():
    runs, passed, failed = ground_bounce.search(probe_with_limit(0.05))
    assert (passed, failed, len(runs)) == (None, 0.1, 1)
    runs, passed, failed = ground_bounce.search(probe_with_limit(100))
    assert (passed, failed, len(runs)) == (20, None, len(ground_bounce.STEPS_MV))


def test_out_ripple_takes_the_largest_code():
    for first, last in ((3.0, 5.0), (5.0, 3.0)):
        codes = {0: {"out_pp_mv": first, "out_pp_e": first * 20}, 8: {"out_pp_mv": 4.0, "out_pp_e": 80},
                 15: {"out_pp_mv": last, "out_pp_e": last * 20}}
        assert ground_bounce.out_ripple([(1, {"codes": codes})], 1) == (5.0, 100)
    with pytest.raises(spice.SimulationError):
        ground_bounce.out_ripple([(1, {"codes": codes})], 2)


def late(counts):
    return {"codes": {code: {"late_false_hits": count} for code, count in zip(ground_bounce.CODES, counts)}}


def test_after_onset():
    runs = [(5, late([0, 2, 0])), (1, late([0, 0, 0])), (3.5, late([0, 0, 0]))]
    assert "up to 3.5 mV pp, the first at 5 mV pp" in ground_bounce.after_onset("typical", runs, "")
    runs = [(3.5, late([1, 0, 0])), (5, late([0, 0, 0])), (1, late([0, 0, 0]))]
    assert "up to 1 mV pp, the first at 3.5 mV pp" in ground_bounce.after_onset("typical", runs, "")
    assert "in any run, up to 2 mV pp" in ground_bounce.after_onset("typical", [(2, late([0, 0, 0]))], "")
    assert "FAILED" in ground_bounce.after_onset("typical", runs, "run.sp: timestep too small")


def test_measure(tmp_path):
    write_waves(tmp_path)
    found = ground_bounce.measure(tmp_path, LOG)
    assert sorted(found) == sorted(ground_bounce.CODES)
    assert found[8]["threshold_mv"] == pytest.approx(472.0) and found[8]["trip_mv"] == pytest.approx(450.0)


@pytest.mark.parametrize("text", [
    LOG.replace("trip_8 ", "trip_80 "),
    LOG.replace("level_15 = 0.472", "level_15 = failed"),
    LOG.replace("gain_0 = 4.4e-05", "gain_0 = 4.4e-0x5"),
    LOG.replace("gain_0 = 4.4e-05", "gain_0 = -4.4e-05"),
    LOG.replace("trip_time_8 = 1.5e-06", "trip_time_8 = 3e-06"),
])
def test_garbled_log_raises(tmp_path, text):
    write_waves(tmp_path)
    with pytest.raises(spice.SimulationError):
        ground_bounce.measure(tmp_path, text)


def test_missing_or_short_waveform_raises(tmp_path):
    write_waves(tmp_path, codes=(0, 8))
    with pytest.raises(spice.SimulationError):
        ground_bounce.measure(tmp_path, LOG)
    numpy.savetxt(tmp_path / "bounce_code_15", numpy.column_stack([TIME, hit_wave([]), out_wave(),
                                                                     numpy.full_like(TIME, 1.2)])[:8000])
    with pytest.raises(spice.SimulationError):
        ground_bounce.measure(tmp_path, LOG)
    (tmp_path / "bounce_code_15").write_text("0 0 0.45 1.2\n1e-9 x 0.45 1.2\n")
    with pytest.raises(spice.SimulationError):
        ground_bounce.measure(tmp_path, LOG)


DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "ground_bounce.sp"


def test_deck_matches_the_module():
    text = DECK.read_text()
    assert text.startswith("* ground_bounce: ")
    assert ".include ../fixtures/pixel_fixture.spice\n.include ../fixtures/cells.spice\n" in text
    assert f"bounce=2m max_step={ground_bounce.STEP * 1e9:g}n" in text
    assert "+ vdda vddd vssa vssd_bus pixel\n" in text
    assert "vbounce vssa_s 0 pulse({-bounce/2} {bounce/2} 0 1n 1n 11.5n 25n)\nrssa vssa_s vssa 1" in text
    assert "foreach code " + " ".join(map(str, ground_bounce.CODES)) + "\n" in text
    assert f"alter @vtest[pwl] = [ 0 0 2u 0 2.001u -320.435m ]" in text and ground_bounce.RIPPLE_HIT == 2e-6
    assert f"tran 0.1n {ground_bounce.STOP * 1e6:g}u 0 $step" in text
    assert "wrdata bounce_code_$code v(hit) v(xdut.out) v(vddd)" in text
    for name in ("gain", "trip_time", "trip", "level"):
        assert f'echo "{name}_$code = ' in text


def fake_run(folder, log, error=""):
    folder.mkdir(parents=True, exist_ok=True)
    return study.Run("ground_bounce", "typical", {"bounce": "0.002"}, folder, error, log)


def test_run_repeats_a_collapsed_step(tmp_path, monkeypatch):
    calls = []

    def simulate(benches, out, corners, at, jobs, minutes):
        calls.append(at)
        if "max_step" not in at:
            return [fake_run(out, "", "doAnalyses: TRAN:  Timestep too small; time = 3e-06")]
        run = fake_run(out, LOG + "max_step = 2e-10\n")
        write_waves(out)
        return [run]

    monkeypatch.setattr(ground_bounce.study, "sim", simulate)
    monkeypatch.setattr(ground_bounce, "FOLDER", tmp_path)
    found = ground_bounce.run("typical", 2)
    assert calls == [{"bounce": ["0.002"]}, {"bounce": ["0.002"], "max_step": ["2e-10"]}]
    assert found["step_ns"] == pytest.approx(0.2) and found["codes"][8]["false_hits"] == 0


def test_run_raises_on_another_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(ground_bounce.study, "sim",
                        lambda benches, out, *rest: [fake_run(out, "", "Error: no such vector hit")])
    monkeypatch.setattr(ground_bounce, "FOLDER", tmp_path)
    with pytest.raises(spice.SimulationError):
        ground_bounce.run("typical", 2)


def searched():
    codes = {code: {"false_hits": 0, "late_false_hits": 0, "missed": 0, "out_pp_mv": 9.4 * amplitude,
                    "out_pp_e": 214 * amplitude, "gain_mv_per_ke": 44, "trip_mv": 450, "threshold_mv": 472}
             for code in ground_bounce.CODES for amplitude in [1]}
    label = {"config": "signoff/studies.toml", "corner": "typical", "parameters": "bounce=0.001", "cells": "preamp"}
    return [("typical", [(1, {"codes": codes, "step_ns": 0.5, "label": label})], 1, None, ""),
            ("slow_hot", [], None, None, "ground_bounce slow_hot bounce=0.0001: timestep too small")]


def test_rows_and_picture(tmp_path):
    found = ground_bounce.rows(searched())
    assert [row["status"] for row in found] == ["ok"] * 3 + ["failed"]
    assert found[0]["parameters"] == "bounce=0.001" and found[0]["config"] == "signoff/studies.toml"
    assert "timestep too small" in found[-1]["error"]
    ground_bounce.picture([{key: str(value) for key, value in row.items()} for row in found], tmp_path / "bounce.png")
    assert (tmp_path / "bounce.png").stat().st_size > 1000
