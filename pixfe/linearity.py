"""ToT linearity and threshold scans on the Verilog-A model, with transistor points beside them.

Each set of conditions (corner, leakage, Ikrum) gets its own model parameters from the model
bench's block runs, made by the command benches linearity_model and scan_model of
signoff/studies.toml on the configured cells. The transistor points run the plain deck
benches/studies/hit.sp through signoff sim at the model's threshold voltage.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import model, spice, study, tables

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build"
CORNERS = study.CORNERS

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

    def at(self):
        return {"ikrum": [f"{self.ikrum:g}"], "ileak": [f"{self.ileak:g}"]}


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


def _ns(value):
    return "" if value is None else f"{value * 1e9:.5g}"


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


def s_curve(charge, boundary_e, width_e):
    """Share of hits that fire at a charge, for a firing boundary and a Gaussian noise of width_e."""
    return 0.5 * math.erfc((boundary_e - charge) / (math.sqrt(2) * width_e))


def model_fires(folder, parameters, blocks, vthr, charge):
    """Whether a charge fires the model at a threshold voltage."""
    tag = f"model_scan_{charge:.0f}_{vthr * 1e6:.0f}"
    path = folder / f"{tag}.sp"
    path.write_text(model.model_deck(parameters, blocks.reference, blocks.supply, vthr, charge, output=f"{tag}_hit"))
    spice.run(path, folder)
    return model.pulses(folder / f"{tag}_hit") > 0


def bench(target):
    """The command benches: block runs on the cells that signoff supplies, then the model alone.
    linearity prints the threshold voltage for 500 e- and the model's ToT at each charge; scan prints
    the threshold voltage and the model's firing boundary at each scan threshold."""
    folder, header, netlist, ileak = spice.command_bench()
    folder = Path(folder)
    if not model.OSDI.is_file():
        raise spice.SimulationError(f"{model.OSDI.relative_to(ROOT)} is missing; run make")
    ikrum = float(os.environ.get("SIGNOFF_IKRUM", "3e-9"))
    parameters, blocks, vthr = model.measure(folder, header, netlist, ileak, ikrum)
    for name in model.MEASURED:
        print(f"{name} = {parameters[name]:.6g}")
    if target == "linearity":
        print(f"vthr = {vthr:.6g}")
        for charge in MODEL_CHARGES:
            modelled = model_tot(folder, parameters, blocks, vthr, charge, ileak)
            print(f"model_fires_{charge} = {0 if modelled is None else 1}")
            if modelled is not None:
                print(f"tot_model_ns_{charge} = {modelled * 1e9:.6g}")
        return
    for threshold in SCAN_THRESHOLDS:
        level = blocks.trip_level + threshold * blocks.gain
        found = boundary(lambda charge: model_fires(folder, parameters, blocks, level, charge),
                         0.2 * threshold, 3 * threshold, 10)
        print(f"vthr_{threshold} = {level:.6g}")
        print(f"boundary_model_e_{threshold} = {found:.6g}")


def transistor_tots(run, conditions, folder):
    """ToT on the transistors at each transistor charge of a set, at the model's threshold voltage."""
    charges = transistor_charges(conditions)
    if not charges:
        return {}
    vthr = run.value("vthr")
    runs = study.sim(["hit"], folder, [conditions.corner],
                     {**conditions.at(), "vthr": [f"{vthr:.6g}"], "charge": list(charges)}, jobs=1)
    found = {}
    for charge in charges:
        hit = study.pick(runs, "hit", conditions.corner, charge=charge)
        if hit.error:
            raise spice.SimulationError(f"{hit.where()}: {hit.error}")
        found[charge] = model.tot(Path(hit.folder) / "pixel_hit")
    return found


def linearity_rows(run, conditions, measured):
    rows = []
    fires = dict(zip(MODEL_CHARGES, run.values([f"model_fires_{charge}" for charge in MODEL_CHARGES])))
    for charge in MODEL_CHARGES:
        modelled = run.value(f"tot_model_ns_{charge}") * 1e-9 if fires[charge] else None
        transistors = measured.get(charge)
        rows.append({**run.label(), "ileak_na": f"{conditions.ileak * 1e9:g}", "ikrum_na": f"{conditions.ikrum * 1e9:g}",
                     "charge_e": charge, "tot_model_ns": _ns(modelled), "tot_transistors_ns": _ns(transistors),
                     "error_pct": "" if modelled is None or transistors is None
                     else f"{model.error_pct(modelled, transistors):.3g}"})
    return rows


