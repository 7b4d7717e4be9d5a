"""Parameters of the Verilog-A pixel model from block runs, and its ToT against the transistors.

We measure the preamplifier and the discriminator as blocks, each with its own wiring and never
through spice/pixel.spice, turn the measurements into the model's parameters, and then give the
transistor pixel and the model the same charge and the same threshold voltage.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import spice
from .waves import crossings, read

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "benches" / "fixtures"
OSDI = ROOT / "build" / "pixel_fe.osdi"
ELECTRON = 1.602176634e-19
TEST_CAPACITANCE = 5e-15
# the sensor fixture and the pixel's bump pad, as designed; IN carries them besides its own devices
SENSOR_CAPACITANCE = 50e-15
PAD_CAPACITANCE = 8e-15

# the parameters that the block runs give the model, in the order the bench prints them
MEASURED = ("cf", "c_gate", "c_tail", "c_loop", "tau_rise", "vin_rest", "out_max", "ikrum", "n_ut", "vos", "mirror", "qc",
            "trip", "hysteresis", "tau_on", "tau_off")
# fixed by choice, not measured
SOFT = 0.2e-3

THRESHOLD_E = 500
CHARGE = 10000

# preamplifier with IN and OUT held: steps of OUT above its rest and the times they are read
STEPS = ((1e-6, 20e-3), (2e-6, 40e-3), (3e-6, 80e-3))
STEP_HOLD = 0.4e-6
STEP_READ = 0.3e-6
SATURATED_STEP = 4e-6
SATURATED_SWING = 0.3
DROOP_READS = (0.3e-6, 2e-6, 20e-6)
# between the Cc pole (a few kHz) and the TAIL node's (a few MHz)
PAIR_FREQUENCIES = (0.3e6, 0.6e6, 1.2e6)
PAIR_LEVELS = (-20e-3, 0, 20e-3, 40e-3, 80e-3, 300e-3)


def pixel_lines(threshold="pwl(0 {vthr_idle} 1 {vthr_idle})", test="pwl(0 0 200n 0 201n -32.04m)"):
    """Supplies through 1 ohm, the threshold and test-pulse sources and the pixel, for pixel_fixture.spice,
    in the decks of the command benches (this one and the trim search)."""
    return "\n".join([
        "vdda_source vdda_s 0 {vdd}",
        "rdda vdda_s vdda_bus 1",
        "vddd_source vddd_s 0 {vddd}",
        "rddd vddd_s vddd_bus 1",
        "vssd_source vssd_s 0 0",
        "rssd vssd_s vssd_bus 1",
        f"vthreshold threshold 0 {threshold}",
        f"vtest pulse 0 {test}",
        "xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac",
        "+ vdda vddd 0 vssd_bus pixel",
    ])


def slowing(ikrum):
    """The pair's internal nodes settle at the tail current, so below 3 nA the held-OUT run stretches."""
    return max(1.0, 3e-9 / ikrum)


def drop(charge):
    """Test-pulse step for a charge in electrons (negative, as electrons arrive)."""
    return -charge * ELECTRON / TEST_CAPACITANCE


def _header(header, netlist, ileak, ikrum):
    return f""".include "{header}"
.include "{netlist}"
.include "{FIXTURES / 'sensor.spice'}"
.include "{FIXTURES / 'bias.spice'}"
.include "{FIXTURES / 'load.spice'}"
.param ileak={ileak:g} ikrum={ikrum:g}
vdda_source vdda_s 0 {{vdd}}
rdda vdda_s vdda 1
vddd_source vddd_s 0 {{vddd}}
rddd vddd_s vddd 1
vssd_source vssd_s 0 0
rssd vssd_s vssd 1
xcolumn vdda 0 vssd vfbk vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac bias_column
"""


# block runs

