"""The retry of a run that stops on a vanishing timestep, and the run folder it works in."""

import pytest

from pixfe import spice


def stub(outcomes, calls):
    def run(path, folder, minutes=20):
        calls.append(path.read_text())
        (folder / (path.stem + ".log")).write_text("log")
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run


def test_retry_on_a_vanishing_timestep(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", stub([spice.SimulationError("run.sp: Timestep too small; time = 1e-6"),
                                             "gain = 1"], calls))
    text, step = spice.run_stepped(tmp_path / "run.sp", tmp_path, lambda ns: f"step {ns}", 20, 5)
    assert (text, step) == ("gain = 1", 5)
    assert calls == ["step 20", "step 5"]
    assert (tmp_path / "run_step_20n.log").is_file()


def test_no_retry_when_the_first_run_goes_through(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", stub(["gain = 2"], calls))
    assert spice.run_stepped(tmp_path / "run.sp", tmp_path, lambda ns: f"step {ns}", 20, 5) == ("gain = 2", 20)
    assert calls == ["step 20"]


def test_other_errors_are_not_retried(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", stub([spice.SimulationError("run.sp: singular matrix")], calls))
    with pytest.raises(spice.SimulationError, match="singular"):
        spice.run_stepped(tmp_path / "run.sp", tmp_path, lambda ns: f"step {ns}", 20, 5)
    assert len(calls) == 1


def test_a_failed_retry_fails(tmp_path, monkeypatch):
    stopped = spice.SimulationError("run.sp: timestep too small")
    monkeypatch.setattr(spice, "run", stub([stopped, spice.SimulationError("run.sp: timestep too small")], []))
    with pytest.raises(spice.SimulationError):
        spice.run_stepped(tmp_path / "run.sp", tmp_path, lambda ns: f"step {ns}", 20, 5)


def test_fresh_folder_is_empty_but_for_the_spiceinit(tmp_path):
    folder = tmp_path / "corner" / "run"
    folder.mkdir(parents=True)
    (folder / "stale.log").write_text("old")
    assert spice.fresh_folder(folder) == folder
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]
