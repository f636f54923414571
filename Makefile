# Jarrow: a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2.
# The sign-off is the machine's `signoff` command; these targets build, simulate and record.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jarrow.toml
VDD ?= 1.08
CORNER ?= slow
CORNERS := typ slow fast sf_cold fs_hot

.PHONY: all setup benches check-generated typ corners seq model column yield yield-mc test ci clean

all: typ

# Python packages the project imports (numpy, scipy, matplotlib, pytest), from the registry.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole-macro bench decks, from scripts/pattern.py (generated files, committed).
benches:
	$(PYTHON) scripts/gen_benches.py

check-generated:
	$(PYTHON) scripts/gen_benches.py --check
	$(PYTHON) scripts/gen_seq.py --check

# The main job: write and read checkerboard and inverse through the whole macro at typical.
typ: setup
	$(SIGNOFF) sim $(CONFIG) macro --corner typ

# The same at every corner, and the mismatch runs (recorded under runs/ by hand).
corners: setup
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) macro --corner $$c || exit 1; done
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) sa_offset --corner $$c --samples 50 || exit 1; done
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) hold_snm --corner $$c --samples 30 || exit 1; done

# The sequencer: netlist from the RTL, and its Icarus bench.
seq:
	$(PYTHON) scripts/gen_seq.py
	sh tests/seq/run_icarus.sh

model column yield-mc:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# Importance sampling on the schematic column; appends its record to runs/yield.csv.
yield: setup
	$(PYTHON) scripts/yield.py --vdd $(VDD) --corner $(CORNER) --workers $(or $(WORKERS),2) $(if $(MAX_SIMS),--max-sims $(MAX_SIMS))

test: setup
	$(PYTHON) -m pytest -q tests

# What .ci/run runs: tests, the generated files, sign-off on each configuration, the pending list.
ci: test check-generated
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$cfg || status=1; \
	done; \
	echo "== signoff/pending (what is not met or not built yet) =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
