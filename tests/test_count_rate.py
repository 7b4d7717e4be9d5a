import math

import numpy
import pytest

from pixfe import count_rate, spice, study

US = 1e-6
AMPLITUDE = 0.865e-6
REST, QUIET, HIGH = 0.45, 0.44, 0.9


def current_of(time, hits):
    current = numpy.zeros_like(time)
    for start in hits:
        current[(time >= start) & (time < start + 2.5e-9)] = AMPLITUDE
    return current


def busy_of(hits, tot, delay=7e-9):
    """HIT high intervals of the constant-current pixel: a hit during a pulse stretches it by a whole ToT."""
    intervals = []
    for start in hits:
        if intervals and start + delay < intervals[-1][1]:
            intervals[-1][1] += tot
        else:
            intervals.append([start + delay, start + delay + tot])
    return intervals


def train(hits, tot=1 * US, stop=50 * US, start=2 * US):
    """A synthetic run: HIT from the constant-current pixel, OUT high while HIT is, at rest before the
    train and on a moved baseline after its start."""
    time = numpy.unique(numpy.concatenate([numpy.arange(0, stop, 1e-9),
                                           *[[start, start + 2.5e-9] for start in hits], [stop]]))
    hit = numpy.zeros_like(time)
    for begin, end in busy_of(hits, tot):
        hit[(time >= begin) & (time < end)] = 1.2
    out = numpy.where(time < start, REST, QUIET)
    out = numpy.where(hit > 0, HIGH, out)
    return time, out, hit, numpy.full_like(time, 1.2), current_of(time, hits)


FIGURES = {"gain_uv_per_e": 44.0, "tau_us": 2.0, "tot_ns": 1000.0, "train_start_us": 2.0, "train_us": 48.0,
           "hits": 6, "rest": REST}
HITS = numpy.array([3, 9, 9.5, 20, 20.3, 40]) * US


def test_replay_known_answer():
    # hand count: 0 fires, 1 finds HIT just low, 1.5 and 2.2 stretch the pulse to 4, 5 fires
    counted = count_rate.replay(numpy.array([0, 1, 1.5, 2.2, 5]), 1.0)
    assert counted.tolist() == [True, True, False, False, True]
    assert count_rate.replay(numpy.array([]), 1.0).tolist() == []


def test_replay_busy_time_adds_up():
    # four hits 0.1 apart with a ToT of 1 keep HIT high until 4, the hit at 3.9 stretches it to 5,
    # so 4.5 is lost and 5.1 counts
    counted = count_rate.replay(numpy.array([0, 0.1, 0.2, 0.3, 3.9, 4.5, 5.1]), 1.0)
    assert counted.tolist() == [True, False, False, False, False, False, False]
    counted = count_rate.replay(numpy.array([0, 0.1, 0.2, 0.3, 3.9, 6.1]), 1.0)
    assert counted.tolist() == [True, False, False, False, False, True]


def test_paralysable_and_poisson_error():
    assert count_rate.paralysable(100e3, 1.5e-6) == pytest.approx(math.exp(-0.15))
    assert count_rate.paralysable(0, 1.5e-6) == 1.0
    assert count_rate.poisson_error(25, 100) == pytest.approx(0.05)
    assert count_rate.poisson_error(0, 10) == pytest.approx(0.1)


def test_attribute_edges_to_hits():
    hits = numpy.array([1, 2, 3]) * US
    owners = count_rate.attribute(hits, numpy.array([1.007, 3.007, 5.0, 0.5]) * US)
    assert owners.tolist() == [0, 2, -1, -1]
    assert count_rate.attribute(numpy.array([]), numpy.array([1.0])).tolist() == [-1]


def test_injected_reads_the_hits_back():
    time, *_, current = train(HITS)
    assert count_rate.injected(time, current, 6) == pytest.approx(HITS, abs=2e-9)
    with pytest.raises(spice.SimulationError, match="5 placed|placed 5"):
        count_rate.injected(time, current, 5)
    with pytest.raises(spice.SimulationError, match="never rises"):
        count_rate.injected(time, numpy.zeros_like(time), 3)
    assert len(count_rate.injected(time, numpy.zeros_like(time), 0)) == 0


def test_baseline_on_a_synthetic_waveform():
    time, out, hit, supply, current = train(HITS)
    quiet = count_rate.quiet_mask(time, hit, 0.6, HITS)
    level = count_rate.baseline(time, out, quiet, 2 * US, 49.9 * US)
    assert level == pytest.approx(QUIET, abs=1e-9)
    # OUT is high only where HIT is, and the guard keeps the edges out
    assert not quiet[(time > 9 * US) & (time < 11.5 * US)].any()
    assert quiet[(time > 12 * US) & (time < 19.9 * US)].all()
    # rest before the train
    assert count_rate.baseline(time, out, quiet, 0.5 * US, 1.9 * US) == pytest.approx(REST)


