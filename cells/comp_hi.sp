.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=6u l=1u       ; about 32 uA tail from NB, sets the delay
XMINP D1 INP TAIL VSS sg13_lv_nmos w=8u l=0.5u      ; 4 um2 meant to set the offset, W/L 16 for headroom, tail only 3 mV out of triode at ss_cold
XMINM D2 INM TAIL VSS sg13_lv_nmos w=8u l=0.5u      ; 4 um2 meant to set the offset, W/L 16 for headroom, tail only 3 mV out of triode at ss_cold
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=1.6u l=0.6u      ; 0.96 um2, a larger mirror pole costs the 23.5 MHz at ss_cold
XMLD2 D2 D1 VDD VDD sg13_lv_pmos w=1.6u l=0.6u      ; 0.96 um2, a larger mirror pole costs the 23.5 MHz at ss_cold

* GAIN STAGE
XMGP N2 D2 VDD VDD sg13_lv_pmos w=1.6u l=0.6u       ; same as the load
XMGN N2 NB VSS VSS sg13_lv_nmos w=3.5u l=1u         ; 16% over the load current, tracks the tail through the same length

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
