"""ToT linearity and threshold scans on the Verilog-A model, with transistor points beside them.

Each set of conditions (corner, leakage, Ikrum) gets its own model parameters from the model
bench's block runs, with the extracted preamplifier and the schematic disc and trim DAC.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import crossings, model, spice, tables
from .corners import CORNERS, header

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"
OUTPUT = ROOT / "build"

MODEL_CHARGES = (500, 1000, 2000, 5000, 10000, 20000, 50000, 100000, 200000, 300000)
ILEAK = (0.0, 1e-9)
IKRUM = (1e-9, 3e-9, 10e-9)
SCAN_THRESHOLDS = (300, 500, 1000, 2000, 5000)
SCAN_TRANSISTORS = (500, 2000)


@dataclass(frozen=True)
class Conditions:
    corner: str
    ileak: float = 0.0
    ikrum: float = 3e-9

    @property
    def name(self):
        return f"{self.corner}_ikrum_{self.ikrum * 1e9:g}n_ileak_{self.ileak * 1e9:g}n"


def transistor_charges(conditions):
    """A few transistor points: three charges for every set at typical, two elsewhere at the default bias."""
    if conditions.corner == "typical":
        extra = (300000,) if (conditions.ileak, conditions.ikrum) == (0.0, 3e-9) else ()
        return (1000, 10000, 100000) + extra
    if (conditions.ileak, conditions.ikrum) == (0.0, 3e-9):
        return (10000, 100000)
    return ()


def linearity_sets():
    return [Conditions(corner, ileak, ikrum) for corner in CORNERS for ikrum in IKRUM for ileak in ILEAK if ileak < ikrum]


def prepare(folder, corner):
    """A fresh run folder with the corner's model lines and the cells, extracted preamplifier first."""
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
    spice.fresh_folder(folder)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in
                                                (EXTRACTED, ROOT / "build" / "disc.spice", ROOT / "build" / "trim_dac.spice")))
    return folder / "header.spice", folder / "cells.spice"


def model_tot(folder, parameters, blocks, vthr, charge, ileak):
    """ToT of the model for one charge; None when it does not fire."""
    path = folder / f"model_{charge}.sp"
    path.write_text(model.model_deck(parameters, blocks.reference, blocks.supply, vthr, charge, ileak, f"model_hit_{charge}"))
    spice.run(path, folder)
    try:
        return model.tot(folder / f"model_hit_{charge}")
    except spice.SimulationError:
        if model.pulses(folder / f"model_hit_{charge}") == 0:
            return None
        raise


def transistor_tot(folder, header_file, cells, conditions, vthr, charge):
    path = folder / f"pixel_{charge}.sp"
    path.write_text(model.pixel_deck(header_file, cells, conditions.ileak, conditions.ikrum, vthr, charge, f"pixel_hit_{charge}"))
    spice.run(path, folder, minutes=60)
    return model.tot(folder / f"pixel_hit_{charge}")


def linearity(conditions):
    folder = OUTPUT / "linearity" / conditions.name
    header_file, cells = prepare(folder, conditions.corner)
    parameters, blocks, vthr = model.measure(folder, header_file, cells, conditions.ileak, conditions.ikrum)
    rows = []
    for charge in MODEL_CHARGES:
        modelled = model_tot(folder, parameters, blocks, vthr, charge, conditions.ileak)
        measured = transistor_tot(folder, header_file, cells, conditions, vthr, charge) if charge in transistor_charges(conditions) else None
        rows.append({"corner": conditions.corner, "ileak_na": conditions.ileak * 1e9, "ikrum_na": conditions.ikrum * 1e9,
                     "charge_e": charge, "tot_model_ns": _ns(modelled), "tot_transistors_ns": _ns(measured),
                     "error_pct": "" if modelled is None or measured is None else f"{model.error_pct(modelled, measured):.3g}"})
    return rows, parameters


def _ns(value):
    return "" if value is None else f"{value * 1e9:.5g}"


def fires(folder, parameters, blocks, vthr, charge, transistors=None):
    """Whether a charge fires the model (or, given its files, the transistors) at a threshold voltage."""
    tag = f"{'pixel' if transistors else 'model'}_scan_{charge:.0f}_{vthr * 1e6:.0f}"
    if transistors:
        header_file, cells, conditions = transistors
        text = model.pixel_deck(header_file, cells, conditions.ileak, conditions.ikrum, vthr, charge, f"{tag}_hit")
    else:
        text = model.model_deck(parameters, blocks.reference, blocks.supply, vthr, charge, output=f"{tag}_hit")
    path = folder / f"{tag}.sp"
    path.write_text(text)
    spice.run(path, folder)
    return model.pulses(folder / f"{tag}_hit") > 0


def boundary(test, low, high, steps):
    """The charge between low and high where test turns true, halving the span a given number of times."""
    if test(low) or not test(high):
        raise spice.SimulationError(f"the firing boundary is not between {low:.0f} and {high:.0f} e-")
    for _ in range(steps):
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def scan(corner):
    """Firing boundary against VTHR on the model, with two transistor points, at one corner."""
    conditions = Conditions(corner)
    folder = OUTPUT / "scan" / corner
    header_file, cells = prepare(folder, corner)
    parameters, blocks, _ = model.measure(folder, header_file, cells)
    noise = enc(folder, corner)
    rows = []
    for threshold in SCAN_THRESHOLDS:
        vthr = blocks.trip_level + threshold * blocks.gain
        modelled = boundary(lambda charge: fires(folder, parameters, blocks, vthr, charge), 0.2 * threshold, 3 * threshold, 10)
        measured = ""
        if threshold in SCAN_TRANSISTORS:
            measured = f"{boundary(lambda charge: fires(folder, parameters, blocks, vthr, charge, (header_file, cells, conditions)), 0.2 * threshold, 3 * threshold, 7):.4g}"
        rows.append({"corner": corner, "threshold_e": threshold, "vthr_mv": f"{vthr * 1e3:.4f}",
                     "boundary_model_e": f"{modelled:.4g}", "boundary_transistors_e": measured, "width_e": f"{noise:.4g}"})
    return rows


def enc(folder, corner):
    """ENC at 0 nA from the project's enc bench, with the extracted preamplifier first."""
    path = folder / "enc.sp"
    path.write_text(crossings.deck(corner, "enc"))
    return spice.values(spice.run(path, folder), ["enc_e"])[0]


def s_curve(charge, boundary_e, width_e):
    """Share of hits that fire at a charge, for a firing boundary and a Gaussian noise of width_e."""
    return 0.5 * math.erfc((boundary_e - charge) / (math.sqrt(2) * width_e))


def attempt(function, argument):
    try:
        return argument, function(argument), ""
    except spice.SimulationError as error:
        return argument, None, str(error)


def main(target, workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    if target == "linearity":
        jobs, function = linearity_sets(), linearity
    else:
        jobs, function = list(CORNERS), scan
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: attempt(function, job), jobs))
    rows, failed, parameters = [], [], []
    for job, result, error in results:
        if error:
            failed.append(f"{getattr(job, 'name', job)}: {error}")
        elif target == "linearity":
            rows += result[0]
            parameters.append({"set": job.name, **{name: f"{result[1][name]:.5g}" for name in model.MEASURED}})
        else:
            rows += result
    if rows:
        tables.write(OUTPUT / target / "results.csv", rows)
    if parameters:
        tables.write(OUTPUT / target / "parameters.csv", parameters)
    for row in rows:
        print(", ".join(f"{key} = {value}" for key, value in row.items()))
    for line in failed:
        print(f"FAILED {line}")
    print(f"{len(jobs) - len(failed)} sets done, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 2))
