* One pair with its bias and ladder, loaded as in the macro.

* SEQUENCER OUTPUT STAGE
* Stands for the logic's output cells that drive EN and the pins, sized as a unit inverter of the cell library.
.subckt drive VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends drive

* SUPPLIES
VDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}
VREFSUP vrefsup 0 {vdd}

* REFERENCE CURRENT
* 10 uA with 10 MOhm and 0.2 pF of source impedance.
IREF vrefsup nb 10u
RREF vrefsup nb 10meg
CREF nb 0 0.2p

* CONTROL INPUTS
* PD falls at 10 ns and EN rises 0.9 us later, as after the sequencer's 45-clock bias wait, with 200 ps edges
* through the output stage, which inverts. With started=1 both are already released at time zero.
.param sel0=0 sel1=0 started=0
VPDB pdb 0 PWL(0 {vdd*started} 10n {vdd*started} 10.2n {vdd})
VENB enb 0 PWL(0 {vdd*(1-started)} 910n {vdd*(1-started)} 910.2n 0)
VSEL0 vsel0b 0 {vdd*(1-sel0)}
VSEL1 vsel1b 0 {vdd*(1-sel1)}
xdpd vlogic 0 pdb pd drive
xden vlogic 0 enb en drive
xds0 vlogic 0 vsel0b vsel0 drive
xds1 vlogic 0 vsel1b vsel1 drive

* BIAS AND LADDER
xbias vdd 0 pd nb bias
xladder vdd 0 pd vsel0 vsel1 vl vh vres ladder

* ROUTES AND IDLE PAIRS
* The routes of the macro, and every gate that the seven idle pairs hang on NB. Behind an open header their
* drains and sources sit near VSS, so each gate is loaded as a device with all other terminals at VSS.
* Their gates on VH, VL and VRES are in idle_pairs.inc, which every deck includes after its pair.
xwire_nb nb 0 cparasitic c=40f
xwire_vl vl 0 cparasitic c=40f
xwire_vh vh 0 cparasitic c=40f
xwire_vres vres 0 cparasitic c=40f
xidle_mirror 0 nb 0 0 sg13_lv_nmos w=126u l=5u ng=21  ; XMPG, XMCNA and XMCNB of seven pairs
xidle_tail 0 nb 0 0 sg13_lv_nmos w=70u l=1u ng=14     ; XMTAIL of both comp_hi, seven pairs
xidle_gain 0 nb 0 0 sg13_lv_nmos w=40.6u l=1u ng=14   ; XMGN of both comp_hi, seven pairs

* SEQUENCER INPUT LOAD
cbit bit 0 2f
ctick tick 0 2f
