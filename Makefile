# chronosettle build, main job and tests

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/chronosettle.toml

.PHONY: all venv budget encoder ramp test pytest signoff clean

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

# main job: the whole stage converting a slow ramp at tt
ramp: encoder
	signoff sim $(CONFIG) ramp --corner tt
	grep "^ramp step" build/signoff/chronosettle.sim.ramp/spec/ramp/tt/command.log

pytest: $(VENV)/.done budget encoder
	$(PY) -m pytest -q tests

signoff: budget encoder
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build spec
