# chronosettle build, main job and tests

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/chronosettle.toml

.PHONY: all venv budget encoder layout pairs plots ramp crossed flow datasheet test pytest signoff clean

all: budget encoder ramp

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# budget model: device fit, then the op-amp point at ss
build/budget/coefficients.json: model/characterise.sp model/characterise.py $(VENV)/.done
	$(PY) model/characterise.py --deck model/characterise.sp --out build/budget

budget: build/budget/coefficients.json
	$(PY) model/budget.py --design model/budget.toml --coefficients build/budget/coefficients.json --out build/budget/budget.json

# encoder: Yosys onto sky130_fd_sc_hd, then a SPICE netlist of kit cells
build/encoder/encoder.json: rtl/encoder.sv scripts/encoder.ys
	mkdir -p build/encoder
	yosys -q -s scripts/encoder.ys > build/encoder/yosys.log

build/encoder/encoder.sp: build/encoder/encoder.json scripts/encoder_spice.py
	$(PYTHON) scripts/encoder_spice.py --json build/encoder/encoder.json --out build/encoder/encoder.sp

encoder: build/encoder/encoder.sp

# drawn blocks: each layout/BLOCK.tcl runs in Magic from build/layout and writes BLOCK.gds there
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -s $@

layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_BLOCKS))

# node pairs of the overstress testbenches, rewritten from the schematics they simulate
KICKBACK_NETLISTS := spice/subadc.sp spice/comparator.sp spice/comparator_phases.sp spice/ladder.sp
pairs:
	$(PYTHON) scripts/overstress_pairs.py
	$(PYTHON) scripts/overstress_pairs.py --deck benches/kickback.sp $(KICKBACK_NETLISTS)

# committed picture of the drawn core, from a Python that has the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plots: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py

# main job: the whole stage converting a slow ramp at tt
ramp: encoder layout
	signoff sim $(CONFIG) ramp --corner tt
	grep "^ramp step" build/signoff/chronosettle.sim.ramp/spec/ramp/tt/command.log

pytest: $(VENV)/.done budget encoder
	$(PY) -m pytest -q tests

# every configuration in signoff/; each block's own run judges its layout
# The block runs go alongside the whole stage's, whose last long decks leave cores idle, and their
# logs are printed once all have ended so that no two verdict lines mix.
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: budget encoder layout
	mkdir -p build/logs
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# crossed corners, outside CI: each block's shortest bench at the crossings of the ranges
CROSSED := ss_cold_lowrc ss_hot_low ss_cold_high ff_hot_low_highrc ff_cold_high sf_cold fs_hot
CROSSED_BENCHES := opamp_gain cap_ratio cmfb_block switch_r comparator thresholds settle overstress bias_startup

crossed: budget encoder layout
	mkdir -p build/crossed
	for corner in $(CROSSED); do \
	  signoff sim signoff/extra/crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 0 -j 1 --out build/crossed/$$corner \
	    > build/crossed.$$corner.log 2>&1 & \
	done; wait
	grep -h "^[a-z_0-9]* [a-z_0-9]*:" build/crossed.*.log

# the datasheet's curves, from the run folders of the last signoff run
datasheet:
	$(PY) scripts/datasheet_plots.py

# encoder through the stock OpenROAD flow, as the flow bench runs it
flow:
	$(PYTHON) scripts/encoder_flow.py

test: pytest signoff

clean:
	rm -rf build spec
