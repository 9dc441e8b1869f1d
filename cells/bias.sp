.subckt bias VDD VSS PD NB PB

* POWER-DOWN CONTROL
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum, always on
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum, always on

* REFERENCE DIODE
* NB is the IREF pin itself, so the reference current enters at the diode.
* The cut switch sits inside the diode loop, so its drop never reaches NB. In series with the pin it
* had only 0.6 V of gate drive at ss_cold and starved the reference.
XMCUT NB PDB NREF VSS sg13_lv_nmos w=2u l=0.13u     ; opens the reference in power-down
XMREF NREF NB VSS VSS sg13_lv_nmos w=6u l=5u        ; same as the discharge mirrors, 30 um2
XMNCL NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; pulls NB to VSS in power-down
* The cut switch makes the diode a cascoded loop, which stalled the transient without a cap on its gate.
XCREF NB VSS cap_cmim w=18u l=18u                   ; 0.5 pF

* PB BRANCH
XMPBN PBX NB VSS VSS sg13_lv_nmos w=6u l=5u       ; 10 uA copy of IREF
XMPBS PB PDB PBX VSS sg13_lv_nmos w=1u l=0.13u    ; short switch holds PB in power-down
XMPBD PB PB VDD VDD sg13_lv_pmos w=12u l=2.5u     ; same as the charge mirrors, 30 um2
XMPCL PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; pulls PB to VDD in power-down

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_PDB PDB VSS cparasitic c=1f
XWL_NREF NREF VSS cparasitic c=1f
XWL_PBX PBX VSS cparasitic c=1f
.ends bias
