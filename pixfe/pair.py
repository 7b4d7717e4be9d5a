"""Crosstalk between two neighbouring pixels on one bias column, through the sensor and the shared lines."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice
from .decks import gain_lines, threshold_lines
from .corners import header
from .waves import crossings, read

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "preamp.spice"
FOLDER = ROOT / "build" / "pair"

CORNERS = ("typical", "slow_hot")
CHARGES = (10000, 30000, 100000)
CIP_FF = (0, 0.5, 1, 2, 5)
QUIET_CHARGE = 30000

# maximum step of the hit run in ns, and the one for a retry
STEP_NS = 20
RETRY_STEP_NS = 5

# One 55 um pitch of line at the kit's typical 88 mOhm/sq for Metal2 to Metal5. The supplies run on
# Metal4 at 5 um (0.968 ohm), the bias and threshold lines on Metal3 at 0.5 um (9.68 ohm).
PITCH_UM = 55
SHEET_OHM = 0.088
SUPPLY_OHM = SHEET_OHM * PITCH_UM / 5
BIAS_OHM = SHEET_OHM * PITCH_UM / 0.5

BIASES = ("vfbk", "vbkrum", "vbpre", "vcasp", "vcasn", "vbota", "vbgain", "vbinv", "vbdac", "vcasdac")
ELECTRON = 1.602176634e-19
TEST_CAP = 5e-15
INJECTION = 200e-9

FIGURES = ["gain", "victim_rest", "victim_high", "victim_low", "aggressor_rest", "aggressor_low",
           "aggressor_tot"]


# tot.sp's stretch factor is 1 here, because the pair runs without leakage
def stop_time(charge):
    return 1.5e-6 + charge * 0.15e-9


def deck(corner, cip_ff, charge, preamp=EXTRACTED, step_ns=STEP_NS):
    """Aggressor at the fixture's place, victim one pitch further along every line."""
    fixtures = ROOT / "benches" / "fixtures"
    drop = -charge * ELECTRON / TEST_CAP
    stop = stop_time(charge)
    pitch = [f"rpitch_vdda vdda vdda_victim {SUPPLY_OHM:.4g}",
             f"rpitch_vddd vddd vddd_victim {SUPPLY_OHM:.4g}",
             f"rpitch_vssa 0 vssa_victim {SUPPLY_OHM:.4g}",
             f"rpitch_vssd vssd_bus vssd_victim {SUPPLY_OHM:.4g}",
             f"rpitch_vthr vthr vthr_victim {BIAS_OHM:.4g}"]
    pitch += [f"rpitch_{bias} {bias} {bias}_victim {BIAS_OHM:.4g}" for bias in BIASES]
    trims = []
    for bit in range(4):
        level = f"{{vddd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
        trims += [f"vtrim{bit}_victim trim_drive{bit}_victim vssd_victim pwl(0 {level} 1 {level})",
                  f"rtrim{bit}_victim trim_drive{bit}_victim trim{bit}_victim 1k"]
    coupling = [f"cip in in_victim {cip_ff}f"] if cip_ff else []
    victim_pins = " ".join([f"trim{bit}_victim" for bit in range(4)] + ["vfbk_victim", "vthr_victim"]
                           + [f"{bias}_victim" for bias in BIASES[1:]])
    aggressor_pins = " ".join([f"trim{bit}" for bit in range(4)] + ["vfbk", "vthr"] + list(BIASES[1:]))
    lines = [
        f"* pair: {charge} e- into the aggressor, Cip {cip_ff} fF",
        f".include {fixtures}/pixel_fixture.spice",
        f".include {fixtures}/cells.spice",
        "",
        ".param ileak=0 vthr_idle={vfbk+0.3}",
        "vdda_source vdda_s 0 {vdd}",
        "rdda vdda_s vdda_bus 1",
        "vddd_source vddd_s 0 {vddd}",
        "rddd vddd_s vddd_bus 1",
        "vssd_source vssd_s 0 0",
        "rssd vssd_s vssd_bus 1",
        "vthreshold threshold 0 pwl(0 {vthr_idle} 1 {vthr_idle})",
        "vtest pulse 0 pwl(0 0 1 0)",
        "",
        f"xaggressor in hit {aggressor_pins}",
        "+ vdda vddd 0 vssd_bus pixel",
        "",
        "* victim lines, one pitch on",
        *pitch,
        "",
        "* victim sensor, test input and trim code",
        "xsensor_victim in_victim tp_victim 0 sensor ileak={ileak}",
        "vtest_victim pulse_victim 0 pwl(0 0 200n 0 201n -32.04m)",
        "rpulse_victim pulse_victim tp_victim 50",
        *trims,
        *coupling,
        "",
        f"xvictim in_victim hit_victim {victim_pins}",
        "+ vdda_victim vddd_victim vssa_victim vssd_victim pixel",
        "xload_victim hit_victim vddd_victim vssd_victim hit_load",
        "",
        ".option noinit",
        ".control",
        "save v(xvictim.out) v(vthr_victim) v(hit_victim) v(vddd_victim) v(in) v(hit) v(vddd)",
        "set wr_singlescale",
        "",
        "* victim gain and trip point, threshold out of the way",
        *gain_lines("xvictim.out", "vddd_victim"),
        *threshold_lines("hit_victim", "vthr_victim", "vtest_victim"),
        "echo \"gain = $gain\"",
        "alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]",
        "",
        "* aggressor hit from rest, the quiet tail on a long step",
        f"alter @vtest[pwl] = [ 0 0 200n 0 201n {drop:.6g} ]",
        f"tran 0.5n {stop:.4g} 0 {step_ns}n",
        "wrdata pair_victim v(hit_victim) v(vddd_victim)",
        "meas tran victim_rest avg v(xvictim.out) from=100n to=195n",
        f"meas tran victim_high max v(xvictim.out) from=200n to={stop:.4g}",
        f"meas tran victim_low min v(xvictim.out) from=200n to={stop:.4g}",
        "meas tran aggressor_rest avg v(in) from=100n to=195n",
        f"meas tran aggressor_low min v(in) from=200n to={stop:.4g}",
        "meas tran aggressor_rise when v(hit)=$half rise=1",
        "meas tran aggressor_fall when v(hit)=$half fall=1",
        "let aggressor_tot = aggressor_fall - aggressor_rise",
        "print aggressor_tot",
        ".endc",
        "",
    ]
    return header(corner) + f".include {preamp}\n" + "\n".join(lines)


