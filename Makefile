SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff starts the benches in the order of the specification's rows, in which the flow and the
# idle bench come last, so it gets a job for every core: with fewer, both waited about 20 minutes
# behind the threshold samples before they started.
SIGNOFF_JOBS := $(shell nproc)
# The logic flow runs inside signoff run as one of those jobs, on three quarters of the cores
# (at least two), because its detailed routing is the longest single stretch of the run.
FLOW_CORES := $(shell n=$$(nproc); echo $$((n * 3 / 4 > 2 ? n * 3 / 4 : 2)))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
SYMBOLS := $(wildcard xschem/*.sym)
RTL := $(wildcard rtl/*.sv)

.PHONY: all venv netlists rtl layout flow lane idle benches characterise wakeup crossed measured-parts seeds lms-map test pytest signoff plots clean

all: venv netlists rtl layout

# PYTHON
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# NETLISTS
netlists: $(NETLISTS)

# A parent netlist carries copies of its children, so each netlist is remade after any schematic changes.
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(SYMBOLS) xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# LOGIC
rtl: build/rtl/rx_datapath.vvp build/rtl/rx_logic_synth.log

# rx_datapath is the lane's replay top and stands beside rx_logic, so both are linted.
build/rtl/lint.ok: $(RTL)
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	verilator --lint-only -Wall --top-module rx_datapath $(RTL)
	@touch $@

build/rtl/rx_datapath.vvp: $(RTL) benches/replay_tb.sv build/rtl/lint.ok
	iverilog -g2012 -Wall -Wno-timescale -s replay_tb -o $@ $(RTL) benches/replay_tb.sv

build/rtl/rx_logic_synth.log: $(RTL) build/rtl/lint.ok
	TMPDIR=/tmp yosys -q -l $@.part -p 'read_slang $(RTL); synth -top rx_logic; stat'
	@mv $@.part $@
	@grep -E '^ +[0-9]+ cells$$' $@ | tail -1

# LOGIC FLOW
# rx_logic through the kit's OpenROAD flow into build/flow, on all cores unless NUM_CORES says
# otherwise, then its slack, route violations, derate and cells. signoff run runs it too.
flow: venv netlists rtl layout
	signoff sim signoff/figrix.toml flow --corner tt --out build/signoff/flow

# LAYOUT
layout: build/layout/flash_slice.mag

build/layout/flash_slice.mag: layout/flash_slice.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/flash_slice.tcl

# BENCHES
lane: venv netlists rtl layout
	signoff sim signoff/figrix.toml lane --corner $(CORNER)

# Idle current at CORNER, and at tt also the exit from idle on transistors
idle: venv netlists rtl layout
	signoff sim signoff/figrix.toml idle --corner $(CORNER)

benches: venv netlists layout
	$(PYTHON) benches/blocks.py

# CHARACTERISING RUNS
# Outside CI. The lane's tolerance against reltol=1e-4 takes about 12 CPU-minutes,
# the full interpolator sweep about 5.
characterise: venv netlists rtl layout
	signoff sim benches/characterise.toml lane_tolerance --corner tt
	signoff sim benches/characterise.toml pi_phase --corner tt

# Front-end wake-up at every corner and the input common-mode step, about 40 CPU-minutes
wakeup: venv netlists layout
	for corner in tt ss ff; do signoff sim benches/characterise.toml wakeup --corner $$corner || exit 1; done
	signoff sim benches/characterise.toml cm_step --corner tt

# Every short block bench at the crossings of the specification's ranges, about 30 CPU-minutes
CROSSINGS := ss_cold ff_hot_low_supply ss_low_passives ff_high_passives
CROSSED_BENCHES := return_loss resolve thresholds ctle track_hold pi_boundary
crossed: venv netlists layout
	for corner in $(CROSSINGS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed_corners.toml $$bench --corner $$corner --out build/signoff/crossed.$$bench.$$corner || exit 1; \
	done; done

# The model's timing margin for each part that the threshold bench measured at ss (note Measured
# parts): bench model at ss, the threshold bench's 30 mismatch samples at ss on two cores, then
# scripts/measured_parts.py over them, into build/measured_parts. About 17 minutes on 2 cores and
# 29 CPU-minutes (model 3, thresholds 13, the margins under one). signoff sim exits 1 on a missed
# row, and the model's drawn parts miss timing_margin at ss, so the script judges both runs' files.
MEASURED := build/measured_parts
measured-parts: venv netlists rtl layout
	@mkdir -p $(MEASURED)
	signoff sim signoff/figrix.toml model --corner ss --out $(MEASURED)/model \
	  || echo "# signoff sim exited $$? on a missed row or a failed bench; measured_parts.py judges the run's files"
	signoff sim signoff/figrix.toml thresholds --corner ss --samples 30 -j 2 --out $(MEASURED)/thresholds \
	  || echo "# signoff sim exited $$? on a missed row or a failed sample; measured_parts.py lists each failed sample"
	$(PYTHON) scripts/measured_parts.py --model $(MEASURED)/model/spec/model/ss \
	  --thresholds $(MEASURED)/thresholds/spec/thresholds --samples 30 | tee $(MEASURED)/parts.txt; \
	  exit $${PIPESTATUS[0]}

# Where the LMS and the lock centring settle on the model's statistical eye (note LMS map and lock
# centring): bench model at each corner into build/lms_map, then scripts/lms_map.py on each run's
# files. signoff sim exits 1 on a missed row, so the script judges each run's files.
LMS_MAP := build/lms_map
lms-map: venv netlists rtl layout
	@mkdir -p $(LMS_MAP)
	for corner in tt ss ff; do \
	  signoff sim signoff/figrix.toml model --corner $$corner --out $(LMS_MAP)/model_$$corner \
	    || echo "# signoff sim exited $$? on a missed row; lms_map.py judges the run's files"; \
	  $(PYTHON) scripts/lms_map.py $(LMS_MAP)/model_$$corner/spec/model/$$corner \
	    --png $(LMS_MAP)/map_$$corner.png | tee $(LMS_MAP)/$$corner.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

# The nominal and the worst drawn part of bench model at each corner, each trained again with noise
# seeds 1 to 20 on that run's front-end file (scripts/train_seeds.py), into build/seeds. Each corner
# is a run of bench model and then 40 trainings on four processes. signoff sim exits 1 on a missed
# row, so the script judges each run's files and lists every failed training.
SEEDS := build/seeds
seeds: venv netlists rtl layout
	@mkdir -p $(SEEDS)
	for corner in tt ss ff; do \
	  signoff sim signoff/figrix.toml model --corner $$corner --out $(SEEDS)/$$corner \
	    || echo "# signoff sim exited $$? at $$corner; train_seeds.py judges the run's files"; \
	done
	$(PYTHON) scripts/train_seeds.py --seeds 20 --work $(SEEDS)/training \
	  $(foreach corner,tt ss ff,$(SEEDS)/$(corner)/spec/model/$(corner)) | tee $(SEEDS)/seeds.txt; \
	  exit $${PIPESTATUS[0]}

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: venv netlists rtl layout
	@date -u +'== pytest from %T'
	$(PYTHON) -m pytest -q tests
	@date -u +'== pytest done at %T'

signoff: venv netlists rtl layout
	@for config in $(CONFIGS); do date -u +"== signoff run $$config from %T"; NUM_CORES=$(FLOW_CORES) signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; date -u +"== $$config done at %T"; done

# The bathtubs take the bench model at each corner, about 6 CPU-minutes each.
plots: venv netlists rtl layout
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_training.py
	for corner in tt ss ff; do signoff sim signoff/figrix.toml model --corner $$corner --out build/signoff/bathtub_$$corner || exit 1; done
	$(PYTHON) scripts/plot_bathtub.py $(foreach corner,tt ss ff,$(corner)=build/signoff/bathtub_$(corner)/spec/model/$(corner)) \
	  --caption "Model at tt, ss and ff on the block measurements with the extracted slice: bench model (signoff sim signoff/figrix.toml model --corner C), noise and jitter of its budget, each part's own taps held in ACTIVE at its own centred lock; solid the nominal part, dotted the worst of 30 self-trained parts about its own lock; the dashed line is the estimated BER of 1e-12. Drawn by scripts/plot_bathtub.py."
	signoff extract signoff/flash_slice.toml
	$${PYTHON_EXE:?names the KLayout Python of the kit, which draws the layout picture} scripts/plot_layout.py build/extracted/flash_slice.gds doc/plots/flash_slice_layout.png

clean:
	rm -rf build
