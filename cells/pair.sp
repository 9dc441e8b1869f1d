.subckt pair VDD VSS EN NB VLA VLB VHA VHB VRES BIT TICK

* ENABLE BUFFER, ALWAYS ON
XMBP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u       ; drives the header gates
XMBN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; off in power-down, 0.5 um in the ledger

* SUPPLY HEADER
* Two devices in series leak about a third of one device of the same width. At 30 um each the header took 28 to
* 37 mV in the locked pair, which the comparators' tails and input pairs could not spare at hot and at ss_cold.
XMH1 VMID ENB VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12  ; 14 to 19 mV drop in the locked pair over the corners and flips conditions
XMH2 VDDS ENB VMID VDD sg13_lv_pmos w=60u l=0.13u ng=12 ; 14 to 19 mV drop in the locked pair over the corners and flips conditions

* LOCAL PMOS BIAS
* Its own cell, so that the model's block runs and the comparator bench use the same one.
xpbias VDDS VSS NB PBL pbias

* RELEASE DELAY
* The blocks are released about 30 ns after the header closes (32 ns at tt), once PBL has settled and the clamps have emptied both caps.
XMDS DLY PBL VDDS VDDS sg13_lv_pmos w=2.4u l=2.5u   ; about 2 uA
XMDR DLY ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; holds the delay empty while EN is low
XCD DLY VSS cap_cmim w=4.5u l=4.5u                  ; 30 fF
XMD1P DLYB DLY VDDS VDDS sg13_lv_pmos w=0.6u l=0.13u  ; logic
XMD1N DLYB DLY VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; logic
* ENI's driver is weak on purpose: ENI rises over about 2.6 ns, a slope that ngspice's truncation error follows.
* A 0.5 ns edge, reached after 0.45 ns steps on the slow DLY ramp, stopped the macro at ss_cold (doc/failures.rst).
* Both oscillators see the same edge, so the release stays in phase.
XMD2P ENI DLYB VDDS VDDS sg13_lv_pmos w=0.3u l=1u     ; weak, 2.6 ns rise (10 to 90%) into four enable inputs at ss_cold, design run
XMD2N ENI DLYB VSS VSS sg13_lv_nmos w=0.3u l=1u       ; weak like the pMOS; the fall, while EN drops, was not measured

* OSCILLATORS
* The comparators' outputs are released with EN, ahead of the rest: their bias is up once the header closes, so
* their outputs settle during the release delay, and the ENI edge moves only the latches, the core and the
* sampler. With every block on one edge the release was the point where the transient stopped (doc/failures.rst).
xcore VDDS VSS ENI NB PBL VRES QA QB CAPA CAPB core
xlowa VDDS VSS EN NB PBL VLA CAPA SA comp_lo
xhigha VDDS VSS EN NB PBL CAPA VHA RA comp_hi
xlatcha VDDS VSS SA RA ENI QA QBA latch
xlowb VDDS VSS EN NB PBL VLB CAPB SB comp_lo
xhighb VDDS VSS EN NB PBL CAPB VHB RB comp_hi
xlatchb VDDS VSS SB RB ENI QB QBB latch

* ARBITER
xsampler VDDS VSS ENI QA QB QBA QBB BITI TICKI sampler

* OUTPUT ISOLATION, ALWAYS ON
* BIT and TICK are forced low while EN is low, because the switched side floats then.
XMBIP BITN BITI VDDS VDDS sg13_lv_pmos w=0.6u l=0.13u  ; logic
XMBIN BITN BITI VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; logic
XMBOP1 BITO1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u     ; off in power-down, stacked
XMBOP2 BIT BITN BITO1 VDD sg13_lv_pmos w=1u l=0.13u    ; off in power-down, stacked
XMBON1 BIT ENB VSS VSS sg13_lv_nmos w=0.4u l=0.13u     ; holds BIT low
XMBON2 BIT BITN VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; logic
XMTIP TICKN TICKI VDDS VDDS sg13_lv_pmos w=0.6u l=0.13u  ; logic
XMTIN TICKN TICKI VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; logic
XMTOP1 TICKO1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; off in power-down, stacked
XMTOP2 TICK TICKN TICKO1 VDD sg13_lv_pmos w=1u l=0.13u   ; off in power-down, stacked
XMTON1 TICK ENB VSS VSS sg13_lv_nmos w=0.4u l=0.13u      ; holds TICK low
XMTON2 TICK TICKN VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; logic

* ROUTES
XWLA VLA VSS cparasitic c=2.5f    ; VL route to comp_lo of A
XWLB VLB VSS cparasitic c=2.5f    ; VL route to comp_lo of B
XWHA VHA VSS cparasitic c=5f
XWHB VHB VSS cparasitic c=5f
XWR VRES VSS cparasitic c=5f
XWS VDDS VSS cparasitic c=20f

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_ENB ENB VSS cparasitic c=1f
XWL_VMID VMID VSS cparasitic c=1f
XWL_PBL PBL VSS cparasitic c=1f
XWL_DLYB DLYB VSS cparasitic c=1f
XWL_ENI ENI VSS cparasitic c=1f
XWL_QA QA VSS cparasitic c=1f
XWL_QB QB VSS cparasitic c=1f
XWL_CAPA CAPA VSS cparasitic c=1f
XWL_CAPB CAPB VSS cparasitic c=1f
XWL_SA SA VSS cparasitic c=1f
XWL_RA RA VSS cparasitic c=1f
XWL_QBA QBA VSS cparasitic c=1f
XWL_SB SB VSS cparasitic c=1f
XWL_RB RB VSS cparasitic c=1f
XWL_QBB QBB VSS cparasitic c=1f
XWL_BITI BITI VSS cparasitic c=1f
XWL_TICKI TICKI VSS cparasitic c=1f
XWL_BITN BITN VSS cparasitic c=1f
XWL_BITO1 BITO1 VSS cparasitic c=1f
XWL_TICKN TICKN VSS cparasitic c=1f
XWL_TICKO1 TICKO1 VSS cparasitic c=1f
.ends pair

* OFF-WIDTH LEDGER, EN LOW
* Devices that hold VDD while the pair is idle, in operation and in power-down. Everything else sits on VDDS, which
* collapses. Leaks are from a DC run at ff_hot with VDDS at VSS, except the header's at 60 um, which is inferred
* from the current bench (not from that DC run).
*   XMH1, XMH2   header, 60 um pMOS, two in series    about 220 nA (111 nA at 30 um; the current bench gave
*                                                     2.05 uA for the macro at ff_hot against 1.18 uA)
*   XMBN         0.5 um nMOS                          3.3 nA
*   XMBOP1       1 um pMOS, in series with XMBOP2     13 nA
*   XMTOP1       1 um pMOS, in series with XMTOP2     13 nA
* About 250 nA a pair, 2.0 uA for eight.