def test_baseline_without_quiet_time_is_none_and_outside_the_run_raises():
    time, out, hit, *_ = train(HITS)
    assert count_rate.baseline(time, out, numpy.zeros_like(time, bool), 2 * US, 10 * US) is None
    with pytest.raises(spice.SimulationError, match="covers"):
        count_rate.baseline(time, out, numpy.ones_like(time, bool), 2 * US, 60 * US)


def test_measure_known_answer():
    found = count_rate.measure(FIGURES, *train(HITS), rate=100e3)
    # window from 2 + 3 x 2 = 8 us to 49.9 us: 9, 9.5, 20, 20.3 and 40 us, of which 9, 20 and 40 fire
    assert (found["hits"], found["counted"]) == (5, 3)
    assert found["fraction"] == pytest.approx(0.6)
    assert found["reference"] == pytest.approx(0.6)
    assert found["poisson_error"] == pytest.approx(math.sqrt(3) / 5)
    # exp(-n ToT) at the rate of the window, 5 hits in 41.9 us, with the 1 us ToT
    assert found["paralysable"] == pytest.approx(math.exp(-5 / 41.9))
    assert found["shift_e"] == pytest.approx((QUIET - REST) / 44e-6, rel=1e-6)
    assert found["extra_edges"] == 0
    # burst from 2 to 22 us: 3, 9, 9.5, 20 and 20.3 us, of which 3, 9 and 20 fire
    assert (found["burst_hits"], found["burst_counted"]) == (5, 3)
    assert found["burst_shift_e"] == pytest.approx((QUIET - REST) / 44e-6, rel=1e-6)


def test_measure_counts_an_extra_edge():
    time, out, hit, supply, current = train(HITS)
    hit[(time > 30 * US) & (time < 30.5 * US)] = 1.2
    found = count_rate.measure(FIGURES, time, out, hit, supply, current, rate=100e3)
    assert found["extra_edges"] == 1
    assert found["counted"] == 3


def test_measure_refuses_a_short_train_and_hit_before_it():
    with pytest.raises(spice.SimulationError, match="five time constants"):
        count_rate.measure({**FIGURES, "tau_us": 10.0}, *train(HITS), rate=100e3)
    time, out, hit, supply, current = train(HITS)
    hit[(time > 1 * US) & (time < 1.2 * US)] = 1.2
    with pytest.raises(spice.SimulationError, match="before the train"):
        count_rate.measure(FIGURES, time, out, hit, supply, current, rate=100e3)
    with pytest.raises(spice.SimulationError, match="not positive"):
        count_rate.measure({**FIGURES, "tot_ns": 0.0}, *train(HITS), rate=100e3)


def test_crossing_interpolates_on_log_rate_in_either_order():
    points = [(10, 5.0), (100, 50.0), (300, 150.0), (1000, 400.0)]
    for order in (points, points[::-1]):
        rate, how = count_rate.crossing(order, 100)
        assert rate == pytest.approx(math.sqrt(100 * 300))
        assert how == "interpolated"


def test_crossing_takes_the_first_point_past_the_limit():
    # the second excursion past the limit does not count
    points = [(10, 5.0), (30, 200.0), (100, 50.0), (300, 150.0)]
    for order in (points, points[::-1]):
        assert count_rate.crossing(order, 100)[0] == pytest.approx(math.exp(math.log(10) + 95 / 195 * math.log(3)))


def test_crossing_edges_of_the_grid():
    assert count_rate.crossing([(10, 500.0), (100, 600.0)], 100) == (10, "below grid")
    assert count_rate.crossing([(100, 60.0), (10, 5.0)], 100) == (100, "above grid")
    assert count_rate.crossing([(10, 5.0), (100, None), (300, 10.0)], 100) == (100, "grid point")
    with pytest.raises(spice.SimulationError):
        count_rate.crossing([], 100)


def rows_for(shifts, fractions, rates=(10, 100, 300, 1000)):
    return [{"corner": "typical", "ikrum_na": "3", "rate_kcps": f"{1.1 * rate:g}", "window_kcps": f"{rate:g}",
             "shift_e": shift, "fraction": fraction}
            for rate, shift, fraction in zip(rates, shifts, fractions)]


