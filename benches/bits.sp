Wetmark pair lead, bit and frequency
.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

xpair vdd 0 en nb vl vh vh vres bit tick pair

.control
set num_threads=1
save v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
tran 1n 1.72u uic
wrdata waves.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
.endc
.end
