PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wetmark.toml

.PHONY: all setup macro check test pending clean fault-run crossings datasheet-plots budget flips-wide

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

crossings: layout
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner || { echo "crossing run failed: $$bench $$corner"; status=1; }; \
	done; done; exit $$status

# WIDE SEED RECORD
# The flips bench on three draws of 32 seeds that CI never runs, at its four conditions: 384 runs of about 75 s
# on one thread each. The summary gives the flipped count per condition over the 96 samples, the flipped
# samples' leads at 27 C, and the turning of the leads against their 27 C leads.
FLIPS_SEEDS := 101 202 303
JOBS ?= 8

flips-wide: layout
	status=0; for seed in $(FLIPS_SEEDS); do \
	  $(SIGNOFF) sim $(CONFIG) flips --seed $$seed -j $(JOBS) --out build/flips_wide/seed$$seed \
	    || { echo "flips draw failed: seed $$seed"; status=1; }; \
	done; \
	$(PYTHON) -m wetmark.wide $(addprefix build/flips_wide/seed,$(FLIPS_SEEDS)) > build/flips_wide/record.txt \
	  || status=1; cat build/flips_wide/record.txt; exit $$status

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

check: test seq-test cosim layout
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run signoff/pair_core.toml || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
