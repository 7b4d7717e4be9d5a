"""The CSV tables that the runs outside sign-off leave in build/."""

import csv

import pytest

from pixfe import tables
from pixfe.spice import SimulationError


def read(path):
    with open(path, newline="") as handle:
        return list(csv.reader(handle))


def test_columns_from_the_first_row(tmp_path):
    path = tmp_path / "new" / "results.csv"
    tables.write(path, [{"corner": "typical", "tot_us": 9.58}, {"corner": "slow_hot", "tot_us": 9.81}])
    assert read(path) == [["corner", "tot_us"], ["typical", "9.58"], ["slow_hot", "9.81"]]


def test_fixed_columns_leave_missing_fields_empty(tmp_path):
    path = tmp_path / "results.csv"
    tables.write(path, [{"bench": "tot", "extra": 1}, {"bench": "function", "code": 8}], ["bench", "code", "extra"])
    assert read(path) == [["bench", "code", "extra"], ["tot", "", "1"], ["function", "8", ""]]


def test_no_rows_fails(tmp_path):
    with pytest.raises(SimulationError):
        tables.write(tmp_path / "results.csv", [])
    assert not (tmp_path / "results.csv").exists()
