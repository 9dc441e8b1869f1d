* The whole macro with the sequencer through d_cosim, from power-down release.

* SEQUENCER OUTPUT STAGE
* Stands for the logic's output cells that drive EN and the pins, sized as a unit inverter of the cell library.
.subckt drive VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends drive

.subckt buffer VDD VSS A Y
x1 VDD VSS A B drive
x2 VDD VSS B Y drive
.ends buffer

* SUPPLIES
VDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}
VREFSUP vrefsup 0 {vdd}

* REFERENCE CURRENT
* 10 uA with 10 MOhm and 0.2 pF of source impedance. With reference=0 the input is cut.
.param reference=1
IREF vrefsup iref {10u*reference}
RREF vrefsup iref 10meg
CREF iref 0 0.2p

* CLOCK
* 50 MHz as a sine from the supply rail to VSS, as a crystal oscillator's buffer delivers it, through 1 kOhm into
* 20 fF; the bridge's threshold at half the supply stands for the sequencer's clock receiver. A sine has no corners,
* so ngspice sets no breakpoints on it: a pulse with 100 ps edges cost about 3,400 time points per microsecond
* before the first pair ran, a third of the run (doc/failures.rst).
VCLK clock_source 0 SIN({0.5*vdd} {0.5*vdd} 50meg 0 0 -90)
RCLK clock_source clk 1k
CCLK clk 0 20f

* POWER-DOWN AND CODE PINS
* PD is high at time zero, so the sequencer resets, and falls at 100 ns. The Vres code pins are held at code 0.
VPDB pdb 0 PWL(0 0 100n 0 100.2n {vdd})
xdpd vlogic 0 pdb pd drive
xds0 vlogic 0 vlogic vsel0 drive
xds1 vlogic 0 vlogic vsel1 drive

* MACRO
xdut vdd 0 iref pd vsel0 vsel1
+ en0 en1 en2 en3 en4 en5 en6 en7
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ tick0 tick1 tick2 tick3 tick4 tick5 tick6 tick7
+ wetmark

* SEQUENCER INPUT LOAD
cbit0 bit0 0 2f
cbit1 bit1 0 2f
cbit2 bit2 0 2f
cbit3 bit3 0 2f
cbit4 bit4 0 2f
cbit5 bit5 0 2f
cbit6 bit6 0 2f
cbit7 bit7 0 2f
ctick0 tick0 0 2f
ctick1 tick1 0 2f
ctick2 tick2 0 2f
ctick3 tick3 0 2f
ctick4 tick4 0 2f
ctick5 tick5 0 2f
ctick6 tick6 0 2f
ctick7 tick7 0 2f

* BRIDGES
* Each bridge switches at one level, because a band between two levels reaches Icarus as 0-x-1 and counts as a
* second rising edge.
aclock_in [clk pdl] [d_clk d_pd] to_logic
atick_in [tick7 tick6 tick5 tick4 tick3 tick2 tick1 tick0]
+ [d_tick7 d_tick6 d_tick5 d_tick4 d_tick3 d_tick2 d_tick1 d_tick0] to_logic
abit_in [bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+ [d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

aen_out [d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0]
+ [enl7 enl6 enl5 enl4 enl3 enl2 enl1 enl0] to_analog
akey_out [d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0 d_valid d_fault]
+ [key7 key6 key5 key4 key3 key2 key1 key0 valid fault] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* ENABLE DRIVERS
* They stand for the sequencer's output cells, so they sit on its switched supply.
xen0 vddl 0 enl0 en0 buffer
xen1 vddl 0 enl1 en1 buffer
xen2 vddl 0 enl2 en2 buffer
xen3 vddl 0 enl3 en3 buffer
xen4 vddl 0 enl4 en4 buffer
xen5 vddl 0 enl5 en5 buffer
xen6 vddl 0 enl6 en6 buffer
xen7 vddl 0 enl7 en7 buffer

* SEQUENCER
* Input vector {CLK, PD, TICK[7:0], BIT[7:0]}, output vector {EN[7:0], KEY[7:0], VALID, FAULT}, MSB first.
asequencer
+ [d_clk d_pd d_tick7 d_tick6 d_tick5 d_tick4 d_tick3 d_tick2 d_tick1 d_tick0
+  d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0]
+ [d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+  d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0 d_valid d_fault] sequencer
* delay stands for the sequencer's clock-to-output time. 1 ns is well inside the 16 ns that the flow's constraints allow
* (4 ns output delay at 20 ns). It must be at least the largest time step, 1 ns, which is ngspice's default for the
* 1 ns tran step and which macro.sp names, so it is no cap. d_cosim
* sends an output straight on only if it falls within delay of the end of the step that carried the clock edge.
* Otherwise it cuts that step back to the edge, and when ngspice then shortens the repeated step too, d_cosim
* reports a time reversal, which voids the run. With 100 ps, the sine clock's longer steps did that in four of
* six macro runs (doc/failures.rst).
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=1n

* LOGIC SUPPLY SWITCH
* Cuts VDDL in power-down, holds EN, KEY, VALID and FAULT low there, and keeps the sequencer in reset (PDL) until
* VDDL is up.
xswitch vdd 0 pd vddl pdl en0 en1 en2 en3 en4 en5 en6 en7
+ key0 key1 key2 key3 key4 key5 key6 key7 valid fault logic_switch