def preamp_deck(header, netlist, ileak, ikrum):
    gain, large = drop(1000), drop(100000)
    return f"""* model bench: preamplifier in its own loop with the sensor
{_header(header, netlist, ileak, ikrum)}
xsensor in tp 0 sensor ileak={{ileak}}
rpulse pulse tp 50
vtest pulse 0 pwl(0 0 1u 0 1.001u {gain:.6g} 3u {gain:.6g} 3.001u {gain + large:.6g})
xpreamp in out out vfbk vbkrum vbpre vcasp vcasn vdda 0 preamp

.option noinit
.control
set wr_singlescale
save v(in) v(out) v(vfbk)
tran 0.1n 4u 0 1n
meas tran baseline avg v(out) from=0.5u to=0.99u
meas tran input_rest avg v(in) from=0.5u to=0.99u
meas tran reference avg v(vfbk) from=0.5u to=0.99u
meas tran gain_peak max v(out) from=1u to=1.8u
meas tran saturated max v(out) from=3u to=4u
let gain_v_per_e = (gain_peak - baseline) / 1000
echo "baseline = $&baseline"
echo "input_rest = $&input_rest"
echo "reference = $&reference"
echo "gain_v_per_e = $&gain_v_per_e"
echo "saturated = $&saturated"
wrdata gain_hit v(out)
.endc
.end
"""


def krummenacher_deck(header, netlist, ileak, ikrum, baseline, input_rest):
    scale = slowing(ikrum)
    points = [(0, 0)]
    for start, swing in STEPS:
        start *= scale
        points += [(start, 0), (start + 1e-9, swing), (start + STEP_HOLD * scale, swing), (start + STEP_HOLD * scale + 1e-9, 0)]
    points += [(SATURATED_STEP * scale, 0), (SATURATED_STEP * scale + 1e-9, SATURATED_SWING)]
    shape = " ".join(f"{time:.6g} {baseline + swing:.6g}" for time, swing in points)
    reads = [(start + STEP_READ) * scale for start, _ in STEPS] + [(SATURATED_STEP + delay) * scale for delay in DROOP_READS]
    lines = "\n".join(f"meas tran current_{index} find i(vhold) at={time:.6g}" for index, time in enumerate(reads))
    echoes = "\n".join(f'echo "current_{index} = $&current_{index}"' for index in range(len(reads)))
    return f"""* model bench: Krummenacher currents with IN and OUT held
{_header(header, netlist, ileak, ikrum)}
vhold in 0 {input_rest:.6g}
vout out 0 pwl({shape})
xpreamp in amp out vfbk vbkrum vbpre vcasp vcasn vdda 0 preamp

.option noinit
.control
set wr_singlescale
save i(vhold)
tran 1n {(SATURATED_STEP + DROOP_READS[-1] + 0.1e-6) * scale:.6g} 0 20n
meas tran current_rest avg i(vhold) from=0.5u to=0.99u
{lines}
echo "current_rest = $&current_rest"
{echoes}
.endc
.end
"""


def pair_deck(header, netlist, ileak, ikrum, baseline, input_rest):
    """Capacitance that OUT sees into IN, with IN held, at each level of OUT above its rest."""
    lines = []
    for index, level in enumerate(PAIR_LEVELS):
        lines.append(f"alter vout dc = {baseline + level:.6g}")
        for step, frequency in enumerate(PAIR_FREQUENCIES):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let capacitance_{index}_{step} = imag(i(vhold)) / (2 * pi * {frequency:g})",
                      f'echo "capacitance_{index}_{step} = $&capacitance_{index}_{step}"']
    # then the input's own capacitance to everything but OUT, at rest
    frequency = PAIR_FREQUENCIES[-1]
    lines += [f"alter vout dc = {baseline:.6g}", "alter vout acmag = 0", "alter vhold acmag = 1",
              f"ac lin 1 {frequency:g} {frequency:g}",
              f"let input_capacitance = -imag(i(vhold)) / (2 * pi * {frequency:g})",
              'echo "input_capacitance = $&input_capacitance"']

    # and the CSA's gain at rest, in its own loop with OUT free
    lines += [f"dc vloop {input_rest - 0.5e-3:.6g} {input_rest + 0.5e-3:.6g} 0.5m",
              "let loop_gain = (v(loop_out)[0] - v(loop_out)[2]) / 1m",
              'echo "loop_gain = $&loop_gain"']
    lines = "\n".join(lines)
    return f"""* model bench: capacitance from OUT into IN through Cf and the pair
{_header(header, netlist, ileak, ikrum)}
vhold in 0 dc {input_rest:.6g} ac 0
vout out 0 dc {baseline:.6g} ac 1
xpreamp in amp out vfbk vbkrum vbpre vcasp vcasn vdda 0 preamp
vloop loop_in 0 {input_rest:.6g}
xloop loop_in loop_out loop_out vfbk vbkrum vbpre vcasp vcasn vdda 0 preamp

.control
{lines}
.endc
.end
"""


