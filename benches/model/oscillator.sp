Wetmark oscillator ramps and period at one pair of thresholds, coupler off
.include $ROOT/cells/pair.sp
.include $ROOT/benches/model/fixture.inc

* THRESHOLDS, SHARES OF VDD
* A and B are twins at one pair of thresholds: at two they would beat through PBL and the supply that they share.
* The model runs this deck at the nominal shares, with both upper shares lower and with both lower shares higher,
* and takes each step between runs.
.param model_share_a=0.55
.param model_share_b=0.55
.param model_low_share_a=0.25
.param model_low_share_b=0.25

* LOWER THRESHOLDS OF A AND B
* Each from its own rppd divider, half of the ladder's VL tap, as the fixture makes VHA and VHB.
xrltop_a vdd vla 0 rppd w={model_tap_width} l={model_tap_length*(1-model_low_share_a)}
xrlbot_a vla 0 0 rppd w={model_tap_width} l={model_tap_length*model_low_share_a}
xdecl_a vla 0 cap_cmim w={model_tap_low_side} l={model_tap_low_side}  ; half the ladder's VL decoupling
xwire_vla vla 0 cparasitic c=20f                                       ; half the VL route
xrltop_b vdd vlb 0 rppd w={model_tap_width} l={model_tap_length*(1-model_low_share_b)}
xrlbot_b vlb 0 0 rppd w={model_tap_width} l={model_tap_length*model_low_share_b}
xdecl_b vlb 0 cap_cmim w={model_tap_low_side} l={model_tap_low_side}
xwire_vlb vlb 0 cparasitic c=20f

* Vres at VSS turns the coupler off, so A and B run free and each shows its own period.
xpair vdd 0 en nb vla vlb vha vhb 0 bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vdd) v(vla) v(vlb) v(vha) v(vhb) v(xpair.capa) v(xpair.capb) v(xpair.qa) v(xpair.qb)
tran 1n 1.23u uic
wrdata oscillator.txt v(vdd) v(vla) v(vlb) v(vha) v(vhb) v(xpair.capa) v(xpair.capb) v(xpair.qa) v(xpair.qb)
.endc
.end
