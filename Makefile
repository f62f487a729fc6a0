# Aarxo: whole circuit at the typical corner, tests, and the full sign-off

CONFIG := signoff/aarxo.toml
JOBS ?= $(shell nproc)

.PHONY: all tools test pytest signoff pending clean layout

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/gds/xo_core.gds build/gds/fvf_mirror.gds

# The whole circuit on transistors at tt, both crystal ESRs, no mismatch
all: tools layout
	signoff sim $(CONFIG) osc rneg --corner tt --samples 0 -j $(JOBS)

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must point at the folder that holds sky130A"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "$(PDK_ROOT)/sky130A has no combined ngspice models"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH: it is the sign-off tool this project needs"; exit 1; }
	@python3 -c "import numpy, pytest" 2>/dev/null || { echo "python3 needs numpy and pytest (pip install numpy pytest)"; exit 1; }

# What CI runs: the measurement scripts' tests, then every check of signoff
test: pytest signoff

# Drawn blocks, one Magic script each
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	$(MAGIC) $< > build/gds/$*.log 2>&1 || { tail -n 20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@ (see build/gds/$*.log)"; exit 1; }

pytest: tools
	python3 -m pytest -q tests

signoff: tools layout
	mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.log; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off ended in: $$verdict"; exit 1;; esac

pending:
	@cat signoff/pending

clean:
	rm -rf build
