PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wetmark.toml

.PHONY: all setup macro check test pending clean fault-run crossings

all: cosim

-include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
# The whole macro with the sequencer at typical, one mismatch draw.
macro: cosim
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 2 --out build/macro
	@grep -h -E "^(key|wake_us|valid|word_errors|pair_us|bias_us) = " build/macro/spec/macro/*/run.log || true

# LONGER RUNS
# The whole macro with the reference input cut while PD is low must end in FAULT and VALID.
fault-run: cosim
	$(SIGNOFF) sim benches/longer.toml fault --corner tt --out build/fault

# The pair bench at the crossings of process corner against supply.
crossings:
	$(SIGNOFF) sim $(CONFIG) bits --corner ss_cold --samples 0 --at vdd=1.32 --out build/crossings/slow_high
	$(SIGNOFF) sim $(CONFIG) bits --corner ff_hot --samples 0 --at vdd=1.08 --out build/crossings/fast_low

# TESTS
test:
	$(PYTHON) -m pytest -q tests

check: test seq-test cosim
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
