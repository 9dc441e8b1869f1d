.subckt inv_cell Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt flop_cell Q CLK D
+ RESET_B VDD VSS
XN1 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
