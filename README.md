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

RESULTS_TABLE

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` writes the xschem netlists into `build/` and draws the preamplifier into
`build/gds/preamp.gds` with its KLayout script. `make test` runs the Python tests, then
`signoff run signoff/preamp.toml` (DRC, LVS, extraction and the gain row of the drawn cell) and
`signoff run signoff/pixel.toml`, which simulates every bench at every corner with the extracted
preamplifier. `make sim BENCH=toa` runs one bench at the typical corner while designing.
`make crossings` and `make trim-corners` run the longer checks outside CI, whose results stand
in `doc/design_notes.rst`. The tools come from the machine: ngspice, xschem, KLayout, Magic,
Netgen, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command that this
project needs. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF
OPEN` says that every failing item stands in `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `preamp` (with `csa` and `krummenacher`), `disc` and `trim_dac` |
| `layout/` | the KLayout script that draws the preamplifier, and the one that pictures it |
| `spice/pixel.spice` | the pixel above the leaf cells, with the bump-pad load |
| `benches/` | one ngspice deck for each figure, and the shared fixtures |
| `benches/block/` | a bench for each leaf cell alone, at typical |
| `pixfe/` | measurements, the trim search and the crossing runs, in Python |
| `tests/` | pytest tests of the measurements and of the sensor fixture |
| `tests/faults/` | the planted faults, as patches that sign-off applies to a copy |
| `signoff/` | the two sign-off configurations, the locked limits and the open items |
| `doc/` | the design review table, the design notes and the layout picture |
