# Jarrow: a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2.
# The sign-off is the machine's `signoff` command; these targets build, simulate and record.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jarrow.toml
VDD ?= 1.08
CORNER ?= slow
CORNERS := typ slow fast sf_cold fs_hot

.PHONY: all setup benches check-generated ci-ref typ corners seq model layout layout-png column yield yield-mc write-margin sa-offset-200 crossings pd-short wake-ramp wake-phase read-stability read-short-mc test ci clean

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

# The main job: write and read checkerboard and inverse through the whole macro at typical
# (the drawn column built first: the macro simulates its extraction).
typ: setup layout
	$(SIGNOFF) sim $(CONFIG) macro --corner typ

# The same at every corner, and the mismatch runs (recorded under runs/ by hand).
corners: setup layout
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) macro --corner $$c || exit 1; done
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) sa_offset --corner $$c --samples 50 || exit 1; done
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) hold_snm --corner $$c --samples 30 || exit 1; done

# The sequencer: netlist from the RTL, and its Icarus bench.
seq:
	$(PYTHON) scripts/gen_seq.py
	sh tests/seq/run_icarus.sh

# The drawn column: Magic in batch runs layout/column.tcl (the kit's device generators) and writes
# build/layout/column.gds and one GDS per block. Never committed; CI builds it before sign-off.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^column: ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout: the script stopped early"; exit 1; }
	@test -s build/layout/column.gds && echo "layout: build/layout/column.gds"

# The layout picture in doc/ (committed; remake it after a layout change).
layout-png: layout
	$(PYTHON) scripts/plot_layout.py build/layout/column.gds doc/column_layout.png --rotate

# The column alone: DRC, LVS, extraction and its row (signoff/column.toml).
column: layout
	$(SIGNOFF) run signoff/column.toml

# The write margin (design review R2): the column's write at sf_cold with 30 mismatch samples,
# against the control's write delay; appends its record to runs/write_margin.csv. Not in CI.
write-margin: setup
	$(SIGNOFF) sim $(CONFIG) write_margin --corner sf_cold --samples 30 | tee build/write_margin.log
	$(PYTHON) scripts/record_sim.py write_margin sf_cold build/signoff/jarrow.sim.write_margin/spec runs/write_margin.csv

# The sense amplifier's offset on SA_N mismatch samples (default 200) at SA_CORNER (default fast,
# the largest sigma of the five corners on 50 samples), the drawn amplifier's extraction, JOBS
# workers; appends commit, corner, samples, mean, sigma, the 95% upper confidence limit of sigma
# (chi-square, n - 1 degrees of freedom), wall and CPU minutes to runs/sa_offset_200.csv
# (scripts/sa_offset_record.py). About 20 core-minutes. Not in CI.
SA_CORNER ?= fast
SA_N ?= 200
sa-offset-200: setup layout
	@mkdir -p build/sa_offset_200
	/usr/bin/time -f "%e %U %S" -o build/sa_offset_200/time \
	  $(SIGNOFF) sim $(CONFIG) sa_offset --corner $(SA_CORNER) --samples $(SA_N) -j $(JOBS) --out build/sa_offset_200/run \
	  > build/sa_offset_200/run.log 2>&1 || { tail -5 build/sa_offset_200/run.log; exit 1; }
	@tail -4 build/sa_offset_200/run.log
	$(PYTHON) scripts/sa_offset_record.py build/sa_offset_200/run/spec/sa_offset $(SA_CORNER) build/sa_offset_200/time runs/sa_offset_200.csv

# The crossings table (not in CI): each block's shortest bench once at the crossings of the
# specification's ranges that the locked corners leave out (scripts/crossings.toml), two
# workers under build/crossings/; writes runs/crossings.csv. About 65 core-minutes.
crossings: setup layout
	$(PYTHON) scripts/crossings.py $(foreach o,$(ONLY),--only $(o))

# Runs outside CI of whole-macro benches with no row (second review), each `signoff sim` at one
# corner in its own folder under build/, JOBS at a time (each run takes one core), each run's
# figures appended to its record in runs/ by scripts/sim_record.sh (scripts/record_sim.py).
JOBS ?= 2

