PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wetmark.toml

.PHONY: all setup macro check test signoff pending clean

all: cosim

-include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
# The whole macro with the sequencer at typical, one mismatch draw.
macro: cosim
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 2 --out build/macro
	@grep -h -E "^(key|wake_us|valid|word_errors|pair_us|bias_us) = " build/macro/spec/macro/*/run.log || true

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
