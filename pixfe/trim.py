"""Threshold equalization of one mismatch sample.

We find the trip point of the discriminator (VTHR falling, OUT at rest) at every trim code, first
coarsely and then finely, pick the code whose trip point lies nearest the target, and give the
offsets in electrons through the sample's own gain. The target is VFBK, the baseline of a pixel
with no mismatch and no leakage.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .model import pixel_lines

CODES = range(16)
CENTRE = 8
ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixtures" / "pixel_fixture.spice"

# One transient steps through every code. At each code VTHR jumps above the release point, the code
# changes, and VTHR falls through the trip point. The coarse pass at 0.5 mV/ns finds each trip point
# to within the discriminator's delay (it reads about 9 mV low). The fine pass jumps 30 mV above the
# coarse point, which clears the release point, and falls at 0.05 mV/ns from 18 mV to 1 mV above
# it, so its error is about 1 mV and nearly the same for every code.
SLOW = 0.05e-3 / 1e-9
COARSE = ((0, 0.1), (150e-9, 0.1), (550e-9, -0.1))
FINE = ((0, 0.03), (100e-9, 0.03), (130e-9, 0.018), (130e-9 + 0.017 / SLOW, 0.001))


@dataclass
class Equalization:
    code: int
    residual_e: float
    offset_e: float
    reach_e: float


def best_code(trips, target):
    """The code whose trip point is nearest the target; the lower code on a tie."""
    return min(sorted(trips), key=lambda code: abs(trips[code] - target))


def equalize(trips, target, volts_per_electron):
    """Threshold offsets in electrons from trip voltages by code. A pixel that needs more charge than
    the target to fire has a positive offset."""
    if missing := set(CODES) - set(trips):
        raise spice.SimulationError(f"no trip point for codes {sorted(missing)}")
    if volts_per_electron <= 0:
        raise spice.SimulationError(f"the gain is {volts_per_electron:g} V/e-")
    code = best_code(trips, target)
    offset = lambda code: (target - trips[code]) / volts_per_electron
    reach = abs(trips[CODES[0]] - trips[CODES[-1]]) / 2 / volts_per_electron
    return Equalization(code, offset(code), offset(CENTRE), reach)


def _bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def _pass(name, centre, shape):
    """Control lines for one transient through every code. VTHR follows shape, a list of
    (time, offset from centre) in each code's segment, and the trip point is measured on its last
    leg. centre is a control expression that may hold the code."""
    segment = shape[-1][0]
    threshold, bits, lines = [], [[] for _ in range(4)], []
    previous = _bits(CODES[0])
    for index, code in enumerate(CODES):
        start = index * segment
        for point, (time, offset) in enumerate(shape):
            lines.append(f"let level = {centre.format(code=code)} + {offset}\nset {name}_{code}_{point} = $&level\n")
            threshold.append(f"{start + max(time, 1e-9):.6g} ${name}_{code}_{point}")
        for bit, (old, new) in enumerate(zip(previous, _bits(code))):
            bits[bit] += [f"{start + 5e-9:.6g} {old and '$logic' or 0}", f"{start + 6e-9:.6g} {new and '$logic' or 0}"]
        previous = _bits(code)
    lines.append(f"alter @vthreshold[pwl] = [ 0 {threshold[0].split()[1]} {' '.join(threshold)} ]\n")
    lines += [f"alter @vtrim{bit}[pwl] = [ 0 {values[0].split()[1]} {' '.join(values)} ]\n" for bit, values in enumerate(bits)]
    lines.append(f"tran 0.2n {len(CODES) * segment:.6g} 0 2n\n")
    for index, code in enumerate(CODES):
        start = index * segment
        lines.append(f"""meas tran {name}_time_{code} when v(hit)=$half rise=1 from={start + shape[-2][0]:.6g} to={start + segment:.6g}
meas tran {name}_{code} find v(vthr) at={name}_time_{code}
set {name}_{code} = $&{name}_{code}
""")
    return "".join(lines)


def deck(header, netlist, ileak=0.0):
    return f"""* trim search, one mismatch sample
.include "{header}"
.include "{netlist}"
.include "{FIXTURE}"

.param ileak={ileak:g} vthr_idle={{vfbk+0.3}}
{pixel_lines()}

.option noinit
.control
save v(xdut.out) v(vthr) v(hit) v(vddd) v(vfbk)
tran 0.1n 700n
meas tran baseline avg v(xdut.out) from=100n to=195n
meas tran target avg v(vfbk) from=100n to=195n
meas tran peak max v(xdut.out) from=200n to=700n
meas tran supply avg v(vddd) from=100n to=195n
let gain_v_per_e = (peak - baseline) / 1000
let half = supply / 2
echo "gain_v_per_e = $&gain_v_per_e"
echo "target_v = $&target"
set baseline = $&baseline
set half = $&half
set logic = $&supply
alter @vtest[pwl] = [ 0 0 1 0 ]

* coarse pass
{_pass("coarse", "$baseline", COARSE)}
* fine pass
{_pass("fine", "$coarse_{code}", FINE)}{"".join(f'echo "trip_{code} = $fine_{code}"{chr(10)}' for code in CODES)}.endc
.end
"""


def run(folder, header, netlist, ileak=0.0):
    """The trip point at every code, the target and the gain, from one ngspice run."""
    path = Path(folder) / "trim_search.sp"
    path.write_text(deck(header, netlist, ileak))
    gain, target, *levels = spice.values(spice.run(path, folder), ["gain_v_per_e", "target_v", *(f"trip_{code}" for code in CODES)])
    return dict(zip(CODES, levels)), target, gain


def main():
    # each pixel is trimmed at its own leakage, which a run sets as a parameter
    folder, header, netlist, ileak = spice.command_bench()
    trips, target, gain = run(folder, header, netlist, ileak)
    result = equalize(trips, target, gain)
    print(f"code = {result.code}")
    print(f"gain_mv_per_ke = {gain * 1e6:.5g}")
    print(f"residual_e = {result.residual_e:.5g}")
    print(f"offset_e = {result.offset_e:.5g}")
    print(f"reach_e = {result.reach_e:.5g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"trim: {error}")