def quasi_static(capacitances, frequencies=None):
    """The capacitance between the Cc pole and the TAIL pole. Below it the mirror follows and takes
    away K / f^2, above it TAIL lags and takes away m f^2, so three frequencies give C - K / f^2 - m f^2."""
    frequencies = numpy.asarray(frequencies or PAIR_FREQUENCIES, float)
    basis = numpy.stack([numpy.ones_like(frequencies), -1 / frequencies ** 2, -frequencies ** 2], axis=1)
    return float(numpy.linalg.solve(basis, numpy.asarray(capacitances, float))[0])


def disc_deck(header, netlist, ileak, ikrum, baseline, threshold, slope):
    """Trip and release with OUT at rest and VTHR moving at 0.01 mV/ns, then one step of OUT over a
    fixed VTHR and a ramp back down at the slope that the discharge has near the threshold."""
    ramp_end = 4.5e-6 + 0.22 / slope
    return f"""* model bench: discriminator and trim DAC at code 8, OUT driven
{_header(header, netlist, ileak, ikrum)}
vthreshold threshold 0 pwl(0 {baseline + 0.02:.6g} 0.2u {baseline + 0.02:.6g} 4.2u {baseline - 0.02:.6g} 8.2u {baseline + 0.02:.6g})
rthreshold threshold vthr 2k
vout out 0 {baseline:.6g}
vtrim0 trim0 vssd 0
vtrim1 trim1 vssd 0
vtrim2 trim2 vssd 0
vtrim3 trim3 vssd {{vddd}}
xdisc out vthr dacp dacn hit vbota vbgain vbinv vdda vddd 0 vssd disc
xdac trim0 trim1 trim2 trim3 dacp dacn vbdac vcasdac vdda vddd 0 vssd trim_dac
xload hit vddd vssd hit_load

.option noinit
.control
set wr_singlescale
save v(hit) v(vthr) v(vddd) v(out)
tran 0.5n 8.2u 0 5n
meas tran supply avg v(vddd) from=0.1u to=0.2u
let half = supply / 2
meas tran trip_time when v(hit)=$&half rise=1
meas tran release_time when v(hit)=$&half fall=1
meas tran trip_level find v(vthr) at=trip_time
meas tran release_level find v(vthr) at=release_time
echo "supply = $&supply"
echo "trip_level = $&trip_level"
echo "release_level = $&release_level"

* edges: OUT jumps above a fixed threshold, then ramps down through it
let level = trip_level + {threshold:.6g}
alter @vthreshold[pwl] = [ 0 $&level 1 $&level ]
alter @vout[dc] = 0
alter @vout[pwl] = [ 0 {baseline:.6g} 1u {baseline:.6g} 1.001u {baseline + 0.2:.6g} 4.5u {baseline + 0.2:.6g} {ramp_end:.6g} {baseline - 0.02:.6g} ]
tran 0.2n {ramp_end + 0.3e-6:.6g} 0 1n
wrdata disc_edges v(out) v(hit) v(vthr)
.endc
.end
"""


def pixel_deck(header, netlist, ileak, ikrum, vthr, charge=CHARGE, output="pixel_hit"):
    """The transistor pixel through spice/pixel.spice, at a given threshold voltage."""
    discharge = max(ikrum - ileak, 0.1e-9) / 2
    stop = 1e-6 + 1.5e-6 + charge * ELECTRON / discharge * 1.5
    return f"""* model bench: transistor pixel at a fixed threshold
.include "{header}"
.include "{netlist}"
.include "{FIXTURES / 'pixel_fixture.spice'}"
.param ileak={ileak:g} ikrum={ikrum:g}
{pixel_lines(f"{vthr:.6g}", f"pwl(0 0 1u 0 1.001u {drop(charge):.6g})")}

.option noinit
.control
set wr_singlescale
save v(hit) v(vddd) v(xdut.out)
tran 0.5n {stop:.6g} 0 5n
wrdata {output} v(hit) v(vddd) v(xdut.out)
.endc
.end
"""


