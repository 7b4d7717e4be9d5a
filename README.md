# Photon-counting pixel front end on IHP SG13G2

This IP is the analog front end of one pixel of a photon-counting CdTe X-ray imager, built from
1.2 V sg13_lv devices of IHP SG13G2. Its defining figure is at most 110 e- rms of noise at 15 uW.
It carries the Timepix3 front end (A front-end for hybrid pixel readout chips, developed for
Timepix3 and Smallpix, section 2) to this process and supply.

The sensor's electrons reach IN. A cascoded charge preamplifier with a 3 fF feedback capacitor
steps OUT up by about 44 mV per ke-, and its Krummenacher network discharges the capacitor at
about Ikrum/2 while it holds the baseline at VFBK against the sensor leakage. A continuous-time
discriminator compares OUT with the global threshold VTHR and holds HIT high while OUT is above
it, so the rising edge of HIT gives the time of arrival and its width the charge. A 4-bit DAC
steers a constant current between the two branches of the discriminator's OTA to equalize each
pixel's threshold. The pixel has two grounds: VSSA for the analog devices and the substrate, to
which the sensor's return and the bias generators are referred, and VSSD for the devices on VDDD
and the counting logic that HIT drives.

```
            VFBK  VBKRUM                         VTHR
              |     |                              |
 sensor --> IN --[ preamp: csa + Cf + krummenacher ]-- OUT -->[ disc: OTA -> gain stage -> starved inverter ]--> HIT
                                                              ^ DACP    ^ DACN
                                                              [ trim_dac ] <-- TRIM[3:0]
```

## Results

