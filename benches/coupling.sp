Wetmark pair lock with a 4 sigma threshold difference, for each Vres code
* SOLVER
* KLU in place of Sparse 1.3, as in the other sign-off decks: the same equations and tolerances. On this deck
* it saves little time (design notes, Simulation time).
.option klu

.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

* THRESHOLD DIFFERENCE
* B's upper threshold sits at 0.515 VDD against A's 0.55 VDD, 38 mV at 1.08 V. It was sized as 4 sigma of the
* 12 um coupler's design (9.5 mV of threshold). With the 9 um coupler the lead sigma at tt is 518.6 ps over 32
* seeds and a VHB step gives 80 ps per mV (benches/blocks/step.sp), 6.5 mV of threshold, so the pair is now
* about 6 sigma and the step stays.
* At 125 C and 1.08 V, where the coupling is weakest, the lead sigma is about 1342 ps and the step bench gives
* 173 ps per mV on the extracted core, so 38 mV is still about 4.9 sigma there.
xrtop vdd vhb 0 rppd w=1u l=48.5u
xrbot vhb 0 0 rppd w=1u l=51.5u
xwire_vhb vhb 0 cparasitic c=40f

xpair vdd 0 en nb vl vl vh vhb vres bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=0
alterparam sel1=0
reset
tran 1n 1.86u uic
wrdata waves_code0.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=1
alterparam sel1=0
reset
tran 1n 1.86u uic
wrdata waves_code1.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=0
alterparam sel1=1
reset
tran 1n 1.86u uic
wrdata waves_code2.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)

alterparam sel0=1
alterparam sel1=1
reset
tran 1n 1.86u uic
wrdata waves_code3.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
.endc
.end
