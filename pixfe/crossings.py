"""The shortest bench of each block, on the whole pixel, at the crossings that the corners leave out."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import hits, spice
from .corners import CROSSINGS, header

ROOT = Path(__file__).resolve().parent.parent

# gain for the preamplifier, toa for the discriminator and DAC, function for the hysteresis
BENCHES = {
    "gain": ["gain_mv_per_ke", "input_rest_mv"],
    "toa": ["delay_ns_code_0", "delay_ns_code_8", "delay_ns_code_15", "delay_ns"],
    "function": ["hysteresis_e_code_0", "hysteresis_e_code_8", "hysteresis_e_code_15"],
}
INCLUDE = re.compile(r"^(\.include\s+)(fixtures/\S+)", re.M | re.I)
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"


def deck(name, bench, preamp=EXTRACTED):
    """The bench's deck under the crossing's models, with its fixtures found from anywhere.

    The drawn preamplifier's extraction comes first, so that ngspice keeps it over the schematic
    that the cell fixture includes after it.
    """
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = INCLUDE.sub(lambda match: match[1] + str(ROOT / "benches" / match[2]), body)
    return header(name) + f".include {preamp}\n" + body


def run(name, bench):
    """One bench at one crossing, with the extracted preamplifier; its figures as a dict. A failed run raises."""
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
    folder = ROOT / "build" / "crossings" / name / bench
    spice.fresh_folder(folder)
    path = folder / "run.sp"
    path.write_text(deck(name, bench))
    text = spice.run(path, folder, minutes=30)
    figures = dict(zip(BENCHES[bench], spice.values(text, BENCHES[bench])))
    if bench == "function":
        for code in hits.CODES:
            rising = hits.edges(folder / f"function_code_{code}")
            figures[f"errors_code_{code}"] = hits.sequence_errors(rising)
    return figures


def attempt(name, bench):
    try:
        return name, bench, run(name, bench), ""
    except spice.SimulationError as error:
        return name, bench, {}, str(error)


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    jobs = [(name, bench) for name in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: attempt(*job), jobs))
    lines, failed = [], 0
    for name, bench, figures, error in results:
        if error:
            failed += 1
            lines.append(f"{name} {bench}: FAILED {error}")
        else:
            lines.append(f"{name} {bench}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    report = "\n".join(lines) + "\n"
    (ROOT / "build" / "crossings" / "results.txt").write_text(report)
    print(report, end="")
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