# Case 4: PD withdrawn at each entry edge (bench/pd_short.sp; --at pd_edges: 1 after E0, 2 after
# E1, 3 after E2, 5 after two Park edges), at slow and fast: runs/pd_short.csv.
PD_SHORT_CORNERS ?= slow fast
PD_SHORT_EDGES ?= 1 2 3 5
WITHDRAW_1 := E0
WITHDRAW_2 := E1
WITHDRAW_3 := E2
WITHDRAW_5 := Park
pd-short: setup layout
	@mkdir -p build/pd_short && rm -f build/pd_short/*.done
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach c,$(PD_SHORT_CORNERS),$(foreach e,$(PD_SHORT_EDGES),build/pd_short/$(c)-$(e).done))

build/pd_short/%.done:
	sh scripts/sim_record.sh pd_short $(firstword $(subst -, ,$*)) build/pd_short/$* runs/pd_short.csv \
	  withdraw=$(WITHDRAW_$(lastword $(subst -, ,$*))) --at pd_edges=$(lastword $(subst -, ,$*))
	@touch $@

# Read stability (design review R19): bench/read_stab.sp (four reads of the drawn column, far and
# near cell, each value, and one cell's static read SNM) at fast and fs_hot with READ_STAB_N
# mismatch samples each, one `signoff sim` a corner (-j 1), JOBS at a time; one summary row a
# corner appended to runs/read_stability.csv (samples, flips, read SNM, bumps, wall and CPU
# minutes). WL_NS=X sets the wordline pulse (--at wl_ns=X; default the deck's). Not in CI.
READ_STAB_CORNERS ?= fast fs_hot
READ_STAB_N ?= 50
READ_STAB_STATS := --stat flips:sum --stat start_errors:sum --stat read_snm_mv:min,mean,sigma \
  --stat bump_max_mv:max --stat bump_far0_mv:max --stat bump_far1_mv:max \
  --stat bump_near0_mv:max --stat bump_near1_mv:max --stat wl_pulse_ns:min,max \
  --stat vvss_max_mv:max
read-stability: setup layout
	@mkdir -p build/read_stab && rm -f build/read_stab/*.done
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach c,$(READ_STAB_CORNERS),build/read_stab/$(c).done)

build/read_stab/%.done:
	RECORD_STATS="$(READ_STAB_STATS)" sh scripts/sim_record.sh read_stab $* build/read_stab/$* \
	  runs/read_stability.csv wl_ns=$(or $(WL_NS),deck) --samples $(READ_STAB_N) $(if $(WL_NS),--at wl_ns=$(WL_NS))
	@touch $@

# The mismatch short read (design review R18): bench/read_short.sp (the whole macro, one write and
# two reads, the drawn column's extraction) with READ_SHORT_MC_N mismatch samples at slow and at
# fast, each sample its own draw of every device (control, decoder, replica, columns), SIM_JOBS
# cores a corner: the spread of WL to SAE over the shared control, decoder and replica, and the
# split it leaves at the far column. One summary row a corner in runs/read_short_mc.csv. Not in
# CI: about 5 core-minutes a sample.
READ_SHORT_MC_CORNERS ?= slow fast
READ_SHORT_MC_N ?= 30
READ_SHORT_MC_STATS := --stat t_wl_sae_ns_6:min,mean,sigma --stat t_wl_sae_ns_7:min,mean,sigma \
  --stat split_mv_6:min,mean,sigma --stat split_mv_7:min,mean,sigma \
  --stat t_sae_wloff_ns_6:min,max --stat t_sae_wloff_ns_7:min,max \
  --stat t_access_ns:mean,max --stat errors:sum
read-short-mc: setup layout
	@mkdir -p build/read_short_mc && rm -f build/read_short_mc/*.done
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach c,$(READ_SHORT_MC_CORNERS),build/read_short_mc/$(c).done)

build/read_short_mc/%.done:
	SIM_JOBS=$(or $(SIM_JOBS),2) RECORD_STATS="$(READ_SHORT_MC_STATS)" sh scripts/sim_record.sh read_short $* \
	  build/read_short_mc/$* runs/read_short_mc.csv samples=$(READ_SHORT_MC_N) --samples $(READ_SHORT_MC_N)
	@touch $@

# Case 2: wake-up with slower VDDL ramps and chosen power-up states (bench/wake_ramp.sp): each run
# CORNER-RAMP-PUP, RAMP the decap on VDDL as a multiple of the header's 2 pF, PUP 0 (all-0) or 1
# (all-1): runs/wake_ramp.csv. Other runs: make wake-ramp WAKE_RAMP_RUNS="fast-2-0 ...".
WAKE_RAMP_RUNS ?= slow-1-1 slow-1-0 fast-1-1 fast-1-0 slow-2-1 slow-4-0
wake-ramp: setup layout
	@mkdir -p build/wake_ramp && rm -f build/wake_ramp/*.done
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach r,$(WAKE_RAMP_RUNS),build/wake_ramp/$(r).done)

build/wake_ramp/%.done:
	sh scripts/sim_record.sh wake_ramp $(word 1,$(subst -, ,$*)) build/wake_ramp/$* runs/wake_ramp.csv \
	  powerup=all-$(word 3,$(subst -, ,$*)) --at ramp=$(word 2,$(subst -, ,$*)) --at pup=$(word 3,$(subst -, ,$*))
	@touch $@

# Wake-up at its PD phases (design review R17): the wake bench with PD's fall moved (--at pd_ns=X)
# so that the keeper's wake reset lands 0.3 ns after CLK edge 3 (worst: the count starts an edge
# later) or 0.3 ns before it (early: the edge right after the reset counts, on a VDDL still
# rising), at the corners named: each run CORNER-PDNS-PHASE, its figures appended to
# runs/wake_phase.csv. The wake bench in CI prints the worst phase's figure as rst + (N + 1) T +
# first access from its own run; these runs show it. X = edge 3 at the CLK pin +-0.3 ns - rst_ns -
# PD's pin delay, from the wake bench's run at that corner (doc/design-notes.md). About 10
# core-minutes a run.
WAKE_PHASE_RUNS ?= slow-25.52-worst slow-24.40-early fast-28.30-worst fast-27.70-early
wake-phase: setup layout
	@mkdir -p build/wake_phase && rm -f build/wake_phase/*.done
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach r,$(WAKE_PHASE_RUNS),build/wake_phase/$(r).done)

build/wake_phase/%.done:
	sh scripts/sim_record.sh wake $(word 1,$(subst -, ,$*)) build/wake_phase/$* runs/wake_phase.csv \
	  phase=$(word 3,$(subst -, ,$*)) --at pd_ns=$(word 2,$(subst -, ,$*))
	@touch $@

# Importance sampling on the schematic column; appends its record to runs/yield.csv.
# The design's timing comes from a short read of the whole macro with the drawn column's
# extraction, which signoff writes when it simulates the column (column_read at typ, a minute).
yield: setup layout
	$(SIGNOFF) sim signoff/column.toml column_read --corner typ -j 1 --out build/yield/extract > build/yield_extract.log 2>&1 \
	  || { tail -20 build/yield_extract.log; exit 1; }
	$(PYTHON) scripts/yield.py --vdd $(VDD) --corner $(CORNER) --workers $(or $(WORKERS),2) --column build/yield/extract/netlists/column.spice $(if $(MAX_SIMS),--max-sims $(MAX_SIMS))

# The estimator against plain Monte Carlo (stretch row is_matches_mc; design review R16: too
# long for CI, 230 to 270 core-minutes): at slow, 1.08 V, the WL-to-SAE time relaxed to about 1e-2
# failure (pilots), importance sampling and 20,000 plain Monte Carlo reads on the schematic
# column with the design's WL fall from the short read; record in runs/yield_mc.json.
yield-mc: setup layout
	$(SIGNOFF) sim signoff/column.toml column_read --corner typ -j 1 --out build/yield/extract > build/yield_extract.log 2>&1 \
	  || { tail -20 build/yield_extract.log; exit 1; }
	$(PYTHON) scripts/yield_mc.py --vdd $(VDD) --corner $(CORNER) --workers $(or $(WORKERS),8) --column build/yield/extract/netlists/column.spice $(if $(MC_N),--n $(MC_N)) $(if $(CV),--cv-target $(CV)) $(if $(MAX_IS),--max-is-sims $(MAX_IS))

# The real-number model (model/jarrow.sv) characterised from block runs at one corner and held
# to the whole macro's short read (row model_access): make model CORNER=typ. About 5 minutes.
model: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# CI's reference run (design review R27): bench/ref.sp, the macro bench's first 20 ns at typ with
# fixed solver settings, alone on the machine, before sign-off; scripts/ci_times.py gives CI's
# cost as a ratio to its time. A run that prints no figure fails.
ci-ref: setup check-generated layout
	@mkdir -p build/ci
	$(SIGNOFF) sim $(CONFIG) ref --corner typ -j 1 --out build/ci/ref > build/ci/ref.log 2>&1 \
	  || { cat build/ci/ref.log; exit 1; }
	@grep -q '^ref typ: .*ref_vddl_mv=' build/ci/ref.log || { cat build/ci/ref.log; echo "ci-ref: no figure"; exit 1; }
	@$(PYTHON) scripts/ci_times.py build/ci/ref | grep '^reference run'

# What .ci/run runs after the README's test command (make test, which it runs first, once): the
# generated files, the layout, the reference run, sign-off on each configuration, the pending
# list. The configurations run side by side (the column's few minutes under the macro's
# corners), each into its own log, printed whole once both have ended.
ci: setup check-generated layout ci-ref
	@mkdir -p build/ci; status=0; pids=""; \
	for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  n=$$(basename $$cfg .toml); \
	  ( $(SIGNOFF) run $$cfg > build/ci/$$n.log 2>&1; echo $$? > build/ci/$$n.rc ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  n=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg =="; cat build/ci/$$n.log; \
	  rc=$$(cat build/ci/$$n.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "== $$cfg: exit $$rc"; status=1; }; \
	done; \
	echo "== signoff/pending (what is not met or not built yet) =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