The figures below come from `signoff run` on `signoff/preamp.toml`, `signoff/disc.toml`,
`signoff/trim_dac.toml` and `signoff/pixel.toml` in the CI run (`.ci/run` on a clean clone, 8
cores, 17 minutes) of the commit that last changed this table. All three cells are drawn, and
every pixel figure is simulated with their extractions (capacitance only). The specification
asks for the dispersion on the schematic, so the two dispersion rows marked schematic come from
the trim bench in the CI run of commit 32518b1, with the discriminator and the DAC as schematic
transistors and the preamplifier extracted. The drawn cells' figures stand beside them (the
datasheet's Performance section says why they differ). The level above the cells is SPICE with
its estimates (8 fF of bump pad, 1 fF on each of DACP and DACN between the cells, 5 aF from HIT
to IN). sign-off still reports the pixel rows as "on the schematic", because the kit's standard
cells of the bench fixture (the TRIM drivers and HIT's load) have no layout. Worst is the worst
value over the four corners (typical, slow_cold, slow_hot, fast_hot), both leakage values or
both Ikrum values where the row names them, and trim codes 0, 8 and 15 where the bench runs
them.

| Row | Limit | Worst | Range | Where | Status |
|---|---|---|---|---|---|
| charge gain at OUT (mV/ke-), drawn preamplifier alone | 35 to 65 | 39.6 | 39.6 to 47.1 | slow_hot, 0 nA | met |
| function errors, drawn discriminator alone | 0 | 0 | | every corner, codes 0, 8, 15 | met |
| non-positive steps of DACP less DACN, drawn DAC alone | 0 | 0 | 105.2 to 105.6 nA a step | every corner, codes 0 to 15 | met |
| charge gain at OUT (mV/ke-), whole pixel | 35 to 65 | 39.7 | 39.7 to 47.2 | slow_hot, 0 nA | met |
| ENC (e- rms) | at most 110 | 91.9 | 73.8 to 91.9 | slow_hot, 1 nA | met |
| ENC, stretch (e- rms) | at most 75 | 91.9 | | slow_hot, 1 nA | missed, stretch |
| dispersion after trim (e- rms) | at most 40 | 26.1 | | typical, 30 samples, schematic | met |
| dispersion before trim, code 8 (e- rms) | reported | 187.1 | | typical, 30 samples, schematic | |
| trim reach, half span of codes 0 to 15 (e-) | reported | 719 | | typical, extracted | 3.84 sigma of 187.1 e-, against 3 |
| dispersion after trim, drawn cells (e- rms) | at most 40 | 28.5 | | typical, 30 samples, extracted | met |
| dispersion before trim, code 8, drawn cells (e- rms) | reported | 129.3 | | typical, 30 samples, extracted | |
| time of arrival, 1 ke- at 500 e- (ns) | at most 25 | 23.1 | 20.3 to 23.1 | slow_hot, code 15 | met |
| smallest ToT step over 1 to 100 ke- (ns) | at least 1 | 241 | 241 to 262 | slow_cold | met |
| ToT at 100 ke- (us) | 8.8 to 13.2 | 9.58 | 9.58 to 9.86 | typical | met |
| false hits under 20 mV of 40 MHz ripple on VDDA | 0 | 0 | | every corner, codes 0, 8, 15 | met |
| idle power (uW) | at most 15 | 12.3 | | typical | met |
| phase margin of the CSA loop (deg) | at least 60 | 87.3 | 87.3 to 90.7 | slow_cold | met |
| start-up settling (us) | at most 1000 | 427 | 175 to 427 | slow_cold, 1 nA | met |
| function errors, typical and every corner | 0 | 0 | | every corner | met |
| Verilog-A model ToT at 10 ke- against the transistors (%) | at most 5 | 1.69 | 0.84 to 1.69 | slow_cold | met |

The project adds rows of its own, which gate CI like the specification's:

| Row | Limit | Worst | Range | Where | Status |
|---|---|---|---|---|---|
| trip to release at OUT on a 50 mV/us VTHR ramp, largest of codes 0, 8, 15 (e-) | at most 300 | 285 | 194 to 285 | slow_hot | met |
| trip to release at OUT on a 50 mV/us VTHR ramp, smallest of codes 0, 8, 15 (e-) | at least 150 | 178 | 178 to 258 | fast_hot | met |
| false hits under 20 mV of 40 MHz ripple on VDDD and VSSD in antiphase | 0 | 0 | | every corner, codes 0, 8, 15 | met |
| false hits under 20 mV of 40 MHz ripple on VDDA and VDDD in phase, VSSD in antiphase | 0 | 0 | | every corner, codes 0, 8, 15 | met |
| start-up settling at a 0.2 us maximum step (us) | at most 1000 | 427 | 175 to 427 | slow_cold, 1 nA | met |
| extra HIT pulses of one hit, 1 to 100 ke- | 0 | 0 | | every corner | met |
| smallest ToT step at Ikrum 1 and 10 nA (ns) | at least 1 | 64.5 | 64.5 to 882 | fast_hot, 10 nA | met |
| extra HIT pulses at Ikrum 1 and 10 nA | 0 | 0 | | every corner | met |
| smallest ToT step with 1 nA of leakage (ns) | at least 1 | 361 | 361 to 392 | typical | met |
| ToT at 100 ke- with 1 nA of leakage (us), stretch | 8.8 to 13.2 | 15.0 | 14.3 to 15.0 | fast_hot | missed, stretch |
| ToT spread at 10 ke- (sigma over mean), stretch | reported | 0.041 | | typical, 30 samples | |
| operating points needing the transient fallback, codes 0 to 15 | 0 | 0 | | every corner | met |

The ramp of the trip-to-release rows adds the discriminator's delay at both edges. The static
hysteresis, from DC sweeps of VTHR, is smaller, and at every corner it is below 150 e- at one or
more of codes 0, 8 and 15.

With 1 nA of leakage the Krummenacher discharge is (Ikrum - Ileak)/2, so ToT at 100 ke- grows
by half, and the stretch row shows it against the range that the specification sets at 0 nA.
`signoff/pending`, which CI prints, is empty: every row, cell and fault of the specification is
built. The datasheet, `doc/datasheet.rst`, gives the ports and biases, the grounds with the
bounce that VSSA tolerates against the sensor's return, every row with its source, the power-up
pulse, the rows against sensor capacitance, what a 300 ke- hit does, the margin of the 5 aF
budget from HIT to IN, the main curves, the usable Ikrum against leakage, the pixel-pair,
double-pulse and count-rate results, the cells' areas and what changed from the 1.5 V original. Results of the
crossings and of the trim search at the hot corners and with leakage are in
`doc/design_notes.rst`, with where the drawn discriminator spends the time of arrival: 23.1 ns
at slow_hot with code 15, against 21.0 ns for its bare schematic and the 22 ns aimed at.
Two study figures bound the use of the pixel (`make sensor-cap` and `make count-rate` on the
drawn cells): every row holds up to 50 fF of sensor at slow_hot (75 fF at typical), and with
13.5 ke- photons at Ikrum 3 nA the threshold stays within 100 e- up to about 80 to 100 kcps per
pixel (about 260 to 330 kcps at 10 nA).

## Layout

The preamplifier with Cf and its Krummenacher network is drawn by `layout/preamp.py` from the
kit's PCells, at 50.4 um x 32.6 um. Cc and the bias decoupling lie in MIM over the devices, Cf
sits beside the input device, the Krummenacher pair is common-centroid in one n-well, and the
Ikrum/2 mirror stacks are interleaved between dummies. The extraction gives 0.225 fF from IN to
OUT besides Cf.

![Preamplifier layout](doc/preamp_layout.png)

The discriminator is drawn by `layout/disc.py` at 25.7 um x 21.4 um. Its OTA pair is one
common-centroid diffusion (A B B A) in its own well on TAIL, with OUT and VTHR leaving the bottom
edge side by side, and the loads, the gain-stage pair (in its own well on TAILG) and the mirror
are each interleaved between dummies. The hysteresis switches and the level shift sit on top of
the gain stage to keep GAIN and MIR short (1.8 and 2.5 fF of wiring), and the output stage has
its own well on VDDD under the decoupling MIMs.

![Discriminator layout](doc/disc_layout.png)

The DAC is drawn by `layout/trim_dac.py` at 26.2 um x 19.6 um. Its 15 unit sources and their
cascodes form one common-centroid row (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3) between dummies, the
steering switches lie in one row above, the bit inverters sit in a well on VDDD under the TRIM
pins, and DACP and DACN leave the right edge on Metal2 and Metal3. The three cells take about
2700 um2, and every substrate tap in them is on VSSA.

![Trim DAC layout](doc/trim_dac_layout.png)

## Set-up

```
make
make test
```

`make` creates a virtual environment in `build/venv` with the system's `python3` and installs
the Python packages of `requirements.txt` there, writes the xschem netlists into
`build/`, compiles the Verilog-A model into `build/pixel_fe.osdi` with OpenVAF, and draws the
three cells into `build/gds/` with their KLayout scripts. `make test` runs the Python tests, then
`signoff run` on the three drawn cells (`signoff/preamp.toml`, `signoff/disc.toml` and
`signoff/trim_dac.toml`: DRC, LVS, extraction and the cell's own row, with that cell extracted
and the other two as schematic transistors) and on `signoff/pixel.toml`, which simulates every
bench at every corner with all three cells extracted. The scripts that signoff runs after a
bench, and its command benches, use `build/venv/bin/python`, so `make` must come first. The
set-up works on a system Python that is marked externally managed, given its venv module
(Debian's `python3-venv`, which `.ci/run` installs).
`make sim BENCH=toa` runs one bench at the typical corner while designing.

The tools come from the machine: ngspice, OpenVAF, xschem, KLayout, Magic, Netgen, the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command that this project needs. Only
the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` says that every
failing item stands in `signoff/pending`.

The longer runs outside CI are the studies, each a make target (`make studies` runs them all;
`JOBS=N` sets the parallel runs, 2 by default):

| Target | What it runs |
|---|---|
| `sensor-cap` | gain, ENC and time of arrival with 25 to 150 fF of sensor, typical and slow_hot |
| `crossings` | gain, toa and function at the ten crossings that the corners leave out |
| `curves` | ToT and time of arrival against charge, baseline and ToT against leakage |
| `linearity`, `scan` | ToT from 0.5 to 300 ke- and threshold scans on the Verilog-A model, with transistor points |
| `large-hit` | IN and ToT under a 300 ke- hit against 100 ke-, every corner |
| `coupling` | the function sequence and single hits with 0 to 200 aF from HIT to IN |
| `ground-bounce` | a 40 MHz bounce of VSSA against the sensor's return, up to the first false hit |
| `pair` | two neighbours on one bias column, crosstalk through the sensor and the shared lines |
| `double-pulse` | a 1 ke- hit 2 to 50 us after a 30 ke- or 100 ke- hit |
| `count-rate` | Poisson trains of 13.5 ke- hits from 10 kcps to 1.5 Mcps: counted fraction and baseline shift |
| `trim-corners` | the 30-sample trim search at the hot corners and with 1 nA of leakage (signoff's own `table.md` and `values.csv`, no picture) |

Each study is a plain ngspice deck under `benches/studies/` (or a row bench of
`signoff/pixel.toml`) and runs through `signoff sim` on `signoff/studies.toml`. That file
includes `signoff/pixel.toml`, with its cells, layouts, corners and benches, and adds the
crossings and the study benches, so a study runs on exactly the cells that sign-off configures,
extracted from their layouts. `signoff run` runs only the benches that a row names and notes
the others as not run, and CI does not run `signoff/studies.toml`. Python reads what the runs
printed and wrote, bisects where a study searches, and writes `results.csv`, `results.txt` and a
picture into the study's folder under `build/`. Every CSV row names the configuration, corner,
parameters and cells of the run that made it. `make plots` redraws the datasheet's pictures
from these CSVs and a sign-off `values.csv`.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `preamp` (with `csa` and `krummenacher`), `disc` and `trim_dac` |
| `model/` | the Verilog-A model of the pixel |
| `layout/` | the KLayout scripts that draw the preamplifier, the discriminator and the DAC, their shared drawing primitives (`draw.py`), and the one that pictures them |
| `spice/pixel.spice` | the pixel above the leaf cells, with the bump-pad load |
| `benches/` | one ngspice deck for each figure, and the shared fixtures |
| `benches/studies/` | the decks of the studies outside CI |
| `benches/block/` | a bench for each leaf cell alone, at typical |
| `pixfe/` | measurements, the trim search, the model bench and the studies' reading, searching and plotting, in Python |
| `tests/` | pytest tests of the measurements and of the sensor fixture |
| `tests/faults/` | the planted faults, as patches that sign-off applies to a copy |
| `signoff/` | the four sign-off configurations, their locked limits and the open items, and `studies.toml` for the studies |
| `doc/` | the datasheet with its pictures, the design review table and the design notes |
