Wetmark oscillator ramps and period at one upper threshold, coupler off
.include $ROOT/cells/pair.sp
.include $ROOT/benches/model/fixture.inc

* UPPER THRESHOLDS, SHARES OF VDD
* A and B are twins at one threshold: at two they would beat through VL, PBL and the supply that they share. The
* model runs this deck at two shares and takes the step between the runs.
.param model_share_a=0.55
.param model_share_b=0.55

* Vres at VSS turns the coupler off, so A and B run free and each shows its own period.
xpair vdd 0 en nb vl vl vha vhb 0 bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vdd) v(vl) v(vha) v(vhb) v(xpair.capa) v(xpair.capb) v(xpair.qa) v(xpair.qb)
tran 1n 1.23u uic
wrdata oscillator.txt v(vdd) v(vl) v(vha) v(vhb) v(xpair.capa) v(xpair.capb) v(xpair.qa) v(xpair.qb)
.endc
.end
