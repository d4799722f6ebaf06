# Sutiva build and checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/build
PYTHON ?= python3
NGSPICE := ngspice -b

.PHONY: all build typical sizing test unit signoff clean offset-spread

all: build typical

build: python-packages sizing sequencer-cosim layout

# Python packages of requirements.txt, installed once for each change of the list
.PHONY: python-packages
python-packages: build/.requirements

build/.requirements: requirements.txt
	mkdir -p build
	@echo "python: installing the packages of requirements.txt"
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

include mk/sequencer.mk
include mk/layout.mk

# kit start-up file for decks run by hand
build/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	mkdir -p build
	cp $< $@
	echo "set num_threads=1" >> $@

# gm/ID tables and their plot
sizing: build/sizing/gmid_tables.csv

build/sizing/gmid_tables.csv: sizing/gmid.sp sizing/gmid.py build/.spiceinit | build/.requirements
	mkdir -p build/sizing
	@echo "sizing: sweeping sg13_hv devices"
	$(NGSPICE) sizing/gmid.sp > build/sizing/gmid.log 2>&1
	$(PYTHON) sizing/gmid.py build/sizing --plot doc/plots/gmid.png

# main testbenches at the typical corner, with their results table
TYPICAL_BENCHES := dc ac loop noise power
typical: build
	signoff sim signoff/sutiva.toml $(TYPICAL_BENCHES) --corner tt
	@cat build/signoff/sutiva.sim.$(subst $(eval ) ,+,$(TYPICAL_BENCHES))/spec/table.md

# own measurement code
unit: python-packages
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the open items are printed first, the verdict last
signoff: build
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff: running $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build

SIGNOFF_RUN ?= build/signoff/sutiva

# untrimmed offset over 50 mismatch samples at tt, outside CI
offset-spread: build
	signoff sim signoff/sutiva.toml trim --corner tt --samples 50 --at temp=27 --at vdd=3.3 --out build/offset_spread

# pulse overshoot, settling and bandwidth against A1's unity-gain frequency, on the model of a finished sign-off run
.PHONY: a1-sweep
a1-sweep: python-packages
	$(PYTHON) model/a1_sweep.py $(SIGNOFF_RUN)/spec/model/tt/model_params.json

# wire loads of the top cell, from the extracted macro less its extracted leaves
# Give each extraction a log folder of its own, because the default one is the
# sign-off run's folder and is emptied first.
JOBS ?= 3
.PHONY: wire-loads
wire-loads: python-packages layout
	signoff extract signoff/sutiva_macro.toml sutiva -j $(JOBS) --out build/wire_loads/macro
	signoff extract signoff/sutiva.toml -j $(JOBS) --out build/wire_loads/leaves
	$(PYTHON) layout/wire_loads.py

# start points of the trim bench's operating points, solved in a trim run folder of a finished sign-off run
TRIM_RUN ?= $(SIGNOFF_RUN)/spec/trim/tt_temp_27_vdd_3.3_sample_1
.PHONY: trim-start
trim-start: python-packages build/.spiceinit
	$(PYTHON) benches/trim_start.py $(TRIM_RUN)

# datasheet plots, read from a finished sign-off run
.PHONY: datasheet
datasheet: python-packages
	$(PYTHON) doc/datasheet_plots.py $(SIGNOFF_RUN)
