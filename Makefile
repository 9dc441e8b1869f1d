PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wetmark.toml

.PHONY: all setup macro check test pending clean fault-run crossings crossings-macro datasheet-plots budget flips-wide coupling-steps

all: cosim

-include rtl/rtl.mk
-include layout/layout.mk

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
# The whole macro with the sequencer at typical, two mismatch draws.
macro: cosim layout
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 2 --out build/macro
	@grep -h -E "^(key|wake_us|valid|word_errors|pair_us|bias_us) = " build/macro/spec/macro/*/run.log || true

# LONGER RUNS
# The whole macro with the reference input cut while PD is low must end in FAULT and VALID.
fault-run: cosim layout
	$(SIGNOFF) sim benches/longer.toml fault --corner tt --out build/fault

# Each block's shortest bench at the crossings of transistors against supply and passives. The pair bench
# stands for the comparators, latch, core and bias, which have no bench of their own.
CROSSINGS := slow_high fast_low tt_wcs tt_bcs
CROSSING_BENCHES := bits ladder_block sampler_block comparators_block

# The macro deck of CI stops at 10.3 us. The crossings' copy stops at 11 us, which reaches VALID at the slow
# crossing; it is made here from the CI deck, so the two never differ in anything else.
LONG_MACRO := build/crossings/macro_long.sp

$(LONG_MACRO): benches/macro.sp
	mkdir -p build/crossings
	sed 's|^tran 1n 10.3u 0 1n uic$$|tran 1n 11u 0 1n uic|' $< > $@
	grep -q '^tran 1n 11u 0 1n uic$$' $@

crossings: layout $(LONG_MACRO)
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner || { echo "crossing run failed: $$bench $$corner"; status=1; }; \
	done; done; exit $$status

# The whole macro at the four crossings, mismatch off, one thread each: 73 to 91 minutes a run side by side.
crossings-macro: cosim layout $(LONG_MACRO)
	$(SIGNOFF) sim benches/crossings.toml macro_long --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
	  -j 4 --out build/crossings/macro > build/crossings/macro.txt; status=$$?; cat build/crossings/macro.txt; \
	  exit $$status

# WIDE SEED RECORD
# The flips bench on four draws of 32 seeds that CI never runs, at its four conditions: 512 runs of about 100 s
# on one thread each, about 110 minutes on 8 cores. The record judges the specification's flips row, 2 of 32 at
# most, on each draw at each condition, and fails when any draw misses it; it also gives the flipped samples'
# leads at 27 C and the turning of the leads against their 27 C leads. FLIPS_SEEDS picks fewer draws.
FLIPS_SEEDS ?= 777 101 202 303
FLIPS_AT ?=
JOBS ?= 8
comma := ,
space := $(empty) $(empty)

flips-wide: layout
	status=0; for seed in $(FLIPS_SEEDS); do \
	  $(SIGNOFF) sim $(CONFIG) flips --seed $$seed $(FLIPS_AT) -j $(JOBS) --out build/flips_wide/seed$$seed \
	    || { echo "flips draw failed: seed $$seed"; status=1; }; \
	done; \
	$(PYTHON) -m wetmark.wide $(addprefix build/flips_wide/seed,$(FLIPS_SEEDS)) > build/flips_wide/record.txt \
	  || status=1; cat build/flips_wide/record.txt; exit $$status

# COUPLING PER CYCLE
# Threshold steps of the pair at the three corners and the four flips conditions, Vres codes 0 and 3, mismatch
# off: 7 free runs of three transients and 14 locked runs of four, about 80 CPU-minutes. The locked bench reads
# the coupler's operating point by its schematic name, so both benches run on the schematic core.
COUPLING_OUT := build/coupling_steps
COUPLING_FLIPS := --corner tt --at temp=-40,125 --at vdd=1.08,1.32

coupling-steps:
	rm -rf $(COUPLING_OUT)
	status=0; for where in corners flips; do \
	  if [ $$where = corners ]; then at="--corner tt,ss_cold,ff_hot"; else at="$(COUPLING_FLIPS)"; fi; \
	  $(SIGNOFF) sim benches/coupling.toml coupling_free coupling_steps --schematic --samples 0 $$at -j $(JOBS) \
	    --out $(COUPLING_OUT)/code0-$$where || status=1; \
	  $(SIGNOFF) sim benches/coupling.toml coupling_steps --schematic --samples 0 $$at --at sel0=1 --at sel1=1 \
	    -j $(JOBS) --out $(COUPLING_OUT)/code3-$$where || status=1; \
	done; \
	$(PYTHON) -m wetmark.coupling table $(COUPLING_OUT) > $(COUPLING_OUT)/table.md || status=1; \
	cat $(COUPLING_OUT)/table.md; exit $$status

# MISMATCH BUDGET
# Each device group alone, at 27 C and 1.2 V and at the four flips conditions: 440 runs of about 75 s on one
# thread each.
budget:
	$(PYTHON) benches/blocks/budget.py --out build/budget --seeds 8 --jobs $(JOBS)

# DATASHEET PLOTS
# Reads the flips runs of the last whole sign-off run in build/signoff/wetmark and the budget in build/budget,
# and sweeps the pair at typical.
datasheet-plots: layout
	$(SIGNOFF) sim $(CONFIG) bits --corner tt --samples 0 --at temp=-40,-10,27,60,90,125 --at vdd=1.08,1.2,1.32 \
	  -j 2 --out build/datasheet_sweep
	$(PYTHON) doc/plots.py build/signoff/wetmark build/datasheet_sweep build/budget

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# The builds and tests ahead of sign-off share no files, so they run side by side.
# The store of kept pair runs (wetmark.pair_bench) is emptied first, so that every run of the sign-off is
# simulated in it.
check:
	$(MAKE) --no-print-directory -j 5 --output-sync=target test seq-test cosim layout logic-netlist
	rm -rf build/pair_runs
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run signoff/pair_core.toml || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
