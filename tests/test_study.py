from pathlib import Path

import pytest

from pixfe import spice, study

DECK = """* run at ss, 1.08 V, 70 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4 trtol=1
.temp 70
.param vdd=1.08
.param vddd=1.08
.param csensor=100f
.param ileak=1e-09
.include cells.spice
.param ileak=0 code=8 vfbk=0.45 csensor=50f
"""
CELLS = "* The cells of bench gain\n* preamp, extracted by Magic\n.subckt preamp IN\n.ends\n* disc, extracted by Magic\n"


def folder(tmp_path, name="slow_hot_csensor_100f_ileak_1e-09", log="gain_mv_per_ke = 41.3\n"):
    path = tmp_path / name
    path.mkdir()
    (path / "run.sp").write_text(DECK)
    (path / "cells.spice").write_text(CELLS)
    if log is not None:
        (path / "run.log").write_text(log)
    return path


def test_numbers_with_scale_suffixes():
    assert study.number("25f") == pytest.approx(25e-15)
    assert study.number("3e-09") == pytest.approx(3e-9)
    assert study.number("1meg") == pytest.approx(1e6)
    assert study.number("10000.0") == 10000
    assert study.number(2) == 2
    for text in ("", "f25", "1e-9x", "nan"):
        with pytest.raises(spice.SimulationError):
            study.number(text)


def test_run_reads_its_corner_parameters_and_cells(tmp_path):
    run = study.read_run("gain", folder(tmp_path), study.CORNERS)
    assert run.corner == "slow_hot" and run.params == {"csensor": "100f", "ileak": "1e-09"}
    assert run.value("gain_mv_per_ke") == pytest.approx(41.3) and run.param("ileak") == pytest.approx(1e-9)
    assert run.label() == {"config": "signoff/studies.toml", "corner": "slow_hot",
                           "parameters": "csensor=100f ileak=1e-09",
                           "cells": "preamp extracted by Magic; disc extracted by Magic"}


def test_longest_corner_name_wins():
    corners = ("ff_0c", "ff_0c_vdda_low")
    assert study.corner_of("ff_0c_vdda_low_ileak_0", corners) == "ff_0c_vdda_low"
    assert study.corner_of("ff_0c_ileak_0", corners) == "ff_0c"
    with pytest.raises(spice.SimulationError):
        study.corner_of("typical_ileak_0", corners)


def test_failed_run_and_missing_files(tmp_path):
    run = study.read_run("gain", folder(tmp_path, "typical_a", "doAnalyses: TRAN:  Timestep too small\n"), study.CORNERS)
    assert "imestep too small" in run.error
    with pytest.raises(spice.SimulationError):
        run.value("gain_mv_per_ke")
    run = study.read_run("gain", folder(tmp_path, "typical_b", "Error: &stop_time: no such variable.\n"), study.CORNERS)
    assert run.error.startswith("Error")
    assert study.failed([run]) == [f"{run.where()}: FAILED {run.error}"]
    run = study.read_run("gain", folder(tmp_path, "typical_c", None), study.CORNERS)
    assert run.error == "run.log was not written"
    empty = tmp_path / "typical_d"
    empty.mkdir()
    with pytest.raises(spice.SimulationError):
        study.read_run("gain", empty, study.CORNERS)
    with pytest.raises(spice.SimulationError):
        study.cells(empty)


def test_pick_wants_exactly_one_run(tmp_path):
    runs = [study.Run("gain", "typical", {"csensor": "25f", "ileak": "0"}, tmp_path),
            study.Run("gain", "typical", {"csensor": "25f", "ileak": "1e-09"}, tmp_path),
            study.Run("gain", "slow_hot", {"csensor": "25f", "ileak": "0"}, tmp_path)]
    assert study.pick(runs, "gain", "typical", csensor=25e-15, ileak=1e-9) is runs[1]
    with pytest.raises(spice.SimulationError, match="2 runs"):
        study.pick(runs, "gain", "typical", csensor="25f")
    with pytest.raises(spice.SimulationError, match="0 runs"):
        study.pick(runs, "gain", "fast_hot", csensor="25f")


