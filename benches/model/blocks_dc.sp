Wetmark block operating points, mirror currents, coupler conductance and comparator noise
* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}                 ; the corner's supply
IREF vdd nb 10u                 ; the macro's reference current
RREF vdd nb 10meg               ; source impedance of the reference, as in the pair benches
* Half the supply, the level at which the comparators' outputs are read.
RHALF1 vdd half 100k            ; equal pair, 6.6 uA at 1.32 V
RHALF2 half 0 100k              ; equal pair

* BIAS AND LADDER
xbias vdd 0 0 nb bias
xladder vdd 0 0 vsel0 vsel1 vl vh vres ladder
VSEL0 vsel0 0 0                 ; code 0, then the others for the coupler
VSEL1 vsel1 0 0                 ; code 0, then the others for the coupler
xwire_nb nb 0 cparasitic c=40f

* LOCAL PMOS BIAS
* The pair's own cell, on the supply without the header.
xpbias vdd 0 nb pb pbias

* ENABLE
* The blocks' enable inputs come from the sequencer's output stage, as in the pair fixture, held on.
VENB enb 0 0                    ; EN high throughout
xden vdd 0 enb en model_inverter  ; sequencer output stage

* COMPARATORS AT THEIR THRESHOLDS
* Each cap-side input is driven through 1 kOhm. The inputs draw no DC current, so the trip points are the source's.
VINH inh_src 0 dc {0.55*vdd} ac 1  ; swept through comp_hi's trip point, then held there
RINH inh_src inh 1k             ; source impedance
VINL inl_src 0 dc {0.25*vdd} ac 1  ; swept through comp_lo's trip point, then held there
RINL inl_src inl 1k             ; source impedance
xhigh vdd 0 en nb pb inh vh outh comp_hi
xlow vdd 0 en nb pb vl inl outl comp_lo
xlatch vdd 0 outl outh en q qb latch  ; the comparators' next stage

* CORE WITH BOTH CAPS HELD
* CAPB follows CAPA through VDIFF, so one sweep gives the mirror current and the coupler's conductance.
VUP up_src 0 {vdd}              ; steering level, high to charge, low to discharge
xup_a vdd 0 up_src upa_n model_inverter  ; drives UPA as a latch output would
xup_b vdd 0 up_src upb_n model_inverter  ; drives UPB as a latch output would
xup_a2 vdd 0 upa_n upa model_inverter   ; drives UPA as a latch output would
xup_b2 vdd 0 upb_n upb model_inverter   ; drives UPB as a latch output would
VCAPA fa 0 0.4                  ; swept over the ramp
VDIFF fb fa 0                   ; CAPB minus CAPA, -20 and +20 mV
RCAPA fa capa 100               ; source impedance, 1 mV at 10 uA
RCAPB fb capb 100               ; source impedance, 1 mV at 10 uA
xcore vdd 0 en nb pb vres upa upb capa capb core

.subckt model_inverter VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u  ; unit inverter of the cell library
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u  ; unit inverter of the cell library
.ends model_inverter

.control
set num_threads=1

* SWEEP RANGES FROM THE SUPPLY AND THE LADDER
* Each new analysis starts a new plot, so the ranges are kept as variables.
op
let range = 0.45*v(vdd)
set hi_start = "$&range"
let range = 0.65*v(vdd)
set hi_stop = "$&range"
let range = 0.15*v(vdd)
set lo_start = "$&range"
let range = 0.35*v(vdd)
set lo_stop = "$&range"
let range = v(vl) - 0.05
set cap_start = "$&range"
let range = v(vh) + 0.05
set cap_stop = "$&range"
let range = v(vdd)
set select_high = "$&range"

* TRIP POINTS
dc vinh $hi_start $hi_stop 0.25m
meas dc trip_hi find v(inh) when v(outh)=v(half)
set trip_hi_src = "$&trip_hi"
dc vinl $lo_start $lo_stop 0.25m
meas dc trip_lo find v(inl) when v(outl)=v(half)
set trip_lo_src = "$&trip_lo"
alter vinh dc = $trip_hi_src
alter vinl dc = $trip_lo_src

* OPERATING POINT AT THE TRIP POINTS
op
print v(vl) v(vh) v(vres) v(inh) v(inl)
print @n.xhigh.xminp.nsg13_lv_nmos[gm] @n.xhigh.xminp.nsg13_lv_nmos[ids]
print @n.xhigh.xmld1.nsg13_lv_pmos[gm] @n.xhigh.xmld1.nsg13_lv_pmos[ids]
print @n.xlow.xminm.nsg13_lv_pmos[gm] @n.xlow.xminm.nsg13_lv_pmos[ids]
print @n.xlow.xmld1.nsg13_lv_nmos[gm] @n.xlow.xmld1.nsg13_lv_nmos[ids] v(xlow.s1)
print @n.xbias.xmref1.nsg13_lv_nmos[gm] @n.xbias.xmref1.nsg13_lv_nmos[ids]
print @n.xpbias.xmpd1.nsg13_lv_pmos[gm] @n.xpbias.xmpd1.nsg13_lv_pmos[ids]

* COMPARATOR NOISE, INPUT-REFERRED AT THE TRIP POINTS
noise v(xhigh.n2) vinh dec 10 100k 10g 1
print all > noise_hi_summary.txt
setplot previous
wrdata noise_hi.txt inoise_spectrum onoise_spectrum
noise v(xlow.n2) vinl dec 10 100k 10g 1
print all > noise_lo_summary.txt
setplot previous
wrdata noise_lo.txt inoise_spectrum onoise_spectrum

* MIRROR CURRENTS AND COUPLER, CHARGING
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_charge.txt v(capa) v(capb) i(vcapa) i(vdiff)

* DISCHARGING
alter vup dc = 0
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_discharge.txt v(capa) v(capb) i(vcapa) i(vdiff)

* COUPLER AT CODES 1 TO 3
alter vsel0 dc = $select_high
op
let vres_code1 = v(vres)
print vres_code1 > vres_code1.txt
alter vup dc = $select_high
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_charge_code1.txt v(capa) v(capb) i(vcapa) i(vdiff)
alter vup dc = 0
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_discharge_code1.txt v(capa) v(capb) i(vcapa) i(vdiff)

alter vsel0 dc = 0
alter vsel1 dc = $select_high
op
let vres_code2 = v(vres)
print vres_code2 > vres_code2.txt
alter vup dc = $select_high
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_charge_code2.txt v(capa) v(capb) i(vcapa) i(vdiff)
alter vup dc = 0
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_discharge_code2.txt v(capa) v(capb) i(vcapa) i(vdiff)

alter vsel0 dc = $select_high
op
let vres_code3 = v(vres)
print vres_code3 > vres_code3.txt
alter vup dc = $select_high
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_charge_code3.txt v(capa) v(capb) i(vcapa) i(vdiff)
alter vup dc = 0
dc vcapa $cap_start $cap_stop 10m vdiff -20m 20m 40m
wrdata sweep_discharge_code3.txt v(capa) v(capb) i(vcapa) i(vdiff)
.endc
.end
