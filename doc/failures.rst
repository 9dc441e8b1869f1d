Design failures
===============

We keep every failure met while designing, with its cause and its fix. The runs are block benches and design
runs outside CI unless a CI run is named.

Oscillator pair
---------------

comp_hi never tripped
   The comparator inputs return ramp current into the high-impedance VH tap, so VH followed the cap upward. The
   ladder taps are now decoupled with MIM.

comp_hi stuck with small loads
   A pMOS load of W/L 0.5 needed 0.85 V of source-gate voltage and left the input pair no headroom. The loads
   were widened to W/L 4 (1.2/0.3 um).

Comparator delay of 3 to 6 ns
   The second stage was slew-limited at a few uA and had a large gate area. A 28 uA tail with short loads and
   gain devices brought the delay to 1.3 to 1.9 ns.

Pair at 21 MHz
   The period is 2 Ceff (VH - VL) / I plus four comparator-and-latch delays. At 2.5 ns a threshold the pair ran
   at 21.4 MHz at tt, under the 23.5 MHz that the pair window needs. Each second stage now trips near the balance
   of its first stage (1.2 to 1.5 ns), and the MIM went from 0.45 to 0.38 pF, which gave 25.0 MHz at tt.

Reference starved at ss_cold
   A cut switch in series with the IREF pin had only about 0.6 V of gate drive above NB. It was moved inside the
   diode loop, so its drop never reaches NB.

Transient stalled at the reference node
   The cascoded diode loop had no capacitance on its gate. A 0.5 pF MIM sits on it now.

Bias and ladder dead in the whole macro
   After PD fell NB never rose, and with the rppd link at IREF removed (the pin is now the NB net) VL, VH and VRES
   still stayed at 0 V and every pair timed out with FAULT. The deck drew each pair's initial state from
   parameters ``a0`` to ``a7``, and a deck parameter given as an expression shadows the local ``a0`` of the kit's
   rppd, so every rppd of that deck was a dead load. The deck's parameters now have prefixed names.

Spurious EN edge in the macro post-processing
   With ``uic`` each EN output starts at 0 V and swings up first, so the reader saw a falling EN at about 15 ps
   and stopped. Only edges after PD release count now.

Release 37 ns after EN
   The release delay cap was too large. It was halved to give about 30 ns.

Unused PB branch
   The bias made a 10 uA PB current that no pair used. The branch and its port were removed, which took the
   active current at tt from 204.7 to 196.3 uA (30 um header).

Off-width ledger short of the measured current
   The ledger left out the ladder header. A DC run at ff_hot gives 51 nA for its 4 um, not the 0.4 uA first
   estimated.

Comparator loads of ten times the area
   Loads of 2/2 um slowed comp_lo from 1.26 to 4.15 ns at tt through the mirror pole, while the ss_cold frequency
   allows about 0.6 ns more delay in all. comp_lo's loads are small devices over rppd source resistors instead.

Source resistor under the gain device
   A resistor under comp_lo's gain device as well pushed its delay to 3.4 ns, because D2 then had to swing
   0.2 V. The gain device has none.

comp_hi tail at short length
   A tail at L = 0.5 um gave headroom, but its current spread from 24 to 64 uA over the corners, and comp_hi
   switched 50 mV ahead of its threshold at ff_hot. Tail and gain device stay at L = 1 um.

comp_lo input pair in triode at ss_cold
   With 16 kOhm load resistors comp_lo's inputs sat 32 mV inside triode at ss_cold. The resistors went to
   10 kOhm (61 mV of margin on the comparator block bench), and later to 8 kOhm for headroom at hot.

comp_hi in triode at 125 C and 1.08 V, block bench
   comp_hi's 1.6/0.6 um load diode took 0.78 V, its tail sat 33 mV inside triode, and it tripped 2.0 ns early,
   so the pair ran at 32 to 37 MHz there and did not lock. Loads of 2.4/0.6 um on a 5 um tail (27 uA) gave 17 to
   180 mV of tail margin over tt, ss_cold, ff_hot, the fast crossing and 125 C with 1.08 V. They were kept once
   the weak ENI driver let the ss_cold run finish (24.4 MHz).

Larger comp_hi loads did not stop the flips at 125 C and 1.08 V
   comp_hi's loads and gain device at 4.8/1.2 um (four times the area) flipped 5 of 32 there against 8, with
   nearly the same residual (592 against 631 ps), and took ss_cold to 22.85 MHz. comp_lo's gain device at
   2/1 um left 8 of 32 flipped. Neither was kept (flips and bits benches on copies).

