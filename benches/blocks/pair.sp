* one oscillator pair with bias and a resistor ladder, lead, frequency and current
.include $ROOT/cells/pair.sp
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VPAIR vddp vdd 0

* REFERENCE CURRENT
IREF 0 nb 10u
RIREF nb 0 20meg
XCIREF nb 0 cparasitic c=50f

* POWER-DOWN AND ENABLE
* EN reaches the pair through an inverter, as from the sequencer.
VPD pd 0 0
VENS ens 0 PULSE({vdd} 0 20n 100p 100p 2u 4u)
RENS ens ensr 1k
XENP en ensr vdd vdd sg13_lv_pmos w=1u l=0.13u
XENN en ensr 0 0 sg13_lv_nmos w=0.5u l=0.13u

* BIAS
xbias vdd 0 pd nb bias

* THRESHOLD LADDER
* VL at 0.25, VH at 0.55, VRES at 0.95 of VDD, about 10 uA.
XR1 0 vl 0 rppd w=1u l=115u
XR2 vl vh 0 rppd w=1u l=138u
XR3 vh vres 0 rppd w=1u l=184u
XR4 vres vdd 0 rppd w=1u l=23u
* The comparator inputs feed ramp current back into the taps, so each tap is decoupled.
XCL vl 0 cap_cmim w=36u l=36u
XCH vh 0 cap_cmim w=36u l=36u
XCR vres 0 cap_cmim w=26u l=26u

* PAIR
xpair vddp 0 en nb vl vl vh vh vres bit tick pair

* SEQUENCER INPUT LOAD
XBLP bitl bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XBLN bitl bit 0 0 sg13_lv_nmos w=0.3u l=0.13u
XTLP tickl tick vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTLN tickl tick 0 0 sg13_lv_nmos w=0.3u l=0.13u

.tran 1n 1.2u
.save v(vdd) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb) v(bit) v(tick) i(vpair) v(vl) v(vh) v(vres) v(nb) v(xpair.pbl) v(xpair.vdds) v(xpair.eni)

.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]
meas tran period trig v(xpair.qa) val=$&vmid rise=12 targ v(xpair.qa) val=$&vmid rise=22
let freq_mhz = 10/period/1e6
meas tran ta trig at=0 targ v(xpair.qa) val=$&vmid rise=22
meas tran tb trig at=0 targ v(xpair.qb) val=$&vmid rise=22
let lead_ps = (tb - ta)*1e12
meas tran ta16 trig at=0 targ v(xpair.qa) val=$&vmid rise=16
meas tran tb16 trig at=0 targ v(xpair.qb) val=$&vmid rise=16
let lead16_ps = (tb16 - ta16)*1e12
meas tran ipair avg i(vpair) from=0.4u to=1.2u
let active_ua = -ipair*1e6
meas tran bitv find v(bit) at=1.19u
let bit = bitv > vmid
meas tran vl_v find v(vl) at=1u
meas tran vh_v find v(vh) at=1u
echo "freq_mhz = $&freq_mhz"
echo "lead_ps = $&lead_ps"
echo "lead16_ps = $&lead16_ps"
echo "active_ua = $&active_ua"
echo "bit = $&bit"
.endc
.end