def victim_edges(path):
    """Rising HIT edges of the victim. HIT must be low before the aggressor's charge arrives."""
    time, hit, supply = read(path, 3)
    level = numpy.median(supply) / 2
    if (hit[time < INJECTION] >= level).any():
        raise spice.SimulationError(f"{Path(path).name}: victim HIT is high before the hit")
    return crossings(time, hit, level)


def figures(text, path):
    """Induced charge both ways in electrons, HIT edges, aggressor IN swing in mV and ToT in ns."""
    gain, rest, high, low, aggressor_rest, aggressor_low, tot = spice.values(text, FIGURES)
    if not gain > 0:
        raise spice.SimulationError(f"victim gain of {gain:.4g} V/e- is not positive")
    if not tot > 0:
        raise spice.SimulationError(f"aggressor ToT of {tot:.4g} s is not positive")
    return {
        "gain_mv_per_ke": gain * 1e6,
        "positive_e": (high - rest) / gain,
        "negative_e": (low - rest) / gain,
        "edges": len(victim_edges(path)),
        "swing_mv": (aggressor_rest - aggressor_low) * 1e3,
        "aggressor_tot_ns": tot * 1e9,
    }


def run(corner, cip_ff, charge):
    if not EXTRACTED.is_file():
        raise spice.SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff extract first")
    folder = spice.fresh_folder(FOLDER / corner / f"cip_{cip_ff}f_{charge // 1000}ke")
    text, step = spice.run_stepped(folder / "pair.sp", folder, lambda ns: deck(corner, cip_ff, charge, step_ns=ns),
                                   STEP_NS, RETRY_STEP_NS)
    return {**figures(text, folder / "pair_victim"), "step_ns": step}


def attempt(job):
    try:
        return job, run(*job), ""
    except spice.SimulationError as error:
        return job, {}, str(error)


def quiet_limit(rows, corner):
    """The largest Cip below the first one at which the 30 ke- hit fires the victim."""
    runs = sorted((cip, result) for (name, cip, charge), result, _ in rows
                  if name == corner and charge == QUIET_CHARGE)
    if len(runs) != len(CIP_FF) or any(not result for _, result in runs):
        return "unknown, a 30 ke- run failed"
    limit = None
    for cip, result in runs:
        if result["edges"]:
            break
        limit = cip
    if limit is None:
        return "none, the victim fires at Cip = 0"
    if limit == CIP_FF[-1]:
        return f"at least {limit} fF (quiet at every Cip)"
    return f"{limit} fF"


def shared_only(rows, corner):
    runs = [(charge, result) for (name, cip, charge), result, _ in rows if name == corner and cip == 0]
    if len(runs) != len(CHARGES) or any(not result for _, result in runs):
        return "unknown, a run failed"
    positive = max(result["positive_e"] for _, result in runs)
    negative = min(result["negative_e"] for _, result in runs)
    fired = [charge // 1000 for charge, result in runs if result["edges"]]
    fires = "fires at " + ", ".join(f"{charge} ke-" for charge in fired) if fired else "never fires"
    return f"up to {positive:+.0f} e- and {negative:+.0f} e-, victim {fires}"


def report(rows):
    lines = [f"{'corner':<9} {'Cip/fF':>6} {'Q/ke':>5} {'swing/mV':>9} {'pos/e':>8} {'neg/e':>8} "
             f"{'edges':>5} {'fires':>5} {'gain/(mV/ke)':>12} {'ToT/ns':>8} {'step/ns':>7}"]
    for (corner, cip, charge), result, error in rows:
        head = f"{corner:<9} {cip:>6} {charge // 1000:>5}"
        if error:
            lines.append(f"{head} FAILED {error}")
            continue
        lines.append(f"{head} {result['swing_mv']:>9.1f} {result['positive_e']:>8.1f} {result['negative_e']:>8.1f} "
                     f"{result['edges']:>5} {'yes' if result['edges'] else 'no':>5} "
                     f"{result['gain_mv_per_ke']:>12.2f} {result['aggressor_tot_ns']:>8.0f} {result['step_ns']:>7}")
    lines.append("")
    for corner in sorted({job[0] for job, _, _ in rows}, key=CORNERS.index):
        lines.append(f"{corner}: largest Cip with the neighbour quiet after 30 ke-: {quiet_limit(rows, corner)}")
        lines.append(f"{corner}: through the shared supplies and bias lines alone (Cip = 0): {shared_only(rows, corner)}")
    return "\n".join(lines) + "\n"


def main(workers):
    # the kit's .spiceinit names the kit through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    jobs = [(corner, cip, charge) for corner in CORNERS for charge in reversed(CHARGES) for cip in CIP_FF]
    with ThreadPoolExecutor(workers) as pool:
        rows = list(pool.map(attempt, jobs))
    rows.sort(key=lambda row: (CORNERS.index(row[0][0]), row[0][1], row[0][2]))
    text = report(rows)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "results.txt").write_text(text)
    print(text, end="")
    failed = sum(1 for _, _, error in rows if error)
    print(f"{len(rows) - failed} runs passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
