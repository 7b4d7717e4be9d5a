"""Datasheet pictures of the pixel, from make curves and a sign-off values.csv."""

# The PNGs in doc/ are written here and committed with this file, so a change to either goes with
# a fresh make plots.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from .corners import CORNERS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CURVES = ROOT / "build" / "curves"
DOC = ROOT / "doc"
SOURCE = "transistors, extracted preamplifier, make curves"
SIZE = (6, 4)
DPI = 100


def table(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def number(row, column):
    """A field as a float, None where it is empty. A garbled one raises."""
    text = row[column].strip()
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"plots: '{text}' in column {column} is not a number") from None


def series(rows, x, y, **match):
    points = [(number(row, x), number(row, y)) for row in rows
              if all(row[key] == value for key, value in match.items())]
    points = sorted((a, b) for a, b in points if a is not None and b is not None)
    return [a for a, b in points], [b for a, b in points]


def figure(title):
    plot, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, name):
    plot.tight_layout()
    plot.savefig(DOC / name, dpi=DPI)
    pyplot.close(plot)
    print(f"wrote doc/{name}")


def tot_vs_charge(rows):
    plot, axes = figure(f"ToT at a 500 e- threshold, code 8: {SOURCE}")
    for corner in CORNERS:
        charge, tot = series(rows, "charge_ke", "tot_ns", corner=corner)
        axes.plot(charge, [value / 1000 for value in tot], marker="o", markersize=3, label=corner)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("charge (ke-)")
    axes.set_ylabel("time over threshold (us)")
    axes.legend(fontsize=8)
    save(plot, "tot_vs_charge.png")