def model_deck(parameters, vfbk, vddd, vthr, charge=CHARGE, ileak=0.0, output="model_hit"):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    discharge = max(parameters["ikrum"] - ileak, 0.1e-9) / 2
    stop = 1e-6 + 1.5e-6 + charge * ELECTRON / discharge * 1.5
    return f"""* model bench: Verilog-A pixel model
.control
pre_osdi {OSDI}
.endc
.model front pixel_fe {values} ileak={ileak:g} soft={SOFT:g}
vfbk vfbk 0 {vfbk:.6g}
vthreshold vthr 0 {vthr:.6g}
vddd vddd 0 {vddd:.6g}
vtest pulse 0 pwl(0 0 1u 0 1.001u {drop(charge):.6g})
rpulse pulse tp 50
ctest tp in {TEST_CAPACITANCE:g}
nfront in out hit vfbk vthr vddd 0 front

.control
set wr_singlescale
tran 0.5n {stop:.6g} 0 5n
wrdata {output} v(hit) v(vddd) v(out)
.endc
.end
"""


# turning measurements into parameters

def _bisect(function, low, high, count=80):
    """The root of a function that changes sign once between low and high."""
    low_sign = function(low) > 0
    if (function(high) > 0) == low_sign:
        raise spice.SimulationError(f"no root between {low:.4g} and {high:.4g}")
    for _ in range(count):
        middle = (low + high) / 2
        if (function(middle) > 0) == low_sign:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_droop(times, currents):
    """Tail current, mirror current at rest and the mirror's droop time from the current into IN
    at three times after OUT jumped high: I(t) = tail - mirror / (1 + t / tau)."""
    (first, second, third), (one, two, three) = times, currents
    if not (one < two < three):
        raise spice.SimulationError(f"the current into IN does not rise while OUT is high: {one:.4g}, {two:.4g}, {three:.4g} A")
    share = lambda tau, a, b: 1 / (1 + a / tau) - 1 / (1 + b / tau)
    measured = (three - two) / (two - one)
    tau = _bisect(lambda tau: share(tau, second, third) / share(tau, first, second) - measured, 1e-8, 1e-1)
    mirror = (two - one) / share(tau, first, second)
    return one + mirror / (1 + first / tau), mirror, tau


def fit_capacitance(shares, capacitances):
    """Cf, and the gate and TAIL capacitances of the pair, from C = cf + c_gate s^2 - c_tail s (1 - s)
    at VFBK-side shares s. The OUT-side gate passes its charge to IN as that device turns off, and
    TAIL, which follows OUT while both devices conduct, takes its charge from the tail current."""
    shares, capacitances = numpy.asarray(shares, float), numpy.asarray(capacitances, float)
    if len(shares) < 3 or (capacitances <= 0).any():
        raise spice.SimulationError(f"capacitances from OUT into IN: {capacitances}")
    basis = numpy.stack([numpy.ones_like(shares), shares ** 2, -shares * (1 - shares)], axis=1)
    cf, gate, tail = numpy.linalg.lstsq(basis, capacitances, rcond=None)[0]
    if cf <= 0:
        raise spice.SimulationError(f"a feedback capacitance of {cf:.4g} F")
    return float(cf), float(gate), float(tail)


def rise_time(time, value, start):
    """10 to 90 % rise of a pulse after start, over its own peak."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    after = time >= start
    top = value[after].max()
    if top <= 0:
        raise spice.SimulationError("the 1 ke- hit gave no pulse at OUT")
    early = crossings(time[after], value[after], 0.1 * top)
    late = crossings(time[after], value[after], 0.9 * top)
    if not len(early) or not len(late) or late[0] <= early[0]:
        raise spice.SimulationError("the 1 ke- pulse at OUT has no clean rise")
    return late[0] - early[0]


def logit(share):
    if not 0 < share < 1:
        raise spice.SimulationError(f"a pair share of {share:.4g} lies outside 0 to 1")
    return math.log(share / (1 - share))


def fit_pair(rest, steps, tail, mirror):
    """n UT of the pair from the current into IN after small steps of OUT: the VFBK side carries
    tail / (1 + exp(-(OUT - VFBK - vos) / n UT)) while the mirror still sinks its rest current."""
    start = logit((rest + mirror) / tail)
    swings = numpy.array([swing for swing, _ in steps])
    moves = numpy.array([logit((current + mirror) / tail) - start for _, current in steps])
    if (moves <= 0).any():
        raise spice.SimulationError("the current into IN does not grow with OUT")
    return float(swings @ moves / (moves @ moves)), start


@dataclass
class Blocks:
    """What the block runs printed, before it becomes parameters."""
    baseline: float
    input_rest: float
    reference: float
    gain: float
    saturated: float
    rise: float
    current_rest: float
    step_currents: list
    droop_currents: list
    capacitances: list
    input_capacitance: float
    loop_gain: float
    slowing: float = 1.0
    supply: float = 0.0
    trip_level: float = 0.0
    release_level: float = 0.0
    rise_delay: float = 0.0
    fall_delay: float = 0.0
    mirror_current: float = 0.0


def share(parameters, blocks, swing):
    """The VFBK side's share of the tail with OUT at swing above its rest."""
    x = (blocks.baseline + swing - blocks.reference - parameters["vos"]) / parameters["n_ut"]
    return 1 / (1 + math.exp(-x))