def test_command_bench_run(tmp_path):
    path = tmp_path / "fast_hot_ikrum_1e-09_ileak_0.0"
    path.mkdir()
    (path / "header.spice").write_text("* fast_hot ikrum=1e-09 ileak=0.0\n.temp 70\n.param vdd=1.32\n.param vddd=1.32\n"
                                       ".param ikrum=1e-09\n.param ileak=0.0\n")
    (path / "command.log").write_text("vthr = 0.482\n")
    run = study.read_run("linearity_model", path, study.CORNERS)
    assert run.corner == "fast_hot" and run.params == {"ikrum": "1e-09", "ileak": "0.0"} and run.value("vthr") == 0.482
    (path / "command.log").unlink()
    assert study.read_run("linearity_model", path, study.CORNERS).error == "command.log was not written"


def test_fault_that_signoff_printed(tmp_path):
    path = folder(tmp_path, "slow_hot_csensor_100f_ileak_1e-09", "gain_mv_per_ke = 41.3\n")
    (tmp_path / "sim.txt").write_text(
        "signoff sim ...\n\ngain slow_hot csensor=100f ileak=1e-09: ngspice: doAnalyses: TRAN:  Timestep too small; "
        f"see {path}/run.log\nrow gain, missed on the schematic: 34.8 mV/ke-\n")
    assert study.faults("gain typical csensor=25f ileak=0: baseline=0.45, trip=0.41..0.47, gain=44 and 6 more\n"
                        "gain typical csensor=50f ileak=0: the measure trip found nothing, and other figures rest on it\n",
                        "gain") == {"typical_csensor_50f_ileak_0": "the measure trip found nothing, and other figures rest on it"}
    (tmp_path / "spec" / "gain").mkdir(parents=True)
    path.rename(tmp_path / "spec" / "gain" / path.name)
    runs = study.collect(["gain"], tmp_path, ["slow_hot"], {"csensor": ["100f"]})
    assert len(runs) == 1 and "Timestep too small" in runs[0].error
    with pytest.raises(spice.SimulationError, match="not at least 2"):
        study.collect(["gain"], tmp_path, ["slow_hot", "typical"], {"csensor": ["100f"]})


def test_sim_keeps_failed_runs_and_raises_on_a_failed_command(tmp_path, monkeypatch):
    import subprocess

    def fake(printed, code, make=True):
        def run(command, **options):
            out = Path(command[command.index("--out") + 1])
            if make:
                path = folder(tmp_path, "typical_csensor_100f", "gain_mv_per_ke = 41.3\n")
                (out / "spec" / "gain").mkdir(parents=True)
                path.rename(out / "spec" / "gain" / path.name)
            return subprocess.CompletedProcess(command, code, printed, "")
        return run

    monkeypatch.setattr(study.subprocess, "run", fake("gain typical csensor=100f: ngspice: Timestep too small; see x\n", 1))
    runs = study.sim(["gain"], tmp_path / "one", ["typical"], {"csensor": ["100f"]})
    assert "Timestep too small" in runs[0].error
    monkeypatch.setattr(study.subprocess, "run", fake("row gain, missed on the schematic: 34.8 mV/ke-\n", 1))
    assert study.sim(["gain"], tmp_path / "two", ["typical"], {"csensor": ["100f"]})[0].error == ""
    for printed, code in (("gain typical csensor=100f: gain_mv_per_ke=41.3\n", 1), ("SIGNOFF ERROR: no bench\n", 2)):
        monkeypatch.setattr(study.subprocess, "run", fake(printed, code, make=False))
        with pytest.raises(spice.SimulationError, match="exited"):
            study.sim(["gain"], tmp_path / "three", ["typical"], {"csensor": ["100f"]})


def test_known_label_and_stop_on_a_vanishing_step(tmp_path):
    run = study.Run("pair", "slow_hot", {"cip": "1e-15"}, tmp_path, error="doAnalyses: TRAN:  Timestep too small")
    assert run.stopped_on_step()
    assert run.known_label() == {"config": "signoff/studies.toml", "corner": "slow_hot", "parameters": "cip=1e-15",
                                 "cells": ""}
    with pytest.raises(spice.SimulationError):
        run.label()
    assert not study.Run("pair", "slow_hot", {}, tmp_path, error="Error: no such vector hit").stopped_on_step()
