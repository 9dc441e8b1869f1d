.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
* At its trip inside the pair the input pair's distance from triode is about VDDS - Vsg(load) - VH + Vth(input),
* less a few thermal voltages, and the nMOS threshold falls at hot faster than the load's Vsg. With 16/0.5 um
* inputs and 4.8/0.6 um loads the pair sat 58 mV inside triode at 125 C and 1.08 V, so the first stage's gain
* fell there and the later stages' offsets counted more (Design review, D2). Loads of W/L 24 and a narrower pair
* leave it 73 mV out of triode there and the tail 75 mV at ss_cold (bits bench, design runs). The shorter loads
* have less area and more gm, so their offsets count more. The budget bench gives these loads 166 ps of lead
* sigma against 402 ps for the input pair at 27 C, and counts them 28% more than every source at 125 C and
* 1.08 V (seeds 1 to 8, design run). Loads of four times the area halved that turning but cost 2.5 MHz and
* 18 mV of the input pair's margin (C11 in the design notes).
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=5u l=1u       ; about 27 uA, five sixths of the 6 um tail's 32 uA; less current for headroom, sets the delay
XMINP D1 INP TAIL VSS sg13_lv_nmos w=12u l=0.5u     ; W/L 24, 6 um2; in weak inversion at hot a narrower pair raises Vgs and lowers TAIL
XMINM D2 INM TAIL VSS sg13_lv_nmos w=12u l=0.5u     ; W/L 24, 6 um2; in weak inversion at hot a narrower pair raises Vgs and lowers TAIL
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=7.2u l=0.3u      ; W/L 24, gave the input pair 97 mV more at 125 C, 1.08 V than W/L 8 (C1 to C4); short, to keep D1 and D2 light
XMLD2 D2 D1 VDD VDD sg13_lv_pmos w=7.2u l=0.3u      ; W/L 24, gave the input pair 97 mV more at 125 C, 1.08 V than W/L 8 (C1 to C4); short, to keep D1 and D2 light

* GAIN STAGE
XMGP N2 D2 VDD VDD sg13_lv_pmos w=7.2u l=0.3u       ; same as the load, so XMGN stays 16% over its current at the balance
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
