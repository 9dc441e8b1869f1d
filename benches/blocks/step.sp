Wetmark pair lead per millivolt of threshold difference
.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

* THRESHOLD OF B
* VHB comes from its own rppd divider, at 0.55 VDD in the first run and about 5 mV lower in the second.
* Both runs see the same divider impedance, so the lead difference holds only the threshold step.
* The edges are taken at 0.6 V, so the bench runs at the typical corner only.
.param step_top_len=45u
.param step_bottom_len=55u
xrtop vdd vhb 0 rppd w=1u l={step_top_len}
xrbot vhb 0 0 rppd w=1u l={step_bottom_len}
xwire_vhb vhb 0 cparasitic c=40f

xpair vdd 0 en nb vl vl vh vhb vres bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vh) v(vhb) v(xpair.qa) v(xpair.qb)

* EVEN
tran 1n 1.86u uic
meas tran even_a when v(xpair.qa)=0.6 rise=19
meas tran even_b when v(xpair.qb)=0.6 rise=19
meas tran even_vh avg v(vh) from=1.6u to=1.86u
meas tran even_vhb avg v(vhb) from=1.6u to=1.86u
* The reset starts a new plot, so the first run's figures are kept as variables.
let even_lead = (even_b - even_a)*1e12
let even_mv = (even_vh - even_vhb)*1e3
set even_lead_ps = "$&even_lead"
set even_diff_mv = "$&even_mv"

* STEP
alterparam step_top_len=45.4167u
alterparam step_bottom_len=54.5833u
reset
tran 1n 1.86u uic
meas tran step_a when v(xpair.qa)=0.6 rise=19
meas tran step_b when v(xpair.qb)=0.6 rise=19
meas tran step_vh avg v(vh) from=1.6u to=1.86u
meas tran step_vhb avg v(vhb) from=1.6u to=1.86u

* LEAD OF A OVER B PER MILLIVOLT THAT VHB SITS LOWER
let even_lead_ps = $even_lead_ps
let step_lead_ps = (step_b - step_a)*1e12
let step_mv = (step_vh - step_vhb)*1e3 - $even_diff_mv
let lead_per_mv_ps = (step_lead_ps - even_lead_ps)/step_mv
print even_lead_ps step_lead_ps step_mv lead_per_mv_ps
.endc
.end
