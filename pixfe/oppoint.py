"""Operating points that ngspice reached only through its transient fallback, from the oppoint bench's log."""

import re
import sys
from pathlib import Path

from .spice import SimulationError

MARK = re.compile(r"^operating_point\s*=\s*(\S+)")
DONE = re.compile(r"^hit_v\s*=\s*(\S+)")
FALLBACK = re.compile(r"source stepping failed|transient op started", re.I)


def fallbacks(text, expected):
    """The labels of the operating points that fell back to a transient, in the order run.

    Every expected label must have been started in that order, and every point must have printed its
    result unless it fell back.
    """
    started, finished, fell = [], set(), []
    for line in text.splitlines():
        line = line.strip()
        if match := MARK.match(line):
            started.append(match[1])
        elif not started:
            continue
        elif FALLBACK.search(line):
            if started[-1] not in fell:
                fell.append(started[-1])
        elif DONE.match(line):
            finished.add(started[-1])
    if started != list(expected):
        raise SimulationError(f"the operating points run were {len(started)}, not the {len(expected)} expected")
    silent = [label for label in started if label not in finished and label not in fell]
    if silent:
        raise SimulationError("no result for " + ", ".join(silent))
    return fell


def labels():
    return [f"{state}_{code}" for code in range(16) for state in ("low", "high")]


def main(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SimulationError("run.log was not written")
    fell = fallbacks(log.read_text(errors="replace"), labels())
    for label in fell:
        print(f"fallback_{label} = 1")
    print(f"fallbacks = {len(fell)}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise SimulationError("usage: python3 -m pixfe.oppoint FOLDER")
        main(sys.argv[1])
    except SimulationError as error:
        sys.exit(f"oppoint: {error}")
