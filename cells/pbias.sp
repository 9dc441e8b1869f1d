.subckt pbias VDDS VSS NB PBL

* LOCAL PMOS BIAS OF ONE PAIR
* The pMOS mirrors take their gate from a diode on the switched rail, so the header drop cancels.
XMPG1 PBL NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one of four fingers, 10 uA, the discharge mirrors' finger
XMPG2 PBL NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one of four fingers, 10 uA, the discharge mirrors' finger
XMPG3 PBL NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one of four fingers, 10 uA, the discharge mirrors' finger
XMPG4 PBL NB VSS VSS sg13_lv_nmos w=1.5u l=5u       ; one of four fingers, 10 uA, the discharge mirrors' finger
XMPD1 PBL PBL VDDS VDDS sg13_lv_pmos w=3u l=2.5u    ; one of four fingers, the charge mirrors' finger
XMPD2 PBL PBL VDDS VDDS sg13_lv_pmos w=3u l=2.5u    ; one of four fingers, the charge mirrors' finger
XMPD3 PBL PBL VDDS VDDS sg13_lv_pmos w=3u l=2.5u    ; one of four fingers, the charge mirrors' finger
XMPD4 PBL PBL VDDS VDDS sg13_lv_pmos w=3u l=2.5u    ; one of four fingers, the charge mirrors' finger
.ends pbias
