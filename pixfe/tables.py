"""CSV tables of the runs outside sign-off."""

import csv

from .spice import SimulationError


def write(path, rows, fields=None):
    """Rows of dicts as a CSV file. fields fixes the columns, and a row may leave some empty;
    without it the first row names them. No rows raises."""
    if not rows:
        raise SimulationError(f"no rows for {path.name}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields or list(rows[0]), restval="")
        writer.writeheader()
        writer.writerows(rows)
