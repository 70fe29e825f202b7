# LAVRA build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lavra.toml

RTL := rtl/lavra_sar.sv rtl/lavra_ctrl.sv
COSIM := build/rtl/lavra_cosim.vvp
STIMULI := build/stimulus/fast.inc build/stimulus/precise.inc build/stimulus/modes.inc

.PHONY: all rtl stimulus unit rtl-test test signoff check convert gate clean

all: rtl stimulus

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

# INPUT GATE AT EACH CORNER
gate:
	@mkdir -p build/gate
	for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) gate --corner $$corner --out build/gate/$$corner | tee build/gate/$$corner.txt || exit 1; \
	done

clean:
	rm -rf build
