# LAVRA build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lavra.toml

RTL := rtl/lavra_sar.sv rtl/lavra_ctrl.sv
COSIM := build/rtl/lavra_cosim.vvp
STIMULI := build/stimulus/fast.inc build/stimulus/precise.inc build/stimulus/modes.inc
MODEL := model/lavra_model.sv model/lavra_model_core.sv model/lavra_model_params.sv
DRIVERS := build/model/lavra_transitions_tb.vvp build/model/lavra_codes_tb.vvp build/model/lavra_sine_tb.vvp
MODEL_PARAMS := tests/cases/model_nominal.params

.PHONY: all rtl stimulus model model-verilator unit logic test signoff check convert gate layout layout-png crossings trim-corners budget flow datasheet clean

all: rtl stimulus layout model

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

# REAL-NUMBER MODEL AND ITS DRIVERS
model: $(DRIVERS)

build/model/%.vvp: model/%.sv $(MODEL) $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s $* -o $@ $(MODEL) model/$*.sv $(RTL)

# Both simulators must write the same transitions, to the last digit. The C++ compile keeps
# every real operation rounded on its own, as Icarus does.
build/model/verilator/lavra_transitions_tb: model/lavra_transitions_tb.sv $(MODEL) $(RTL)
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -j 2 -CFLAGS -ffp-contract=off --top-module lavra_transitions_tb \
	  -Mdir $(@D) -o lavra_transitions_tb $(MODEL) model/lavra_transitions_tb.sv $(RTL)

model-verilator: build/model/verilator/lavra_transitions_tb build/model/lavra_transitions_tb.vvp
	rm -f build/model/transitions_verilator.txt build/model/transitions_icarus.txt
	build/model/verilator/lavra_transitions_tb +params=$(MODEL_PARAMS) +out=build/model/transitions_verilator.txt
	vvp -n build/model/lavra_transitions_tb.vvp +params=$(MODEL_PARAMS) +out=build/model/transitions_icarus.txt
	cmp build/model/transitions_verilator.txt build/model/transitions_icarus.txt

# PROJECT TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The logic bench and the reset test around the model, compiled afresh on every run.
logic:
	$(PYTHON) benches/logic.py --check

test: unit logic

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

check:
	bash scripts/check.sh

# CONVERSION AT THE TYPICAL CORNER
# signoff sim exits 1 when a row of the bench is missed, so its status is not the
# test here. The run's folder is removed first, and the step fails when the post
# script left no code error in its log; a missing or extra code prints as a
# full-scale code error, and the model's codes stand beside the transistors'.
convert: all
	for bench in fast precise; do \
	  rm -rf build/signoff/lavra.sim.$$bench; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	  log=build/signoff/lavra.sim.$$bench/spec/$$bench/tt/post.log; \
	  grep -q "^code_error_lsb" $$log || exit 1; \
	  cat $$log; \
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

# TRIM RANGE AT EACH CORNER
# CI runs the trim bench's mismatch samples at tt alone. This runs them at every locked corner,
# once after a change of the comparator, for the range in untrimmed sigma and the drift of the
# code chosen at 27 C that the design notes record. signoff sim exits 1 when a row of the bench is
# missed, and judges every row of the bench at the corner it is given, so offset_held, printed at
# the 27 C corner alone, reads "not measured" at the other two; the test of a run is its logs.
TRIM_CORNERS := tt slow_cold fast_hot

trim-corners:
	@mkdir -p build/trim
	for corner in $(TRIM_CORNERS); do \
	  rm -rf build/trim/$$corner; \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 24 --out build/trim/$$corner 2>&1 | tee build/trim/$$corner.txt; \
	  [ $${PIPESTATUS[0]} -ne 2 ] || exit 1; \
	done
	$(PYTHON) scripts/trim_range.py $(addprefix build/trim/,$(TRIM_CORNERS))

# ERROR BUDGET AT THE ENDS OF THE FAST RANGE
# The model is characterised at the nominal sample with each source, one run after the other, at
# the locked corners and at the crossings of ss and ff with 1.08 V and 85 C. signoff sim exits 1
# when a row of the bench is missed, so the test of a run is its parameter file.
BUDGET_RUNS := $(CONFIG):tt $(CONFIG):slow_cold $(CONFIG):fast_hot \
  build/budget/crossings.toml:slow_hot build/budget/crossings.toml:fast_hot_low
BUDGET_BENCHES := model:1kohm model_50ohm:50ohm

budget: layout model
	@mkdir -p build/budget
	$(PYTHON) scripts/crossings.py build/budget/crossings.toml $(foreach pair,$(BUDGET_BENCHES),--bench $(firstword $(subst :, ,$(pair))))
	files=(); \
	for run in $(BUDGET_RUNS); do \
	  config=$${run%:*}; corner=$${run##*:}; \
	  for pair in $(BUDGET_BENCHES); do \
	    bench=$${pair%:*}; source=$${pair##*:}; out=build/budget/$$bench.$$corner; \
	    $(SIGNOFF) sim $$config $$bench --corner $$corner --samples 0 -j 1 --out $$out 2>&1 | tee $$out.txt; \
	    [ $${PIPESTATUS[0]} -ne 2 ] || exit 1; \
	    params=$$out/spec/$$bench/$$corner/model.params; \
	    [ -f $$params ] || { echo "budget: $$bench at $$corner wrote no $$params"; exit 1; }; \
	    files+=("$$corner.$$source=$$params"); \
	  done; \
	done; \
	$(PYTHON) scripts/budget.py --out build/budget "$${files[@]}"

# STOCK OPENROAD FLOW ON THE LOGIC
flow:
	$(PYTHON) benches/flow.py

# DATASHEET PLOTS AND FIGURES FROM THE LAST SIGN-OFF RUN
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/lavra doc/datasheet

clean:
	rm -rf build
