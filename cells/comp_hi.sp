.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
* At 1.08 V and 125 C, 2.4/0.6 um loads left the input pair and the tail 0.42 V between them, so the input pair
* sat in triode, the first stage's gain fell and the gain stage's and tail's mismatch took over the lead there
* alone, which flipped bits. The wider input pair and loads leave them 0.53 V, at the cost of 0.6 ns of delay.
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=5u l=1u       ; about 27 uA, five sixths of the 6 um tail's 32 uA; less current for headroom, sets the delay
XMINP D1 INP TAIL VSS sg13_lv_nmos w=16u l=0.5u     ; W/L 32, out of triode at 1.08 V and 125 C, 8 um2
XMINM D2 INM TAIL VSS sg13_lv_nmos w=16u l=0.5u     ; W/L 32, out of triode at 1.08 V and 125 C, 8 um2
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=4.8u l=0.6u      ; W/L 8, a lower Vsg leaves the input pair its Vds
XMLD2 D2 D1 VDD VDD sg13_lv_pmos w=4.8u l=0.6u      ; W/L 8, a lower Vsg leaves the input pair its Vds

* GAIN STAGE
XMGP N2 D2 VDD VDD sg13_lv_pmos w=4.8u l=0.6u       ; same as the load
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
