Pixel front end datasheet
=========================

This IP is the analog front end of one pixel of a photon-counting CdTe X-ray imager, in IHP
SG13G2 with 1.2 V sg13_lv devices. Electrons from the sensor arrive at IN, a cascoded charge
preamplifier with a 3 fF feedback capacitor steps OUT up by about 44 mV per ke-, and a
Krummenacher network discharges the capacitor at Ikrum/2 while it holds the baseline at VFBK
against the sensor leakage. A continuous-time discriminator holds HIT high while OUT is above the
global threshold VTHR, so the rising edge of HIT marks the time of arrival and its width (time
over threshold, ToT) measures the charge. A 4-bit DAC moves each pixel's threshold to cancel its
offset. The pixel draws 12.3 uW and its noise is 74 to 92 e- rms over the corners, against 110 e-
at 15 uW.

::

                VFBK  VBKRUM                          VTHR
                  |     |                               |
   sensor --> IN --[ csa + Cf + krummenacher ]-- OUT -->[ OTA -> gain stage -> starved inverter ]--> HIT
                                                         ^ DACP   ^ DACN
                                                         [ trim_dac ] <-- TRIM[3:0]

The three leaf cells are ``preamp`` (with ``csa`` and ``krummenacher``), ``disc`` and
``trim_dac`` in ``xschem/``, joined in ``spice/pixel.spice``. All three are drawn
(``layout/preamp.py``, ``layout/disc.py`` and ``layout/trim_dac.py``), and the sign-off figures
below use their extractions (capacitance only). The threshold dispersion, which the
specification asks on the schematic, is quoted from a schematic run, with the drawn cells'
figures beside it. The level above the cells is still SPICE with its estimates: 8 fF for the
bump pad and its via stack, 1 fF on each of DACP and DACN for the wiring between the DAC and
the discriminator, and 5 aF from HIT to IN. The studies outside CI run on the same configured
cells (see Curves).

Ports and biases
----------------

Every bias pin is a voltage from a column generator. The nominal values are those of the bench
fixture (``benches/fixtures/bias.spice``), where each current bias comes from a diode-connected
kit transistor fed by the reference current below. Each line has foot decoupling at the column,
to VDDA on the PMOS lines and to the generator's ground on the NMOS lines, of 100 pF on the
microamp lines and 10 pF on the nanoamp lines (VBKRUM, VBDAC, VCASDAC), and 2 kOhm of line to
the pixel. Other cascode voltages can fail the gain and time-of-arrival rows at slow_hot.

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Function
     - Nominal
   * - IN
     - analog input
     - sensor input at the bump pad, rests near 0.31 V
     - 50 fF sensor, 0 to 1 nA of electron leakage
   * - HIT
     - digital output, VDDD levels
     - high while OUT is above the threshold
     - drives one sg13g2 input and 5 fF
   * - TRIM[3:0]
     - digital inputs, static
     - threshold trim code
     - 0 to 15
   * - VFBK
     - bias voltage
     - baseline of OUT
     - 0.45 V
   * - VTHR
     - bias voltage
     - global threshold, about 6 mV below the baseline plus 44 mV per ke- at code 8
     - 0.467 V for 500 e- at typical
   * - VBKRUM
     - bias voltage, PMOS
     - Krummenacher tail, one tenth of its master
     - Ikrum 3 nA (1 to 10 nA usable)
   * - VBPRE
     - bias voltage, PMOS
     - CSA load
     - 5 uA reference
   * - VCASP
     - bias voltage, PMOS
     - CSA PMOS cascode
     - 5 uA into a PMOS 1u/2u on VDDA
   * - VCASN
     - bias voltage, NMOS
     - CSA NMOS cascode
     - 5 uA into an NMOS 0.4u/2u on VSSA
   * - VBOTA, VBGAIN
     - bias voltages, PMOS
     - OTA tail, gain stage tail
     - 2 and 2.4 uA references
   * - VBINV
     - bias voltage, NMOS, referred to VSSD
     - inverter starving current
     - 1.5 uA reference
   * - VBDAC
     - bias voltage, PMOS
     - DAC unit source, four units for the master
     - 212 nA (unit 53 nA)
   * - VCASDAC
     - bias voltage, PMOS
     - DAC cascode
     - 120 nA into a PMOS 0.5u/20u on VDDA
   * - VDDA, VDDD
     - supplies
     - analog, and the HIT driver, level shift and TRIM inverters
     - 1.08 to 1.32 V each
   * - VSSA
     - ground
     - analog ground, substrate, pad shield; reference of the sensor's return, the test pulse
       and the column generators
     - 0 V
   * - VSSD
     - ground
     - sources of the VDDD devices, ground of the counting logic that HIT drives
     - 0 V

HIT falls in 6.6 to 8.4 ns from 90 to 10 % of VDDD over the four corners (7.4 to 7.8 ns at
typical), with a shoulder, because its pull-down is starved. These are read from the function
bench's waveforms in the CI run, all three cells extracted, at the bench's 2 ns maximum step. A hit that arrives during the release can leave a runt: the design review of the split
pixel saw one of 0.65 ns that reached 0.52 V, which no run of this project has measured on the
drawn cells. The counting logic's input must therefore count only pulses of at least 1 ns, or
tolerate such a runt.

Grounds and references
----------------------

