.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=6u l=1u       ; about 28 uA tail from NB, sets the delay
XMINP D1 INP TAIL VSS sg13_lv_nmos w=5.6u l=0.7u    ; 3.9 um2, W/L 8, moderate inversion, sets the offset
XMINM D2 INM TAIL VSS sg13_lv_nmos w=5.6u l=0.7u    ; 3.9 um2, W/L 8, moderate inversion, sets the offset
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.3u         ; low gm, keeps its share of the offset near 10%
XMLD2 D2 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.3u         ; low gm, keeps its share of the offset near 10%

* GAIN STAGE
XMGP N2 D2 VDD VDD sg13_lv_pmos w=1.2u l=0.3u         ; same as the load, 14 uA at balance
XMGN N2 NB VSS VSS sg13_lv_nmos w=3.5u l=1u         ; near the balance current, so N2 trips close to balance

* OUTPUT
* OUT is held high while EN is low, so the latch stays in discharge.
XMOP1 OUT N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; logic
XMOP2 OUT EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; logic
XMON1 OUT N2 NS VSS sg13_lv_nmos w=0.6u l=0.13u     ; logic
XMON2 NS EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u     ; logic

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_TAIL TAIL VSS cparasitic c=1f
XWL_D1 D1 VSS cparasitic c=1f
XWL_D2 D2 VSS cparasitic c=1f
XWL_N2 N2 VSS cparasitic c=1f
XWL_NS NS VSS cparasitic c=1f
.ends comp_hi
