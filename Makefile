# Pixel front end: netlists, tests and sign-off

CELLS := preamp disc trim_dac
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
# the Python packages live in a virtual environment under build/, made with the system's python3
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= typical
JOBS ?= 2

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all packages netlists model layout picture test pytest signoff sim blocks studies crossings double-pulse coupling ground-bounce pair linearity scan trim-corners curves sensor-cap large-hit count-rate plots clean

all: packages netlists model layout

# the Python packages that the benches and tests import, once per change of the list
packages: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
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

pytest: packages
	$(PYTHON) -m pytest -q tests

signoff: packages netlists layout
	signoff run signoff/preamp.toml
	signoff run signoff/disc.toml
	signoff run signoff/trim_dac.toml
	signoff run signoff/pixel.toml

# one bench at one corner, while designing: make sim BENCH=toa CORNER=typical
sim: packages netlists layout
	signoff sim signoff/pixel.toml $(BENCH) --corner $(CORNER)

# each leaf cell's own bench at typical, outside sign-off; logs in build/block
blocks: netlists
	@for bench in $(CELLS); do \
	  mkdir -p build/block/$$bench && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/block/$$bench/ && \
	  (cd build/block/$$bench && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/block/$$bench.sp > ../$$bench.log 2>&1) && \
	  echo "$$bench: build/block/$$bench.log" || exit 1; \
	done

# The studies run through signoff sim on signoff/studies.toml, which takes the cells, corners and
# benches of signoff/pixel.toml and adds the crossings and the study decks. Each leaves its runs,
# results.csv, results.txt and a picture in its own folder under build/.
STUDY_DEPS := packages netlists layout

# the shortest bench of each block at the crossings outside the corners
crossings: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.crossings $(JOBS)

# a 1 ke- hit 2 to 50 us after a 30 ke- or 100 ke- hit, at typical and slow_hot
double-pulse: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.double_pulse $(JOBS)

# the function sequence and single hits with 0 to 200 aF from HIT to IN, at typical, slow_hot and fast_hot
coupling: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.coupling $(JOBS)

# a 40 MHz square bounce on VSSA against the sensor's return, stepped up to the first false hit
ground-bounce: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.ground_bounce $(JOBS)

# two neighbours on one column: crosstalk through Cip and the shared lines
pair: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.pair $(JOBS)

# ToT, time of arrival and leakage curves
curves: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.curves $(JOBS)

# gain, ENC and time of arrival at 25 to 150 fF of sensor, at typical and slow_hot
sensor-cap: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.sensor_cap $(JOBS)

# IN and ToT under a 300 ke- hit against 100 ke-, at the four corners
large-hit: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.large_hit $(JOBS)

# Poisson trains of 13.5 ke- hits from 10 kcps to 1 Mcps: counted fraction and baseline shift
count-rate: $(STUDY_DEPS)
	$(PYTHON) -m pixfe.count_rate $(JOBS)

# ToT from 0.5 to 300 ke- and threshold scans on the Verilog-A model, with transistor points
linearity: $(STUDY_DEPS) model
	$(PYTHON) -m pixfe.linearity linearity $(JOBS)

scan: $(STUDY_DEPS) model
	$(PYTHON) -m pixfe.linearity scan $(JOBS)

# the 30-sample trim search at the hot corners and with 1 nA of leakage
trim-corners: $(STUDY_DEPS)
	signoff sim signoff/pixel.toml trim --corner slow_hot,fast_hot -j 4 --out build/trim-corners/hot
	signoff sim signoff/pixel.toml trim --corner typical --at ileak=1e-9 -j 4 --out build/trim-corners/leakage

studies: crossings double-pulse coupling ground-bounce pair curves sensor-cap large-hit count-rate linearity scan

# the datasheet's pictures in doc/, from the studies' CSVs and a sign-off values.csv
VALUES ?= build/signoff/pixel/spec/values.csv

plots: packages
	$(PYTHON) -m pixfe.plots $(VALUES)

clean:
	rm -rf build
