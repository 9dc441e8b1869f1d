Wetmark locked lead per millivolt of each threshold, and the coupler's conductance over the cycle
.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

* THRESHOLDS OF A AND B
* Every threshold comes from an rppd divider of its own, loaded as the fixture loads VH and VL, so every run sees
* the same divider impedance and a lead difference holds only the step. The shares are of VDD, and a share step
* of 0.004167 is about 5 mV.
.param steps_high_a=0.55
.param steps_high_b=0.55
.param steps_low_b=0.25
xrhtop_a vdd vha 0 rppd w=1u l={100u*(1-steps_high_a)}
xrhbot_a vha 0 0 rppd w=1u l={100u*steps_high_a}
xwire_vha vha 0 cparasitic c=40f
xrhtop_b vdd vhb 0 rppd w=1u l={100u*(1-steps_high_b)}
xrhbot_b vhb 0 0 rppd w=1u l={100u*steps_high_b}
xwire_vhb vhb 0 cparasitic c=40f
xrltop_a vdd vla 0 rppd w=1u l=75u
xrlbot_a vla 0 0 rppd w=1u l=25u
xwire_vla vla 0 cparasitic c=40f
xrltop_b vdd vlb 0 rppd w=1u l={100u*(1-steps_low_b)}
xrlbot_b vlb 0 0 rppd w=1u l={100u*steps_low_b}
xwire_vlb vlb 0 cparasitic c=40f

xpair vdd 0 en nb vla vlb vha vhb vres bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
* The coupler's and the charge switch's operating points carry the schematic's instance names, so this bench
* runs on the schematic core (signoff sim --schematic). Every run saves them again, because after a reset the
* operating-point vectors hold a constant.

* EVEN
save v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]
tran 1n 1.86u uic
wrdata steps_even.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]

* VHB LOWER
alterparam steps_high_b=0.545833
reset
save v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]
tran 1n 1.86u uic
wrdata steps_high.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]

* VLB HIGHER
alterparam steps_high_b=0.55
alterparam steps_low_b=0.254167
reset
save v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]
tran 1n 1.86u uic
wrdata steps_low.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]

* BOTH UPPER THRESHOLDS LOWER
* A and B stay in phase, so the coupler carries no current and the period moves as one oscillator's would.
alterparam steps_low_b=0.25
alterparam steps_high_a=0.545833
alterparam steps_high_b=0.545833
reset
save v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]
tran 1n 1.86u uic
wrdata steps_common.txt v(vdd) v(vha) v(vhb) v(vla) v(vlb) v(xpair.qa) v(xpair.qb) v(xpair.capa) v(xpair.capb)
+ @n.xpair.xcore.xmcpl.nsg13_lv_nmos[gds] @n.xpair.xcore.xmcpl.nsg13_lv_nmos[ids]
+ @n.xpair.xcore.xmspa.nsg13_lv_pmos[ids]
.endc
.end
