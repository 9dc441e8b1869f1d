Design failures
===============

Each failure met while designing is kept here with its cause and fix. They come from block benches and
scratch runs unless a bench of ``signoff/wetmark.toml`` is named.

Oscillator pair
---------------

comp_hi never tripped
   The comparator inputs return ramp current into the high-impedance VH tap, so VH followed the cap upward.
   The ladder taps are now decoupled with MIM.

comp_hi stuck with small loads
   A pMOS load with W/L of 0.5 needed 0.85 V of source-gate voltage and left the input pair no headroom. The
   loads were widened to W/L 4 (1.2/0.3).

Comparator delay of 3 to 6 ns
   The second stage was slew-limited at a few uA and had a large gate area. A 28 uA tail with short loads and gain
   devices brought it to 1.3 to 1.9 ns, which is still too slow (see below).

Pair at 21 MHz
   The period is 2 Ceff (VH - VL) / I plus four comparator-and-latch delays, because the cap overshoots each
   threshold by the delay and needs as long again to return. With 2.5 ns per threshold the pair ran at 21.4 MHz
   at tt, and the pair window of 1.1 us needs 23.5 MHz or more. Moving each comparator's second-stage trip
   close to the balance of its first stage cut the delay to 1.2 to 1.5 ns, and the MIM went from 0.45 to 0.38 pF,
   which gives 25.0 MHz at tt (``bits`` bench, schematic).

Reference starved at ss_cold
   A cut switch in series with the IREF pin had only about 0.6 V of gate drive above NB. It was moved inside the
   diode loop, and the pin joins NB through a short rppd link.

Transient stalled at node iref
   The cascoded diode loop had no capacitance on its gate. A 0.5 pF MIM was added on IREF.

Bias dead after power-down in the whole macro
   The reference pin joined NB through a short rppd link. After PD fell, the 10 uA reference current flowed into
   that r3_cmc device at 15 mV and NB never rose, so no pair ticked and every pair timed out. Replacing the link
   with a plain resistor let NB rise at once. The link is gone, and the IREF pin is now the NB net itself.

Ladder dead in the whole macro
   In the macro runs of CI every pair timed out with FAULT. The bias came up (NB at 0.413 V at tt), but the
   ladder's string stayed at 0 V: the header pulled its top node to only 55 mV and no current reached the lower
   units. The same ladder comes up in the one-pair benches. The cause is not found. It looks like the fault of the
   bias link above, an rppd chain that starts at 0 V and never conducts. Not fixed.

Spurious EN edge in the macro post-processing
   With ``uic`` each EN output starts at 0 V and its driver first swings up, so the post-processing saw a falling
   EN edge at about 15 ps and stopped with "1 enable rises and 2 falls". Only edges after PD release must count.
   Not fixed yet, so the macro rows give no figure.

Release 37 ns after EN
   The release delay cap was too large. It was halved to give about 30 ns.

Ladder and sampler
------------------

TICK never toggled
   The narrow slave branch could not overcome a 0.3 um keeper pMOS. The TICK keepers were made weak
   (0.15/0.3 um).

TICK moved about 100 ps before BIT settled
   The slave was written from the raw requests while BIT waited for the grant. It is now written from the
   grants through narrow, long devices, which gives 37 to 86 ps of margin.

Equal-edge threshold depended on the previous winner
   The previous BIT loads the grant node. The effect is at most 1.3 ps at ss_cold and was accepted.

Kick-back on VL and VH of 17 and 28 mV
   Two locked oscillators switch their comparators together. 1 pF of MIM on each tap holds the kick to 2 to
   4 mV and settling stays at 255 ns or less.

Pair transient stops with a time step too small
   With 1 ns steps the pair transient stopped wherever both oscillators' comparators and latches switched within
   one step, at tt and ff_hot, with and without mismatch. Newton did not converge at that point for any smaller
   step, and the sampler, the bias loop and the coupler were each ruled out by substitution. Estimated 1 fF wire
   loads on every inner node did not cure it alone. The pair benches now cap the step at 0.2 ns, which passed at
   all three corners. The cause is not found, and the cap costs about twice the CPU time.

Operating point of the idle pairs
   With the headers open, every idle pair's switched rail and inner nodes float, and the DC operating point did
   not converge (ngspice fell back to a transient operating point, which failed at ss_cold for two Vres codes).
   Every deck now starts from initial conditions (``uic``), as the supply comes up in silicon.

Vres code bit 1 had no effect in the coupling bench
   ngspice's ``alterparam`` takes one parameter, so a line setting two set only the first, and codes 2 and 3 ran
   as codes 0 and 1. The benches now set one parameter per line.

Sequencer
---------

Bias wait at half length
   An ADC bridge with a band between its two levels handed Icarus 0-x-1 on each clock edge, which counted as two
   rising edges. Both bridge levels are now equal.

Flow power rings outside the die
   A core margin of 4 um was too small for the platform's rings. The platform's margin is used.

Clock root driving 16 buffers against a fanout limit of 8
   The sink region spans only a few wire units, so with 100 um between buffers none were inserted.
   CTS_BUF_DISTANCE is set to 20 um.
