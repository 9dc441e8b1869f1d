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
* PD falls at 50 ns and EN rises at 250 ns, with 200 ps edges through the output stage, which inverts.
* With started=1 both are already released at time zero.
.param sel0=0 sel1=0 started=0
VPDB pdb 0 PWL(0 {vdd*started} 50n {vdd*started} 50.2n {vdd})
VENB enb 0 PWL(0 {vdd*(1-started)} 250n {vdd*(1-started)} 250.2n 0)
VSEL0 vsel0b 0 {vdd*(1-sel0)}
VSEL1 vsel1b 0 {vdd*(1-sel1)}
xdpd vlogic 0 pdb pd drive
xden vlogic 0 enb en drive
xds0 vlogic 0 vsel0b vsel0 drive
xds1 vlogic 0 vsel1b vsel1 drive

* BIAS AND LADDER
xbias vdd 0 pd nb pb bias
xladder vdd 0 pd vsel0 vsel1 vl vh vres ladder

* ROUTES AND IDLE PAIRS
* The routes of the macro, and the gates of the seven idle pairs on NB (three 30 um2 devices each).
xwire_nb nb 0 cparasitic c=40f
xwire_pb pb vdd cparasitic c=40f
xwire_vl vl 0 cparasitic c=40f
xwire_vh vh 0 cparasitic c=40f
xwire_vres vres 0 cparasitic c=40f
xidle_nb 0 nb 0 0 sg13_lv_nmos w=126u l=5u ng=21

* SEQUENCER INPUT LOAD
cbit bit 0 2f
ctick tick 0 2f
