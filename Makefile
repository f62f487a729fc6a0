# Aarxo: whole circuit at the typical corner, tests, and the full sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON ?= python3

export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_CACHE_DIR := 1

# pip refuses a system Python's site folder unless told
PIP_INSTALL = $(PYTHON) -m pip install -q $(1) 2>/dev/null || $(PYTHON) -m pip install -q --break-system-packages $(1)

.PHONY: all kit simulator numpy pytest-package test pytest signoff layout crossings pending clean logic-tools trim-flow

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/gds/xo_core.gds build/gds/fvf_mirror.gds

# The whole circuit on transistors at tt, both crystal ESRs, no mismatch
all: kit simulator numpy layout
	signoff sim signoff/aarxo.toml osc rneg --corner tt --samples 0 -j $(JOBS)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must point at the folder that holds sky130A"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "$(PDK_ROOT)/sky130A has no combined ngspice models"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH: it is the sign-off tool this project needs"; exit 1; }

simulator:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }

logic-tools:
	@command -v verilator >/dev/null || { apt-get update -qq && apt-get install -y -qq verilator; }
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }

numpy:
	@$(PYTHON) -c "import numpy" 2>/dev/null || { $(call PIP_INSTALL,numpy); }

pytest-package:
	@$(PYTHON) -c "import pytest" 2>/dev/null || { $(call PIP_INSTALL,pytest); }

# What CI runs: the measurement scripts' tests, then every configuration's sign-off
test: pytest signoff

# Drawn blocks, one Magic script each, and the mirror's netlist with its
# fingers joined for the macro's benches
layout: $(LAYOUTS) build/merged/fvf_mirror.spice

build/gds/%.gds: layout/%.tcl
	@command -v magic >/dev/null || { echo "magic is not on PATH: the drawn blocks need it"; exit 1; }
	@mkdir -p build/gds
	$(MAGIC) $< > build/gds/$*.log 2>&1 || { tail -n 20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@ (see build/gds/$*.log)"; exit 1; }

build/merged/fvf_mirror.spice: build/gds/fvf_mirror.gds layout/merge_fingers.py
	signoff extract signoff/fvf_mirror.toml fvf_mirror
	@mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/fvf_mirror.spice $@

pytest: numpy pytest-package
	$(PYTHON) -m pytest -q tests

signoff: kit simulator numpy layout logic-tools
	mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config ended in: $$verdict"; status=1;; esac; \
	done; exit $$status

# Each block's bench at the crossings outside the sign-off corners, not run by CI
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,ff_rc_high,ss_rc_low
CROSSING_BENCHES := osc rneg mirror_noise mirror_loops mirror_supply power_up amp_loop bank squarer

crossings: kit simulator numpy layout
	mkdir -p build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(JOBS) --out build/crossings 2>&1 | tee build/crossings.log
	$(PYTHON) crossings/report.py build/crossings build/crossings.log > doc/crossings.md

# A crystal stop and restart in regulation at two corners, not run by CI
RESTART_CORNERS := tt,ss_cold

.PHONY: restart
restart: kit simulator numpy layout
	mkdir -p build
	signoff sim doc/restart.toml restart --corner $(RESTART_CORNERS) --samples 0 -j 2 \
	  --out build/restart 2>&1 | tee build/restart.log
	$(PYTHON) doc/restart_report.py build/restart build/restart.log --corners $(RESTART_CORNERS) \
	  --out doc/restart.md

# The trim logic through the stock OpenROAD flow, kept in build/trim_flow
trim-flow: logic-tools
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it must point at the OpenROAD flow's folder"; exit 1; }
	$(PYTHON) benches/trim_flow.py --work build/trim_flow

# The datasheet's curves from runs at tt, not run by CI
# The amplitude plot reads a whole sign-off run's values.csv, or the one that
# AMPLITUDE_VALUES names, or else the osc runs of an unfinished whole run; the
# frequency plot reads the model bench's log.
.PHONY: plots matplotlib
PLOT_RUNS := build/plots
AMPLITUDE_VALUES ?= build/signoff/aarxo/spec/values.csv
OSC_RUNS ?= build/signoff/aarxo/spec
MODEL_LOG ?= build/signoff/aarxo/spec/model/tt/command.log
AMPLITUDE_SOURCE = $(if $(wildcard $(AMPLITUDE_VALUES)),--values $(AMPLITUDE_VALUES),$(if $(wildcard $(OSC_RUNS)/osc),--osc-runs $(OSC_RUNS)))

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { $(call PIP_INSTALL,matplotlib); }

plots: kit simulator numpy matplotlib layout
	signoff sim doc/plots.toml plot_mirror plot_startup --corner tt --samples 0 -j 2 --out $(PLOT_RUNS)
	$(PYTHON) doc/plots.py --mirror-run $(PLOT_RUNS)/spec/plot_mirror/tt --startup-run $(PLOT_RUNS)/spec/plot_startup/tt \
	  $(AMPLITUDE_SOURCE) --model-log $(MODEL_LOG)
	@test -n "$(AMPLITUDE_SOURCE)" || echo "note: no whole run in $(OSC_RUNS), so doc/amplitude_esr.png was not redrawn"

# Supply current block by block at tt, beside the osc bench's own, not run by CI
.PHONY: supply-split
SPLIT_RUNS := build/supply_split
SPLIT_CODES ?= 32,46

supply-split: kit simulator numpy layout
	$(PYTHON) doc/supply_split.py deck --out build/supply_split.sp
	signoff sim doc/supply_split.toml supply_split supply_osc --corner tt --samples 0 --at code=$(SPLIT_CODES) \
	  -j 2 --out $(SPLIT_RUNS)
	$(PYTHON) doc/supply_split.py table --split-runs $(SPLIT_RUNS)/spec/supply_split --osc-runs $(SPLIT_RUNS)/spec/supply_osc

pending:
	@cat signoff/pending

clean:
	rm -rf build
