.subckt comp_lo VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
XMTAIL TAIL PB VDD VDD sg13_lv_pmos w=12u l=1u      ; sets the first stage's current and the delay
XMINP D1 INP TAIL VDD sg13_lv_pmos w=10u l=0.5u     ; 5 um2 at W/L 20, whose low Vsg leaves the tail room at ss_cold
XMINM D2 INM TAIL VDD sg13_lv_pmos w=10u l=0.5u     ; 5 um2 at W/L 20, whose low Vsg leaves the tail room at ss_cold

* LOADS
* Small loads over rppd source resistors, because a larger load area slows D1 and costs the frequency at ss_cold.
* The resistors lower the loads' gm, but the loads still set more of the lead than the input pair.
XMLD1 D1 D1 S1 VSS sg13_lv_nmos w=2u l=0.5u         ; 1 um2
XMLD2 D2 D1 S2 VSS sg13_lv_nmos w=2u l=0.5u         ; 1 um2
XRLD1 S1 VSS VSS rppd w=1u l=30.4u                  ; 8 kOhm, low enough to leave the input pair room at hot
XRLD2 S2 VSS VSS rppd w=1u l=30.4u                  ; 8 kOhm, low enough to leave the input pair room at hot

* GAIN STAGE
* XMGN has no source resistor, so it already sinks more than XMGP at the balance and N2 falls ahead of it.
XMGN N2 D2 VSS VSS sg13_lv_nmos w=1u l=0.5u         ; small gate on D2
XMGP N2 PB VDD VDD sg13_lv_pmos w=1.5u l=1u         ; weak pull-up from PB

* OUTPUT
* OUT is held high while EN is low, so the latch sees set with reset and stays in discharge.
XMOP1 OUT N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; logic
XMOP2 OUT EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; logic
XMON1 OUT N2 NS VSS sg13_lv_nmos w=0.6u l=0.13u     ; logic
XMON2 NS EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u     ; logic

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_TAIL TAIL VSS cparasitic c=1f
XWL_D1 D1 VSS cparasitic c=1f
XWL_D2 D2 VSS cparasitic c=1f
XWL_S1 S1 VSS cparasitic c=1f
XWL_S2 S2 VSS cparasitic c=1f
XWL_N2 N2 VSS cparasitic c=1f
XWL_NS NS VSS cparasitic c=1f
.ends comp_lo
