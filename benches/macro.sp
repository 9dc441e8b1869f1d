Wetmark macro from power-down release to valid, every pair from its own initial state
.include $ROOT/cells/pair.sp
.include $ROOT/cells/wetmark.sp
.include $ROOT/benches/macro_fixture.inc

* INITIAL STATES
* Each pair starts with its caps, latch outputs and switched rail at levels drawn from the run's seed, so the
* idle pairs hold them behind their open headers until their turn.
.param a0={aunif(0.5,0.5)} b0={aunif(0.5,0.5)} q0={aunif(0.5,0.5)} r0={aunif(0.5,0.5)} s0={aunif(0.5,0.5)}
.param a1={aunif(0.5,0.5)} b1={aunif(0.5,0.5)} q1={aunif(0.5,0.5)} r1={aunif(0.5,0.5)} s1={aunif(0.5,0.5)}
.param a2={aunif(0.5,0.5)} b2={aunif(0.5,0.5)} q2={aunif(0.5,0.5)} r2={aunif(0.5,0.5)} s2={aunif(0.5,0.5)}
.param a3={aunif(0.5,0.5)} b3={aunif(0.5,0.5)} q3={aunif(0.5,0.5)} r3={aunif(0.5,0.5)} s3={aunif(0.5,0.5)}
.param a4={aunif(0.5,0.5)} b4={aunif(0.5,0.5)} q4={aunif(0.5,0.5)} r4={aunif(0.5,0.5)} s4={aunif(0.5,0.5)}
.param a5={aunif(0.5,0.5)} b5={aunif(0.5,0.5)} q5={aunif(0.5,0.5)} r5={aunif(0.5,0.5)} s5={aunif(0.5,0.5)}
.param a6={aunif(0.5,0.5)} b6={aunif(0.5,0.5)} q6={aunif(0.5,0.5)} r6={aunif(0.5,0.5)} s6={aunif(0.5,0.5)}
.param a7={aunif(0.5,0.5)} b7={aunif(0.5,0.5)} q7={aunif(0.5,0.5)} r7={aunif(0.5,0.5)} s7={aunif(0.5,0.5)}
.ic v(xdut.xpair0.capa)={a0*vdd} v(xdut.xpair0.capb)={b0*vdd} v(xdut.xpair0.qa)={q0*vdd} v(xdut.xpair0.qb)={r0*vdd} v(xdut.xpair0.vdds)={s0*vdd}
.ic v(xdut.xpair1.capa)={a1*vdd} v(xdut.xpair1.capb)={b1*vdd} v(xdut.xpair1.qa)={q1*vdd} v(xdut.xpair1.qb)={r1*vdd} v(xdut.xpair1.vdds)={s1*vdd}
.ic v(xdut.xpair2.capa)={a2*vdd} v(xdut.xpair2.capb)={b2*vdd} v(xdut.xpair2.qa)={q2*vdd} v(xdut.xpair2.qb)={r2*vdd} v(xdut.xpair2.vdds)={s2*vdd}
.ic v(xdut.xpair3.capa)={a3*vdd} v(xdut.xpair3.capb)={b3*vdd} v(xdut.xpair3.qa)={q3*vdd} v(xdut.xpair3.qb)={r3*vdd} v(xdut.xpair3.vdds)={s3*vdd}
.ic v(xdut.xpair4.capa)={a4*vdd} v(xdut.xpair4.capb)={b4*vdd} v(xdut.xpair4.qa)={q4*vdd} v(xdut.xpair4.qb)={r4*vdd} v(xdut.xpair4.vdds)={s4*vdd}
.ic v(xdut.xpair5.capa)={a5*vdd} v(xdut.xpair5.capb)={b5*vdd} v(xdut.xpair5.qa)={q5*vdd} v(xdut.xpair5.qb)={r5*vdd} v(xdut.xpair5.vdds)={s5*vdd}
.ic v(xdut.xpair6.capa)={a6*vdd} v(xdut.xpair6.capb)={b6*vdd} v(xdut.xpair6.qa)={q6*vdd} v(xdut.xpair6.qb)={r6*vdd} v(xdut.xpair6.vdds)={s6*vdd}
.ic v(xdut.xpair7.capa)={a7*vdd} v(xdut.xpair7.capb)={b7*vdd} v(xdut.xpair7.qa)={q7*vdd} v(xdut.xpair7.qb)={r7*vdd} v(xdut.xpair7.vdds)={s7*vdd}

.control
set num_threads=1
save v(vdd) v(pd) v(iref) v(valid) v(fault) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7)
tran 1n 10.3u 0 0.2n uic
wrdata waves.txt v(vdd) v(pd) v(iref) v(valid) v(fault) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5)
+ v(key6) v(key7) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7)
.endc
.end
