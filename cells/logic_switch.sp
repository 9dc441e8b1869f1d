.subckt logic_switch VDD VSS PD VDDL PDL
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 VALID FAULT

* SUPPLY HEADER
* The sequencer's cells sit on VDDL, which PD cuts. Two devices in series leak about a third of one device of the
* same width, as in the pair's header.
XMH1 VMID PD VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6   ; about 150 Ohm in series, a few mV at the logic's mean current
XMH2 VDDL PD VMID VDD sg13_lv_pmos w=30u l=0.13u ng=6  ; about 150 Ohm in series, a few mV at the logic's mean current

* RAIL DECOUPLING
* Each clock edge draws about 1 pC from VDDL, which the header alone would deliver only over nanoseconds.
XCD VSS VDDL VSS VSS sg13_lv_nmos w=400u l=2u ng=40  ; about 10 pF of gate, short fingers for a low channel resistance

* LOGIC RESET
* PDL is PD or NRDY, and NRDY is high while VDDL is under about 0.6 VDD, so no flop of the sequencer leaves reset
* on a rail that is still coming up. Its two-flop reset synchroniser then holds the rest for two more clock edges.
* The monitor's pull-down is cut in power-down, where VDDL sits near VSS and PDL is held by PD alone.
XMPP PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; minimum, always on
XMPN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; minimum, always on
XMRP NRDY VDDL VDD VDD sg13_lv_pmos w=1u l=0.13u    ; strong against the stack below, so the trip sits above VDD/2
XMRN1 NRDY VDDL RMID VSS sg13_lv_nmos w=0.3u l=0.13u ; weak
XMRN2 RMID PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; open in power-down
XMNP1 PMID PD VDD VDD sg13_lv_pmos w=1u l=0.13u     ; logic, off in power-down
XMNP2 PDLB NRDY PMID VDD sg13_lv_pmos w=1u l=0.13u  ; logic
XMNN1 PDLB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; logic
XMNN2 PDLB NRDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; logic
XMIP PDL PDLB VDD VDD sg13_lv_pmos w=1u l=0.13u     ; drives the reset tree of the sequencer
XMIN PDL PDLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; off in power-down, 0.5 um in the ledger

* OUTPUT CLAMPS
* The sequencer's outputs float once VDDL is cut, so each is held low while PD is high. Every EN low keeps
* the pairs off, and KEY, VALID and FAULT read 0 in power-down.
XMCE0 EN0 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum, the driver behind it is unpowered
XMCE1 EN1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCE2 EN2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCE3 EN3 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCE4 EN4 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCE5 EN5 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCE6 EN6 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCE7 EN7 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK0 KEY0 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK1 KEY1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK2 KEY2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK3 KEY3 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK4 KEY4 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK5 KEY5 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK6 KEY6 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK7 KEY7 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCV VALID PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCF FAULT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
XWL_VMID VMID VSS cparasitic c=2f
XWL_VDDL VDDL VSS cparasitic c=20f
XWL_PDB PDB VSS cparasitic c=1f
XWL_NRDY NRDY VSS cparasitic c=1f
XWL_RMID RMID VSS cparasitic c=1f
XWL_PMID PMID VSS cparasitic c=1f
XWL_PDLB PDLB VSS cparasitic c=1f
XWL_PDL PDL VSS cparasitic c=5f
.ends logic_switch

* OFF-WIDTH LEDGER, PD HIGH
* Devices that hold VDD in power-down. VDDL collapses behind the header, so the sequencer's cells hold none.
*   XMH1, XMH2   header, 30 um pMOS, two in series
*   XMPP         0.3 um pMOS
*   XMRN1, XMRN2 0.3 um nMOS, two in series
*   XMIN         0.5 um nMOS
