"""Datasheet pictures of the pixel, from the studies' CSVs and a sign-off values.csv."""

# The PNGs in doc/ are written here and committed with this file, so a change to either goes with
# a fresh make plots.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from . import study  # noqa: E402

CORNERS = study.CORNERS
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CURVES = BUILD / "curves"
DOC = ROOT / "doc"
SOURCE = f"make curves, {study.CONFIG}, cells extracted"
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


def same(text, value):
    """A field equals a wanted value, as numbers where both are numbers."""
    try:
        return float(text) == float(value)
    except ValueError:
        return text == value


def series(rows, x, y, **match):
    points = [(number(row, x), number(row, y)) for row in rows
              if all(same(row[key], value) for key, value in match.items())]
    points = sorted((a, b) for a, b in points if a is not None and b is not None)
    return [a for a, b in points], [b for a, b in points]


def figure(title):
    plot, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, name, folder=DOC):
    plot.tight_layout()
    folder.mkdir(parents=True, exist_ok=True)
    plot.savefig(folder / name, dpi=DPI)
    pyplot.close(plot)
    print(f"wrote {(folder / name).relative_to(ROOT)}")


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
    plot.suptitle("gain and ENC over the corners: signoff run signoff/pixel.toml, cells extracted", fontsize=9)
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


def linearity(rows, folder=DOC):
    plot, (typical_axes, corner_axes) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    plot.suptitle(f"ToT at a 500 e- threshold: model (lines), transistors (points)\nmake linearity, {study.CONFIG}, cells extracted", fontsize=8)
    for ikrum in sorted({row["ikrum_na"] for row in rows}, key=float):
        for ileak, style in (("0", "-"), ("1", "--")):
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
        charge, tot = series(rows, "charge_e", "tot_model_ns", corner=corner, ikrum_na="3", ileak_na="0")
        line, = corner_axes.plot([value / 1000 for value in charge], [value / 1000 for value in tot], label=corner)
        charge, tot = series(rows, "charge_e", "tot_transistors_ns", corner=corner, ikrum_na="3", ileak_na="0")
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
    save(plot, "linearity.png", folder)


def scan(rows, folder=DOC):
    from .linearity import s_curve
    plot, axes = figure(f"threshold scans at typical: model (lines), transistors (points)\nmake scan, {study.CONFIG}, cells extracted")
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
    save(plot, "scan.png", folder)


def main(values):
    from . import count_rate, sensor_cap
    tot_vs_charge(table(CURVES / "tot_vs_charge.csv"))
    timewalk(table(CURVES / "timewalk.csv"))
    leakage(table(CURVES / "leakage.csv"))
    gain_enc_corners(table(values))
    linearity(table(BUILD / "linearity" / "results.csv"))
    scan(table(BUILD / "scan" / "results.csv"))
    sensor_cap.picture(table(BUILD / "sensor-cap" / "results.csv"), DOC / "sensor_capacitance.png")
    count_rate.picture(table(BUILD / "count-rate" / "results.csv"), DOC / "count_rate.png")
    print("wrote doc/sensor_capacitance.png and doc/count_rate.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pixel/spec/values.csv")
