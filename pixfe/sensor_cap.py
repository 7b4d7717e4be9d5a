"""Gain, ENC and time of arrival of the whole pixel against sensor capacitance, outside sign-off."""

import sys
from pathlib import Path

from . import spice, study, tables

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "sensor-cap"

CORNERS = ("typical", "slow_hot")
CAPACITANCES = ("25f", "50f", "75f", "100f", "150f")
LEAKAGES = (0.0, 1e-9)
CODES = (0, 8, 15)

# limits of the specification's rows
GAIN_LIMITS = (35.0, 65.0)
ENC_LIMIT = 110.0
TOA_LIMIT = 25.0

# the rows' own benches; gain and enc run at both leakages of their rows, toa without leakage
BENCHES = ("gain", "enc", "toa")
FIGURES = {
    "gain": ["gain_mv_per_ke"],
    "enc": ["enc_e"],
    "toa": [f"delay_ns_code_{code}" for code in CODES] + ["delay_ns"],
}


def figures(run):
    """A run's figures, checked for what a broken run would print."""
    found = dict(zip(FIGURES[run.bench], run.values(FIGURES[run.bench])))
    if run.bench == "enc" and found["enc_e"] <= 0:
        raise spice.SimulationError(f"{run.where()}: ENC of {found['enc_e']:.4g} e- is not positive")
    if run.bench == "toa":
        delays = [found[f"delay_ns_code_{code}"] for code in CODES]
        if min(delays) <= 0:
            raise spice.SimulationError(f"{run.where()}: HIT rose before the test pulse: {delays} ns")
        if abs(found["delay_ns"] - max(delays)) > 1e-3:
            raise spice.SimulationError(f"{run.where()}: worst delay {found['delay_ns']:.4g} ns is not the worst of {delays} ns")
    return found


def point(runs, corner, capacitance):
    """Gain and ENC at each leakage and time of arrival at each code, for one corner and capacitance.
    A run that failed or is missing raises."""
    found = {}
    for ileak in LEAKAGES:
        gain = study.pick(runs, "gain", corner, csensor=capacitance, ileak=ileak)
        enc = study.pick(runs, "enc", corner, csensor=capacitance, ileak=ileak)
        found[f"gain_{ileak * 1e9:g}na"] = figures(gain)["gain_mv_per_ke"]
        found[f"enc_{ileak * 1e9:g}na"] = figures(enc)["enc_e"]
    toa = figures(study.pick(runs, "toa", corner, csensor=capacitance))
    found.update({f"toa_code_{code}_ns": toa[f"delay_ns_code_{code}"] for code in CODES})
    found["toa_ns"] = toa["delay_ns"]
    return found


def failures(found):
    """The rows that one point misses."""
    missed = []
    gains = [found[f"gain_{ileak * 1e9:g}na"] for ileak in LEAKAGES]
    if not all(GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1] for gain in gains):
        missed.append("gain")
    if max(found[f"enc_{ileak * 1e9:g}na"] for ileak in LEAKAGES) > ENC_LIMIT:
        missed.append("enc")
    if found["toa_ns"] > TOA_LIMIT:
        missed.append("toa")
    return missed


def largest(passes):
    """The largest capacitance up to which every point passes, from {capacitance: passes}, or None
    when the smallest one fails. A point above a failing one does not count."""
    if not passes:
        raise spice.SimulationError("no points")
    best = None
    for capacitance in sorted(passes):
        if not passes[capacitance]:
            break
        best = capacitance
    return best


def rows(runs):
    found = []
    for corner in CORNERS:
        for capacitance in CAPACITANCES:
            figures = point(runs, corner, capacitance)
            missed = failures(figures)
            label = study.pick(runs, "toa", corner, csensor=capacitance).label()
            found.append({**label, "csensor_ff": f"{study.number(capacitance) * 1e15:g}",
                          **{key: f"{value:.4g}" for key, value in figures.items()},
                          "missed": " ".join(missed) or "none"})
    return found


def summary(table):
    """Largest capacitance meeting every row, per corner and over both, in fF."""
    passes = {}
    for row in table:
        passes.setdefault(row["corner"], {})[float(row["csensor_ff"])] = row["missed"] == "none"
    both = {capacitance: all(corner[capacitance] for corner in passes.values()) for capacitance in passes[CORNERS[0]]}
    return {**{corner: largest(points) for corner, points in passes.items()}, "overall": largest(both)}


def text(table, best):
    columns = [("corner", "corner", 9), ("csensor_ff", "C fF", 5), ("gain_0na", "gain 0nA", 9),
               ("gain_1na", "gain 1nA", 9), ("enc_0na", "ENC 0nA", 8), ("enc_1na", "ENC 1nA", 8)]
    columns += [(f"toa_code_{code}_ns", f"ToA c{code}", 8) for code in CODES]
    columns += [("toa_ns", "ToA max", 8), ("missed", "missed", 8)]
    lines = [" ".join(f"{title:>{width}}" for key, title, width in columns)]
    lines += [" ".join(f"{row[key]:>{width}}" for key, title, width in columns) for row in table]
    lines += ["", "gain in mV/ke-, ENC in e- rms, ToA in ns; limits: gain 35 to 65, ENC at most 110, ToA at most 25",
              "largest sensor capacitance of the grid meeting every row (no interpolation):"]
    lines += [f"  {name:9} " + ("none" if value is None else f"{value:g} fF") for name, value in best.items()]
    return "\n".join(lines) + "\n"


def picture(rows, path):
    """Gain, ENC at 1 nA and the worst time of arrival against the sensor, each against its limit."""
    from matplotlib import pyplot

    plot, panels = pyplot.subplots(1, 3, figsize=(8, 3.3), dpi=100)
    plot.suptitle(f"make sensor-cap: {study.CONFIG}, typical and slow_hot, csensor 25 to 150 fF, cells extracted\n"
                  "gain and ENC at code 8, ToA the worst of codes 0, 8 and 15 at 0 nA", fontsize=8)
    for axes, column, label, limit in ((panels[0], "gain_0na", "gain at 0 nA (mV/ke-)", 35),
                                       (panels[1], "enc_1na", "ENC at 1 nA (e- rms)", 110),
                                       (panels[2], "toa_ns", "time of arrival (ns)", 25)):
        for corner in CORNERS:
            points = sorted((float(row["csensor_ff"]), float(row[column])) for row in rows if row["corner"] == corner)
            if not points:
                raise spice.SimulationError(f"no {column} at {corner} in the sensor-cap results")
            axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
        axes.axhline(limit, color="gray", linestyle="--", linewidth=1)
        axes.set_xlabel("sensor (fF)", fontsize=8)
        axes.set_ylabel(label, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=7)
    plot.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path)
    pyplot.close(plot)


def main(workers):
    runs = study.sim(BENCHES, OUTPUT / "runs", CORNERS, {"csensor": CAPACITANCES}, jobs=workers)
    if broken := study.failed(runs):
        print("\n".join(broken))
        print(f"{len(runs) - len(broken)} runs done, {len(broken)} failed")
        return 1

    table = rows(runs)
    report = (f"Sensor capacitance study on the configured cells ({study.CONFIG}; {table[0]['cells']})\n"
              "(make sensor-cap)\n\n")
    report += text(table, summary(table))
    tables.write(OUTPUT / "results.csv", table)
    (OUTPUT / "results.txt").write_text(report)
    picture(table, OUTPUT / "sensor_cap.png")
    print(report, end="")
    print(f"{len(runs)} runs done; build/sensor-cap/results.txt, results.csv and sensor_cap.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