def linearity_study(workers):
    folder = OUTPUT / "linearity"
    sets = linearity_sets()
    runs = []
    for ikrum in IKRUM:
        ileaks = [ileak for ileak in ILEAK if ileak < ikrum]
        runs += study.sim(["linearity_model"], folder / "model" / f"ikrum_{ikrum * 1e9:g}n", CORNERS,
                          {"ikrum": [f"{ikrum:g}"], "ileak": [f"{ileak:g}" for ileak in ileaks]}, jobs=workers)
    if broken := study.failed(runs):
        raise spice.SimulationError("; ".join(broken))
    pairs = [(conditions, study.pick(runs, "linearity_model", conditions.corner, ikrum=conditions.ikrum,
                                      ileak=conditions.ileak)) for conditions in sets]
    with ThreadPoolExecutor(workers) as pool:
        measured = list(pool.map(lambda pair: transistor_tots(pair[1], pair[0], folder / "hit" / pair[0].name), pairs))
    rows, parameters = [], []
    for (conditions, run), points in zip(pairs, measured):
        rows += linearity_rows(run, conditions, points)
        parameters.append({**run.label(), "set": conditions.name,
                           **{name: f"{value:.5g}" for name, value in zip(model.MEASURED, run.values(model.MEASURED))}})
    tables.write(folder / "results.csv", rows)
    tables.write(folder / "parameters.csv", parameters)
    return rows


def transistor_boundary(corner, vthr, threshold, folder):
    """The firing boundary on the transistors at a threshold voltage, by bisection over signoff sim runs."""
    def fires(charge):
        step = folder / f"charge_{charge:.0f}"
        runs = study.sim(["hit"], step, [corner], {"vthr": [f"{vthr:.6g}"], "charge": [f"{charge:.0f}"]}, jobs=1)
        if runs[0].error:
            raise spice.SimulationError(f"{runs[0].where()}: {runs[0].error}")
        return model.pulses(Path(runs[0].folder) / "pixel_hit") > 0
    return boundary(fires, 0.2 * threshold, 3 * threshold, 7)


def scan_study(workers):
    folder = OUTPUT / "scan"
    models = study.sim(["scan_model"], folder / "model", CORNERS, jobs=workers)
    noise = study.sim(["enc"], folder / "enc", CORNERS, jobs=workers)
    if broken := study.failed(models + noise):
        raise spice.SimulationError("; ".join(broken))
    jobs = [(corner, threshold) for corner in CORNERS for threshold in SCAN_TRANSISTORS]

    def transistors(job):
        corner, threshold = job
        vthr = study.pick(models, "scan_model", corner).value(f"vthr_{threshold}")
        return transistor_boundary(corner, vthr, threshold, folder / "hit" / f"{corner}_{threshold}")
    with ThreadPoolExecutor(workers) as pool:
        measured = dict(zip(jobs, pool.map(transistors, jobs)))
    rows = []
    for corner in CORNERS:
        run = study.pick(models, "scan_model", corner)
        width = study.pick(noise, "enc", corner, ileak=0).value("enc_e")
        for threshold in SCAN_THRESHOLDS:
            rows.append({**run.label(), "threshold_e": threshold, "vthr_mv": f"{run.value(f'vthr_{threshold}') * 1e3:.4f}",
                         "boundary_model_e": f"{run.value(f'boundary_model_e_{threshold}'):.4g}",
                         "boundary_transistors_e": f"{measured[(corner, threshold)]:.4g}" if (corner, threshold) in measured else "",
                         "width_e": f"{width:.4g}"})
    tables.write(folder / "results.csv", rows)
    return rows


def main(target, workers):
    from . import plots
    try:
        rows = linearity_study(workers) if target == "linearity" else scan_study(workers)
    except spice.SimulationError as error:
        print(f"{target} failed: {error}")
        return 1
    picture = plots.linearity if target == "linearity" else plots.scan
    picture(plots.table(OUTPUT / target / "results.csv"), OUTPUT / target)
    for row in rows:
        print(", ".join(f"{key} = {value}" for key, value in row.items() if key not in ("config", "cells")))
    print(f"{len(rows)} rows; build/{target}/results.csv")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1] == "bench":
            bench(sys.argv[2])
            sys.exit(0)
        sys.exit(main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 2))
    except spice.SimulationError as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
