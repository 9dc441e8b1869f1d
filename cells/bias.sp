.subckt bias VDD VSS IREF PD NB PB
XMREF NB NB VSS VSS sg13_lv_nmos w=5u l=6u
.ends bias
