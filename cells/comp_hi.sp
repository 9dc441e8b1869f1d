.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=5u l=1u       ; about 27 uA, five sixths of the 6 um tail's 32 uA; less current for headroom, sets the delay
XMINP D1 INP TAIL VSS sg13_lv_nmos w=8u l=0.5u      ; 4 um2 meant to set the offset, W/L 16 for headroom
XMINM D2 INM TAIL VSS sg13_lv_nmos w=8u l=0.5u      ; 4 um2 meant to set the offset, W/L 16 for headroom
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=2.4u l=0.6u      ; W/L 4, input pair out of triode at 1.08 V and 125 C; the slower mirror pole leaves 24.4 MHz at ss_cold (CI run of 7b8eaf4)
XMLD2 D2 D1 VDD VDD sg13_lv_pmos w=2.4u l=0.6u      ; W/L 4, input pair out of triode at 1.08 V and 125 C; the slower mirror pole leaves 24.4 MHz at ss_cold (CI run of 7b8eaf4)

* GAIN STAGE
XMGP N2 D2 VDD VDD sg13_lv_pmos w=2.4u l=0.6u       ; same as the load
XMGN N2 NB VSS VSS sg13_lv_nmos w=2.9u l=1u         ; 16% over the load current, tracks the tail through the same length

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
