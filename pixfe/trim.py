"""Threshold equalization of one mismatch sample.

We find the trip point of the discriminator (VTHR falling, OUT at rest) at every trim code, pick the
code whose trip point lies nearest the target, and give the offsets in electrons through the sample's
own gain. The target is VFBK, where a pixel with no mismatch trips halfway between codes 7 and 8.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

CODES = range(16)
CENTRE = 8
ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixtures" / "pixel_fixture.spice"

# VTHR sweeps 100 mV either side of the baseline in 4 us, so a 10 ns discriminator delay is 0.5 mV
SWEEP = 0.1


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
    """Threshold offsets in electrons (above the target is positive) from trip voltages by code."""
    if set(trips) != set(CODES):
        raise spice.SimulationError(f"trip points for codes {sorted(trips)}, not 0 to 15")
    if volts_per_electron <= 0:
        raise spice.SimulationError(f"the gain is {volts_per_electron:g} V/e-")
    code = best_code(trips, target)
    offset = lambda code: (target - trips[code]) / volts_per_electron
    reach = abs(trips[CODES[0]] - trips[CODES[-1]]) / 2 / volts_per_electron
    return Equalization(code, offset(code), offset(CENTRE), reach)


def deck(header, netlist):
    codes = " ".join(map(str, CODES))
    return f"""* trim search, one mismatch sample
.include "{header}"
.include "{netlist}"
.include "{FIXTURE}"

.param ileak=0 vthr_idle={{vfbk+0.3}}
vdda_source vdda_s 0 {{vdd}}
rdda vdda_s vdda_bus 1
vddd_source vddd_s 0 {{vddd}}
rddd vddd_s vddd_bus 1
vthreshold threshold 0 pwl(0 {{vthr_idle}} 1 {{vthr_idle}})
vtest pulse 0 pwl(0 0 200n 0 201n -32.04m)
xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac
+ vdda vddd 0 pixel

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
let high = baseline + {SWEEP}
let low = baseline - {SWEEP}
echo "gain_v_per_e = $&gain_v_per_e"
echo "target_v = $&target"
set half = $&half
set high = $&high
set low = $&low

foreach code {codes}
  alterparam code = $code
  reset
  alter @vtest[pwl] = [ 0 0 1 0 ]
  alter @vthreshold[pwl] = [ 0 $high 200n $high 4.2u $low ]
  tran 0.5n 4.2u 0 5n
  meas tran trip_time when v(hit)=$half rise=1
  meas tran trip find v(vthr) at=trip_time
  echo "trip_$code = $&trip"
end
.endc
.end
"""


def run(folder, header, netlist):
    folder = Path(folder)
    path = folder / "trim_search.sp"
    path.write_text(deck(header, netlist))
    text = spice.run(path, folder)
    gain, target, *levels = spice.values(text, ["gain_v_per_e", "target_v", *(f"trip_{code}" for code in CODES)])
    return equalize(dict(zip(CODES, levels)), target, gain), gain


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError("not set: " + ", ".join(missing))
    result, gain = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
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
