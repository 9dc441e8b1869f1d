Wetmark comparators at their thresholds: operating points and delay on a ramp

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd nb 10u
RREF vdd nb 10meg
VPD pd 0 0
VSEL vsel 0 0
VEN en 0 {vdd}

* BIAS AND LADDER
xbias vdd 0 pd nb bias
xladder vdd 0 pd vsel vsel vl vh vres ladder

* LOCAL PMOS BIAS
* The pair's own cell, on the supply without the header.
xpbias vdd 0 nb pbl pbias

* COMPARATORS AT BALANCE
* The cap input of each comparator is tied to its own threshold.
xlo vdd 0 en nb pbl vl vl out_lo comp_lo
xhi vdd 0 en nb pbl vh vh out_hi comp_hi

* COMPARATORS ON A RAMP
* The ramps cross each threshold at 29 mV/ns, as the 10 uA charge on 0.30 pF and its wiring does, from a 1 kOhm
* source.
.param cmp_slope=29e6
.param cmp_start=5n
VRAMP ramp_src 0 PWL(0 0 {cmp_start} 0 {cmp_start+1.2/cmp_slope} 1.2)
VFALL fall_src 0 PWL(0 1.2 {cmp_start} 1.2 {cmp_start+1.2/cmp_slope} 0)
RRAMP ramp_src ramp 1k
RFALL fall_src fall 1k
xlor vdd 0 en nb pbl vl fall out_lor comp_lo
xhir vdd 0 en nb pbl ramp vh out_hir comp_hi
CLOR out_lor 0 3f
CHIR out_hir 0 3f

.control
set num_threads=1
op

* OPERATING POINTS
show n.xlo.xmtail.nsg13_lv_pmos n.xlo.xminp.nsg13_lv_pmos n.xlo.xminm.nsg13_lv_pmos : vgs vds vdss vth ids
show n.xlo.xmld1.nsg13_lv_nmos n.xlo.xmld2.nsg13_lv_nmos n.xlo.xmgn.nsg13_lv_nmos : vgs vds vdss vth ids
show n.xlo.xmgp.nsg13_lv_pmos : vgs vds vdss vth ids
show n.xhi.xmtail.nsg13_lv_nmos n.xhi.xminp.nsg13_lv_nmos n.xhi.xminm.nsg13_lv_nmos : vgs vds vdss vth ids
show n.xhi.xmld1.nsg13_lv_pmos n.xhi.xmld2.nsg13_lv_pmos n.xhi.xmgp.nsg13_lv_pmos : vgs vds vdss vth ids
show n.xhi.xmgn.nsg13_lv_nmos : vgs vds vdss vth ids

* TAIL MARGINS
let lo_tail_margin = abs(@n.xlo.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xlo.xmtail.nsg13_lv_pmos[vdss])
let hi_tail_margin = abs(@n.xhi.xmtail.nsg13_lv_nmos[vds]) - abs(@n.xhi.xmtail.nsg13_lv_nmos[vdss])
print v(xlo.tail) v(xhi.tail) v(vl) v(vh) v(xlo.n2) v(xhi.n2) lo_tail_margin hi_tail_margin

* DELAY ON A RAMP
tran 20p 60n
meas tran lo_cross when v(fall)=v(vl) fall=1
meas tran lo_out when v(out_lor)={vdd/2} cross=1
meas tran hi_cross when v(ramp)=v(vh) rise=1
meas tran hi_out when v(out_hir)={vdd/2} cross=1
let lo_delay_ns = (lo_out - lo_cross)*1e9
let hi_delay_ns = (hi_out - hi_cross)*1e9
print lo_delay_ns hi_delay_ns
.endc
.end
