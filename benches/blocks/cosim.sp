Wetmark sequencer through d_cosim

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
rclock clock_source clk 1k
cclock clk 0 20f

* POWER-DOWN
* PD starts high so that the sequencer sees a rising edge and resets before it runs.
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpd pd_source pd 1k

* STAND-IN PAIRS
* Free-running toggles at three oscillator rates (TICK is half the oscillator frequency).
vtick_mid tick_mid 0 pulse(0 {vdd} 13n 100p 100p 38.6n 77.4n)
vtick_slow tick_slow 0 pulse(0 {vdd} 5n 100p 100p 46.5n 93.2n)
vtick_fast tick_fast 0 pulse(0 {vdd} 21n 100p 100p 32.2n 64.6n)
rtick0 tick_mid tick0 1k
rtick1 tick_fast tick1 1k
rtick2 tick_slow tick2 1k
rtick3 tick_mid tick3 1k
rtick4 tick_fast tick4 1k
rtick5 tick_slow tick5 1k
rtick6 tick_mid tick6 1k
rtick7 tick_fast tick7 1k

* BIT pattern 0xa5
rbit0 vdd bit0 1k
rbit1 0 bit1 1k
rbit2 vdd bit2 1k
rbit3 0 bit3 1k
rbit4 0 bit4 1k
rbit5 vdd bit5 1k
rbit6 0 bit6 1k
rbit7 vdd bit7 1k

* BRIDGES
aclock_in [clk pd] [d_clk d_pd] to_logic
atick_in [tick7 tick6 tick5 tick4 tick3 tick2 tick1 tick0]
+ [d_tick7 d_tick6 d_tick5 d_tick4 d_tick3 d_tick2 d_tick1 d_tick0] to_logic
abit_in [bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+ [d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0] to_logic
* A slow edge through a band between in_low and in_high reaches Icarus as 0-x-1, and x-1 counts as a
* second posedge. The bridge therefore switches at one level.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

aen_out [d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0]
+ [en7 en6 en5 en4 en3 en2 en1 en0] to_analog
akey_out [d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0 d_valid d_fault]
+ [key7 key6 key5 key4 key3 key2 key1 key0 valid fault] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* SEQUENCER
asequencer
+ [d_clk d_pd d_tick7 d_tick6 d_tick5 d_tick4 d_tick3 d_tick2 d_tick1 d_tick0
+  d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0]
+ [d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+  d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0 d_valid d_fault] sequencer
* delay is the clock-to-output time and at least the largest time step, as in benches/macro_fixture.inc.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=1n

.control
set num_threads=1
save vdd valid fault en0 key0 key1 key2 key3 key4 key5 key6 key7
tran 1n 10u
let half = 0.5 * v(vdd)[0]
meas tran valid_s when v(valid)=$&half rise=1
meas tran en0_s when v(en0)=$&half rise=1

let key_word = 0
let weight = 1
foreach name key0 key1 key2 key3 key4 key5 key6 key7
  let $name = v($name)[length(v($name)) - 1] gt half
  let key_word = key_word + weight * $name
  let weight = 2 * weight
end
let fault_out = v(fault)[length(v(fault)) - 1] gt half

let valid_us = valid_s * 1e6
let bias_us = (en0_s - 100n) * 1e6
let wakeup_us = (valid_s - 100n) * 1e6
print valid_us wakeup_us bias_us key7 key6 key5 key4 key3 key2 key1 key0 key_word fault_out
.endc

.end
