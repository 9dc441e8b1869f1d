.subckt latch VDD VSS S R EN Q QB

* ENABLE
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; logic
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u     ; logic

* RESET SIDE, Q = NOR(R, ENB, QX)
XMQP1 QP1 R VDD VDD sg13_lv_pmos w=2u l=0.13u       ; three in series, drives the steering switches
XMQP2 QP2 ENB QP1 VDD sg13_lv_pmos w=2u l=0.13u     ; three in series, drives the steering switches
XMQP3 Q QX QP2 VDD sg13_lv_pmos w=2u l=0.13u        ; three in series, drives the steering switches
XMQN1 Q R VSS VSS sg13_lv_nmos w=0.6u l=0.13u       ; logic
XMQN2 Q ENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u     ; logic
XMQN3 Q QX VSS VSS sg13_lv_nmos w=0.6u l=0.13u      ; logic

* SET SIDE, QX = NOR(S, Q)
* With S and R both high, Q and QX are both low and Q wins, which makes the latch reset-dominant.
XMXP1 XP1 S VDD VDD sg13_lv_pmos w=1u l=0.13u       ; logic
XMXP2 QX Q XP1 VDD sg13_lv_pmos w=1u l=0.13u        ; logic
XMXN1 QX S VSS VSS sg13_lv_nmos w=0.4u l=0.13u      ; logic
XMXN2 QX Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u      ; logic

* OUTPUT
XMBP QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u         ; logic
XMBN QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; logic

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_ENB ENB VSS cparasitic c=1f
XWL_QP1 QP1 VSS cparasitic c=1f
XWL_QP2 QP2 VSS cparasitic c=1f
XWL_QX QX VSS cparasitic c=1f
XWL_XP1 XP1 VSS cparasitic c=1f
.ends latch
