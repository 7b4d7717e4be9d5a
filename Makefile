# Pixel front end: netlists, tests and sign-off

CELLS := preamp disc trim_dac
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CORNER ?= typical

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all packages netlists model layout picture test pytest signoff sim blocks crossings double-pulse coupling ground-bounce pair linearity scan trim-corners curves sensor-cap large-hit plots sensor-cap-plot model-plots clean

all: packages netlists model layout

# the Python packages that the benches and tests import, once per change of the list
packages: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(CELLS:%=build/%.spice)

model: build/pixel_fe.osdi

build/pixel_fe.osdi: model/pixel_fe.va
	@mkdir -p build
	openvaf $< -o $@

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $<

# the committed pictures of the layouts
picture: $(CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd png=$@

# xschem needs its own folder in HOME, or some runs exit 1 with no netlist
build/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/preamp.toml
	signoff run signoff/disc.toml
	signoff run signoff/trim_dac.toml
	signoff run signoff/pixel.toml

# one bench at one corner, while designing: make sim BENCH=toa CORNER=typical
sim: netlists layout
	signoff sim signoff/pixel.toml $(BENCH) --corner $(CORNER)

# each leaf cell's own bench at typical, outside sign-off; logs in build/block
blocks: netlists
	@for bench in $(CELLS); do \
	  mkdir -p build/block/$$bench && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/block/$$bench/ && \
	  (cd build/block/$$bench && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/block/$$bench.sp > ../$$bench.log 2>&1) && \
	  echo "$$bench: build/block/$$bench.log" || exit 1; \
	done

# the block benches at the crossings outside the corners, with the extracted preamplifier and the
# other blocks' schematics; results in build/crossings
crossings: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.crossings 4

# a 1 ke- hit 2 to 50 us after a 30 ke- or 100 ke- hit, at typical and slow_hot; results in build/double-pulse
double-pulse: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.double_pulse 2

# the function sequence and single hits with 0 to 200 aF from HIT to IN, at typical, slow_hot and fast_hot;
# results in build/coupling
coupling: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.coupling 2

# a 40 MHz square bounce on VSSA against the sensor's return, stepped up to the first false hit at
# typical and slow_hot; results in build/ground-bounce
ground-bounce: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.ground_bounce 2

# two neighbours on one column: crosstalk through Cip and the shared lines; results in build/pair
pair: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.pair 2

# the 30-sample trim search at the hot corners and with 1 nA of leakage; results in build/trim-corners
trim-corners: netlists layout
	signoff sim signoff/pixel.toml trim --corner slow_hot,fast_hot -j 4 --out build/trim-corners/hot
	signoff sim signoff/pixel.toml trim --corner typical --at ileak=1e-9 -j 4 --out build/trim-corners/leakage

# ToT, time of arrival and leakage curves on transistors with the extracted preamplifier, CSVs in build/curves
curves: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.curves 2

# gain, ENC and time of arrival at 25 to 150 fF of sensor, at typical and slow_hot; results in build/sensor-cap
sensor-cap: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.sensor_cap 2

# IN and ToT under a 300 ke- hit against 100 ke-, at the four corners; results in build/large-hit
large-hit: netlists layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.large_hit 2

# ToT from 0.5 to 300 ke- and threshold scans on the Verilog-A model, with transistor points;
# results in build/linearity and build/scan
linearity: netlists model layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.linearity linearity 4

scan: netlists model layout
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m pixfe.linearity scan 4

# the committed datasheet pictures, from the curves and a sign-off values.csv
VALUES ?= build/signoff/pixel/spec/values.csv

plots:
	$(PYTHON) -m pixfe.plots $(VALUES)

# the sensor capacitance picture, from make sensor-cap
sensor-cap-plot:
	$(PYTHON) -m pixfe.plots sensor-cap

# the model's pictures, from make linearity and make scan
model-plots:
	$(PYTHON) -m pixfe.plots model

clean:
	rm -rf build
