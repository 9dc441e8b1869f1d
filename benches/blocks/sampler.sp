* sampler unit bench

.options method=gear reltol=1e-4
.param alive=1
.param low_b={vdd*(1-alive)}

* LEAD OF A OVER B, ONE PER CYCLE
.param d0=200p
.param d1=-200p
.param d2=20p
.param d3=-20p
.param d4=10p
.param d5=-10p
.param d6=5p
.param d7=-5p
.param d8=2p
.param d9=-2p
.param d10=1p
.param d11=-1p
.param d12=0.5p
.param d13=-0.5p
.param d14=0.2p
.param d15=-0.2p

* SUPPLIES
Vdd vdd_main 0 {vdd}
Vss vss 0 0

* SWITCHED RAIL
* The header closes at 2 ns and EN follows at 5 ns, as in the pair.
* The gate and EN wires carry a few fF, without which a near tie in the mutex stalls the time step.
Vheader header_drive 0 PWL(0 {vdd} 2n {vdd} 2.5n 0)
Rheader header_drive header_gate 5k
XHEADER rail header_gate vdd_main vdd_main sg13_lv_pmos w=4u l=0.13u
XCRAIL rail vss cparasitic c=50f
XCHEADER header_gate vss cparasitic c=5f
Ven enable_drive 0 PWL(0 0 5n 0 5.5n {vdd})
Ren enable_drive en 5k
XCEN en vss cparasitic c=5f

* REQUEST DRIVERS
* Each source is inverted by a kit inverter on the rail, so QA and QB have real edges, and inverted again for the
* latches' other outputs QAN and QBN. Both requests first rise together at 8 ns, as both latches do at release,
* which arms the mutex without a contest; B rises there even in the dead-oscillator run, which then stops it.
* The drivers carry no mismatch, so the offset printed is the sampler's own.
Vdrive_a drive_a 0 PWL(0 {vdd}
+ 8n {vdd} 8.2n 0 12n 0 12.2n {vdd}
+ 20n {vdd} 20.2n 0 40n 0 40.2n {vdd}
+ 60n {vdd} 60.2n 0 80n 0 80.2n {vdd}
+ 100n {vdd} 100.2n 0 120n 0 120.2n {vdd}
+ 140n {vdd} 140.2n 0 160n 0 160.2n {vdd}
+ 180n {vdd} 180.2n 0 200n 0 200.2n {vdd}
+ 220n {vdd} 220.2n 0 240n 0 240.2n {vdd}
+ 260n {vdd} 260.2n 0 280n 0 280.2n {vdd}
+ 300n {vdd} 300.2n 0 320n 0 320.2n {vdd}
+ 340n {vdd} 340.2n 0 360n 0 360.2n {vdd}
+ 380n {vdd} 380.2n 0 400n 0 400.2n {vdd}
+ 420n {vdd} 420.2n 0 440n 0 440.2n {vdd}
+ 460n {vdd} 460.2n 0 480n 0 480.2n {vdd}
+ 500n {vdd} 500.2n 0 520n 0 520.2n {vdd}
+ 540n {vdd} 540.2n 0 560n 0 560.2n {vdd}
+ 580n {vdd} 580.2n 0 600n 0 600.2n {vdd}
+ 620n {vdd} 620.2n 0 640n 0 640.2n {vdd})
Vdrive_b drive_b 0 PWL(0 {vdd}
+ 8n {vdd} 8.2n 0 12n 0 12.2n {vdd}
+ {20e-9+d0} {vdd} {20.2e-9+d0} {low_b} {40e-9+d0} {low_b} {40.2e-9+d0} {vdd}
+ {60e-9+d1} {vdd} {60.2e-9+d1} {low_b} {80e-9+d1} {low_b} {80.2e-9+d1} {vdd}
+ {100e-9+d2} {vdd} {100.2e-9+d2} {low_b} {120e-9+d2} {low_b} {120.2e-9+d2} {vdd}
+ {140e-9+d3} {vdd} {140.2e-9+d3} {low_b} {160e-9+d3} {low_b} {160.2e-9+d3} {vdd}
+ {180e-9+d4} {vdd} {180.2e-9+d4} {low_b} {200e-9+d4} {low_b} {200.2e-9+d4} {vdd}
+ {220e-9+d5} {vdd} {220.2e-9+d5} {low_b} {240e-9+d5} {low_b} {240.2e-9+d5} {vdd}
+ {260e-9+d6} {vdd} {260.2e-9+d6} {low_b} {280e-9+d6} {low_b} {280.2e-9+d6} {vdd}
+ {300e-9+d7} {vdd} {300.2e-9+d7} {low_b} {320e-9+d7} {low_b} {320.2e-9+d7} {vdd}
+ {340e-9+d8} {vdd} {340.2e-9+d8} {low_b} {360e-9+d8} {low_b} {360.2e-9+d8} {vdd}
+ {380e-9+d9} {vdd} {380.2e-9+d9} {low_b} {400e-9+d9} {low_b} {400.2e-9+d9} {vdd}
+ {420e-9+d10} {vdd} {420.2e-9+d10} {low_b} {440e-9+d10} {low_b} {440.2e-9+d10} {vdd}
+ {460e-9+d11} {vdd} {460.2e-9+d11} {low_b} {480e-9+d11} {low_b} {480.2e-9+d11} {vdd}
+ {500e-9+d12} {vdd} {500.2e-9+d12} {low_b} {520e-9+d12} {low_b} {520.2e-9+d12} {vdd}
+ {540e-9+d13} {vdd} {540.2e-9+d13} {low_b} {560e-9+d13} {low_b} {560.2e-9+d13} {vdd}
+ {580e-9+d14} {vdd} {580.2e-9+d14} {low_b} {600e-9+d14} {low_b} {600.2e-9+d14} {vdd}
+ {620e-9+d15} {vdd} {620.2e-9+d15} {low_b} {640e-9+d15} {low_b} {640.2e-9+d15} {vdd})
Rdrive_a drive_a gate_a 2k
Rdrive_b drive_b gate_b 2k
XDA_P qa gate_a rail rail sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
XDA_N qa gate_a vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XDB_P qb gate_b rail rail sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
XDB_N qb gate_b vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XDA2_P qan qa rail rail sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
XDA2_N qan qa vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XDB2_P qbn qb rail rail sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
XDB2_N qbn qb vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XCQA qa vss cparasitic c=5f
XCQB qb vss cparasitic c=5f
XCQAN qan vss cparasitic c=3f
XCQBN qbn vss cparasitic c=3f