def preamp_parameters(blocks):
    """Model parameters of the preamplifier and the Krummenacher network."""
    tail, mirror_rest, tau = fit_droop([time * blocks.slowing for time in DROOP_READS], blocks.droop_currents)
    diode_rest = tail - mirror_rest - blocks.current_rest
    if diode_rest <= 0:
        raise spice.SimulationError(f"the mirror diode carries {diode_rest:.4g} A at rest")
    n_ut, start = fit_pair(blocks.current_rest, [(swing, current) for (_, swing), current in zip(STEPS, blocks.step_currents)],
                           tail, mirror_rest)
    blocks.mirror_current = mirror_rest
    parameters = {
        "tau_rise": blocks.rise / math.log(9),
        "vin_rest": blocks.input_rest,
        "out_max": blocks.saturated,
        "ikrum": tail,
        "n_ut": n_ut,
        "vos": blocks.baseline - blocks.reference - n_ut * start,
        "mirror": mirror_rest / diode_rest,
        "qc": tau * diode_rest,
    }
    shares = [share(parameters, blocks, level) for level in PAIR_LEVELS]
    parameters["cf"], parameters["c_gate"], parameters["c_tail"] = fit_capacitance(shares, blocks.capacitances)

    # IN moves by OUT over the CSA's gain, which holds charge on everything at IN
    if blocks.loop_gain <= 1:
        raise spice.SimulationError(f"the CSA's gain at rest is {blocks.loop_gain:.4g}")
    at_input = blocks.input_capacitance + SENSOR_CAPACITANCE + TEST_CAPACITANCE + PAD_CAPACITANCE
    parameters["c_loop"] = at_input / blocks.loop_gain
    return parameters


def disc_parameters(blocks):
    return {
        "trip": blocks.baseline - blocks.trip_level,
        "hysteresis": blocks.release_level - blocks.trip_level,
        "tau_on": blocks.rise_delay / math.log(2),
        "tau_off": blocks.fall_delay / math.log(2),
    }


def pulses(path):
    """Rising HIT edges in a wrdata file of time, HIT and VDDD."""
    time, hit, supply = read(path, 3)[:3]
    return len(crossings(time, hit, numpy.median(supply) / 2))


def tot(path):
    """ToT of the one HIT pulse in a wrdata file of time, HIT and VDDD; any other count raises."""
    time, hit, supply = read(path, 3)[:3]
    half = numpy.median(supply) / 2
    rising, falling = crossings(time, hit, half), crossings(time, hit, half, rising=False)
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise spice.SimulationError(f"{Path(path).name}: {len(rising)} rising and {len(falling)} falling HIT edges, not one pulse")
    return falling[0] - rising[0]


def error_pct(model, transistors):
    if transistors <= 0:
        raise spice.SimulationError(f"the transistors gave a ToT of {transistors:.4g} s")
    return 100 * (model - transistors) / transistors


# runs

def _run(folder, name, text, keys):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return dict(zip(keys, spice.values(spice.run(path, folder), keys)))


