Wetmark supply current with one pair running, then in power-down with the reference cut
.include $ROOT/cells/pair.sp
.include $ROOT/cells/wetmark.sp

* SEQUENCER OUTPUT STAGE
* Stands for the logic's output cells that drive EN and the pins, sized as a unit inverter of the cell library.
.subckt drive VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends drive

* SUPPLIES
VDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}
VREFSUP vrefsup 0 {vdd}

* REFERENCE CURRENT
* 10 uA with 10 MOhm and 0.2 pF of source impedance. With asleep=1 the input is cut.
.param asleep=0
IREF vrefsup iref {10u*(1-asleep)}
RREF vrefsup iref 10meg
CREF iref 0 0.2p

* CONTROL INPUTS
* Edges of 200 ps through the output stage, which inverts. PD falls at 50 ns and EN0 rises at 1 us. With
* asleep=1 PD stays high and EN0 low.
VPDB pdb 0 PWL(0 0 50n 0 50.2n {vdd*(1-asleep)})
VENB enb 0 PWL(0 {vdd} 1u {vdd} 1.0002u {vdd*asleep})
VSEL0 vsel0b 0 {vdd}
VSEL1 vsel1b 0 {vdd}
xdpd vlogic 0 pdb pd drive
xden vlogic 0 enb en0 drive
xds0 vlogic 0 vsel0b vsel0 drive
xds1 vlogic 0 vsel1b vsel1 drive
* Idle enables are held low by the same output stage.
xdidle vlogic 0 vlogic enoff drive

* MACRO
xdut vdd 0 iref pd vsel0 vsel1
+ en0 enoff enoff enoff enoff enoff enoff enoff
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ tick0 tick1 tick2 tick3 tick4 tick5 tick6 tick7
+ wetmark

* SEQUENCER INPUT LOAD
* Each BIT and TICK output sees one input of the logic, about 2 fF.
CBIT0 bit0 0 2f
CBIT1 bit1 0 2f
CBIT2 bit2 0 2f
CBIT3 bit3 0 2f
CBIT4 bit4 0 2f
CBIT5 bit5 0 2f
CBIT6 bit6 0 2f
CBIT7 bit7 0 2f
CTICK0 tick0 0 2f
CTICK1 tick1 0 2f
CTICK2 tick2 0 2f
CTICK3 tick3 0 2f
CTICK4 tick4 0 2f
CTICK5 tick5 0 2f
CTICK6 tick6 0 2f
CTICK7 tick7 0 2f

.control
set num_threads=1

* ACTIVE, PAIR 0 RUNNING AFTER LOCK
save i(VDD) v(bit1) v(tick1) v(bit7) v(tick7)
tran 1n 2.1u uic
meas tran active_a avg i(VDD) from=1.6u to=2.1u
meas tran bit1_max max v(bit1) from=1.6u to=2.1u
meas tran tick1_max max v(tick1) from=1.6u to=2.1u
let active_ua = -active_a * 1e6
let active_off = vector(2)
let active_off[0] = bit1_max
let active_off[1] = tick1_max
let active_off_mv = 1000 * vecmax(active_off)
echo "active_ua = $&active_ua"
echo "outputs_off_mv = $&active_off_mv"

* POWER-DOWN WITH THE REFERENCE CUT, AFTER THE NODES SETTLE
alterparam asleep=1
reset
save i(VDD) v(bit0) v(tick0) v(bit7) v(tick7)
tran 10n 10u uic
meas tran pd_a avg i(VDD) from=8u to=10u
meas tran bit0_max max v(bit0) from=8u to=10u
meas tran tick0_max max v(tick0) from=8u to=10u
meas tran bit7_max max v(bit7) from=8u to=10u
meas tran tick7_max max v(tick7) from=8u to=10u
let pd_ua = -pd_a * 1e6
let sleep_off = vector(4)
let sleep_off[0] = bit0_max
let sleep_off[1] = tick0_max
let sleep_off[2] = bit7_max
let sleep_off[3] = tick7_max
let sleep_off_mv = 1000 * vecmax(sleep_off)

echo "pd_ua = $&pd_ua"
echo "outputs_off_mv = $&sleep_off_mv"
.endc
.end
