Wetmark pair start-up from stuck-prone states
* SOLVER
* KLU in place of Sparse 1.3, as in the other sign-off decks: the same equations and tolerances. On this deck
* it saves little time (design notes, Simulation time).
.option klu

.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

xpair vdd 0 en nb vl vl vh vh vres bit tick pair
.include $ROOT/benches/idle_pairs.inc

* INITIAL STATE
* Bias, ladder and enable are up at time zero, and the pair's caps and latches start where the parameters put them.
.param started=1
.param capa=0 capb=0 qa=0 qb=0 qxa=1 qxb=1 sa=0 ra=0 sb=0 rb=0
.ic v(xpair.capa)={capa*vdd} v(xpair.capb)={capb*vdd}
.ic v(xpair.qa)={qa*vdd} v(xpair.qb)={qb*vdd}
.ic v(xpair.xlatcha.qx)={qxa*vdd} v(xpair.xlatchb.qx)={qxb*vdd}
.ic v(xpair.sa)={sa*vdd} v(xpair.ra)={ra*vdd} v(xpair.sb)={sb*vdd} v(xpair.rb)={rb*vdd}

.control
set num_threads=1
save v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* BOTH CAPS AT VSS, BOTH DISCHARGING
alterparam capa=0
alterparam capb=0
alterparam qa=0
alterparam qb=0
alterparam qxa=1
alterparam qxb=1
alterparam sa=0
alterparam ra=0
alterparam sb=0
alterparam rb=0
reset
tran 1n 1.2u uic
wrdata waves_state0.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* BOTH CAPS AT VDD, BOTH CHARGING
alterparam capa=1
alterparam capb=1
alterparam qa=1
alterparam qb=1
alterparam qxa=0
alterparam qxb=0
reset
tran 1n 1.2u uic
wrdata waves_state1.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* BOTH AT VL, DISCHARGING
alterparam capa=0.25
alterparam capb=0.25
alterparam qa=0
alterparam qb=0
alterparam qxa=1
alterparam qxb=1
reset
tran 1n 1.2u uic
wrdata waves_state2.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* BOTH AT VH, CHARGING
alterparam capa=0.55
alterparam capb=0.55
alterparam qa=1
alterparam qb=1
alterparam qxa=0
alterparam qxb=0
reset
tran 1n 1.2u uic
wrdata waves_state3.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* ANTI-PHASE, A RISING FROM VL AND B FALLING FROM VH
alterparam capa=0.25
alterparam capb=0.55
alterparam qa=1
alterparam qb=0
alterparam qxa=0
alterparam qxb=1
reset
tran 1n 1.2u uic
wrdata waves_state4.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* ANTI-PHASE, THE OTHER WAY
alterparam capa=0.55
alterparam capb=0.25
alterparam qa=0
alterparam qb=1
alterparam qxa=1
alterparam qxb=0
reset
tran 1n 1.2u uic
wrdata waves_state5.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* MID-SWING, A CHARGING AND B DISCHARGING
alterparam capa=0.4
alterparam capb=0.4
alterparam qa=1
alterparam qb=0
alterparam qxa=0
alterparam qxb=1
reset
tran 1n 1.2u uic
wrdata waves_state6.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

* SET AND RESET TOGETHER, LATCHES AT MID-RAIL
alterparam capa=0.4
alterparam capb=0.4
alterparam qa=0.5
alterparam qb=0.5
alterparam qxa=0.5
alterparam qxb=0.5
alterparam sa=1
alterparam ra=1
alterparam sb=1
alterparam rb=1
reset
tran 1n 1.2u uic
wrdata waves_state7.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
.endc
.end
