* ladder unit bench

.options method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vss vss 0 0

* CONTROL PINS
* PD falls at 200 ns, then the code steps 0, 1, 2, 3 every 200 ns from 700 ns.
Vpd pd_drive 0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
Rpd pd_drive pd 2k
Vsel0 sel0_drive 0 PWL(0 0 700n 0 700.2n {vdd} 900n {vdd} 900.2n 0 1100n 0 1100.2n {vdd})
Rsel0 sel0_drive vsel0 2k
Vsel1 sel1_drive 0 PWL(0 0 900n 0 900.2n {vdd})
Rsel1 sel1_drive vsel1 2k

* DEVICE UNDER TEST
XDUT vdd vss pd vsel0 vsel1 vl vh vres ladder
XWIRE_VL vl vss cparasitic c=40f
XWIRE_VH vh vss cparasitic c=40f
XWIRE_VRES vres vss cparasitic c=40f

* COMPARATOR INPUT LOADS
* Four comparator-like input pairs, two on each threshold, see the same 25 MHz ramp as two locked oscillators.
* They run from their own supply so that i(vdd) is the ladder's alone.
* Each has a resistor tail of about 5 uA and a mirror load, so its kick-back on VL and VH is close to the real one.
Vramp ramp_drive 0 PULSE({0.25*vdd-0.02} {0.55*vdd+0.02} 300n 20n 20n 0 40n)
Rramp ramp_drive ramp 1k
XCRAMP ramp vss cparasitic c=0.5p
XLO1_A lo1_a vl lo1_tail vdd_load sg13_lv_pmos w=6u l=0.7u
XLO1_B lo1_b ramp lo1_tail vdd_load sg13_lv_pmos w=6u l=0.7u
Rlo1 vdd_load lo1_tail 80k
XLO1_MA lo1_a lo1_a vss vss sg13_lv_nmos w=1u l=1u
XLO1_MB lo1_b lo1_a vss vss sg13_lv_nmos w=1u l=1u
XLO2_A lo2_a vl lo2_tail vdd_load sg13_lv_pmos w=6u l=0.7u
XLO2_B lo2_b ramp lo2_tail vdd_load sg13_lv_pmos w=6u l=0.7u
Rlo2 vdd_load lo2_tail 80k
XLO2_MA lo2_a lo2_a vss vss sg13_lv_nmos w=1u l=1u
XLO2_MB lo2_b lo2_a vss vss sg13_lv_nmos w=1u l=1u
XHI1_A hi1_a vh hi1_tail vss sg13_lv_nmos w=6u l=0.7u
XHI1_B hi1_b ramp hi1_tail vss sg13_lv_nmos w=6u l=0.7u
Rhi1 hi1_tail vss 50k
XHI1_MA hi1_a hi1_a vdd_load vdd_load sg13_lv_pmos w=1u l=1u
XHI1_MB hi1_b hi1_a vdd_load vdd_load sg13_lv_pmos w=1u l=1u
XHI2_A hi2_a vh hi2_tail vss sg13_lv_nmos w=6u l=0.7u
XHI2_B hi2_b ramp hi2_tail vss sg13_lv_nmos w=6u l=0.7u
Rhi2 hi2_tail vss 50k
XHI2_MA hi2_a hi2_a vdd_load vdd_load sg13_lv_pmos w=1u l=1u
XHI2_MB hi2_b hi2_a vdd_load vdd_load sg13_lv_pmos w=1u l=1u

* COUPLER GATE LOAD
XCOUPLER coupler_a vres coupler_b vss sg13_lv_nmos w=0.5u l=10u
Rcoupler_a coupler_a vss 100k
Rcoupler_b coupler_b vss 100k

.control
set num_threads=1
save v(vdd) v(vl) v(vh) v(vres) i(vdd)
tran 1n 1300n

* RATIOS
meas tran supply avg v(vdd) from=600n to=680n
meas tran vl_mean avg v(vl) from=600n to=680n
meas tran vh_mean avg v(vh) from=600n to=680n
meas tran vres_0 avg v(vres) from=600n to=680n
meas tran vres_1 avg v(vres) from=800n to=880n
meas tran vres_2 avg v(vres) from=1000n to=1080n
meas tran vres_3 avg v(vres) from=1200n to=1280n
let vl_ratio = vl_mean/supply
let vh_ratio = vh_mean/supply
let vres_ratio_0 = vres_0/supply
let vres_ratio_1 = vres_1/supply
let vres_ratio_2 = vres_2/supply
let vres_ratio_3 = vres_3/supply
print vl_ratio vh_ratio vres_ratio_0 vres_ratio_1 vres_ratio_2 vres_ratio_3

* SUPPLY CURRENT
meas tran pd_current avg i(vdd) from=100n to=200n
meas tran run_current avg i(vdd) from=600n to=680n
let pd_na = -1e9*pd_current
let active_ua = -1e6*run_current
print active_ua pd_na

* LEVELS IN POWER-DOWN
meas tran vl_off max v(vl) from=100n to=200n
meas tran vh_off max v(vh) from=100n to=200n
meas tran vres_off max v(vres) from=100n to=200n
let pd_level_mv = 1e3*vl_off
if vh_off gt vl_off
  let pd_level_mv = 1e3*vh_off
end
if vres_off gt pd_level_mv*1e-3
  let pd_level_mv = 1e3*vres_off
end
print pd_level_mv

* SETTLING FROM PD RELEASE
* Each node settles from below, so the first crossing of 99% of its final value is the settling time.
let vl_target = 0.99*vl_mean
let vh_target = 0.99*vh_mean
let vres_target = 0.99*vres_0
meas tran vl_settled when v(vl)=$&vl_target rise=1 from=200n
meas tran vh_settled when v(vh)=$&vh_target rise=1 from=200n
meas tran vres_settled when v(vres)=$&vres_target rise=1 from=200n
let settle_ns = 1e9*(vl_settled - 200e-9)
if vh_settled - 200e-9 gt settle_ns*1e-9
  let settle_ns = 1e9*(vh_settled - 200e-9)
end
if vres_settled - 200e-9 gt settle_ns*1e-9
  let settle_ns = 1e9*(vres_settled - 200e-9)
end
print settle_ns

* KICK-BACK FROM THE COMPARATOR TAILS
meas tran vl_top max v(vl) from=500n to=680n
meas tran vl_bottom min v(vl) from=500n to=680n
meas tran vh_top max v(vh) from=500n to=680n
meas tran vh_bottom min v(vh) from=500n to=680n
let kick_vl_mv = 1e3*(vl_top - vl_bottom)
let kick_vh_mv = 1e3*(vh_top - vh_bottom)
meas tran vl_late find v(vl) at=619n
meas tran vh_late find v(vh) at=619n
let residue_vl_mv = 1e3*abs(vl_late - vl_mean)
let residue_vh_mv = 1e3*abs(vh_late - vh_mean)
print kick_vl_mv kick_vh_mv residue_vl_mv residue_vh_mv
.endc

.end