comp_hi's input pair in triode flipped the bits at 125 C and 1.08 V
   Finer groups of the budget bench put the turning in comp_hi's gain stage (weight 8.2) and tail (weight 25),
   because its input pair sat in triode there and the first stage lost gain. The input pair went to 16/0.5 um and
   the loads and gain device to 4.8/0.6 um, and 2 of 32 flipped against 8. The MIM units went from 7.45 to
   7.05 um (0.30 pF) to win back the 0.6 ns of delay (24.6 MHz at ss_cold).

comp_hi's input pair in triode inside the pair at hot
   The comparators' operating points had been taken on the bare supply. Inside the pair, behind the 30 um header
   (28 to 37 mV), comp_hi's input pair sat 58 mV inside triode at tt, 125 C and 1.08 V. The header is now twice
   as wide, comp_hi has 7.2/0.3 um loads with a 12/0.5 um input pair, comp_lo a 10/0.5 um input pair over 8 kOhm,
   and rows headroom_corners and headroom_in_pair judge it (design notes, section Comparator trials).

Discharge mirrors in triode at the foot of the ramp
   At tt, 125 C and 1.08 V a discharge finger needs 0.286 V, and the cap falls to 0.223 V past VL, so the mirror
   sits 73 mV inside triode there and its weight drops to 0.58 of every source's. Fingers of 3/2.5 um on a diode
   of their own (C10) stayed clear at half the overdrive, which we infer doubles each finger's share, and the
   residual grew. Not mended (flips_wide in the pending list).

Mismatch groups compared on different draws
   ``mm_ok=0`` skips a device's random draws, so every later device got another draw. The budget bench now places
   an identical kit device on node 0 after each device that it switches off, which takes the skipped draws.

Switched-rail pull-down moved every mismatch sample
   A 0.5/0.13 um nMOS holding each switched rail at VSS let the model's pair operating point converge at ss_cold,
   but ngspice draws mismatch in netlist order, so the bits leads of seeds 1 to 3 at tt went from 1167, 278 and
   -505 ps to 76, -1351 and 10 ps. Not kept (convergence in the pending list).

Coupling that turns with temperature and supply
   With Vres a fixed fraction of VDD the coupler's mean conductance follows VDD minus a threshold and the
   mobility, so the coupling per cycle ran 0.73 to 2.13 over the conditions and comp_lo's weight turned against
   comp_hi's by cosh(alpha/2). A Vres servo on a replica that spans the ramp holds it (0.89 to 1.25), but it is not
   in the macro yet, because the model then misses the transistors by 32% at ff_hot.

Replica at mid-ramp too weak when hot
   A diode replica of the coupler at the ramp's middle tracks g at that point only, while the ramp mean is set by
   the bottom, where g follows the mobility. Its 4 sigma pair did not lock at 125 C, 1.08 V. The replica now spans
   the ramp from its foot to VH, so its current is the integral of the coupler's conductance over the swing.

Flips row missed on draw 777
   Draw 777 of the flips bench flipped 3 of 32 at 125 C and 1.08 V (samples 7770005, 7770013 and 7770018), where
   the CI draw flips 1, with its leads there 2.10 times their 27 C leads and a residual of 0.142 of sigma (design
   run on 375fe3c), and 4 of 32 at 125 C and 1.32 V (b048582). The wide record had been judged pooled over three
   draws, which hides a draw that misses. ``make flips-wide`` now judges each draw on its own and includes draw
   777. Not mended (flips_wide in the pending list).

Larger comp_lo loads did not stop the turning
   comp_lo's loads at 4/1 um, four times the area at the same W/L, because their lead sigma is the largest after
   comp_hi's input pair and they turn 15% more than every source. Draw 777 flipped 2 of 32 at 125 C and 1.08 V,
   but the residual stayed at 0.148 of sigma (0.142 landed), and ss_cold fell to 24.79 MHz (extracted core,
   design runs). Draw 101 flipped 1 of 32 there with a residual of 0.179. The counts are within 2 of 32 while
   the turning is not lower, so they are the draws' luck. Not kept.

