# LAVRA build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lavra.toml

RTL := rtl/lavra_sar.sv rtl/lavra_ctrl.sv
COSIM := build/rtl/lavra_cosim.vvp
STIMULI := build/stimulus/fast.inc build/stimulus/precise.inc build/stimulus/modes.inc

.PHONY: all rtl stimulus unit rtl-test test signoff check convert gate layout layout-png crossings clean

all: rtl stimulus layout

# LOGIC FOR THE WHOLE-CIRCUIT DECKS
rtl: $(COSIM)

$(COSIM): benches/lavra_cosim.v $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s lavra_cosim -o $@ benches/lavra_cosim.v $(RTL)

# STIMULI FROM THE KNOWN INPUTS
stimulus: $(STIMULI)

build/stimulus/%.inc: tests/cases/%.txt benches/stimulus.py
	@mkdir -p $(@D)
	$(PYTHON) benches/stimulus.py $* > $@.tmp && mv $@.tmp $@

# PROJECT TESTS
unit:
	$(PYTHON) -m pytest -q tests

rtl-test: build/rtl/lavra_ctrl_tb.vvp
	vvp -n $<

build/rtl/lavra_ctrl_tb.vvp: tests/rtl/lavra_ctrl_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s lavra_ctrl_tb -o $@ tests/rtl/lavra_ctrl_tb.sv $(RTL)

test: unit rtl-test

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

check:
	bash scripts/check.sh

# CONVERSION AT THE TYPICAL CORNER
# signoff sim exits 1 while a row of the bench stays unmeasured (model_agrees_*,
# pending until the model exists), so its status is not the test here. The run's
# folder is removed first, so the codes step fails when the run left no codes file;
# a missing or extra code prints as a full-scale code error.
convert: all
	for bench in fast precise; do \
	  rm -rf build/signoff/lavra.sim.$$bench; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	  SIGNOFF_VDD=1.2 SIGNOFF_DIR=build/signoff/lavra.sim.$$bench/spec/$$bench/tt $(PYTHON) benches/codes.py $$bench || exit 1; \
	done

# LAYOUT OF THE ARRAYS
layout: build/layout/lavra_cdac.gds

build/layout/lavra_cdac.gds: scripts/layout/lavra_cdac.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/layout/lavra_cdac.py $@

layout-png: build/layout/lavra_cdac.gds
	$(PYTHON) scripts/layout/png.py $< doc/lavra_cdac_layout.png

# INPUT GATE AT EACH CORNER
gate:
	@mkdir -p build/gate
	for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) gate --corner $$corner --out build/gate/$$corner | tee build/gate/$$corner.txt || exit 1; \
	done

# BLOCK BENCHES AT THE CROSSINGS OF THE RANGES
# A missed row or a voided run is recorded and the loop goes on. Only a configuration that
# signoff cannot read (exit 2) stops it.
CROSSINGS := slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs slow_hot fast_cold

crossings: layout
	@mkdir -p build/crossings
	$(PYTHON) scripts/crossings.py build/crossings/crossings.toml
	TIMEFORMAT='wall time %R s'; \
	for corner in $(CROSSINGS); do \
	  for bench in gate comparator trim noise; do \
	    { time $(SIGNOFF) sim build/crossings/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/$$bench.$$corner; } 2>&1 | tee build/crossings/$$bench.$$corner.txt; \
	    [ $${PIPESTATUS[0]} -ne 2 ] || exit 1; \
	  done; \
	done

clean:
	rm -rf build
