.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN14 net1 net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN15 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
XN1 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
