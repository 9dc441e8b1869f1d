Wetmark pair lock with a 4 sigma threshold difference, for each Vres code
.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

* THRESHOLD DIFFERENCE
* B's upper threshold sits at 0.532 VDD against A's 0.55 VDD. That is 1.8% of VDD, or 6% of the 0.30 VDD swing,
* which is 4 sigma of the frequency difference that the comparator offsets give.
xrtop vdd vhb 0 rppd w=1u l=46.8u
xrbot vhb 0 0 rppd w=1u l=53.2u
xwire_vhb vhb 0 cparasitic c=40f

xpair vdd 0 en nb pb vl vh vhb vres bit tick pair

.control
set num_threads=1
save v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=0
alterparam sel1=0
reset
tran 1n 1.2u 0 0.2n uic
wrdata waves_code0.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=1
alterparam sel1=0
reset
tran 1n 1.2u 0 0.2n uic
wrdata waves_code1.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=0
alterparam sel1=1
reset
tran 1n 1.2u 0 0.2n uic
wrdata waves_code2.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=1
alterparam sel1=1
reset
tran 1n 1.2u 0 0.2n uic
wrdata waves_code3.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
.endc
.end
