.subckt comp_hi VDD VSS EN NB PB INP INM OUT

* INPUT STAGE
XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=6u l=1u       ; tail
XMINP D1 INP TAIL VSS sg13_lv_nmos w=5.6u l=0.7u    ; input
XMINM D2 INM TAIL VSS sg13_lv_nmos w=5.6u
+ l=0.7u
XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.3u      ; load
XWL_D1 D1 VSS cparasitic c=1f
.ends comp_hi
