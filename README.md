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
pixel's threshold.

```
            VFBK  VBKRUM                         VTHR
              |     |                              |
 sensor --> IN --[ preamp: csa + Cf + krummenacher ]-- OUT -->[ disc: OTA -> gain stage -> starved inverter ]--> HIT
                                                              ^ DACP    ^ DACN
                                                              [ trim_dac ] <-- TRIM[3:0]
```

## Results

The figures below come from `signoff run signoff/pixel.toml` in the CI run (`.ci/run` on a
clean clone) of the commit that added this table. Every figure is from the schematic: no block
is drawn yet, so the rows that the specification holds on extracted transistors (gain, ENC,
time of arrival, ripple) are measured on the schematic until the preamplifier layout exists.
Worst is the worst value over the four corners (typical, slow_cold, slow_hot, fast_hot), both
leakage values where the row names them, and trim codes 0, 8 and 15 where the bench runs them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| charge gain at OUT (mV/ke-) | 35 to 65 | 41.2 (up to 49.9) | slow_hot, 0 nA | met |
| ENC (e- rms) | at most 110 | 88.0 (from 73.4) | slow_hot, 1 nA | met |
| ENC, stretch (e- rms) | at most 75 | 88.0 | slow_hot, 1 nA | missed, stretch |
| dispersion after trim (e- rms) | at most 40 | 24.6 | typical, 30 samples | met |
| dispersion before trim, code 8 (e- rms) | reported | 143 | typical, 30 samples | |
| trim reach, half span of codes 0 to 15 (e-) | reported | 797 | typical, 30 samples | 5.6 sigma against 3 |
| time of arrival, 1 ke- at 500 e- (ns) | at most 25 | 24.6 (from 21.4) | slow_hot | met |
| smallest ToT step over 1 to 100 ke- (ns) | at least 1 | 284 | typical | met |
| ToT at 100 ke- (us) | 8.8 to 13.2 | 9.60 to 9.98 | typical | met |
| false hits under 20 mV of 40 MHz ripple | 0 | 0 | every corner | met |
| idle power (uW) | at most 15 | 11.0 | typical | met |
| phase margin of the CSA loop (deg) | at least 60 | 85.6 | slow_cold | met |
| start-up settling (us) | at most 1000 | 429 (from 178) | slow_cold, 1 nA | met |
| function errors, typical and every corner | 0 | 0 | every corner | met |
| Verilog-A model ToT at 10 ke- (%) | at most 5 | | | not built, pending |
| hysteresis at OUT, codes 0, 8, 15 (e-) | at most 350 | 429 (331 at typical) | slow_hot; slow_cold 352 | missed, pending |

The last row is the project's own: the hysteresis must stay below the 500 e- threshold with
margin at every trim code. Open items are listed in `signoff/pending`, which CI prints.

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` writes the xschem netlists into `build/`. `make test` runs the Python tests and then
`signoff run signoff/pixel.toml`, which simulates every bench at every corner. `make sim BENCH=toa`
runs one bench at the typical corner while designing. The tools come from the machine: ngspice,
xschem, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command that this project
needs. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` says
that every failing item stands in `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `preamp` (with `csa` and `krummenacher`), `disc` and `trim_dac` |
| `spice/pixel.spice` | the pixel above the leaf cells, with the bump-pad load |
| `benches/` | one ngspice deck for each figure, and the shared fixtures |
| `benches/block/` | a bench for each leaf cell alone, at typical |
| `pixfe/` | measurements and the trim search, in Python |
| `tests/` | pytest tests of the measurements and of the sensor fixture |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review table and the design notes |
