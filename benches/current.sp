Wetmark supply current of the whole macro with its sequencer, one pair running or in power-down with the reference cut
* SOLVER
* KLU in place of Sparse 1.3: the same equations and tolerances, solved in less time on this matrix.
.option klu

.include $ROOT/cells/pair.sp
.include $ROOT/cells/wetmark.sp
.include $ROOT/build/logic/sequencer.sp
.include $ROOT/build/logic/bias_end.ic

* RUN
* The specification gives the active current at typical and the power-down current at fast, 125 C and 1.32 V,
* so a run at 1.32 V reads power-down and a run at any other supply reads the active current.
.param asleep={vdd > 1.26 ? 1 : 0}
.csparam asleep_run={asleep}

* SEQUENCER AT THE END OF ITS BIAS WAIT
* The active run starts out of power-down from the operating point, with the sequencer's flops held at the last
* clock of its 45-clock bias wait, so that its first clock edge enables pair 0. The wait itself, about 13,000
* time points of the routed netlist, would take about an hour. In power-down the flops start from zero.
.param held_one={vdd*(1-asleep)}

* PIN DRIVERS
* Stands for the integrator's output cells that drive PD and the code pins, sized as a unit inverter of the cell
* library, on a supply of their own.
.subckt drive VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends drive

* SUPPLIES
VDD vdd 0 {vdd}
VPINS vpins 0 {vdd}
VREFSUP vrefsup 0 {vdd}

* REFERENCE CURRENT
* 10 uA with 10 MOhm and 0.2 pF of source impedance, cut in power-down.
IREF vrefsup iref {10u*(1-asleep)}
RREF vrefsup iref 10meg
CREF iref 0 0.2p

* CONTROL INPUTS
* PD is low in the active run and high in power-down, through the output stage, which inverts. The code pins
* are held at code 0.
VPDB pdb 0 {vdd*(1-asleep)}
xdpd vpins 0 pdb pd drive
xds0 vpins 0 vpins vsel0 drive
xds1 vpins 0 vpins vsel1 drive

* CLOCK
* 50 MHz with 100 ps edges into a library buffer, as the integrator's clock tree delivers it. In power-down it is
* held low until 9.9 us, so that the current is read once with the clock stopped and once with it running.
VCLKIN clock_in 0 PULSE(0 {vdd} {10n + asleep*9.89u} 100p 100p 9.9n 20n)
xclock clk clock_in vpins 0 sg13g2_buf_4

* MACRO
xdut vdd 0 iref pd vsel0 vsel1
+ en0 en1 en2 en3 en4 en5 en6 en7
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ tick0 tick1 tick2 tick3 tick4 tick5 tick6 tick7
+ wetmark
xswitch vdd 0 pd vddl pdl en0 en1 en2 en3 en4 en5 en6 en7
+ key0 key1 key2 key3 key4 key5 key6 key7 valid fault logic_switch
xsequencer vddl 0 clk pdl
+ tick0 tick1 tick2 tick3 tick4 tick5 tick6 tick7
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ key0 key1 key2 key3 key4 key5 key6 key7 valid fault sequencer

* OUTPUT LOADS
* Each KEY, VALID and FAULT pin drives an input of the integrator's logic and its route, about 10 fF.
ckey0 key0 0 10f
ckey1 key1 0 10f
ckey2 key2 0 10f
ckey3 key3 0 10f
ckey4 key4 0 10f
ckey5 key5 0 10f
ckey6 key6 0 10f
ckey7 key7 0 10f
cvalid valid 0 10f
cfault fault 0 10f

.control
set num_threads=1
if asleep_run > 0.5

* POWER-DOWN WITH THE REFERENCE CUT, AFTER THE NODES SETTLE
* Read with CLK stopped and then running. Both are judged.
save i(VDD) v(vddl) v(bit0) v(tick0) v(bit7) v(tick7)
tran 10n 10u uic
meas tran pd_stopped_a avg i(VDD) from=7.5u to=9.5u
meas tran pd_running_a avg i(VDD) from=9.9u to=10u
meas tran vddl_pd_v max v(vddl) from=7.5u to=10u
meas tran bit0_max max v(bit0) from=7.5u to=10u
meas tran tick0_max max v(tick0) from=7.5u to=10u
meas tran bit7_max max v(bit7) from=7.5u to=10u
meas tran tick7_max max v(tick7) from=7.5u to=10u
let pd_stopped_ua = -pd_stopped_a * 1e6
let pd_running_ua = -pd_running_a * 1e6
let vddl_pd_mv = 1000 * vddl_pd_v
let sleep_off = vector(4)
let sleep_off[0] = bit0_max
let sleep_off[1] = tick0_max
let sleep_off[2] = bit7_max
let sleep_off[3] = tick7_max
let sleep_off_mv = 1000 * vecmax(sleep_off)
echo "pd_ua = $&pd_stopped_ua"
echo "pd_ua = $&pd_running_ua"
echo "pd_clock_stopped_ua = $&pd_stopped_ua"
echo "pd_clock_running_ua = $&pd_running_ua"
echo "vddl_pd_mv = $&vddl_pd_mv"
echo "outputs_off_mv = $&sleep_off_mv"

else

* ACTIVE, PAIR 0 RUNNING
* The first clock edge at 10 ns enables pair 0, and the sequencer counts its TICK edges from the first
* arbitration on. The current is read over one whole TICK period, two oscillator periods and about four clocks.
* TICK is read from 60 ns on, after the pair's release, because it rises briefly while EN0 closes the header.
save i(VDD) v(en0) v(en1) v(vddl) v(pdl) v(tick0) v(bit1) v(tick1) v(bit7) v(tick7)
tran 1n 0.18u
meas tran en0_rise when v(en0)=0.6 rise=1
meas tran tick_first when v(tick0)=0.6 rise=1 td=60n
meas tran tick_second when v(tick0)=0.6 rise=2 td=60n
meas tran active_a avg i(VDD) from=$&tick_first to=$&tick_second
meas tran vddl_min_v min v(vddl) from=$&tick_first to=$&tick_second
meas tran pdl_max_v max v(pdl)
meas tran en1_max_v max v(en1)
meas tran bit1_max max v(bit1) from=$&tick_first to=$&tick_second
meas tran tick1_max max v(tick1) from=$&tick_first to=$&tick_second
meas tran bit7_max max v(bit7) from=$&tick_first to=$&tick_second
meas tran tick7_max max v(tick7) from=$&tick_first to=$&tick_second
let active_ua = -active_a * 1e6
let en0_ns = 1e9 * en0_rise
let window_ns = 1e9 * (tick_second - tick_first)
let vddl_min_mv = 1000 * vddl_min_v
let pdl_max_mv = 1000 * pdl_max_v
let en1_max_mv = 1000 * en1_max_v
let active_off = vector(4)
let active_off[0] = bit1_max
let active_off[1] = tick1_max
let active_off[2] = bit7_max
let active_off[3] = tick7_max
let active_off_mv = 1000 * vecmax(active_off)
echo "active_ua = $&active_ua"
echo "en0_ns = $&en0_ns"
echo "window_ns = $&window_ns"
echo "vddl_min_mv = $&vddl_min_mv"
echo "pdl_max_mv = $&pdl_max_mv"
echo "en1_max_mv = $&en1_max_mv"
echo "outputs_off_mv = $&active_off_mv"

end
.endc
.end
