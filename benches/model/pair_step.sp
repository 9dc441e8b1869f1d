Wetmark locked pair lead against an upper threshold step
.include $ROOT/cells/pair.sp
.include $ROOT/benches/model/fixture.inc

* UPPER THRESHOLDS, SHARES OF VDD
.param model_share_a=0.55
.param model_share_b=0.545

xpair vdd 0 en nb vl vl vha vhb vres bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vdd) v(vha) v(vhb) v(xpair.qa) v(xpair.qb)
tran 1n 1.3u uic
wrdata pair_step.txt v(vdd) v(vha) v(vhb) v(xpair.qa) v(xpair.qb)
.endc
.end