def measure(folder, header, netlist, ileak=0.0, ikrum=3e-9):
    """Every block run, and the model's parameters from them, with the threshold for 500 e-."""
    folder = Path(folder)
    pre = _run(folder, "preamp", preamp_deck(header, netlist, ileak, ikrum),
               ["baseline", "input_rest", "reference", "gain_v_per_e", "saturated"])
    time, out = read(folder / "gain_hit", 2)[:2]
    first = time < 2.9e-6
    rise = rise_time(time[first], out[first] - pre["baseline"], 1.0005e-6)

    names = ["current_rest"] + [f"current_{index}" for index in range(len(STEPS) + len(DROOP_READS))]
    krum = _run(folder, "krummenacher", krummenacher_deck(header, netlist, ileak, ikrum, pre["baseline"], pre["input_rest"]), names)
    currents = [krum[name] for name in names[1:]]
    pair = _run(folder, "pair", pair_deck(header, netlist, ileak, ikrum, pre["baseline"], pre["input_rest"]),
                [f"capacitance_{index}_{step}" for index in range(len(PAIR_LEVELS)) for step in range(len(PAIR_FREQUENCIES))]
                + ["input_capacitance", "loop_gain"])
    capacitances = [quasi_static([pair[f"capacitance_{index}_{step}"] for step in range(len(PAIR_FREQUENCIES))])
                    for index in range(len(PAIR_LEVELS))]
    blocks = Blocks(pre["baseline"], pre["input_rest"], pre["reference"], pre["gain_v_per_e"], pre["saturated"], rise,
                    krum["current_rest"], currents[:len(STEPS)], currents[len(STEPS):], capacitances,
                    pair["input_capacitance"], pair["loop_gain"], slowing(ikrum))
    parameters = preamp_parameters(blocks)

    # the disc ramp falls as OUT does where it crosses the threshold
    threshold = THRESHOLD_E * blocks.gain
    at_threshold = share(parameters, blocks, threshold)
    discharge = parameters["ikrum"] * at_threshold - blocks.mirror_current - ileak
    capacitance = parameters["cf"] + parameters["c_loop"] + parameters["c_gate"] * at_threshold ** 2 - parameters["c_tail"] * at_threshold * (1 - at_threshold)
    slope = max(discharge, 0.05 * parameters["ikrum"]) / capacitance
    disc = _run(folder, "disc", disc_deck(header, netlist, ileak, ikrum, blocks.baseline, threshold, slope),
                ["supply", "trip_level", "release_level"])
    blocks.supply, blocks.trip_level, blocks.release_level = disc["supply"], disc["trip_level"], disc["release_level"]
    time, out, hit, vthr = read(folder / "disc_edges", 4)[:4]
    rise_cross = crossings(time, out - vthr, blocks.baseline - blocks.trip_level)
    fall_cross = crossings(time, out - vthr, blocks.baseline - blocks.release_level, rising=False)
    hit_rise = crossings(time, hit, disc["supply"] / 2)
    hit_fall = crossings(time, hit, disc["supply"] / 2, rising=False)
    if not (len(rise_cross) and len(fall_cross) and len(hit_rise) == 1 and len(hit_fall) == 1):
        raise spice.SimulationError("the discriminator edge run gave no single HIT pulse")
    blocks.rise_delay, blocks.fall_delay = hit_rise[0] - rise_cross[0], hit_fall[0] - fall_cross[-1]
    if blocks.rise_delay <= 0 or blocks.fall_delay <= 0:
        raise spice.SimulationError(f"HIT edges before their OUT crossings: {blocks.rise_delay:.3g}, {blocks.fall_delay:.3g} s")
    parameters.update(disc_parameters(blocks))
    return parameters, blocks, blocks.trip_level + threshold


def compare(folder, header, netlist, ileak=0.0, ikrum=3e-9, charge=CHARGE):
    folder = Path(folder)
    parameters, blocks, vthr = measure(folder, header, netlist, ileak, ikrum)
    (folder / "pixel.sp").write_text(pixel_deck(header, netlist, ileak, ikrum, vthr, charge))
    spice.run(folder / "pixel.sp", folder)
    transistors = tot(folder / "pixel_hit")
    (folder / "model.sp").write_text(model_deck(parameters, blocks.reference, blocks.supply, vthr, charge, ileak))
    spice.run(folder / "model.sp", folder)
    return parameters, transistors, tot(folder / "model_hit"), vthr


def main():
    folder, header, netlist, ileak = spice.command_bench()
    if not OSDI.is_file():
        raise spice.SimulationError(f"{OSDI.relative_to(ROOT)} is missing; run make")
    ikrum = float(os.environ.get("SIGNOFF_IKRUM", "3e-9"))
    parameters, transistors, model, vthr = compare(folder, header, netlist, ileak, ikrum)
    print("measured parameters: " + ", ".join(MEASURED))
    for name in MEASURED:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"vthr = {vthr:.6g}")
    print(f"tot_transistors_ns = {transistors * 1e9:.6g}")
    print(f"tot_model_ns = {model * 1e9:.6g}")
    error = error_pct(model, transistors)
    print(f"tot_error_signed_pct = {error:.4g}")
    print(f"tot_error_pct = {abs(error):.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
