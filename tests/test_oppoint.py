import pytest

from pixfe import oppoint, spice

LABELS = ["low_0", "high_0", "low_1", "high_1"]


def log(*points):
    lines = ["Circuit: * run at tt, 1.2 v, 27 c"]
    for label, notes, result in points:
        lines += [f"operating_point = {label}", "Note: Starting dynamic gmin stepping", *notes]
        if result:
            lines.append("hit_v = 0.0012")
    return "\n".join(lines)


CLEAN = ("", [], True)
FELL = ("", ["Note: Starting source stepping", "Warning: source stepping failed", "Note: Transient op started",
             "Transient op finished successfully"], True)


def test_clean_run_has_no_fallback():
    text = log(*[(label, [], True) for label in LABELS])
    assert oppoint.fallbacks(text, LABELS) == []


def test_fallbacks_are_named_in_order():
    text = log(("low_0", [], True), ("high_0", FELL[1], True), ("low_1", [], True), ("high_1", FELL[1], True))
    assert oppoint.fallbacks(text, LABELS) == ["high_0", "high_1"]
    text = log(("low_0", FELL[1], True), ("high_0", [], True), ("low_1", [], True), ("high_1", [], True))
    assert oppoint.fallbacks(text, LABELS) == ["low_0"]


def test_failed_fallback_counts():
    failed = ["Note: Transient op started", "Error: Transient op failed, timestep too small"]
    text = log(("low_0", [], True), ("high_0", failed, False), ("low_1", [], True), ("high_1", [], True))
    assert oppoint.fallbacks(text, LABELS) == ["high_0"]


def test_missing_point_or_result_fails():
    with pytest.raises(spice.SimulationError):
        oppoint.fallbacks(log(*[(label, [], True) for label in LABELS[:3]]), LABELS)
    with pytest.raises(spice.SimulationError):
        oppoint.fallbacks(log(*[(label, [], label != "low_1") for label in LABELS]), LABELS)
    with pytest.raises(spice.SimulationError):
        oppoint.fallbacks("garbled\x00 text", LABELS)


def test_missing_log_exits_non_zero(tmp_path):
    with pytest.raises(spice.SimulationError):
        oppoint.main(tmp_path)


def test_every_code_in_every_state():
    labels = oppoint.labels()
    assert len(labels) == 32 and len(set(labels)) == 32
    assert labels[:2] == ["low_0", "high_0"] and labels[-1] == "high_15"
