# SEQUENCER BUILD AND TESTS
RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/clock_gate.sv rtl/sequencer.sv rtl/sequencer_cosim.sv
SEQ_TESTS   := bench stuck_tick reset reset_catch

.PHONY: cosim cosim-check seq-test logic-netlist

cosim: $(RTL_BUILD)/sequencer_cosim.vvp

$(RTL_BUILD)/sequencer_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL_SOURCES)

# Plain ngspice run of the link deck. signoff fills in vdd and $$ROOT, so they are set here by hand.
cosim-check: cosim
	sed -e '1a .param vdd=1.2' -e 's|\$$ROOT|$(CURDIR)|g' benches/blocks/cosim.sp > $(RTL_BUILD)/cosim.sp
	cd $(RTL_BUILD) && ngspice -b cosim.sp > cosim.log 2>&1
	grep -E '^(valid_us|wakeup_us|bias_us|key_word|fault_out) = ' $(RTL_BUILD)/cosim.log
	grep -Eq '^key_word = 1\.650*e\+02' $(RTL_BUILD)/cosim.log
	grep -Eq '^fault_out = 0' $(RTL_BUILD)/cosim.log

seq-test:
	for test in $(SEQ_TESTS); do sh tests/seq/run.sh $$test || exit 1; done

# ROUTED SEQUENCER AS TRANSISTORS
# The current bench runs the flow's routed netlist on the kit's cell netlists, with the extracted wire loads,
# and starts its active run from the sequencer's state at the last clock of the bias wait.
LOGIC_BUILD  := build/logic
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
STDCELL_LIB  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic-netlist: $(LOGIC_BUILD)/sequencer.sp

# The flow's own Makefile is not safe under a parallel make, so it never inherits the caller's jobs.
$(LOGIC_BUILD)/sequencer.sp: rtl/clock_gate.sv rtl/sequencer.sv $(wildcard flow/*) wetmark/logic_netlist.py
	MAKEFLAGS= MFLAGS= sh flow/run.sh
	mkdir -p $(LOGIC_BUILD)
	yosys -q -p "read_liberty -lib $(STDCELL_LIB); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -top sequencer; write_json $(LOGIC_BUILD)/sequencer.json"
	$(PYTHON) -m wetmark.logic_netlist $(LOGIC_BUILD)/sequencer.json $(FLOW_RESULTS)/6_final.spef $(STDCELL_SPICE) $@ \
	  --bias-end $(LOGIC_BUILD)/bias_end.ic