The pixel has two grounds. VSSA carries the analog devices and every substrate tie, and VSSD the
sources of the devices on VDDD. Every NMOS body sits on VSSA, so the cell has one substrate net.
The counting array above the pixel switches its currents in VDDD and VSSD, and the split keeps
them out of the charge amplifier. The user must refer the sensor's bias return, the test pulse
and the column's bias generators to VSSA, and VBINV to VSSD. The TRIM lines and HIT belong to the
array's logic on VDDD and VSSD. The DAC's steering switches are driven from VDDA and VSSA, so the
digital rails never reach their gates. The PMOS bias generators and their foot decoupling must
sit on the pixel's own VDDA, so that supply ripple moves gate and source together. With the
generators on a quieter supply, 20 mV of 40 MHz ripple on VDDA gives false hits at every corner.

VSSA and the sensor's return must nevertheless stay together. The array's standard cells tie the
substrate to VSSD under every rail, and the kit has no tap cell, so at the chip's level part of
the array's ground bounce reaches VSSA. A charge amplifier cannot tell bounce between its ground
and the sensor's return from signal: every millivolt across the sensor's 50 fF is about 300 e-.
``make ground-bounce`` ripples the pixel's VSSA pin, and with it the substrate, against the
sensor's return, the test pulse and the references with a 40 MHz square wave with 1 ns edges
and one 10 ke- hit, at a 500 e- threshold and codes 0, 8 and 15 (``benches/studies/ground_bounce.sp``
on the configured cells, 12 runs a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest bounce with no false hit (mV pp)
     - First false hit (mV pp)
     - OUT ripple there (mV pp)
     - No false hit after the first 0.5 us up to (mV pp)
   * - typical
     - 2.19
     - 2.23
     - 21.3 (482 e-)
     - 3.5 (first at 5)
   * - slow_hot
     - 2.23
     - 2.28
     - 18.4 (464 e-)
     - 5 (none in any run)

The bounce starts as a full step from a quiet ground, and every false hit up to 3.5 mV comes in
the first 0.5 us, while OUT overshoots its steady swing. A bounce that is already running
tolerates 3.5 mV at typical and gives false hits after the first 0.5 us at 5 mV (the amplitudes
between were not bisected), and at slow_hot it gave none up to 5 mV. Each millivolt of bounce
moves OUT by about 9.7 mV at typical (220 e-). Before the discriminator and the DAC were drawn
the same search gave 2.14 and 2.19 mV, and at slow_hot a false hit after the first 0.5 us at
5 mV.

The array's substrate taps and the sensor's decoupling to VSSA must therefore hold the bounce
between VSSA and the sensor's return below 2 mV peak-to-peak at 40 MHz with 1 ns edges, ten
times less than the 20 mV that the pixel takes on its supplies. The ripple rows on the supplies
(20 mV peak-to-peak on VDDA, on VDDD and VSSD in antiphase, and on all three together) give no
false hit at any corner or code, with the column generators on the pixel's VDDA.

Operating conditions
--------------------

The specification's corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot
(ss, 1.08 V, 70 C) and fast_hot (ff, 1.32 V, 70 C), with the kit's worst-case passives at the
slow corners and best-case at fast_hot. The sensor is 50 fF with 0 to 1 nA of leakage, Ikrum is
3 nA, and the threshold is 500 e- above the pixel's own trip point. The crossings between the
corners (ff at 1.08 V, ff at 0 C, sf, fs, passives alone, opposite supplies) were run outside CI
with ``make crossings`` and met every row (see the design notes), on the split pixel.

Performance
-----------

These figures come from ``signoff run`` on ``signoff/preamp.toml``, ``signoff/disc.toml``,
``signoff/trim_dac.toml`` and ``signoff/pixel.toml`` in the CI run (``.ci/run`` on a clean
clone, 8 cores, 17 minutes) of the commit that last changed this table. Worst is over the
four corners, both leakage values or Ikrum values where the row names them, and trim codes 0,
8 and 15 where the bench runs them.
Source says what was simulated: "extracted" is the pixel with all three drawn cells extracted
and the level above them as SPICE (sign-off reports such runs as "on the schematic", after the
kit's standard cells of the fixture, which have no layout), "cell" is one drawn cell extracted
with the other two as schematic transistors, and "model" is the Verilog-A model. "schematic" is
the trim bench in the CI run of commit 32518b1, with the discriminator and the DAC as schematic
transistors with wire estimates and the preamplifier extracted. The extractions split the OTA
pair, the tails and the DAC units into parallel devices that each take their own mismatch draw,
so with the same 30 seeds the drawn cells are other pixels.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
     - Where
     - Source
   * - gain of the drawn preamplifier alone (mV/ke-)
     - 35 to 65
     - 39.6
     - 39.6 to 47.1
     - slow_hot, 0 nA
     - cell
   * - function errors of the drawn discriminator alone
     - 0
     - 0
     -
     - every corner, codes 0, 8, 15
     - cell
   * - non-positive steps of DACP less DACN, drawn DAC alone
     - 0
     - 0
     - 105.2 to 105.6 nA a step
     - every corner, codes 0 to 15
     - cell
   * - gain at OUT in the pixel (mV/ke-)
     - 35 to 65
     - 39.7
     - 39.7 to 47.2
     - slow_hot, 0 nA
     - extracted
   * - ENC (e- rms)
     - at most 110
     - 91.9
     - 73.8 to 91.9
     - slow_hot, 1 nA
     - extracted
   * - ENC, stretch (e- rms)
     - at most 75
     - 91.9
     - 73.8 to 91.9
     - slow_hot, 1 nA
     - extracted, missed
   * - dispersion after trim (e- rms)
     - at most 40
     - 26.1
     -
     - typical, 30 samples
     - schematic
   * - dispersion before trim, code 8 (e- rms)
     - reported
     - 187.1
     -
     - typical, 30 samples
     - schematic
   * - trim reach, half span of codes 0 to 15 (e-)
     - reported, at least 3 sigma
     - 719 (3.84 sigma of 187.1 e-)
     -
     - typical
     - extracted
   * - dispersion after trim, drawn cells (e- rms)
     - at most 40
     - 28.5
     -
     - typical, 30 samples
     - extracted
   * - dispersion before trim, code 8, drawn cells (e- rms)
     - reported
     - 129.3
     -
     - typical, 30 samples
     - extracted
   * - time of arrival, 1 ke- at 500 e- (ns)
     - at most 25
     - 23.1
     - 20.3 to 23.1
     - slow_hot, code 15
     - extracted
   * - smallest ToT step over 1 to 100 ke- (ns)
     - at least 1
     - 241
     - 241 to 262
     - slow_cold
     - extracted
   * - ToT at 100 ke- (us)
     - 8.8 to 13.2
     - 9.58
     - 9.58 to 9.86
     - typical
     - extracted
   * - false hits with 20 mV of 40 MHz ripple on VDDA
     - 0
     - 0
     -
     - every corner, codes 0, 8, 15
     - extracted
   * - idle power (uW)
     - at most 15
     - 12.3
     -
     - typical
     - extracted
   * - phase margin of the CSA loop (deg)
     - at least 60
     - 87.3
     - 87.3 to 90.7
     - slow_cold
     - extracted
   * - start-up (us)
     - at most 1000
     - 427
     - 175 to 427
     - slow_cold, 1 nA
     - extracted
   * - function errors, typical and every corner
     - 0
     - 0
     -
     - every corner, codes 0, 8, 15
     - extracted
   * - model ToT at 10 ke- against the transistors (%)
     - at most 5
     - 1.69
     - 0.84 to 1.69
     - slow_cold
     - model and extracted

The project holds the pixel to rows of its own as well, which gate CI like the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
     - Where
   * - trip to release at OUT on a 50 mV/us VTHR ramp, largest of codes 0, 8, 15 (e-)
     - at most 300
     - 285
     - 194 to 285
     - slow_hot
   * - trip to release at OUT on a 50 mV/us VTHR ramp, smallest of codes 0, 8, 15 (e-)
     - at least 150
     - 178
     - 178 to 258
     - fast_hot
   * - extra HIT pulses of one hit, 1 to 100 ke-
     - 0
     - 0
     -
     - every corner
   * - smallest ToT step at Ikrum 1 and 10 nA (ns)
     - at least 1
     - 64.5
     - 64.5 to 882
     - fast_hot, 10 nA
   * - extra HIT pulses at Ikrum 1 and 10 nA
     - 0
     - 0
     -
     - every corner
   * - smallest ToT step with 1 nA of leakage (ns)
     - at least 1
     - 361
     - 361 to 392
     - typical
   * - ToT at 100 ke- with 1 nA of leakage (us), stretch
     - 8.8 to 13.2
     - 15.0
     - 14.3 to 15.0
     - fast_hot, missed
   * - ToT spread at 10 ke-, sigma over mean
     - reported
     - 0.041
     -
     - typical, 30 samples
   * - operating points that needed the transient fallback
     - 0
     - 0
     -
     - every corner, codes 0 to 15
   * - false hits with 20 mV of 40 MHz ripple on VDDD and VSSD in antiphase
     - 0
     - 0
     -
     - every corner, codes 0, 8, 15
   * - false hits with 20 mV of 40 MHz ripple on VDDA and VDDD in phase, VSSD in antiphase
     - 0
     - 0
     -
     - every corner, codes 0, 8, 15
   * - start-up at a 0.2 us maximum step (us)
     - at most 1000
     - 427
     - 175 to 427
     - slow_cold, 1 nA

The trip-to-release rows come from the function bench, whose ramp adds the discriminator's
delay at both edges. The static hysteresis, from DC sweeps of VTHR, is smaller, and at every
corner it is below 150 e- at one or more of codes 0, 8 and 15.

Rows still unmet
   Two stretch rows are missed and stay printed as such. ENC reaches 73.8 to 91.9 e- against the
   75 e- stretch goal, and ToT at 100 ke- with 1 nA of leakage is 14.3 to 15.0 us against the
   8.8 to 13.2 us that the specification sets at 0 nA, because the discharge falls to
   (Ikrum - Ileak)/2. Outside CI, ``make trim-corners`` on the drawn cells gave 32.4 e- after
   trim at typical with 1 nA of leakage, with every sample trimmed to within half an LSB (see
   the design notes).

Time of arrival with the drawn cells
   The drawn discriminator and DAC add 2.1 ns to the time of arrival at slow_hot with code 15
   against their bare schematics (23.1 ns against 21.0 ns), which leaves 1.9 ns to the 25 ns
   limit, and misses by 1.1 ns the 22 ns that was aimed at to keep room for the top level. The
   design notes give where the time goes.

Curves
------

Every curve and study of this datasheet (the curves, the model's linearity and scans, sensor
capacitance, large hits, coupling, ground bounce, the pixel pair, double pulses and count rate)
comes from one run of its make target through ``signoff sim`` on ``signoff/studies.toml``, so on
the cells exactly as sign-off configures them, all three drawn and extracted. Each study's CSV
names the configuration, corner, parameters and cells of every run. The power-up sweep is older
and is marked where it stands.

ToT against charge on the transistors, at the four corners (``make curves``, 47 runs). ToT
rises at every step up to 100 ke- (87 ns from 0.6 to 1 ke- at typical, and by at least 240 ns
between the tot bench's charges). Above that IN falls below ground (-0.27 V at 300 ke-), charge
leaves through the junctions on IN, and ToT flattens to 16.0 us at 200 ke- and 16.5 us at
300 ke- at typical. The specification asks for monotony to 100 ke-.

.. image:: tot_vs_charge.png

Time of arrival against charge at a 500 e- threshold (``make curves``). The timewalk from 1 ke- to
100 ke- is 14.6 ns at typical and 16.2 ns at slow_hot, and 0.6 ke- (100 e- above the threshold)
arrives after 34.1 to 38.8 ns.

.. image:: timewalk.png

Gain and ENC over the corners at 0 and 1 nA, from the CI run's values.

.. image:: gain_enc_corners.png

Baseline shift and ToT against leakage at typical, one line per Ikrum (``make curves``).

.. image:: leakage.png

ToT from 0.5 to 300 ke- on the Verilog-A model, with transistor points, at every corner and at
Ikrum 1, 3 and 10 nA with 0 and 1 nA of leakage (``make linearity``), and threshold scans on the
model, whose S-curve width is the ENC of the enc bench at that corner (``make scan``).

.. image:: linearity.png

.. image:: scan.png

Preamplifier layout, 50.4 um x 32.6 um (``make picture``).

.. image:: preamp_layout.png

Power-up
--------

At power-up IN starts at 0 V, and only the Krummenacher's nanoamps bring it to its rest, so OUT
sits at the VDDA rail for the first tens of microseconds and HIT gives one pulse. The startup
bench ramps the supplies, references and VTHR over ramp_time, 10 us in the rows. With a 100 us
ramp at typical (``signoff sim signoff/pixel.toml startup --at ramp_time=100u``, all three cells
extracted) HIT gave one pulse, which fell 157 us (0 nA) and 185 us (1 nA) after the ramp
started, and OUT settled after 297 and 367 us. The sweep that follows was run before the
discriminator and the DAC were drawn. Over every corner, codes 0, 8 and 15,
0 and 1 nA of leakage and maximum steps of 0.15 to 1 us (144 runs of ``signoff sim
signoff/pixel.toml startup`` with ``--at max_step`` and ``--at code``), HIT gave exactly one
pulse, which fell between 83 us (fast_hot, 0 nA) and 171 us (slow_cold, 1 nA) after the ramp
started, and OUT was within 2 mV of its rest with HIT low after at most 427 us. The counting
logic must therefore be cleared no earlier than 0.5 ms after the supplies and biases are up, and
the power-up pulse must not be counted.

Sensor capacitance
------------------

Every row holds with the specification's 50 fF sensor. ``make sensor-cap`` runs the gain, ENC
and time-of-arrival benches of the rows with 25 to 150 fF, at typical and slow_hot, on the
configured cells (all three extracted). The time of arrival is the first row to fail as the
sensor grows, and at the points run the rows hold up to 75 fF at typical and 50 fF at slow_hot.
The pixel is therefore specified for sensors up to 50 fF, against the 25 to 100 fF for which the
Timepix3 front end was specified (A front-end for hybrid pixel readout chips, developed for
Timepix3 and Smallpix, Table 1). Before the discriminator and the DAC were drawn the same sweep
held to 100 fF at typical and 75 fF at slow_hot. Their wiring adds 0.8 to 1.3 ns to the time of
arrival at every sensor, which moves the crossing of 25 ns by one point of the grid at each
corner (see the design notes).

.. list-table::
   :header-rows: 1

   * - Sensor (fF)
     - Gain, 0 nA (mV/ke-)
     - ENC, 1 nA (e- rms)
     - Time of arrival, worst code (ns)
   * - 25
     - 45.9 / 41.3
     - 75.7 / 84.2
     - 18.3 / 20.3
   * - 50
     - 44.2 / 39.7
     - 82.8 / 91.9
     - 20.9 / 23.1
   * - 75
     - 42.7 / 38.3
     - 89.7 / 99.6
     - 23.2 / 25.5
   * - 100
     - 41.3 / 37.0
     - 96.6 / 107.1
     - 25.4 / 27.8
   * - 150
     - 39.0 / 34.8
     - 110.1 / 122.0
     - 29.2 / 31.8

Each cell gives typical / slow_hot. ENC at 0 nA is 68.0 to 104.5 e- at typical and 75.3 to
115.0 e- at slow_hot over the same range. At 150 fF the gain at slow_hot (34.8 mV/ke-) and the
ENC at 1 nA fail as well.

.. image:: sensor_capacitance.png

Large hits
----------

Above about 14 ke- OUT saturates and the rest of the charge sits on IN. ``make large-hit`` sends
100 ke- and 300 ke- at every corner (code 8, 500 e- threshold), with ``benches/studies/large_hit.sp``
on the configured cells, all three extracted. Every figure below is the same as that of the
earlier run with only the preamplifier extracted, to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - IN lowest, 100 / 300 ke- (mV)
     - IN below 0 V at 300 ke- (us)
     - ToT, 100 / 300 ke- (us)
     - Ratio
   * - typical
     - 119 / -269
     - 1.35
     - 9.58 / 16.48
     - 1.72
   * - slow_cold
     - 186 / -204
     - 1.20
     - 9.60 / 19.02
     - 1.98
   * - slow_hot
     - 142 / -245
     - 1.51
     - 9.81 / 17.85
     - 1.82
   * - fast_hot
     - 43 / -341
     - 1.50
     - 9.86 / 13.89
     - 1.41

A 300 ke- hit takes IN below ground for 1.2 to 1.5 us at every corner. There the Krummenacher
mirror's device on IN conducts from VSSA into IN and part of the charge is lost (a review of the
signed-off pixel saw this current; ``make large-hit`` does not measure it), and ToT at 300 ke- is only
1.4 to 2.0 times ToT at 100 ke-, although it still rises and HIT gives one pulse. The Timepix3
front end keeps the Krummenacher currents in the right sense in this case with diodes in its
network (A front-end for hybrid pixel readout chips, developed for Timepix3 and Smallpix,
section 2.2). That measure is not in this pixel, so ToT is specified for monotony up to 100 ke-.

Coupling from HIT to IN
-----------------------

The level above the cells is SPICE, so the coupling between HIT and IN is not extracted.
``spice/pixel.spice`` carries 5 aF from HIT to IN as the budget for the pixel's routing, and
every row runs with it. ``make coupling`` sweeps that capacitance (the pixel's parameter
chit_in, 0 to 200 aF) at typical, slow_hot and fast_hot through the function sequence (0.3 to
10 ke- at codes 0, 8 and 15) and single hits of 1 to 100 ke-, with the decks
``benches/studies/coupling_function.sp`` and ``coupling_tot.sp`` on the configured cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chatter on a 50 mV/us threshold sweep, from (aF)
     - Double or extra pulses on hits, from (aF)
     - Missed hits up to 200 aF
     - ToT at 1 ke-, 0 / 5 aF (ns)
   * - typical
     - 25 (clean at 20)
     - 50 (clean at 40)
     - none
     - 209 / 202
   * - slow_hot
     - 25 (clean at 20)
     - 50 (clean at 40)
     - none
     - 278 / 271
   * - fast_hot
     - 20 (clean at 10)
     - 50 (clean at 40)
     - none
     - 217 / 211

The chatter column comes from the function bench's own trip and release sweep, in which VTHR
moves at 50 mV/us. There HIT falls again 30 to 40 ns after it rises, first at fast_hot, where
the trip-to-release distance is smallest (178 e-), from between 10 and 20 aF, two to four times
the budget. A much slower crossing of the threshold, as in a stepped threshold scan or with a
baseline drifting with leakage, gives several HIT edges at fast_hot and slow_hot (and with fast
transistors at 1.08 V and 0 C) with the 5 aF budget, and one edge without the coupling. Double
pulses on real hits, where OUT falls back at Ikrum/2 over Cf (about 500 mV/us), need ten times
the budget. ToT rises monotonically at every point up to 200 aF, and the coupling shortens the
first pulse a little (6 to 7 ns at 1 ke- and 5 aF). Two of the 72 runs, both at slow_hot and
150 aF, stopped with 'timestep too small' and were repeated by the study itself, the function
run at a 0.5 ns step instead of 2 ns and the ToT run at 5 ns instead of 20 ns. Every figure of
the table comes from the first step. The figures are those of the run before the discriminator
and the DAC were drawn to within 3 ns and 5 e-.

HIT must therefore never pass under the bump pad or beside IN, and the drawn top level must keep
the coupling from HIT to IN below the budget of 5 aF.

Usable Ikrum against leakage
----------------------------

At rest the OUT-side Krummenacher device carries (Ikrum - Ileak)/2, so the baseline rises with
leakage and the discharge during a hit falls to (Ikrum - Ileak)/2. The compensation ends at
Ileak = Ikrum. The table comes from ``make curves`` at typical (threshold 500 e- above each run's
own trip point). HIT stayed low at rest in every one of its 39 runs.

.. list-table::
   :header-rows: 1

   * - Ikrum (nA)
     - Leakage (nA)
     - Baseline - VFBK (mV)
     - ToT 10 ke- (us)
     - ToT 100 ke- (us)
   * - 1
     - 0 / 0.25 / 0.5
     - 0.7 / 16.1 / 33.8
     - 3.48 / 4.54 / 6.72
     - 28.7 / 38.2 / 57.3
   * - 3
     - 0 / 1 / 1.5
     - 0.5 / 21.8 / 34.2
     - 1.18 / 1.71 / 2.26
     - 9.58 / 14.3 / 19.1
   * - 10
     - 0 / 3 / 5
     - 0.3 / 20.7 / 36.3
     - 0.37 / 0.51 / 0.70
     - 2.91 / 4.13 / 5.76

We state the pixel as usable for leakage up to Ikrum/3. There the baseline has moved by about
21 mV, which the trim DAC can still take up between pixels (its half span is 31.5 mV), and ToT
is 1.5 times its 0 nA value. At Ikrum/2 the shift reaches 34 to 36 mV at every Ikrum, beyond the
trim's span.

Power by branch
---------------

The pixel's branches are 1:1 mirrors of their column references. The power bench reads
10.24 uA from VDDA and 2 nA from VDDD at typical (12.3 uW), and the references add up to
10.2 uA.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
     - Power at 1.2 V
   * - CSA input branch
     - 5.0 uA
     - 6.0 uW
   * - Krummenacher tail (the Ikrum/2 mirror runs on it)
     - 3.1 nA
     - 0.004 uW
   * - OTA tail
     - 2.0 uA
     - 2.4 uW
   * - gain stage tail
     - 2.4 uA
     - 2.88 uW
   * - trim DAC, 15 units at any code
     - 0.80 uA
     - 0.96 uW
   * - starved inverter and HIT, idle
     - 2 nA from VDDD
     - 0.002 uW

The column masters are shared by a column and are not counted. The starved inverter draws its
1.5 uA only while HIT switches.

Layout and area
---------------

Each cell is drawn by its own KLayout script from the kit's PCells, with its decoupling MIMs
over the devices, and signed off on its own (DRC, LVS and its row, extracted). The figures come
from the CI run of ``signoff run`` on the three cell configurations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Matching
   * - preamp
     - 50.4 um x 32.6 um
     - 1642 um2
     - input device between dummies in a VSSA ring, Krummenacher pair A B B A, Ikrum/2 stacks
       interleaved
   * - disc
     - 25.7 um x 21.4 um
     - 550 um2
     - OTA pair A B B A in its TAIL well, loads, gain pair and mirror interleaved with dummies
   * - trim_dac
     - 26.2 um x 19.6 um
     - 514 um2
     - 15 units and cascodes in one common-centroid row with dummies
   * - front end
     -
     - 2706 um2
     - sum of the three cells, before the top level

The three cells fit in about 90 % of a 55 um x 55 um pixel before the pad and the wiring
between them, which the top level adds. Every substrate tap is on VSSA, VSSD is metal only, and
the VDDD devices of the discriminator's output stage and the DAC's bit inverters sit in their
own wells on VDDD.

.. image:: disc_layout.png
   :width: 48%

.. image:: trim_dac_layout.png
   :width: 48%

Verilog-A model
---------------

``model/pixel_fe.va`` (compiled by ``make`` into ``build/pixel_fe.osdi``) describes the pixel in
continuous time. Its states are the charge on Cf, the CSA output with its rise time constant, the
mirror node on Cc, the TAIL node's lag on the charge that the pair moves into IN, and HIT with its
lags and hysteresis. The pair splits the tail as
Ikrum / (1 + exp(-(OUT - VFBK - vos) / n UT)), the mirror sinks ``mirror`` times the diode current
that Cc holds, and the sensor leakage is drawn from IN. The model bench measures every parameter
at the corner it runs: Cf with the pair's gate and TAIL charge and the CSA's finite gain (AC and DC
runs of the preamplifier with IN held), the tail current, mirror ratio and Cc droop (the current
into IN after OUT jumps 0.3 V high), n UT and vos (small steps of OUT), the rise time, the
saturation level, and the discriminator's trip point, hysteresis and delays (disc and trim_dac at
code 8 with OUT driven). The measured mirror ratio is 1.04 at typical, 1.11 at fast_hot and 1.14
at slow_hot.

At 10 ke- the model's ToT is within 1.7 % of the transistors at every corner (CI run). ``make
linearity`` (20 parameter sets from the command bench linearity_model of
``signoff/studies.toml``, and 22 transistor points from the deck ``benches/studies/hit.sp``, all
on the configured cells with the three extracted) puts the model within 3.9 % of the
transistors at 10 and 100 ke- for every Ikrum and leakage it ran. At 1 ke- the model is within
4.3 % at Ikrum 1 and 3 nA and 4.1 to 5.9 % short at 10 nA, where the ToT is only 76 ns and the
discriminator's delays and the rise are a large share of it. At 300 ke- the transistors' ToT
flattens, as IN falls below ground, and the model, which holds IN at its rest, is 53 % long.
The model is meant for hits up to 100 ke-, and its ToT rises with charge over the whole range in
every set.

``make scan`` (four corners, the same cells) sets the threshold 300, 500, 1000, 2000 and
5000 e- above the trip point through the block gain and finds by bisection the charge at which
the model starts to fire. At typical that is 298, 507, 1022, 2032 and 5095 e-. The transistors,
bisected to about 11 e- at 500 e- and 44 e- at 2000 e-, fire from 543 e- and from 2128 e- at
every corner, so the model fires 4 to 7 % early at 500 e- and 1 to 5 % early at 2000 e-. The
S-curve width is the ENC of the enc bench at 0 nA on the same cells, 75.5 e- at typical and
73.8 to 83.5 e- over the corners.

Pixel pair
----------

``make pair`` puts two pixels on one bias column and on shared supplies, one 55 um pitch apart
(0.97 ohm of Metal4 on each supply and 9.7 ohm of Metal3 on each bias line and VTHR between
them), with the inter-pixel capacitance Cip between the two inputs. The aggressor receives the
charge and the victim none. Induced charge is the victim's OUT excursion over its own gain, in
the polarity of a real hit. One run of 30 simulations of ``benches/studies/pair.sp`` through
``signoff sim`` on the configured cells (all three extracted, once for both pixels); one run at
slow_hot (1 fF, 10 ke-) stopped at a 20 ns maximum step and was repeated at 5 ns.

.. list-table::
   :header-rows: 1

   * - Cip (fF)
     - 10 ke- (e-)
     - 30 ke- (e-)
     - 100 ke- (e-)
     - Victim fires at 500 e-
   * - 0 (shared lines only)
     - 2 / 2
     - 6 / 4
     - 10 / 5
     - never
   * - 0.5
     - 20 / 19
     - 72 / 82
     - 439 / 446
     - never
   * - 1
     - 44 / 42
     - 149 / 169
     - 851 / 864
     - 100 ke-
   * - 2
     - 90 / 89
     - 309 / 348
     - 1743 / 1776
     - 100 ke-
   * - 5
     - 222 / 221
     - 755 / 838
     - 4362 / 4427
     - 30 and 100 ke-

Each cell gives typical / slow_hot. A 30 ke- hit leaves its neighbour quiet up to Cip = 2 fF at
both corners, and it fires the neighbour at 5 fF (values between 2 and 5 fF were not run). A
100 ke- hit is quiet only up to 0.5 fF. Through the shared lines alone the victim's OUT dips by
187 e- just after a 100 ke- hit (87 e- after 30 ke-), in the opposite polarity to a hit, so a
hit arriving in the neighbour at that moment loses that much of its margin. The pair shares only
the bench's 1 ohm supply sources besides the pitch wiring, so this figure is a lower bound for a
full column.

Double pulses
-------------

``make double-pulse`` sends a 1 ke- hit at a delay after a 30 ke- or 100 ke- hit (26 runs of
``benches/studies/double_pulse.sp`` on the configured cells, code 8, 0 nA; one run at slow_hot
stopped at a 20 ns step and was repeated at 5 ns). Alone, the 1 ke- hit arrives after 19.4 ns
with a ToT of 202 ns at typical (21.6 ns and 271 ns at slow_hot). The baseline shift is the mean
of OUT over the 100 ns before the second hit.

.. list-table::
   :header-rows: 1

   * - First hit
     - Delay (us)
     - Arrival (ns)
     - ToT (ns)
     - Baseline shift (mV)
   * - 30 ke-
     - 2
     - merged
     - merged
     -
   * - 30 ke-
     - 5 / 10 / 20 / 50
     - 22.9 / 21.9 / 20.7 / 19.6
     - 159 / 170 / 185 / 200
     - -5.2 / -3.8 / -2.0 / -0.3
   * - 100 ke-
     - 2 and 5
     - merged
     - merged
     -
   * - 100 ke-
     - 10 / 20 / 50
     - 33.2 / 25.7 / 20.2
     - 96 / 136 / 190
     - -14.3 / -8.6 / -1.3

The figures are for typical. At slow_hot the same trend holds (after 100 ke-: 30.1, 30.5 and
23.2 ns, ToT 142, 165 and 243 ns). A hit that lands while HIT is still high from the large one
merges with it and lengthens its ToT by 86 to 100 ns. After a large hit the Cc node has drained,
the compensation current stays low for tens of microseconds, and OUT undershoots by up to 15 mV
(324 e-), so a small hit that follows arrives later and with a shorter ToT. At slow_hot the
second hit 10 us after 100 ke- saw a smaller shift (-5.3 mV) than the one at 20 us (-9.4 mV).
That 10 us lies just past the first hit's 9.8 us ToT, while OUT is still recovering, and was not
looked into further. Against the run before the ground was split and the discriminator and the
DAC were drawn, arrivals are about 1 ns later and ToTs about 6 ns shorter, and the shifts are
the same.

Count rate
----------

A 60 keV photon in CdTe gives about 13.5 ke-. ``make count-rate`` sends seeded Poisson trains of
such hits (2.5 ns current pulses into IN) at 10 kcps to 1.5 Mcps per pixel (nominal), at Ikrum 3 and
10 nA, at typical and slow_hot, with code 8 and the threshold 500 e- above the pixel's own trip
point (36 runs of ``benches/studies/count_rate.sp`` on the configured cells, four of them
repeated at a 5 ns maximum step). Each train lasts 400 us, which is at least 20 time constants
of the Cc loop (15.3 us at typical and 3 nA, measured in the same run from a 50 pA step into
IN), and is counted after the first three time constants. The counted fraction is HIT's rising
edges over the hits injected there. Beside it stand the replay of the same train, in which every
hit adds the measured single-hit ToT (1.54 us at 3 nA, 0.48 us at 10 nA, typical) to the busy
time and counts only if it finds HIT low, and the paralysable curve exp(-n ToT). The baseline
shift is OUT between pulses, HIT low and at least 0.5 us after the last hit, against its rest
before the train, over the gain.

.. image:: count_rate.png

.. list-table::
   :header-rows: 1

   * - Ikrum
     - Threshold within 100 e- up to
     - Baseline shift, nominal 100 / 300 kcps (e-)
     - Counted fraction, nominal 300 / 1000 kcps
     - Stops counting (fraction 0.1)
   * - 3 nA
     - 98 / 82 kcps
     - -66 / -269 (typical)
     - 0.62 / 0.15 (typical)
     - 1.18 / 1.19 Mcps
   * - 10 nA
     - 330 / 262 kcps
     - -21 / -75 (typical)
     - 0.89 / 0.61 (typical)
     - above 1.56 Mcps (0.47 there)

Cells with two figures give typical / slow_hot. The rates are those of the hits in the counting
window, interpolated on a log scale between the grid points. The Cc loop follows the average
signal current as it follows leakage, so the baseline, and with it the real threshold, falls
with the rate. The rate up to which the threshold stays within 100 e- scales as Ikrum (by 3.4
from 3 to 10 nA at typical). Up to
300 kcps the counted fraction agrees with the replay within its Poisson error at both corners
and Ikrum. Above it the pixel counts more than the replay (0.42 against 0.22 at 500 kcps,
typical and 3 nA) and follows the paralysable curve more closely, because the fallen baseline
shortens each pulse: the shortest HIT pulse at 1 Mcps is 0.80 us against 1.54 us for a hit
alone. At 3 nA the pixel stops counting near 1.2 Mcps, but long before that the counts belong
to a threshold more than 1000 e- above its setting. A user who needs a threshold held within
100 e- should therefore keep the rate per pixel below about 80 kcps at Ikrum 3 nA, or raise
Ikrum, at the cost of a shorter ToT, for higher rates.

The first 20 us of each train are recorded apart as a burst, before the Cc loop has moved. The
baseline moves less there (-32 e- at 100 kcps and -206 e- at 1 Mcps, typical and 3 nA). The
trains at every rate use the same random gaps, scaled by the rate, because signoff fixes the
seed, so the rate seen in the counting window is 11.3 kcps for the nominal 10 and 30 kcps and
70.6 kcps for 100 kcps (typical, 3 nA). The CSV gives it for every run, and the low rates have
only four to 25 hits. The paralysable curve is taken at the window's rate as well.

Changes from the 1.5 V original
-------------------------------

The pixel follows the Timepix3 front end (A front-end for hybrid pixel readout chips, developed
for Timepix3 and Smallpix, sections 2 and 5). What changed, and what it cost here:

.. list-table::
   :header-rows: 1

   * - Change
     - Why
     - Cost, from this project's runs
   * - 1.2 V supply instead of 1.5 V
     - the process's core devices
     - a 10 ke- hit already takes OUT to 0.87 V at typical, where the CSA's gain is falling
       (model bench), and IN falls 188 mV at 100 ke- (``make pair``). ToT stays monotonic to
       100 ke- but flattens above it (16.5 us at 300 ke-), where the original asked for monotony
       to 300 ke- (Table 1).
   * - electrons only, no polarity switches
     - CdTe is read out on its electrons
     - none measured; holes are not handled
   * - discriminator current raised (OTA 2 uA, gain stage 2.4 uA, inverter starving 1.5 uA
       on edges)
     - 25 ns time of arrival at 1.08 V and slow_hot
     - 12.3 uW against the original's 10.3 uW measured at 1.5 V (Table 2), and 10.2 uA against
       6.87 uA
   * - hysteresis in the gain stage, 150 to 300 e- at OUT from trip to release on a 50 mV/us
       VTHR ramp
     - the counting logic above the pixel puts ripple on the supplies, and the falling edge of
       a hit or a 50 mV/us threshold sweep would chatter
     - on that ramp the release point lies 173 to 277 e- below the trip point (CI run), which
       lengthens every ToT, and the gain stage needs its own bias current
   * - Ikrum/2 mirror in every pixel, ten-segment stacks, Cc of 1.35 pF
     - the mirror diode must stay saturated at fast_hot with 1.08 V of headroom, and the Cc
       droop needs at least 30 us
     - the preamplifier alone is 50.4 um x 32.6 um, against 55 um x 13.5 um for the whole
       original front end (Table 1); the mirror ratio still reaches 1.11 to 1.14 at the hot
       corners
   * - leakage compensated to Ikrum/3 (1 nA at 3 nA)
     - the specification's 0 to 1 nA of CdTe leakage
     - the original took -5 to +20 nA (Table 1); here 1 nA already lengthens ToT by half
   * - two grounds, VSSA for the analog devices and the substrate, VSSD for the devices on
       VDDD, and the DAC's steering gates driven from VDDA and VSSA
     - the counting array above the pixel bounces its supply and ground, and with one ground
       20 mV of ripple between it and the sensor's return gave about 330 false hits in 10 us
     - one more ground pin, eight more transistors in the DAC, and a requirement on the array's
       substrate taps and the sensor's decoupling (see Grounds and references)
   * - trim LSB of 4.2 mV
     - hold 1 nA of leakage and 3 sigma of mismatch
     - 26.1 e- after trim and 187.1 e- before on the schematic, against 29 e- and 190 e-
       measured on Timepix3 (Table 2)

The noise (73.8 to 91.9 e-) is above the original's 58 e- average (Table 2), which was measured
on its own sensor capacitance, so the two are not directly comparable.
