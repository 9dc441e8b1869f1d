.subckt core VDD VSS EN NB PB VRES UPA UPB CAPA CAPB

* CLAMP CONTROL
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; logic
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u     ; logic

* OSCILLATOR A
XMIA DNA UPA VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
XMJA DNA UPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; logic
XMCPA CHA PB VDD VDD sg13_lv_pmos w=12u l=2.5u      ; 10 uA charge mirror, 30 um2 keeps its share of the lead under 10%
XMSPA CAPA DNA CHA VDD sg13_lv_pmos w=1u l=0.13u    ; steers the charge current to the cap
XMTPA VSS UPA CHA VDD sg13_lv_pmos w=1u l=0.13u     ; dumps it to VSS while discharging, drain stays near 0.45 V
XMCNA DSA NB VSS VSS sg13_lv_nmos w=6u l=5u         ; 10 uA discharge mirror, 30 um2 keeps its share of the lead under 10%
XMSNA CAPA DNA DSA VSS sg13_lv_nmos w=1u l=0.13u    ; steers the discharge current from the cap
XMTNA VDD UPA DSA VSS sg13_lv_nmos w=1u l=0.13u     ; dumps it to VDD while charging, source stays near 0.55 V
XMKA CAPA ENB VSS VSS sg13_lv_nmos w=1u l=0.13u     ; clamp, empties 0.4 pF from VDD in a few ns
XCA CAPA VSS cap_cmim w=15.9u l=15.9u               ; 0.38 pF, sets about 25 MHz with four comparator delays
XWA CAPA VSS cparasitic c=10f                       ; top plate route

* OSCILLATOR B
XMIB DNB UPB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
XMJB DNB UPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; logic
XMCPB CHB PB VDD VDD sg13_lv_pmos w=12u l=2.5u      ; 10 uA charge mirror, 30 um2 keeps its share of the lead under 10%
XMSPB CAPB DNB CHB VDD sg13_lv_pmos w=1u l=0.13u    ; steers the charge current to the cap
XMTPB VSS UPB CHB VDD sg13_lv_pmos w=1u l=0.13u     ; dumps it to VSS while discharging, drain stays near 0.45 V
XMCNB DSB NB VSS VSS sg13_lv_nmos w=6u l=5u         ; 10 uA discharge mirror, 30 um2 keeps its share of the lead under 10%
XMSNB CAPB DNB DSB VSS sg13_lv_nmos w=1u l=0.13u    ; steers the discharge current from the cap
XMTNB VDD UPB DSB VSS sg13_lv_nmos w=1u l=0.13u     ; dumps it to VDD while charging, source stays near 0.55 V
XMKB CAPB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u     ; clamp, empties 0.4 pF from VDD in a few ns
XCB CAPB VSS cap_cmim w=15.9u l=15.9u               ; 0.38 pF, sets about 25 MHz with four comparator delays
XWB CAPB VSS cparasitic c=10f                       ; top plate route

* COUPLER
XMCPL CAPA VRES CAPB VSS sg13_lv_nmos w=0.5u l=12u  ; about 150 kOhm over the ramp, 120 to 190 kOhm over codes and corners

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_ENB ENB VSS cparasitic c=1f
XWL_DNA DNA VSS cparasitic c=1f
XWL_CHA CHA VSS cparasitic c=1f
XWL_DSA DSA VSS cparasitic c=1f
XWL_DNB DNB VSS cparasitic c=1f
XWL_CHB CHB VSS cparasitic c=1f
XWL_DSB DSB VSS cparasitic c=1f
.ends core