Discharge fingers out of triode did not stop the turning
   Discharge, reference and local bias fingers at 6/5 um (4x area and W/L; vdss 0.28 to 0.19 V at 125 C, DC check),
   comp_hi's tail and gain device at 18/1 and 11.6/1 um for the lower NB. Draw 777 at 125 C, 1.08 V flipped 3 of
   the first 22, residual 0.180 (schematic core, stopped once missed; landed cells not run in full there), and
   ff_hot rose to 29.90 MHz, the fingers' drains sitting above their diode's lower NB. Not kept.

Both together did not stop the turning
   comp_lo's loads at 4/1 um with the discharge fingers of the note above. On draw 777 at 125 C and 1.08 V three
   of the first 22 samples flipped, with a residual of 0.184 of sigma on them (schematic core, design run,
   stopped once the draw had missed). Neither change lowers the turning, alone or together, so it does not sit
   in one device group that area removes. Not kept.

Ladder and sampler
------------------

TICK never toggled
   The narrow slave branch could not overcome a 0.3 um keeper pMOS. The TICK keepers are weak (0.15/0.3 um).

TICK moved about 100 ps before BIT settled
   The slave was written from the raw requests while BIT waited for the grant. It is now written from the grants
   through narrow, long devices, which gives 37 to 86 ps of margin.

Equal-edge threshold depended on the previous winner
   The previous BIT loads the grant node. The effect is at most 1.3 ps at ss_cold and was accepted.

Kick-back of 17 and 28 mV on VL and VH
   Two locked oscillators switch their comparators together. 1 pF of MIM on each tap holds the kick to 2 to
   4 mV, and the ladder still settles within 255 ns.

Mutex metastable at the release
   Both latches raise QA and QB together at the release, so the mutex met an exact tie and sat metastable, and
   the runs that stopped at the release at -40 C and 1.08 V stopped there. The mutex is now armed only after both
   requests have been high and then both low, so the release is never arbitrated.

VH off its tap at the trips
   comp_hi's reference gate moves about 25 fC on and off VH each cycle, and A and B move it together, so with 1 pF
   and the idle pairs' gates VH stood 8 to 13 mV off its tap at the trips. VH now has 6.5 pF, VL 1.9 pF, and the
   string three times the current, which keeps both within 2.4 to 3.8 mV.

Mirror room bought with gm/I
   Discharge fingers of the same area at a lower saturation voltage met 50 mV at every condition, but their
   doubled gm/I doubled their weight in the lead, which turns with temperature: 4 of 32 flipped at 125 C,
   1.08 V on draw 101. Kept on branch mirror-headroom; more area or a smaller switch drop is next.

Lead taking turns with the sampler's state
   With mismatch off the lead sits inside the arbiter's reach, so the winner changes every cycle, and the mutex
   gates kicked QA and QB by the winner, so the lead took turns by up to 4.9 ps at ff_hot. Moving only the mutex
   back onto QA and QB brings the 4.9 ps back (bits, ff_hot, design run). Two equal inverters at the sampler's
   input hold it at 0.34 ps or less (row lead_alternation, CI run of 9502f3f).

