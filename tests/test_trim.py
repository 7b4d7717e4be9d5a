import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pixfe import spice, trim

TARGET = 0.45
GAIN = 44e-6
LSB = 3.7e-3
SHIFT = 10e-3
ROOT = Path(__file__).resolve().parents[1]


def linear_trips(sign=-1):
    return {code: TARGET + SHIFT + sign * (code - 7.5) * LSB for code in trim.CODES}


def test_known_sample():
    result = trim.equalize(linear_trips(), TARGET, GAIN)
    assert result.code == 10
    assert result.residual_e == pytest.approx(-0.75e-3 / GAIN, rel=1e-9)
    assert result.offset_e == pytest.approx(-8.15e-3 / GAIN, rel=1e-9)
    assert result.reach_e == pytest.approx(15 * LSB / 2 / GAIN, rel=1e-9)


def test_dac_of_the_other_sign():
    result = trim.equalize(linear_trips(sign=+1), TARGET, GAIN)
    assert result.code == 5
    assert result.residual_e == pytest.approx(-0.75e-3 / GAIN, rel=1e-9)
    assert result.reach_e == pytest.approx(15 * LSB / 2 / GAIN, rel=1e-9)


def test_best_code_in_both_orders():
    assert trim.best_code({3: TARGET + 1e-3, 4: TARGET - 2e-3}, TARGET) == 3
    assert trim.best_code({4: TARGET - 2e-3, 3: TARGET + 1e-3}, TARGET) == 3
    assert trim.best_code({3: TARGET - 2e-3, 4: TARGET + 1e-3}, TARGET) == 4
    assert trim.best_code({4: TARGET + 1e-3, 3: TARGET - 2e-3}, TARGET) == 4


def test_tie_takes_the_lower_code():
    assert trim.best_code({9: TARGET + 1e-3, 2: TARGET - 1e-3}, TARGET) == 2


def test_missing_code_or_bad_gain_fails():
    trips = linear_trips()
    del trips[15]
    with pytest.raises(spice.SimulationError):
        trim.equalize(trips, TARGET, GAIN)
    with pytest.raises(spice.SimulationError):
        trim.equalize(linear_trips(), TARGET, -GAIN)


def test_garbled_or_missing_output_fails():
    names = ["gain_v_per_e", "trip_0"]
    assert spice.values("gain_v_per_e = 4.4e-05\ntrip_0 = 0.47\n", names) == [4.4e-05, 0.47]
    for text in ("gain_v_per_e = 4.4e-05\n", "gain_v_per_e = 4.4e-05\ntrip_0 = failed\n",
                 "gain_v_per_e = nan\ntrip_0 = 0.47\n", ""):
        with pytest.raises(spice.SimulationError):
            spice.values(text, names)


def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib nokit.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    done = subprocess.run([sys.executable, "-m", "pixfe.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "trim:" in done.stderr


def test_unset_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "pixfe.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_sweep_steps_through_every_code_in_order():
    text = trim.deck("header.spice", "cells.spice")
    fine = text[text.index("* fine pass"):]
    segment = trim.FINE[-1][0]
    bits = {}
    for bit in range(4):
        words = re.search(rf"alter @vtrim{bit}\[pwl\] = \[ (.*) \]", fine)[1].split()
        bits[bit] = list(zip(map(float, words[::2]), words[1::2]))
    for code in trim.CODES:
        middle = code * segment + segment / 2
        value = sum((1 << bit) * (next(level for time, level in reversed(points) if time <= middle) == "$logic")
                    for bit, points in bits.items())
        assert value == code
    assert fine.count("meas tran fine_time_") == len(trim.CODES)
