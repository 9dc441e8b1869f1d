.subckt comp_lo VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
XMTAIL TAIL PB VDD VDD sg13_lv_pmos w=12u l=1u      ; about 24 uA tail from PB, sets the delay
XMINP D1 INP TAIL VDD sg13_lv_pmos w=10u l=0.5u     ; 5 um2 meant to set the offset; W/L 20 lowers Vsg, leaving the tail 67 mV out of triode at ss_cold in the pair
XMINM D2 INM TAIL VDD sg13_lv_pmos w=10u l=0.5u     ; 5 um2 meant to set the offset; W/L 20 lowers Vsg, leaving the tail 67 mV out of triode at ss_cold in the pair

* LOADS
* The source resistors cut the loads' gm (to 0.38 of the input pair's with 10 kOhm), meant to make their threshold
* mismatch count about a third. Not met: with 8 kOhm the budget bench gives the loads and their resistors 297 ps
* of lead sigma against 171 ps for the input pair at 27 C (seeds 1 to 8, design run). A larger load area would
* slow the pole and cost the 23.5 MHz at ss_cold. With 10 kOhm the input pair sat 57 mV from triode at its trip at 125 C and
* 1.08 V, and under 50 mV on some seeds; 8 kOhm leaves it 81 mV there (bits bench, design run).
XMLD1 D1 D1 S1 VSS sg13_lv_nmos w=2u l=0.5u         ; 1 um2
XMLD2 D2 D1 S2 VSS sg13_lv_nmos w=2u l=0.5u         ; 1 um2
XRLD1 S1 VSS VSS rppd w=1u l=30.4u                  ; 8 kOhm, 88 mV at 11 uA
XRLD2 S2 VSS VSS rppd w=1u l=30.4u                  ; 8 kOhm, 88 mV at 11 uA

* GAIN STAGE
* XMGN has no source resistor, so it already sinks more than XMGP at the balance and N2 falls ahead of it.
* Its mismatch is meant to count less than a tenth at the input; the budget measured it only with the loads.
XMGN N2 D2 VSS VSS sg13_lv_nmos w=1u l=0.5u         ; small gate on D2
XMGP N2 PB VDD VDD sg13_lv_pmos w=1.5u l=1u         ; about 3.5 uA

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
