Wetmark free-running period against the upper threshold, coupler off
.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

* THRESHOLDS OF A AND B
* Every threshold comes from an rppd divider of its own, loaded as the fixture loads VH and VL, so A and B see the
* same divider impedance. The shares are of VDD, and a share step of 0.004167 is about 5 mV.
.param free_high_a=0.55
.param free_high_b=0.545833
xrhtop_a vdd vha 0 rppd w=1u l={100u*(1-free_high_a)}
xrhbot_a vha 0 0 rppd w=1u l={100u*free_high_a}
xwire_vha vha 0 cparasitic c=40f
xrhtop_b vdd vhb 0 rppd w=1u l={100u*(1-free_high_b)}
xrhbot_b vhb 0 0 rppd w=1u l={100u*free_high_b}
xwire_vhb vhb 0 cparasitic c=40f
xrltop_a vdd vla 0 rppd w=1u l=75u
xrlbot_a vla 0 0 rppd w=1u l=25u
xwire_vla vla 0 cparasitic c=40f
xrltop_b vdd vlb 0 rppd w=1u l=75u
xrlbot_b vlb 0 0 rppd w=1u l=25u
xwire_vlb vlb 0 cparasitic c=40f

* Vres at VSS turns the coupler off, so A and B run free.
xpair vdd 0 en nb vla vlb vha vhb 0 bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb)

* B LOWER THAN A
* Free-running A and B pull on each other as their phases drift apart (at tt the period difference grows from 305
* to 500 ps over 18 cycles), so this run's slope depends on the window. The two twin runs below keep A and B in
* phase and give the period slope itself.
tran 1n 1.6u uic
wrdata free_split.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb)

* BOTH EVEN
alterparam free_high_b=0.55
reset
tran 1n 1.6u uic
wrdata free_even.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb)

* BOTH LOWER
alterparam free_high_a=0.545833
alterparam free_high_b=0.545833
reset
tran 1n 1.6u uic
wrdata free_common.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb)
.endc
.end
