# PAIR CORE LAYOUT
LAYOUT_BUILD := build/layout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3

.PHONY: layout layout-plot layout-rules

layout: $(LAYOUT_BUILD)/core.gds

$(LAYOUT_BUILD)/core.gds: layout/pair_core.py
	mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(KLAYOUT_TECH) CORE_GDS=$@ klayout -zz -r layout/pair_core.py

layout-plot: $(LAYOUT_BUILD)/core.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) CORE_GDS=$< CORE_PNG=doc/pair_core.png klayout -zz -r layout/plot.py

layout-rules: $(LAYOUT_BUILD)/core.gds
	$(PYTHON) layout/rules.py $<