def test_limits_known_answer_in_either_order():
    rows = rows_for(["-5", "-50", "-150", ""], ["1", "0.8", "0.55", "0.05"])
    for order in (rows, rows[::-1]):
        (moved, how), (stopped, stopped_how) = count_rate.limits(order)[("typical", "3")]
        assert moved == pytest.approx(math.sqrt(100 * 300)) and how == "interpolated"
        # 1 - fraction passes 0.9 between 300 (0.45) and 1000 (0.95) at nine tenths of the way
        assert stopped == pytest.approx(math.exp(math.log(300) + 0.9 * math.log(1000 / 300)))


def write_run(tmp_path, text, wave=None, name="typical_ikrum_3n_rate_100k"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench count_rate\n* preamp, extracted by Magic\n")
    if wave is not None:
        numpy.savetxt(folder / "train", numpy.column_stack(wave))
    return study.Run("count_rate", "typical", {"ikrum": "3n", "rate": "100k"}, folder, text=text)


PRINTOUT = "\n".join(f"{name} = {value:e}" for name, value in FIGURES.items())


def test_result_row_known_answer(tmp_path):
    time, out, hit, supply, current = train(HITS)
    # every 20th point and both sides of every edge, to keep the file small
    edges = numpy.nonzero((numpy.diff(hit) != 0) | (numpy.diff(current) != 0))[0]
    keep = numpy.unique(numpy.concatenate([numpy.arange(0, len(time), 20), edges, edges + 1, [len(time) - 1]]))
    row = count_rate.result(write_run(tmp_path, PRINTOUT, [array[keep] for array in (time, out, hit, supply, current)]))
    assert row["corner"] == "typical" and row["parameters"] == "ikrum=3n rate=100k"
    assert row["cells"] == "preamp extracted by Magic"
    assert (row["ikrum_na"], row["rate_kcps"], row["hits"], row["counted"]) == ("3", "100", 5, 3)
    assert float(row["fraction"]) == pytest.approx(0.6)
    assert float(row["shift_e"]) == pytest.approx(-227.3, abs=0.1)


def test_result_missing_or_garbled_input_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="train was not written"):
        count_rate.result(write_run(tmp_path, PRINTOUT))
    garbled = PRINTOUT.replace("tot_ns = 1.000000e+03", "tot_ns = nan")
    with pytest.raises(spice.SimulationError, match="does not give a number"):
        count_rate.result(write_run(tmp_path, garbled, name="garbled"))
    missing = PRINTOUT.replace("rest = ", "rested = ")
    with pytest.raises(spice.SimulationError, match="printed no rest"):
        count_rate.result(write_run(tmp_path, missing, name="missing"))


def test_result_short_waveform_raises(tmp_path):
    folder = write_run(tmp_path, PRINTOUT, [numpy.array([0.0]), numpy.array([0.45]), numpy.array([0.0]),
                                            numpy.array([1.2]), numpy.array([0.0])])
    with pytest.raises(spice.SimulationError, match="not a waveform"):
        count_rate.result(folder)


def test_failed_run_raises(tmp_path):
    run = write_run(tmp_path, PRINTOUT)
    run.error = "timestep too small"
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        count_rate.result(run)


def test_picture_from_rows(tmp_path):
    rows = [{"corner": "typical", "ikrum_na": "3", "rate_kcps": f"{rate:g}", "window_kcps": f"{rate:g}",
             "fraction": fraction, "poisson_error": "0.05",
             "reference": fraction, "paralysable": f"{math.exp(-rate * 1.5e-3):.4g}", "shift_e": shift,
             "train_us": "400"}
            for rate, fraction, shift in ((10, "1", "-5"), (100, "0.85", "-60"), (1000, "0.02", ""))]
    count_rate.picture(rows, tmp_path / "count_rate.png")
    assert (tmp_path / "count_rate.png").stat().st_size > 1000


def test_agreement_in_poisson_sigmas():
    rows = [{"corner": "typical", "ikrum_na": "3", "rate_kcps": rate, "fraction": fraction, "reference": reference,
             "poisson_error": error, "counted": counted, "hits": hits}
            for rate, fraction, reference, error, counted, hits in (("100", "0.92", "0.92", "0.1918", 23, 25),
                                                                    ("300", "0.6", "0.45", "0.08", 60, 100),
                                                                    ("500", "0.4", "0.2", "0.05", 40, 100))]
    lines = count_rate.agreement(rows)
    assert len(lines) == 2
    assert "+0.000" in lines[0] and "within one sigma" in lines[0]
    assert "+0.150" in lines[1] and "outside one sigma" in lines[1]


def test_find_a_missing_run_raises():
    with pytest.raises(spice.SimulationError, match="no run"):
        count_rate.find({}, "typical", "3n", "100k")
