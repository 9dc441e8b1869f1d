Wetmark pair bit at the row's temperature and supply against its own at 27 C and 1.2 V
.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

xpair vdd 0 en nb vl vh vh vres bit tick pair

.control
set num_threads=1
save v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
tran 1n 1.72u uic
wrdata waves_row.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* REFERENCE CONDITIONS
* The temperature is set after the reset, because the reset re-reads the row's temperature from the netlist.
* The same mismatch draw is kept across the reset.
alterparam vdd=1.2
reset
option temp=27
tran 1n 1.72u uic
wrdata waves_ref.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
.endc
.end
