* One pair with its bias and ladder, loaded as in the macro, enabled on a settled bias.

* SEQUENCER OUTPUT STAGE
* Stands for the logic's output cells that drive EN and the pins, sized as a unit inverter of the cell library.
.subckt model_drive VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u  ; unit inverter of the cell library
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u  ; unit inverter of the cell library
.ends model_drive

* SUPPLIES
VDD vdd 0 {vdd}             ; the pair's supply
VLOGIC vlogic 0 {vdd}       ; the sequencer's output stages
VREFSUP vrefsup 0 {vdd}     ; the reference current's own supply

* REFERENCE CURRENT
* 10 uA with 10 MOhm and 0.2 pF of source impedance.
IREF vrefsup nb 10u         ; the macro's reference current
RREF vrefsup nb 10meg       ; source resistance
CREF nb 0 0.2p              ; source capacitance

* CONTROL INPUTS
* The decks start from zero (uic), as the pair benches do. The operating point of a pair behind its open header
* is ill-conditioned: at ss_cold only ngspice's transient operating point found it, and with the planted capb
* fault that failed too. PD is released throughout, and EN rises 0.9 us after the start with a 200 ps edge
* through the output stage, which inverts, as after the sequencer's 45-clock bias wait.
VPDB pdb 0 {vdd}            ; PD low throughout
VENB enb 0 PWL(0 {vdd} 900n {vdd} 900.2n 0)  ; EN rises at 0.9 us
VSEL0 vsel0b 0 {vdd}        ; code 0
VSEL1 vsel1b 0 {vdd}        ; code 0
xdpd vlogic 0 pdb pd model_drive      ; sequencer output stage
xden vlogic 0 enb en model_drive      ; sequencer output stage
xds0 vlogic 0 vsel0b vsel0 model_drive  ; sequencer output stage
xds1 vlogic 0 vsel1b vsel1 model_drive  ; sequencer output stage

* BIAS AND LADDER
xbias vdd 0 pd nb bias
xladder vdd 0 pd vsel0 vsel1 vl vh vres ladder

* ROUTES AND IDLE PAIRS
* Every gate that the seven idle pairs hang on NB, each loaded as a device with all other terminals at VSS.
xwire_nb nb 0 cparasitic c=40f
xwire_vl vl 0 cparasitic c=40f
xwire_vh vh 0 cparasitic c=40f
xwire_vres vres 0 cparasitic c=40f
xidle_mirror 0 nb 0 0 sg13_lv_nmos w=126u l=5u ng=21  ; XMPG, XMCNA and XMCNB of seven pairs
xidle_tail 0 nb 0 0 sg13_lv_nmos w=70u l=1u ng=14     ; XMTAIL of both comp_hi, seven pairs
xidle_gain 0 nb 0 0 sg13_lv_nmos w=40.6u l=1u ng=14   ; XMGN of both comp_hi, seven pairs

* SEQUENCER INPUT LOAD
cbit bit 0 2f               ; the sequencer's synchroniser input
ctick tick 0 2f             ; the sequencer's synchroniser input

* THRESHOLDS OF A AND B
* Each upper threshold comes from its own rppd divider, so a step between them holds only the step. In the macro
* A and B share the ladder's VH tap and kick it together once locked, so each divider is half of that tap: twice
* its string length and half its decoupling, taken from the ladder's netlist as model_tap_width, model_tap_length
* and model_tap_side. The deck sets the shares model_share_a and model_share_b.
xrtop_a vdd vha 0 rppd w={model_tap_width} l={model_tap_length*(1-model_share_a)}  ; about 60 kOhm at the tap
xrbot_a vha 0 0 rppd w={model_tap_width} l={model_tap_length*model_share_a}
xdec_a vha 0 cap_cmim w={model_tap_side} l={model_tap_side}  ; half the ladder's VH decoupling
xwire_vha vha 0 cparasitic c=20f                              ; half the VH route
xrtop_b vdd vhb 0 rppd w={model_tap_width} l={model_tap_length*(1-model_share_b)}
xrbot_b vhb 0 0 rppd w={model_tap_width} l={model_tap_length*model_share_b}
xdec_b vhb 0 cap_cmim w={model_tap_side} l={model_tap_side}
xwire_vhb vhb 0 cparasitic c=20f
