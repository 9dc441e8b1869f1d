Wetmark pair lead, bit and frequency
* SOLVER
* KLU in place of Sparse 1.3: the same equations and tolerances, solved in less time on this matrix.
.option klu

.include $ROOT/cells/pair.sp
.include $ROOT/benches/pair_fixture.inc

xpair vdd 0 en nb vl vl vh vh vres bit tick pair
.include $ROOT/benches/idle_pairs.inc

.control
set num_threads=1
save v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
* COMPARATORS AT THEIR TRIPS
* First-stage outputs and PSP's vds and vdss of each input pair and tail, both comparators of both
* oscillators, behind the pair's header (wetmark.post reads them at each trip).
save v(vdd) v(xpair.vdds) v(xpair.xhigha.d1) v(xpair.xhigha.d2) @n.xpair.xhigha.xminp.nsg13_lv_nmos[vds] @n.xpair.xhigha.xminp.nsg13_lv_nmos[vdss] @n.xpair.xhigha.xminm.nsg13_lv_nmos[vds] @n.xpair.xhigha.xminm.nsg13_lv_nmos[vdss] @n.xpair.xhigha.xmtail.nsg13_lv_nmos[vds] @n.xpair.xhigha.xmtail.nsg13_lv_nmos[vdss]
save v(vdd) v(xpair.vdds) v(xpair.xhighb.d1) v(xpair.xhighb.d2) @n.xpair.xhighb.xminp.nsg13_lv_nmos[vds] @n.xpair.xhighb.xminp.nsg13_lv_nmos[vdss] @n.xpair.xhighb.xminm.nsg13_lv_nmos[vds] @n.xpair.xhighb.xminm.nsg13_lv_nmos[vdss] @n.xpair.xhighb.xmtail.nsg13_lv_nmos[vds] @n.xpair.xhighb.xmtail.nsg13_lv_nmos[vdss]
save v(vdd) v(xpair.vdds) v(xpair.xlowa.d1) v(xpair.xlowa.d2) @n.xpair.xlowa.xminp.nsg13_lv_pmos[vds] @n.xpair.xlowa.xminp.nsg13_lv_pmos[vdss] @n.xpair.xlowa.xminm.nsg13_lv_pmos[vds] @n.xpair.xlowa.xminm.nsg13_lv_pmos[vdss] @n.xpair.xlowa.xmtail.nsg13_lv_pmos[vds] @n.xpair.xlowa.xmtail.nsg13_lv_pmos[vdss]
save v(vdd) v(xpair.vdds) v(xpair.xlowb.d1) v(xpair.xlowb.d2) @n.xpair.xlowb.xminp.nsg13_lv_pmos[vds] @n.xpair.xlowb.xminp.nsg13_lv_pmos[vdss] @n.xpair.xlowb.xminm.nsg13_lv_pmos[vds] @n.xpair.xlowb.xminm.nsg13_lv_pmos[vdss] @n.xpair.xlowb.xmtail.nsg13_lv_pmos[vds] @n.xpair.xlowb.xmtail.nsg13_lv_pmos[vdss]
* THRESHOLDS AT THE LADDER
save v(vdd) v(en) v(vh) v(vl) v(vres)
tran 1n 1.72u uic
wrdata waves.txt v(vdd) v(xpair.qa) v(xpair.qb) v(bit) v(tick)
wrdata headroom_hi_a.txt v(vdd) v(xpair.vdds) v(xpair.xhigha.d1) v(xpair.xhigha.d2) @n.xpair.xhigha.xminp.nsg13_lv_nmos[vds] @n.xpair.xhigha.xminp.nsg13_lv_nmos[vdss] @n.xpair.xhigha.xminm.nsg13_lv_nmos[vds] @n.xpair.xhigha.xminm.nsg13_lv_nmos[vdss] @n.xpair.xhigha.xmtail.nsg13_lv_nmos[vds] @n.xpair.xhigha.xmtail.nsg13_lv_nmos[vdss]
wrdata headroom_hi_b.txt v(vdd) v(xpair.vdds) v(xpair.xhighb.d1) v(xpair.xhighb.d2) @n.xpair.xhighb.xminp.nsg13_lv_nmos[vds] @n.xpair.xhighb.xminp.nsg13_lv_nmos[vdss] @n.xpair.xhighb.xminm.nsg13_lv_nmos[vds] @n.xpair.xhighb.xminm.nsg13_lv_nmos[vdss] @n.xpair.xhighb.xmtail.nsg13_lv_nmos[vds] @n.xpair.xhighb.xmtail.nsg13_lv_nmos[vdss]
wrdata headroom_lo_a.txt v(vdd) v(xpair.vdds) v(xpair.xlowa.d1) v(xpair.xlowa.d2) @n.xpair.xlowa.xminp.nsg13_lv_pmos[vds] @n.xpair.xlowa.xminp.nsg13_lv_pmos[vdss] @n.xpair.xlowa.xminm.nsg13_lv_pmos[vds] @n.xpair.xlowa.xminm.nsg13_lv_pmos[vdss] @n.xpair.xlowa.xmtail.nsg13_lv_pmos[vds] @n.xpair.xlowa.xmtail.nsg13_lv_pmos[vdss]
wrdata headroom_lo_b.txt v(vdd) v(xpair.vdds) v(xpair.xlowb.d1) v(xpair.xlowb.d2) @n.xpair.xlowb.xminp.nsg13_lv_pmos[vds] @n.xpair.xlowb.xminp.nsg13_lv_pmos[vdss] @n.xpair.xlowb.xminm.nsg13_lv_pmos[vds] @n.xpair.xlowb.xminm.nsg13_lv_pmos[vdss] @n.xpair.xlowb.xmtail.nsg13_lv_pmos[vds] @n.xpair.xlowb.xmtail.nsg13_lv_pmos[vdss]
wrdata thresholds.txt v(vdd) v(en) v(vh) v(vl) v(vres)
.endc
.end
