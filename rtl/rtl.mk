# SEQUENCER BUILD AND TESTS
RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv
SEQ_TESTS   := bench stuck_tick reset reset_catch

.PHONY: cosim cosim-check seq-test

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
