.subckt bias VDD VSS PD NB

* POWER-DOWN CONTROL
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum, always on
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum, always on

* REFERENCE DIODE
* NB is the IREF pin itself, so the reference current enters at the diode. The cut switch sits inside the
* diode loop, so its drop never reaches NB.
XMCUT NB PDB NREF VSS sg13_lv_nmos w=2u l=0.13u     ; opens the reference in power-down
XMREF1 NREF NB VSS VSS sg13_lv_nmos w=1.5u l=5u     ; the discharge mirrors' finger, so narrow-width effects cancel
XMREF2 NREF NB VSS VSS sg13_lv_nmos w=1.5u l=5u     ; the discharge mirrors' finger, so narrow-width effects cancel
XMREF3 NREF NB VSS VSS sg13_lv_nmos w=1.5u l=5u     ; the discharge mirrors' finger, so narrow-width effects cancel
XMREF4 NREF NB VSS VSS sg13_lv_nmos w=1.5u l=5u     ; the discharge mirrors' finger, so narrow-width effects cancel
XMNCL NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; pulls NB to VSS in power-down
XCREF NB VSS cap_cmim w=18u l=18u                   ; 0.5 pF, without it the cascoded diode loop stalls the transient

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_PDB PDB VSS cparasitic c=1f
XWL_NREF NREF VSS cparasitic c=1f
.ends bias

* OFF-WIDTH LEDGER, PD HIGH
* Devices that hold VDD in power-down, with the reference input cut. Leaks are from a DC run at ff_hot.
*   XMPDP        0.3 um pMOS                          5.4 nA
* XMNCL holds NB at VSS, and XMCUT and XMREF see no voltage. With the reference connected, its 10 uA flows to VSS
* through XMNCL.
