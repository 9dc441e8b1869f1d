Wetmark macro from power-down release to valid, every pair from its own initial state
* SOLVER
* KLU in place of Sparse 1.3: the same equations and tolerances, solved in less time on this matrix.
.option klu

.include $ROOT/cells/pair.sp
.include $ROOT/cells/wetmark.sp
.include $ROOT/benches/macro_fixture.inc

* INITIAL STATES
* Each pair starts with its caps, latch outputs and switched rail at levels drawn from the run's seed, so the
* idle pairs hold them behind their open headers until their turn.
.param init_cap_a0={aunif(0.5,0.5)} init_cap_b0={aunif(0.5,0.5)} init_latch_a0={aunif(0.5,0.5)} init_latch_b0={aunif(0.5,0.5)} init_rail0={aunif(0.5,0.5)}
.param init_cap_a1={aunif(0.5,0.5)} init_cap_b1={aunif(0.5,0.5)} init_latch_a1={aunif(0.5,0.5)} init_latch_b1={aunif(0.5,0.5)} init_rail1={aunif(0.5,0.5)}
.param init_cap_a2={aunif(0.5,0.5)} init_cap_b2={aunif(0.5,0.5)} init_latch_a2={aunif(0.5,0.5)} init_latch_b2={aunif(0.5,0.5)} init_rail2={aunif(0.5,0.5)}
.param init_cap_a3={aunif(0.5,0.5)} init_cap_b3={aunif(0.5,0.5)} init_latch_a3={aunif(0.5,0.5)} init_latch_b3={aunif(0.5,0.5)} init_rail3={aunif(0.5,0.5)}
.param init_cap_a4={aunif(0.5,0.5)} init_cap_b4={aunif(0.5,0.5)} init_latch_a4={aunif(0.5,0.5)} init_latch_b4={aunif(0.5,0.5)} init_rail4={aunif(0.5,0.5)}
.param init_cap_a5={aunif(0.5,0.5)} init_cap_b5={aunif(0.5,0.5)} init_latch_a5={aunif(0.5,0.5)} init_latch_b5={aunif(0.5,0.5)} init_rail5={aunif(0.5,0.5)}
.param init_cap_a6={aunif(0.5,0.5)} init_cap_b6={aunif(0.5,0.5)} init_latch_a6={aunif(0.5,0.5)} init_latch_b6={aunif(0.5,0.5)} init_rail6={aunif(0.5,0.5)}
.param init_cap_a7={aunif(0.5,0.5)} init_cap_b7={aunif(0.5,0.5)} init_latch_a7={aunif(0.5,0.5)} init_latch_b7={aunif(0.5,0.5)} init_rail7={aunif(0.5,0.5)}
.ic v(xdut.xpair0.capa)={init_cap_a0*vdd} v(xdut.xpair0.capb)={init_cap_b0*vdd} v(xdut.xpair0.qa)={init_latch_a0*vdd} v(xdut.xpair0.qb)={init_latch_b0*vdd} v(xdut.xpair0.vdds)={init_rail0*vdd}
.ic v(xdut.xpair1.capa)={init_cap_a1*vdd} v(xdut.xpair1.capb)={init_cap_b1*vdd} v(xdut.xpair1.qa)={init_latch_a1*vdd} v(xdut.xpair1.qb)={init_latch_b1*vdd} v(xdut.xpair1.vdds)={init_rail1*vdd}
.ic v(xdut.xpair2.capa)={init_cap_a2*vdd} v(xdut.xpair2.capb)={init_cap_b2*vdd} v(xdut.xpair2.qa)={init_latch_a2*vdd} v(xdut.xpair2.qb)={init_latch_b2*vdd} v(xdut.xpair2.vdds)={init_rail2*vdd}
.ic v(xdut.xpair3.capa)={init_cap_a3*vdd} v(xdut.xpair3.capb)={init_cap_b3*vdd} v(xdut.xpair3.qa)={init_latch_a3*vdd} v(xdut.xpair3.qb)={init_latch_b3*vdd} v(xdut.xpair3.vdds)={init_rail3*vdd}
.ic v(xdut.xpair4.capa)={init_cap_a4*vdd} v(xdut.xpair4.capb)={init_cap_b4*vdd} v(xdut.xpair4.qa)={init_latch_a4*vdd} v(xdut.xpair4.qb)={init_latch_b4*vdd} v(xdut.xpair4.vdds)={init_rail4*vdd}
.ic v(xdut.xpair5.capa)={init_cap_a5*vdd} v(xdut.xpair5.capb)={init_cap_b5*vdd} v(xdut.xpair5.qa)={init_latch_a5*vdd} v(xdut.xpair5.qb)={init_latch_b5*vdd} v(xdut.xpair5.vdds)={init_rail5*vdd}
.ic v(xdut.xpair6.capa)={init_cap_a6*vdd} v(xdut.xpair6.capb)={init_cap_b6*vdd} v(xdut.xpair6.qa)={init_latch_a6*vdd} v(xdut.xpair6.qb)={init_latch_b6*vdd} v(xdut.xpair6.vdds)={init_rail6*vdd}
.ic v(xdut.xpair7.capa)={init_cap_a7*vdd} v(xdut.xpair7.capb)={init_cap_b7*vdd} v(xdut.xpair7.qa)={init_latch_a7*vdd} v(xdut.xpair7.qb)={init_latch_b7*vdd} v(xdut.xpair7.vdds)={init_rail7*vdd}

.control
set num_threads=1
save v(vdd) v(pd) v(iref) v(valid) v(fault) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7)
tran 1n 10.3u 0 1n uic
wrdata waves.txt v(vdd) v(pd) v(iref) v(valid) v(fault) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5)
+ v(key6) v(key7) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7)
.endc
.end