* DEVICE UNDER TEST
XDUT rail vss en qa qb qan qbn bit tick sampler

* ISOLATION GATE LOADS
XLB_P bit_out bit vdd_main vdd_main sg13_lv_pmos w=0.7u l=0.13u
XLB_N bit_out bit vss vss sg13_lv_nmos w=0.3u l=0.13u
XLT_P tick_out tick vdd_main vdd_main sg13_lv_pmos w=0.7u l=0.13u
XLT_N tick_out tick vss vss sg13_lv_nmos w=0.3u l=0.13u

.control
set num_threads=1
save v(bit) v(tick) v(vdd_main)

* LEAD SCHEDULE
tran 0.5n 660n
let supply = v(vdd_main)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

meas tran bit_cycle0 find v(bit) at=50n
meas tran bit_cycle1 find v(bit) at=90n
meas tran bit_cycle2 find v(bit) at=130n
meas tran bit_cycle3 find v(bit) at=170n
let bit_p200 = bit_cycle0 gt half
let bit_m200 = bit_cycle1 gt half
let bit_p20 = bit_cycle2 gt half
let bit_m20 = bit_cycle3 gt half
print bit_p200 bit_p20 bit_m20 bit_m200

* BIT SETTLES BEFORE THE TICK EDGE
meas tran bit_set when v(bit)=$&high rise=1 from=20n
meas tran bit_clear when v(bit)=$&low fall=1 from=60n
meas tran tick_first when v(tick)=$&half cross=1 from=20n
meas tran tick_second when v(tick)=$&half cross=1 from=60n
let bit_margin_ps = 1e12*(tick_first - bit_set)
if tick_second - bit_clear lt tick_first - bit_set
  let bit_margin_ps = 1e12*(tick_second - bit_clear)
end
print bit_margin_ps

* TICKS AND RESOLUTION
* Leads alternate in sign, A first on even cycles.
compose magnitudes values 200 200 20 20 10 10 5 5 2 2 1 1 0.5 0.5 0.2 0.2
meas tran tick_before find v(tick) at=16n
let previous = tick_before gt half
let ticks = 0
let resolution_ps = 200
let resolved = 1
let k = 0
while k < 16
  let sample_time = 50e-9 + k*40e-9
  meas tran tick_now find v(tick) at=$&sample_time
  meas tran bit_now find v(bit) at=$&sample_time
  let state = tick_now gt half
  let ticks = ticks + (state ne previous)
  let previous = state
  let a_first = (k - 2*floor(k/2)) eq 0
  let right = (bit_now gt half) eq a_first
  if right eq 0
    let resolved = 0
  end
  if resolved
    let resolution_ps = magnitudes[k]
  end
  let k = k + 1
end
let ticks_expected = 16
print ticks ticks_expected resolution_ps

* DEAD OSCILLATOR B
* Vectors die with their plot at each new run, so the state is carried in variables.
set half = $&half
alterparam alive=0
reset
tran 0.5n 260n
meas tran tick_before find v(tick) at=16n
let previous = tick_before gt $half
let tick_dead = 0
let k = 0
while k < 6
  let sample_time = 50e-9 + k*40e-9
  meas tran tick_now find v(tick) at=$&sample_time
  let state = tick_now gt $half
  let tick_dead = tick_dead + (state ne previous)
  let previous = state
  let k = k + 1
end
print tick_dead

* OFFSET WITH EQUAL EDGES
* Bisection on the lead of the second cycle, once after a cycle won by B and once after one won by A.
* The previous BIT loads the grants, so the two thresholds differ by a ps or so and their mean is the offset.
alterparam alive=1
foreach first -200p 200p
  alterparam d0=$first
  set lower = -40e-12
  set upper = 40e-12
  repeat 10
    let middle = ($lower + $upper)/2
    set middle = $&middle
    alterparam d1=$middle
    reset
    tran 0.5n 100n
    meas tran bit_now find v(bit) at=90n
    if bit_now gt $half
      set upper = $middle
    else
      set lower = $middle
    end
  end
  let threshold = ($lower + $upper)/2
  if $first eq -200p
    set after_b = $&threshold
  else
    set after_a = $&threshold
  end
end
let offset_ps = 1e12*($after_a + $after_b)/2
let history_ps = 1e12*($after_a - $after_b)/2
print offset_ps history_ps
.endc

.end
