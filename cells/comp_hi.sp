.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
* At its trip the input pair has about VDDS - Vsg(load) - VH + Vth(input) of room from triode, and Vth falls at
* hot faster than the loads' Vsg. The loads are short and wide to keep their Vsg low, so the pair keeps its gain
* at 125 C and 1.08 V.
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=5u l=1u       ; sets the first stage's current and the delay
XMINP D1 INP TAIL VSS sg13_lv_nmos w=12u l=0.5u     ; 6 um2, narrow enough to leave the pair room at hot
XMINM D2 INM TAIL VSS sg13_lv_nmos w=12u l=0.5u     ; 6 um2, narrow enough to leave the pair room at hot
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=7.2u l=0.3u      ; W/L 24 for a low Vsg
XMLD2 D2 D1 VDD VDD sg13_lv_pmos w=7.2u l=0.3u      ; W/L 24 for a low Vsg

* GAIN STAGE
XMGP N2 D2 VDD VDD sg13_lv_pmos w=7.2u l=0.3u       ; same as the load, so XMGN stays 16% over its current at the balance
XMGN N2 NB VSS VSS sg13_lv_nmos w=2.9u l=1u         ; same length as the tail, so it tracks the tail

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