def timewalk(rows):
    plot, axes = figure(f"time of arrival at a 500 e- threshold: {SOURCE}")
    for corner in CORNERS:
        charge, toa = series(rows, "charge_ke", "toa_ns", corner=corner)
        axes.plot(charge, toa, marker="o", markersize=3, label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("charge (ke-)")
    axes.set_ylabel("injection to HIT rising (ns)")
    axes.legend(fontsize=8)
    save(plot, "timewalk.png")


def where(text):
    corner, *pairs = text.split()
    return corner, dict(pair.split("=", 1) for pair in pairs)


def gain_enc_corners(rows):
    plot, (gain_axes, enc_axes) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    # sign-off names the run by its schematic blocks; the preamplifier in it is the extraction
    plot.suptitle("gain and ENC over the corners: signoff run, extracted preamplifier", fontsize=9)
    positions = range(len(CORNERS))
    for axes, name, label in ((gain_axes, "gain", "gain (mV/ke-)"), (enc_axes, "enc", "ENC (e- rms)")):
        for ileak, marker in ((0.0, "o"), (1e-9, "s")):
            found = {}
            for row in rows:
                if row["row"] != name:
                    continue
                corner, parameters = where(row["where"])
                if float(parameters.get("ileak", "0")) == ileak:
                    found[corner] = number(row, "value")
            if missing := [corner for corner in CORNERS if corner not in found]:
                raise SystemExit(f"plots: no {name} at ileak={ileak:g} for {', '.join(missing)}")
            axes.plot(positions, [found[corner] for corner in CORNERS], marker=marker, linestyle="none",
                      label=f"{ileak * 1e9:g} nA leakage")
        axes.set_xticks(list(positions), list(CORNERS), rotation=20, fontsize=8)
        axes.set_xlabel("corner")
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    save(plot, "gain_enc_corners.png")


def leakage(rows):
    plot, (shift_axes, tot_axes) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    plot.suptitle(f"leakage at typical, one line per Ikrum: {SOURCE}", fontsize=9)
    for ikrum in sorted({row["ikrum_na"] for row in rows}, key=float):
        ileak, shift = series(rows, "ileak_na", "baseline_shift_mv", ikrum_na=ikrum)
        line, = shift_axes.plot(ileak, shift, marker="o", markersize=3, label=f"{ikrum} nA")
        ileak, tot = series(rows, "ileak_na", "tot_100ke_ns", ikrum_na=ikrum)
        tot_axes.plot(ileak, [value / 1000 for value in tot], marker="o", markersize=3, color=line.get_color(),
                      label=f"{ikrum} nA, 100 ke-")
        ileak, tot = series(rows, "ileak_na", "tot_10ke_ns", ikrum_na=ikrum)
        tot_axes.plot(ileak, [value / 1000 for value in tot], marker=".", linestyle="--", color=line.get_color())
    shift_axes.set_xlabel("leakage (nA)")
    shift_axes.set_ylabel("OUT baseline - VFBK (mV)")
    shift_axes.legend(title="Ikrum", fontsize=7, title_fontsize=7)
    tot_axes.set_yscale("log")
    tot_axes.set_xlabel("leakage (nA)")
    tot_axes.set_ylabel("ToT (us), 100 ke- solid, 10 ke- dashed")
    for axes in (shift_axes, tot_axes):
        axes.grid(True, which="both", alpha=0.3)
    save(plot, "leakage.png")


def linearity(rows):
    plot, (typical_axes, corner_axes) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    plot.suptitle("ToT at a 500 e- threshold: model (lines), transistors (points), make linearity", fontsize=8)
    for ikrum in sorted({row["ikrum_na"] for row in rows}, key=float):
        for ileak, style in (("0.0", "-"), ("1.0", "--")):
            charge, tot = series(rows, "charge_e", "tot_model_ns", corner="typical", ikrum_na=ikrum, ileak_na=ileak)
            if not charge:
                continue
            line, = typical_axes.plot([value / 1000 for value in charge], [value / 1000 for value in tot], linestyle=style,
                                      label=f"{float(ikrum):g} nA, {float(ileak):g} nA")
            charge, tot = series(rows, "charge_e", "tot_transistors_ns", corner="typical", ikrum_na=ikrum, ileak_na=ileak)
            typical_axes.plot([value / 1000 for value in charge], [value / 1000 for value in tot], marker="o",
                              markersize=4, linestyle="none", color=line.get_color())
    typical_axes.set_title("typical, Ikrum and leakage", fontsize=8)
    for corner in CORNERS:
        charge, tot = series(rows, "charge_e", "tot_model_ns", corner=corner, ikrum_na="3.0", ileak_na="0.0")
        line, = corner_axes.plot([value / 1000 for value in charge], [value / 1000 for value in tot], label=corner)
        charge, tot = series(rows, "charge_e", "tot_transistors_ns", corner=corner, ikrum_na="3.0", ileak_na="0.0")
        corner_axes.plot([value / 1000 for value in charge], [value / 1000 for value in tot], marker="o", markersize=4,
                         linestyle="none", color=line.get_color())
    corner_axes.set_title("3 nA, 0 nA, every corner", fontsize=8)
    for axes in (typical_axes, corner_axes):
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlabel("charge (ke-)")
        axes.set_ylabel("ToT (us)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6)
    save(plot, "linearity.png")


def scan(rows):
    from .linearity import s_curve
    plot, axes = figure("threshold scans at typical: model (lines), transistors (points), make scan")
    for row in rows:
        if row["corner"] != "typical":
            continue
        centre, width = number(row, "boundary_model_e"), number(row, "width_e")
        charges = [max(centre + width * (step / 10 - 4), 0) for step in range(81)]
        line, = axes.plot([value / 1000 for value in charges], [s_curve(value, centre, width) for value in charges],
                          label=f"{row['threshold_e']} e-, VTHR {float(row['vthr_mv']):.1f} mV")
        if (measured := number(row, "boundary_transistors_e")) is not None:
            axes.plot([measured / 1000], [0.5], marker="o", color=line.get_color())
    axes.set_xlim(0, 6)
    axes.set_xlabel("charge (ke-)")
    axes.set_ylabel("share of hits that fire")
    axes.legend(fontsize=7)
    save(plot, "scan.png")


def sensor_capacitance(rows):
    """Gain, ENC at 1 nA and the worst time of arrival against the sensor, each against its limit."""
    plot, panels = pyplot.subplots(1, 3, figsize=(8, 3.2), dpi=DPI)
    plot.suptitle("against sensor capacitance: make sensor-cap, extracted preamplifier", fontsize=9)
    for axes, column, label, limit in ((panels[0], "gain_0na", "gain (mV/ke-)", 35),
                                       (panels[1], "enc_1na", "ENC at 1 nA (e- rms)", 110),
                                       (panels[2], "toa_ns", "time of arrival (ns)", 25)):
        for corner in ("typical", "slow_hot"):
            capacitance, value = series(rows, "csensor_ff", column, corner=corner)
            if not capacitance:
                raise SystemExit(f"plots: no {column} at {corner} in the sensor-cap results")
            axes.plot(capacitance, value, marker="o", markersize=3, label=corner)
        axes.axhline(limit, color="gray", linestyle="--", linewidth=1)
        axes.set_xlabel("sensor (fF)", fontsize=8)
        axes.set_ylabel(label, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=7)
    save(plot, "sensor_capacitance.png")


def main(values):
    if values == "sensor-cap":
        sensor_capacitance(table(ROOT / "build" / "sensor-cap" / "results.csv"))
        return
    if values == "model":
        linearity(table(ROOT / "build" / "linearity" / "results.csv"))
        scan(table(ROOT / "build" / "scan" / "results.csv"))
        return
    tot_vs_charge(table(CURVES / "tot_vs_charge.csv"))
    timewalk(table(CURVES / "timewalk.csv"))
    gain_enc_corners(table(values))
    leakage(table(CURVES / "leakage.csv"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pixel/spec/values.csv")