Sampler without its input buffers
   To save CPU time the buffers were taken out again (a7eeb93). CI then missed function_typ (one word bit at tt,
   draw 2, against the pair's own decision) and model_agreement (20.4% at ff_hot). The buffers are back, and
   CPU time is found without touching the circuit.

CI over its CPU time
   With the fixture loads, the sampler's buffers and an 11 us macro stop, the CI run of 231125c took 785
   CPU-minutes against the 720 allowed, its macro runs about 79 minutes each. The macro deck stops at 10.3 us
   again, and the crossings get their own copy of it with the 11 us stop.

Servo held VRES low after power-down
   When the amplifier's tail rose, the replica's foot X floated up, and the loop held VRES low while the small
   replica current drained X. An inverter on VRES now turns on a pull-down on X while VRES is low.

Servo settling slowly with a long replica stack
   Thirty-two and then sixteen series replica devices settled over 2 us at 125 C, because the stack is a
   distributed RC. Eight devices of 0.5/3 um settle within 0.57 us of PD release.

Servo codes a whole unit apart
   Moving the span's foot a whole ladder unit changed alpha by about 17% per code, and code 3 reached 1.6. The
   span taps are now a third of a unit apart, about 6% per code.

Simulation and benches
----------------------

Pair transient stops with a time step too small
   A 0.5 to 1 ns step across a comparator trip makes Newton diverge into a NaN, and ngspice 45 retries from the
   last iterate, which OSDI devices read, while PSP 103 has no limiting, so no smaller step recovers ("node nb"
   is only the first unknown). A 0.2 ns step cap hid it at double CPU time. ``trtol=0.2`` with ``reltol=1e-3``
   avoids the step but is not proven robust. Larger ``trtol``, shunts, ``itl4``, ``xmu``, KLU and looser
   tolerances all still stopped (convergence in the pending list).

Snap loop on the release delay
   A regenerative pMOS from DLYB back to DLY, meant to sharpen ENI, stopped the bits transient exactly where it
   snapped. It was taken out.

Comparators enabled ahead of the latches
   Enabling the comparators' bias 2.6 ns before the latches made the latch's floating stack nodes diverge and
   flipped one bit. It was taken out. Only the comparators' output stages now take EN, with their bias up.

Macro stopped at the release of pair 1 at ss_cold
   The slow ENI edge released every latch and comparator of the pair together and half-way, and Newton diverged
   on the next step (CI run of ab28004). The comparators' outputs are now released with EN, about 30 ns ahead of
   ENI, so the ENI edge moves only the latches, the core and the sampler.

Macro stopped at the release of pair 0 with the sine clock
   Without the pulse's breakpoints the steps grew to 0.45 ns along the slow DLY ramp, and one step had to carry
   ENI's 0.5 ns edge and every release at once. ENI's driver is now weak (0.3/1 um), so ENI rises over 2.6 ns,
   a slope that the truncation error follows.

Pulse clock's corners cost a third of the macro's time points
   ngspice restarts from steps of about 1 ps after each of a pulse's four corners, about 35 points an edge. The
   clock is now a 50 MHz sine through the same 1 kOhm and 20 fF, which took the first 2.5 us at tt from 21,612
   to 14,680 points.

d_cosim time reversals
   With a sine clock (CI run of 7b8eaf4) and with a clock in the event domain, d_cosim cut a step back after an
   output more than its 100 ps delay before the step's end, ngspice shortened the step again, and Icarus had
   already passed that time. The runs were voided. The output delay is now 1 ns, at least the largest step.

CI run timed out beside design runs
   The CI run of 375fe3c ran with up to ten design threads beside it on 8 cores, on a machine at half the earlier
   speed (bits deck alone 90 s against 45 s), so its six macro runs reached signoff's 120-minute time-out and it
   failed (219 minutes, 1275 CPU-minutes). Rerun alone as 8698769 with a 180-minute time-out, it passed in
   209 minutes (macro runs 132 to 140 minutes).

Trapezoidal integration stopped at node nb
   ``method=trap`` at ``trtol=0.2`` took 27% fewer time points than gear in the bits deck at tt and 21% less CPU
   over the macro's first 2.1 us, with leads within 4.5 ps, but stopped 2 of 6 flips runs at 125 C, 1.08 V with
   a time step too small at node nb (design runs on 375fe3c's circuits). Gear stays.

A larger truncation error stopped the pair's release
   To shorten the macro runs, whose figures need no picosecond, ``trtol=7`` was tried in the bits deck at tt
   first. It stopped at the pair's release (0.991 us, time step too small at node nb), as ``trtol=0.5`` had
   (design run on 8324637), so the macro deck keeps ``trtol=0.2`` and its runs stay at 71 to 77 minutes (CI
   run of c8d9125). Nothing was changed.

Flow broke under a parallel make check
   With the builds ahead of sign-off run as one parallel make, the flow's own Makefile inherited the jobs and
   stopped with no rule for 2_1_floorplan.sdc. The flow is now called with MAKEFLAGS empty, and gave the same
   228 cells and 0.843 pF of wire.

Wider comp_hi made the pair transients slower
   Macro runs of the CI run of f0f953c took 80 to 92 minutes against 68 to 72. The CI run of adae971, with the
   same circuits, took 56 to 63 minutes, so the machine was the cause and nothing was changed.

Operating point of the idle pairs
   Behind open headers every idle pair's rail and inner nodes float, and the DC operating point did not
   converge. Every deck with idle pairs starts from initial conditions (``uic``).

Vres code bit 1 had no effect in the coupling bench
   ``alterparam`` takes one parameter, so a line setting two ran codes 2 and 3 as 0 and 1. The benches now set
   one parameter per line.

Step bench lost its first measure
   In ``benches/blocks/step.sp`` a measure taken before ``reset`` is gone from the plot afterwards. The first
   run's figures are carried across as variables.

Budget bench could not run from a relative output folder
   ngspice runs in each seed's folder, so includes under a relative ``--out`` were not found and every lead came
   back missing. The bench makes ``--out`` a whole path.

PSP's operating-point vectors read other values after ``reset``
   After the flips deck's ``reset`` the saved vds of comp_hi's input devices no longer matched the node voltages
   (0.343 and 0.016 V against 0.297 and 0.284 V), although the leads were right. The cause was not found. The
   deck writes operating points for its first run only, and the reader fails unless the vds add up to the nodes.

Free-running period slope drifting
   With the coupler off, A and B still pull on each other as their phases drift, so the period difference grew
   from 305 to 500 ps over 18 cycles and the period per mV depended on the window. The coupling bench takes it
   from twin runs of both oscillators stepped together.

Operating-point vectors constant after a reset
   After ``reset`` ngspice wrote the saved PSP operating-point vectors as constants. The coupling bench gives
   ``save`` again before every run.

Loop gain bench loaded by its own break
   A 1 kH inductor that opened the servo's loop for AC loaded the amplifier's output at a few kHz and gave a
   resonance near 1 MHz at ss_cold. The break is now 1 GH.

Tiny idle loads that still loaded
   To show that the idle pairs' loads keep the pair's mismatch draws, the loads were made tiny, but with their 14
   fingers kept the leads still moved 1.0 and 6.6 ps through the fingers' overlap capacitance. One finger of
   0.15/0.13 um and no route caps gave the old leads within 0.09 ps.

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

Sequencer current left out of both current rows
   The current bench drove EN and the pins from stand-in stages, so the routed sequencer (74 flops, 30 clock
   buffers, all 16 inputs synchronised) was never counted. As transistors it leaked 15.1 uA at ff_hot in
   power-down and drew about 190 uA clocked at tt. VDDL is now cut in power-down, one pair's inputs are
   synchronised, the window registers take a gated clock, and the bench runs the routed netlist.

Current bench too slow through the bias wait
   The routed netlist takes about 300 time points a clock at trtol 0.2, so a run from PD release through the
   45-clock wait did not finish in 30 minutes, and at trtol 1 or 7 the pair's release stopped the transient
   (node iref). The active run now starts from the operating point with the flops at the wait's last clock.

Pair core layout
----------------

pSD spacing between mirror fingers
   The pMOS fingers' pSD implants were 0.26 um apart, under the 0.31 um rule (pSD.b). One pSD rectangle now
   covers each finger group.

Cap nodes loaded unequally by the supply tracks
   The first extraction put 1.4 fF more on CAPA than on CAPB, because only the CAPA vertical crossed the supply
   tracks. Supply verticals on both sides cured it, and each mirror output lies between a supply track and the
   other output.

Ramp bench never reached its thresholds
   From zero initial conditions 10 uA takes about 30 ns to charge the bias gates. EN now rises at 80 ns.

Wire-load estimates in the drawn cell
   signoff's LVS rejects ``cparasitic`` as a device that cannot be drawn. The core's estimates were removed once
   the extracted core replaced them in every bench.

Narrow mirror fingers
   Four 1.5/5 um nMOS fingers give 8.6 uA where one 6 um device gives 10.4 uA, and 3 um pMOS fingers give 6%
   more, so the drawn core ran 10% slow (21.9 MHz at tt). The reference diodes in the bias and the local bias now
   use the same fingers.

Pair slow on the extracted core
   The extracted cap nodes carry about 35 fF of wiring against 10 fF estimated, and the pair ran at 22.8 MHz at
   ss_cold. The MIM units went from 7.95 to 7.45 um (0.33 pF), which gave 24.8 MHz at ss_cold.

Dummy MIM plates left floating by a smaller unit
   The MIM PCell draws its TopMetal1 plate outside a 7.45 um MIM but 0.375 um inside a 7.05 um one, so the tabs
   that tie the dummy plates to VSS missed them (TM1.b and LVS). The tabs now start from the PCell's own plate.

Shielding hid a wide-line gap
   KLayout's two-layer spacing check with shielding on hid the gap between two wide lines. Our rule script turns
   shielding off and removes duplicate pairs, and a test covers that case.

Coupler off the axis lost its gate
   A shorter coupler drawn from the old corner left its gate contact off the VRES track, so the extracted core
   had a floating coupler and a 4.4 ns lead with mismatch off. The coupler is placed by its centre on the axis.

Shielded core unbalanced (branch core-shield)
   Supply tracks between the A and B mirror outputs sat beside each A track on one side and each B track on
   the other, and every finger had its output on the right, so A was 0.37 fF heavier and the lead with mismatch
   off went to -43 ps at ff_hot. Fingers right of the axis are now mirrored and the rows swap at the axis.

Model
-----

Model overestimated the lead per millivolt
   The first phase model moved the top turning point by the whole threshold step and the bottom one not at all,
   and gave 1.5 to 2.2 times the locked pair's lead per mV. The free-running pair shows the top moving by 0.78 to
   0.85 of the step and the bottom by 0.26 to 0.33. The model takes both shares from that run at each corner.

Model's weights were twice the lead and its shares came from beating oscillators
   With the wider comp_hi the model was 20.11% from the pair at ss_cold. Each weight divided by h instead of 2h,
   and A and B at two thresholds beat through their shared VL, PBL and supply, which cut the share difference to
   0.57 of its true 0.92. The weight is now a central difference over 2h, and the oscillator deck runs twice
   with twins at one threshold (a run whose twins differ by more than 3 mV fails).

Model's oscillator deck needs source stepping at ss_cold
   At ss and -40 C the free-running deck's operating point fails gmin stepping and converges by source stepping.
   The bench accepts the gmin line and fails on any other failure line.

Model took a recovered operating point for a failed run
   With the wider comp_hi the locked-pair deck at ss_cold found its operating point only by ngspice's transient
   operating point, and the model voided the run (CI run of f0f953c). A failed stepping line now voids the run
   only when no later method reports success.

Model's locked-pair operating point failed with the planted capb fault
   With the fault planted even the transient operating point stopped at ss_cold, so the fault was not judged (CI
   run of 55ea48e). The pair decks now start from zero and raise EN 0.9 us later, as the pair benches do.

Planted bias fault did not apply after the local bias moved
   The patch still named ``cells/pair.sp`` and was rejected. It now changes ``cells/pbias.sp``, and the bits
   bench at tt then runs at 16.57 MHz, under the 20 MHz limit.

Model's own threshold dividers cut its lead per mV
   The model fed VHA and VHB from stiff 6.4 kOhm dividers, where the macro's VH tap is about 30 kOhm behind
   1 pF, so comp_hi's kickback settled differently and the model was 13% under the pair at tt. Each divider is
   now half of the ladder's VH tap, read from the ladder's netlist, and the gap fell to 5.7%.

Per-code Vres values split in the DC deck's log
   ngspice's notes on standard error cut values apart on standard output. Each value now goes to its own file.

Model's thresholds read as point means
   Kickback crowds the time points at the trips, so a mean over points read a 6.0 mV VH step as 6.38 mV at tt
   and gave each step cross-shares of -0.028 and +0.023. The oscillator thresholds are now time means over
   whole periods.

Drain step cut off by the end of a model run (branch model-drains)
   The model's drain measurement failed at -40 C, 1.08 V because the free-running record ended inside a drain
   step. A step cut off by the end of the record is now left out, with a test.

Model agreement from two errors that cancel
   The landed model leaves out the core's A-to-B capacitances, which weaken main's lead per mV by 8 to 23%,
   and without them it is itself 9 to 18% weak, so row model_agreement is met by cancellation. Carrying the
   capacitances fixes the servo's pair but over-pulls main's at tt; both wait on branches (design notes).

Model against the servo's coupler
   With the servo's 0.5/3 um coupler, whose gate sits near 0.8 V, the model's lead per mV missed the transistors
   by 31 to 33% at ff_hot (10 to 18% at tt and ss_cold). The coupler was not the cause: the extracted core's
   A-to-B capacitances (CAPA-CAPB, CHA-CHB, DSA-DSB, 8 fF together) pull the two oscillators together, and
   the model had none. CAPA-CAPB in the model took the miss to 25.7%; the mirror drains are still to be added.

CI over its time at 6fb4f56
   CI did not finish 6fb4f56 within 120 minutes (106 here, CI run of c8d9125): the spec check was bound by CPU
   time, with the flips deck running each seed's 27 C run again at every condition (96 of 256 transients) and
   the current bench's 13-minute active run queued last. The pair benches now share each seed's 27 C run and the
   transient decks solve with KLU (CI run of 9502f3f: 107 minutes and 810 CPU-minutes on a slower day).
