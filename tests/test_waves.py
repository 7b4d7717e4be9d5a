import numpy
import pytest

from pixfe import hits, spice, waves


def test_crossings_known_answer():
    time = numpy.linspace(0, 1, 100001)
    value = numpy.sin(2 * numpy.pi * 3 * time)
    assert waves.crossings(time, value, 0.5) == pytest.approx([1 / 36, 1 / 36 + 1 / 3, 1 / 36 + 2 / 3], abs=1e-5)
    assert waves.crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 36, 5 / 36 + 1 / 3, 5 / 36 + 2 / 3], abs=1e-5)


def test_sequence_errors():
    clean = numpy.array([3.01e-6, 5.01e-6, 7.01e-6, 9.01e-6])
    assert hits.sequence_errors(clean) == 0
    assert hits.sequence_errors(numpy.sort(numpy.append(clean, 1.02e-6))) == 1
    assert hits.sequence_errors(numpy.delete(clean, 1)) == 1
    assert hits.sequence_errors(numpy.sort(numpy.append(clean, 9.8e-6))) == 1
    assert hits.sequence_errors(numpy.array([0.5e-6, *clean])) == 1
    assert waves.hit_errors(numpy.array([1.5, 1.7, 4.0]), [1, 3], [True, True], 1) == (1, 1, 1)


def test_ripple_false_hits():
    assert hits.false_hits(numpy.array([2.01e-6])) == 0
    assert hits.false_hits(numpy.array([])) == 0
    assert hits.false_hits(numpy.array([2.01e-6, 3.4e-6])) == 1
    assert hits.false_hits(numpy.array([0.3e-6, 2.01e-6])) == 1
    assert hits.false_hits(numpy.array([0.3e-6, 0.6e-6])) == 2


def test_settle_time():
    time = numpy.arange(0, 10.5, 0.5)
    out = numpy.where(time < 4, 0.2, 0.45)
    hit = numpy.where((time > 5) & (time < 6), 1.2, 0)
    assert waves.settle_time(time, out, hit, 0.45, 2e-3, 0.6) == 6.0
    assert waves.settle_time(time, out, numpy.zeros_like(time), 0.45, 2e-3, 0.6) == 4.0
    assert waves.settle_time(time, numpy.full_like(time, 0.45), numpy.zeros_like(time), 0.45, 2e-3, 0.6) == 0.0


def test_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(spice.SimulationError):
        waves.read(tmp_path / "absent")
    (tmp_path / "garbled").write_text("0 1 2\n1 x 3\n")
    with pytest.raises(spice.SimulationError):
        waves.read(tmp_path / "garbled", 3)
    (tmp_path / "short").write_text("0 1\n")
    with pytest.raises(spice.SimulationError):
        waves.read(tmp_path / "short", 2)


def test_tot_extra_pulses():
    assert hits.extra_pulses(numpy.array([2.07e-7])) == 0
    assert hits.extra_pulses(numpy.array([2.07e-7, 2.9e-7])) == 1
    assert hits.extra_pulses(numpy.array([])) == 0


def test_tot_files(tmp_path, capsys):
    time = numpy.linspace(0, 2e-6, 2001)
    for charge in hits.CHARGES:
        hit = numpy.where((time > 2.1e-7) & (time < 5e-7), 1.2, 0.0)
        if charge == 10000:
            hit = numpy.where((time > 6e-7) & (time < 7e-7), 1.2, hit)
        numpy.savetxt(tmp_path / f"tot_{charge}", numpy.column_stack([time, hit, numpy.full_like(time, 1.2)]))
    hits.main("tot", tmp_path)
    printed = capsys.readouterr().out
    assert "extra_pulses_10000 = 1" in printed and "extra_pulses_1000 = 0" in printed
    assert printed.strip().endswith("extra_pulses = 1")
    (tmp_path / "tot_30000").unlink()
    with pytest.raises(spice.SimulationError):
        hits.main("tot", tmp_path)
