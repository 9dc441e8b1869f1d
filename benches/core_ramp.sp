Pair core ramp balance with equal steering inputs

* Both caps are released together and charged by their own mirrors from one bias. The coupler is
* held off, so the difference of the two ramp times shows every load that differs between CAPA and
* CAPB instead of being pulled together by the coupler.

.subckt drive VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends drive

* SUPPLIES
VDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}
VREFSUP vrefsup 0 {vdd}

* BIAS
* 10 uA into a discharge-mirror diode, and the pMOS gate made from it as in the pair.
IREF vrefsup nb 10u
RREF vrefsup nb 10meg
XMNB nb nb 0 0 sg13_lv_nmos w=6u l=5u
XMPG pb nb 0 0 sg13_lv_nmos w=6u l=5u
XMPD pb pb vdd vdd sg13_lv_pmos w=12u l=2.5u
xwire_nb nb 0 cparasitic c=20f
xwire_pb pb vdd cparasitic c=20f

* CONTROL INPUTS
* EN rises at 80 ns, once the bias has settled from zero, with a 200 ps edge. One source drives both
* steering inputs through equal gates.
VENB enb 0 PWL(0 {vdd} 80n {vdd} 80.2n 0)
VUPB upb_drive 0 0
xden vlogic 0 enb en drive
xdua vlogic 0 upb_drive upa drive
xdub vlogic 0 upb_drive upb drive
VRESSRC vres_source 0 0
RRES vres_source vres 10k

* COMPARATOR INPUT LOADS
* Each cap node drives one input of comp_lo and one of comp_hi in the pair, 5.6/0.7 um each.
xloada_lo vdd capa vdd vdd sg13_lv_pmos w=5.6u l=0.7u
xloada_hi 0 capa 0 0 sg13_lv_nmos w=5.6u l=0.7u
xloadb_lo vdd capb vdd vdd sg13_lv_pmos w=5.6u l=0.7u
xloadb_hi 0 capb 0 0 sg13_lv_nmos w=5.6u l=0.7u

xcore vdd 0 en nb pb vres upa upb capa capb core

.control
set num_threads=1
save v(vdd) v(capa) v(capb)
tran 0.1n 125n 0 0.1n uic
meas tran supply find v(vdd) at=75n
let low = 0.25 * supply
let high = 0.55 * supply
meas tran a_low when v(capa)=$&low rise=1
meas tran a_high when v(capa)=$&high rise=1
meas tran b_low when v(capb)=$&low rise=1
meas tran b_high when v(capb)=$&high rise=1
let ramp_a = a_high - a_low
let ramp_b = b_high - b_low
let ramp_ns = 1e9 * ramp_a
let ramp_diff_ps = 1e12 * (ramp_a - ramp_b)
let ramp_skew_ps = abs(ramp_diff_ps)
echo "ramp_ns = $&ramp_ns"
echo "ramp_diff_ps = $&ramp_diff_ps"
echo "ramp_skew_ps = $&ramp_skew_ps"
.endc
.end
