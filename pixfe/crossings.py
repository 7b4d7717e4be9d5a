"""The shortest bench of each block, on the whole pixel, at the crossings that the corners leave out."""

import sys
from pathlib import Path

from . import hits, spice, study, tables

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "crossings"

# the crossings of signoff/studies.toml
CROSSINGS = ("ff_1v08_70c", "ff_1v32_0c", "sf_1v2_27c", "fs_1v2_27c", "tt_passives_wcs", "tt_passives_bcs",
             "ss_70c_vdda_low", "ss_70c_vddd_low", "ff_0c_vdda_low", "ff_0c_vddd_low")

# gain for the preamplifier, toa for the discriminator and DAC, function for the hysteresis
BENCHES = {
    "gain": ["gain_mv_per_ke", "input_rest_mv"],
    "toa": ["delay_ns_code_0", "delay_ns_code_8", "delay_ns_code_15", "delay_ns"],
    "function": ["hysteresis_e_code_0", "hysteresis_e_code_8", "hysteresis_e_code_15"],
}


def figures(run):
    """A run's figures; for the function bench also the sequence errors of each code, counted from
    the HIT waveforms that the deck wrote."""
    found = dict(zip(BENCHES[run.bench], run.values(BENCHES[run.bench])))
    if run.bench == "function":
        for code in hits.CODES:
            rising = hits.edges(Path(run.folder) / f"function_code_{code}")
            found[f"errors_code_{code}"] = hits.sequence_errors(rising)
    return found


def picture(rows, path):
    """Worst time of arrival and hysteresis range of each crossing, against the rows' limits."""
    from matplotlib import pyplot

    plot, (toa, hysteresis) = pyplot.subplots(1, 2, figsize=(8, 4), dpi=100)
    plot.suptitle(f"make crossings: {study.CONFIG}, ten crossings, codes 0, 8 and 15, cells extracted", fontsize=8)
    names = [name for name in CROSSINGS if any(row["corner"] == name for row in rows)]
    positions = range(len(names))
    delays, least, most = [], [], []
    for name in names:
        found = [row for row in rows if row["corner"] == name and row["bench"] == "toa"]
        function = [row for row in rows if row["corner"] == name and row["bench"] == "function"]
        if len(found) != 1 or len(function) != 1:
            raise spice.SimulationError(f"{name} has {len(found)} toa and {len(function)} function rows, not one each")
        delays.append(float(found[0]["delay_ns"]))
        values = [float(function[0][f"hysteresis_e_code_{code}"]) for code in hits.CODES]
        least.append(min(values))
        most.append(max(values))
    toa.bar(positions, delays, color="tab:blue")
    toa.axhline(25, color="gray", linestyle="--", linewidth=1)
    toa.set_ylabel("time of arrival, worst code (ns)", fontsize=8)
    hysteresis.vlines(positions, least, most, color="tab:orange", linewidth=4)
    for limit in (150, 300):
        hysteresis.axhline(limit, color="gray", linestyle="--", linewidth=1)
    hysteresis.set_ylabel("hysteresis at OUT over codes 0, 8, 15 (e-)", fontsize=8)
    for axes in (toa, hysteresis):
        axes.set_xticks(list(positions), names, rotation=60, fontsize=6)
        axes.tick_params(axis="y", labelsize=7)
        axes.grid(True, alpha=0.3)
    plot.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path)
    pyplot.close(plot)


def main(workers):
    runs = study.sim(list(BENCHES), OUTPUT / "runs", CROSSINGS, jobs=workers)
    lines, table, failed = [], [], 0
    for run in sorted(runs, key=lambda run: (CROSSINGS.index(run.corner), list(BENCHES).index(run.bench))):
        try:
            figure = figures(run)
        except spice.SimulationError as error:
            failed += 1
            lines.append(f"{run.where()}: FAILED {error}")
            continue
        table.append({**run.label(), "bench": run.bench, **{key: f"{value:.4g}" for key, value in figure.items()}})
        lines.append(f"{run.where()}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figure.items()))
    fields = list(table[0]) if table else None
    for row in table:
        fields += [key for key in row if key not in fields]
    report = (f"Crossings on the configured cells ({study.CONFIG}; "
              f"{table[0]['cells'] if table else 'no run'}) (make crossings)\n\n") + "\n".join(lines) + "\n"
    (OUTPUT / "results.txt").write_text(report)
    tables.write(OUTPUT / "results.csv", table, fields)
    picture(table, OUTPUT / "crossings.png")
    print(report, end="")
    print(f"{len(runs) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
