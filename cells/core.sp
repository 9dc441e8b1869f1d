.subckt core VDD VSS EN NB PB VRES UPA UPB CAPA CAPB

* CLAMP CONTROL
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; logic
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u     ; logic

* OSCILLATOR A
XMIA DNA UPA VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
XMJA DNA UPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; logic
* 10 uA charge mirror in four fingers, interdigitated with the other oscillator's, 30 um2 keeps its share of the lead small
XMCPA1 CHA PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMCPA2 CHA PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMCPA3 CHA PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMCPA4 CHA PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMSPA CAPA DNA CHA VDD sg13_lv_pmos w=1u l=0.13u    ; steers the charge current to the cap
XMTPA VSS UPA CHA VDD sg13_lv_pmos w=1u l=0.13u     ; dumps it to VSS while discharging, drain stays near 0.45 V
* 10 uA discharge mirror in four fingers, interdigitated with the other oscillator's, 30 um2 keeps its share of the lead small
XMCNA1 DSA NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMCNA2 DSA NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMCNA3 DSA NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMCNA4 DSA NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMSNA CAPA DNA DSA VSS sg13_lv_nmos w=1u l=0.13u    ; steers the discharge current from the cap
XMTNA VDD UPA DSA VSS sg13_lv_nmos w=1u l=0.13u     ; dumps it to VDD while charging, source stays near 0.55 V
XMKA CAPA ENB VSS VSS sg13_lv_nmos w=1u l=0.13u     ; clamp, empties 0.30 pF from VDD in a few ns
* 0.30 pF (1.5 fF/um2 on 199 um2, about 5 fF more on the unit edges) in four units of the common-centroid array, which together set about 25 MHz with four comparator delays
XCA1 CAPA VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF
XCA2 CAPA VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF
XCA3 CAPA VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF
XCA4 CAPA VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF

* OSCILLATOR B
XMIB DNB UPB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
XMJB DNB UPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; logic
* 10 uA charge mirror in four fingers, interdigitated with the other oscillator's, 30 um2 keeps its share of the lead small
XMCPB1 CHB PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMCPB2 CHB PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMCPB3 CHB PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMCPB4 CHB PB VDD VDD sg13_lv_pmos w=3u l=2.5u      ; one finger, same as the local bias diode's
XMSPB CAPB DNB CHB VDD sg13_lv_pmos w=1u l=0.13u    ; steers the charge current to the cap
XMTPB VSS UPB CHB VDD sg13_lv_pmos w=1u l=0.13u     ; dumps it to VSS while discharging, drain stays near 0.45 V
* 10 uA discharge mirror in four fingers, interdigitated with the other oscillator's, 30 um2 keeps its share of the lead small
XMCNB1 DSB NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMCNB2 DSB NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMCNB3 DSB NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMCNB4 DSB NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one finger, same as the reference diode's
XMSNB CAPB DNB DSB VSS sg13_lv_nmos w=1u l=0.13u    ; steers the discharge current from the cap
XMTNB VDD UPB DSB VSS sg13_lv_nmos w=1u l=0.13u     ; dumps it to VDD while charging, source stays near 0.55 V
XMKB CAPB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u     ; clamp, empties 0.30 pF from VDD in a few ns
* 0.30 pF (1.5 fF/um2 on 199 um2, about 5 fF more on the unit edges) in four units of the common-centroid array, which together set about 25 MHz with four comparator delays
XCB1 CAPB VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF
XCB2 CAPB VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF
XCB3 CAPB VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF
XCB4 CAPB VSS cap_cmim w=7.05u l=7.05u              ; one quarter of the 0.30 pF

* COUPLER
XMCPL CAPA VRES CAPB VSS sg13_lv_nmos w=0.5u l=9u   ; about 90 to 143 kOhm over codes and corners, scaled from 12 um; a 4 sigma pair locks at code 0 at ss_cold

* LAYOUT DUMMIES
* Every terminal of a dummy is tied to its own rail, so none carries current or charge.
XCD1 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD2 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD3 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD4 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD5 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD6 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD7 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD8 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD9 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD10 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD11 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD12 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD13 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD14 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD15 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XCD16 VSS VSS cap_cmim w=7.05u l=7.05u              ; ring of the cap array, gives each active unit the same neighbours
XMDP1 VDD VDD VDD VDD sg13_lv_pmos w=3u l=2.5u      ; left end of the charge mirror fingers, keeps the outer fingers' edges alike
XMDP2 VDD VDD VDD VDD sg13_lv_pmos w=3u l=2.5u      ; right end of the charge mirror fingers
XMDN1 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=5u      ; left end of the discharge mirror fingers, keeps the outer fingers' edges alike
XMDN2 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=5u      ; right end of the discharge mirror fingers

.ends core
