Wetmark macro with the reference input cut while PD is low, which must end in FAULT and VALID
.include $ROOT/cells/pair.sp
.include $ROOT/cells/wetmark.sp
.include $ROOT/benches/macro_fixture.inc

.param reference=0

.control
set num_threads=1
save v(vdd) v(pd) v(valid) v(fault) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
tran 1n 12u uic
wrdata waves.txt v(vdd) v(pd) v(valid) v(fault) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
.endc
.end
