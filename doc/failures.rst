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
   The reference pin joined NB through a short rppd link, and after PD fell NB never rose. The link was blamed
   and removed, and the IREF pin is now the NB net itself. The real cause was the deck parameter below, which
   turned every rppd of the macro deck into a dead load.

Ladder dead in the whole macro
   In the macro runs of CI every pair timed out with FAULT. The bias came up, but VL, VH and VRES stayed at 0 V
   and the header pulled the string's top node to only 55 mV. The macro deck drew each pair's initial state from
   parameters named ``a0`` to ``a7``. A deck parameter whose value is an expression shadows the parameter of the
   same name inside a kit subcircuit, and the kit's rppd computes its parasitic area from a local ``a0``, so
   every rppd of that deck became a dead load. The one-pair benches have no such parameter, which is why their
   ladder worked. The deck's parameters now have long, prefixed names (``init_cap_a0``).

Spurious EN edge in the macro post-processing
   With ``uic`` each EN output starts at 0 V and its driver first swings up, so the post-processing saw a falling
   EN edge at about 15 ps and stopped with "1 enable rises and 2 falls". Only edges after PD release count now.

Release 37 ns after EN
   The release delay cap was too large. It was halved to give about 30 ns.

Unused PB branch
   The bias made a 10 uA PB current that no pair used. The branch and its port are gone, which took the active
   current from 204.7 to 196.3 uA at tt and the power-down current from 1.1807 to 1.1746 uA at ff_hot.

Off-width ledger short of the measured current
   The ledger left out the ladder header. A DC run at ff_hot gives 51 nA for its 4 um, not the 0.4 uA first
   estimated, and the ledgers of pair, bias and ladder now add up to the current bench's figure.

Comparator loads of ten times the area
   Loads of 2u/2u slowed comp_lo from 1.26 to 4.15 ns at tt through the mirror pole, and the ss_cold frequency
   allows about 0.6 ns more delay in all. The loads are now small devices over rppd source resistors, which cut
   their share of the input-referred offset instead.

Source resistor under the gain device
   A resistor under comp_lo's gain device as well pushed its delay to 3.4 ns, because D2 then had to swing
   0.2 V. The gain device has none, and its mismatch counts less than a tenth at the input.

comp_hi tail at short length
   A comp_hi tail at L = 0.5 um gave headroom, but its current ranged from 24 to 64 uA over the corners, and with
   the gain device at L = 1 um comp_hi switched 50 mV ahead of its threshold at ff_hot. Tail and gain device stay
   at L = 1 um and the input pair was widened instead.

comp_lo input pair in triode at ss_cold
   With 16 kOhm load resistors and the bias at its final current, comp_lo's inputs sat 32 mV inside triode at
   ss_cold and its tail at the edge. The resistors are now 10 kOhm, which gives the inputs 61 mV of margin on the
   comparator block bench, at a load weight of 0.38 instead of 0.28.

Mismatch groups compared on different draws
   ``mm_ok=0`` skips a device's random draws, so every later device of the netlist gets another draw and a group
   run compares different mismatch from the run with every source on. The budget bench now places an identical
   kit device on node 0 after each device that it switches off, which takes the skipped draws. With every source
   on it then gives the bits bench's leads for seeds 1 and 2 to the picosecond.

Step bench lost its first measure
   In ``benches/blocks/step.sp`` a measure taken before ``reset`` is gone from the current plot afterwards. The
   first run's figures are now carried across as variables.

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
   one step. The first cut capped the step at 0.2 ns, which hid the fault and doubled the CPU time, and runs
   still stopped at -40 C. The message names node nb only because nb is the first unknown of the deck. When
   ngspice takes a 0.5 to 1 ns step across a comparator trip or across the release, Newton diverges, the
   switched rail runs to about 1e17 V and the PSP model returns NaN. ngspice 45 then restarts the OSDI devices
   from that failed solution, so no smaller step recovers. Shorting the bias cut switch, a settled bias, an ideal
   switched rail, decoupling, a 1 Ohm header and 20 fF on the latch nodes each failed to remove it. A tighter
   truncation error (``trtol=0.2`` with ``reltol=1e-3``) keeps ngspice from taking the diverging step, and every
   final-state run of the design session finished with it. It is not proven robust, and it costs about 40%
   more time than the old cap. The runs that still stopped at the release had a second cause in the circuit,
   the mutex's tie (next note). Options that were tried on the bits transient at tt, seed 2, and still stopped
   (design runs): ``trtol`` of 0.3, 0.5, 1 and the default, with gear or trapezoidal integration; with the
   default ``trtol``, ``rshunt`` of 1e12 to 1e7 Ohm, ``cshunt``, ``itl4=50``, looser ``abstol``, ``vntol``
   or ``reltol``, ``xmu=0.4`` and KLU. Gear at ``trtol=0.5`` finished only with 1e7 Ohm from every node to
   ground, which is not the circuit, and took as many iterations as ``trtol=0.2``. With the comparators'
   outputs released ahead of the latches, seed 2 finished at ``trtol=0.5`` with 26% fewer time points, but seeds
   1, 4, 5, 6 and 7 then stopped at comparator trips in the locked oscillation; ``reltol=2e-3`` moved the leads
   of seeds 1 to 6 by 45 to 76 ps, more than a flip can bear; a 2 ns largest step saved 1% of the iterations,
   and ``maxord=3`` ran the same as the default (design runs). In ngspice's transient loop a time point that fails to converge is retried with a smaller
   step from the last Newton iterate, which OSDI devices read as their voltages, and the kit's PSP 103 source
   has no limiting function, so after one divergent iterate every retry down to 1e-21 s fails. The simulator
   side stays open (``signoff/pending``, convergence).

Mutex metastable at the release
   At the release both latches raise QA and QB together, by design, so the mutex met an exact tie as its first
   contest. It sat metastable, and the transients that stopped at the release at -40 C and 1.08 V (seeds 11,
   15, 17, 19 and 29 of the flips bench) stopped there. Delaying QB into the mutex by 20 ps (design run) let every one of
   them pass, which showed the cause. The sampler now arms its mutex only after both requests have been high
   and then both low (SEEN and ARM latches, cleared while EN is low), so its first contest is the first real
   one; until then both mutex nodes are held high and no grant can rise.

Snap loop on the release delay
   A regenerative pMOS (XMDF) from DLYB back to DLY was tried, so that ENI would rise as one sharp edge. The bits
   transient at tt, seed 2, then stopped exactly where the loop snapped, and without it the same seed finished,
   so it was taken out.

Macro stopped at the release of pair 1 at ss_cold
   In the CI run of ab28004 the macro at ss_cold, sample 1, stopped at 2.061 us with a time step too small. A
   rerun of the same deck up to that instant (design run) shows the release delay's inverter output DLYB at
   0.59 V and falling through its 0.6 V threshold, ENI just leaving VSS, and steps of 0.6 to 0.8 ns: the slow
   ENI edge releases every latch and comparator of the pair together and half-way, and Newton diverges on the
   next step. The mutex no longer takes part (it is disarmed there). The comparators' outputs are now released
   with EN, about 30 ns ahead of ENI, so the ENI edge moves only the latches, the core and the sampler; the same
   deck with that change ran past pair 1's release to 2.3 us with pair 1 ticking (design run), and the startup
   bench's eight states at ff_hot, one of which had stopped at 0.163 us, all finished (design run).

Macro stopped at the release of pair 0 at ss_cold with the sine clock
   With the sine clock the macro at ss_cold, sample 2, stopped at 1.012 us, at the release of pair 0, in a CI
   run of the previous commit (8c1cc04) that was stopped there. Without the pulse's breakpoints every 10 ns the
   steps grew to 0.45 ns along the slow DLY ramp, DLYB fell 0.1 V a step through its threshold, and the next
   step had to carry ENI's 0.5 ns edge and the release of every latch and clamp at once (rerun of that deck up
   to the stop). ENI's driver is now weak, 0.3/1 um on both sides, so ENI rises over 2.6 ns (10 to 90%), a
   slope the truncation error follows; the same deck then ran through the release to 1.06 us with both
   oscillators starting together (design run).

Pulse clock's corners cost a third of the macro's time points
   The macro bench's clock was a pulse with 100 ps edges. ngspice sets a breakpoint at each of its four
   corners and restarts from steps of about 1 ps at order one after each, which took about 35 time points per
   edge: 4,500 points per microsecond before the first pair ran, against 1,100 for the one-pair bench without
   a clock, and a third of the 98,000 points of a run (CI run of ab28004, tt, sample 1). Edges of 300 ps or 1 ns
   saved only 6% and 17% over the first 0.3 us. The clock is now a 50 MHz sine through the same 1 kOhm and
   20 fF, which has no corners: the first 2.5 us at tt took 14,680 points against 21,612, with the same EN and
   BIT edges 1.5 ns earlier, as the sine crosses half the supply 2 ns before the pulse did (design run).
   Over whole runs it brought d_cosim time reversals (the next note).

Sine clock made d_cosim report time reversals
   In the CI run of 7b8eaf4 four of the six macro runs (tt samples 1 and 2, ss_cold sample 1, ff_hot sample 2)
   printed "Error: time reversal ... in Icarus Shim VPI" once or twice, each time about 5 ns into a clock
   period, where the sine crosses the bridge's threshold, and each time ngspice ended a step 27 to 44 ps before
   the time that Icarus had already reached. signoff voids a run with an error line, so those runs
   gave no figures, although their waves show VALID with FAULT low, no word error, wake-up 9.25 to 9.47 us and
   pair windows up to 1.04 us (the project's post-processing run on them outside signoff). The cause is in
   d_cosim's handling of outputs. It runs Icarus at the end of a converged step, and when Icarus answers a clock
   edge with an output that lies more than the model's ``delay`` (100 ps) before the end of that step, d_cosim
   cuts the step back to just after the edge. If ngspice then shortens the repeated step as well, the step ends
   before the time Icarus has already reached, and the shim reports a reversal. The pulse clock's edges held
   the steps at the crossing to a few ps, so every output fell within 100 ps and went straight out. The sine
   lets the steps grow to the 1 ns largest step. The model's ``delay`` is now 1 ns, which stands for the
   sequencer's clock-to-output time and is at least the largest step, so no output forces a step back. A small
   design deck (the sequencer block bench with the sine clock and eight ring oscillators on EN to make ngspice
   reject steps) printed 17 reversals in 10 us with 100 ps and none with 1 ns, with the same word. In the CI run
   of 25dc193 all six macro runs finished without a reversal, with 0 word errors.

Clock in the event domain broke the macro run
   The macro bench's analog clock (a pulse through 1 kOhm and 20 fF into a bridge) costs a small step at each
   edge. A ``d_osc`` clock in the event domain, which no transistor would see, cut the first 2 us at tt from
   48,700 to 33,400 iterations. Over the whole run, though, ngspice rejected steps after d_cosim had advanced
   Icarus to a clock edge, and d_cosim printed "time reversal" errors at 6 and 7 clock edges of the two tt runs,
   which fail the run. Seed 1 also counted one word error there (pair 4's BIT changed 12 times in its window and
   differed just before EN fell from the vote), where the CI run with the analog clock counted none. The analog
   clock is back. Those reversals were probably of the same kind as the sine clock's (the note before), an
   output delay shorter than the step, but that clock was not run again with the 1 ns delay.

Comparators enabled ahead of the latches
   Enabling the comparators 2.6 ns before the latches and clamps cured one stopped release but caused another
   at the comparator enable, where the latch's floating pMOS stack nodes diverged first. It also moved the
   locked lead of two seeds by about 1 ns and flipped one bit, so it was taken out. That try gated the
   comparators' bias; the release now kept (the note on the macro at ss_cold above) gates only their output
   stages, with EN, while their bias is already up, and moved the leads of seeds 1 to 8 at tt by 4 ps at most
   (``bits`` bench, design run against the CI run of ab28004).

comp_hi in triode at 125 C and 1.08 V
   On the comparator block bench at tt, 125 C and 1.08 V, comp_hi's pMOS load diode (1.6/0.6 um at 20 uA)
   takes 0.78 V of the supply, its input pair sits at a Vds of 62 mV, its tail is 33 mV inside triode, and it
   trips 2.0 ns before its threshold (design run). That is the condition where the pair runs at 32 to 37 MHz,
   does not lock and flips most. Loads of 2.4/0.6 um with a 5 um tail (27 uA) and a 2.9 um gain device gave
   17 to 180 mV of tail margin over tt, ss_cold, ff_hot, the fast crossing and 125 C with 1.08 V, and delays
   of 1.04 to 1.70 ns, against 1.14 ns at ss_cold before (block bench, design runs); the pair then ran at 27.8
   MHz at 125 C and 1.08 V and 25.5 MHz at ff_hot, but its transient at ss_cold stopped at the release,
   0.944 us, with a time step too small (``bits`` bench, nominal, design runs). With the weak ENI driver (note
   on the macro at ss_cold with the sine clock) that run finished at 24.4 MHz, and 1 of 8 seeds flipped at
   125 C and 1.08 V against 2 of 8 before, with every pair locked (design runs), so the new sizes are in. Loads
   of 2.4/0.6 um with a 4 um tail gave 33 mV or more of margin but 1.42 to 2.0 ns of delay.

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

Pair core layout
----------------

pSD spacing between mirror fingers
   The pMOS mirror fingers' pSD implants were 0.26 um apart, under the 0.31 um rule (pSD.b, 8 errors). One pSD
   rectangle now covers each finger group.

Cap nodes loaded unequally by the supply tracks
   The first extraction put 1.4 fF more on CAPA than on CAPB, because the supply tracks ran to verticals on the
   left only and only the CAPA vertical crossed them. Supply verticals on both sides cured it. Each mirror
   output now lies between a supply track and the other output, so CHA and CHB see alike neighbours.

Ramp bench never reached its thresholds
   From zero initial conditions 10 uA takes about 30 ns to charge the bias gates, so the ramp bench's EN now
   rises at 80 ns.

Wire-load estimates in the drawn cell
   signoff's LVS rejects ``cparasitic`` as a device that cannot be drawn, so the core's wire-load estimates were
   removed once the extracted core replaced them in every bench.

Narrow mirror fingers
   Four 1.5 um nMOS fingers of 5 um length give 8.6 uA where one 6 um device gives 10.4 uA, and four 3 um pMOS
   fingers give 6% more than one 12 um device. With single-device references the drawn core ran the pair 10%
   slow (21.9 MHz at tt). The reference diodes in the bias and the pair's local bias are now drawn from the same
   fingers.

Pair slow on the extracted core
   The extracted cap nodes carry about 35 fF of wiring against the 10 fF estimated, and with the mirrors fixed
   the pair still ran at 23.5 MHz at tt and 22.8 MHz at ss_cold, under the 23.5 MHz that the pair window needs.
   The MIM units went from 7.95 to 7.45 um (0.33 pF per oscillator), which gives 25.5, 24.8 and 26.4 MHz at
   tt, ss_cold and ff_hot on the extracted core (``bits`` bench, design runs).

Shielding hid a wide-line gap
   KLayout's two-layer spacing check with shielding on hid the gap between two wide lines. The own rule script
   turns shielding off and removes duplicate pairs, and a test covers that case.

Larger comp_hi loads did not stop the flips at 125 C and 1.08 V
   The budget bench put the largest residual at 125 C and 1.08 V in the comparator loads and gain stage, so
   comp_hi's loads and gain device went from 2.4/0.6 um to 4.8/1.2 um (same W/L, four times the area). On the
   flips bench at 125 C and 1.08 V, 5 of 32 seeds flipped against 8, but the residual that a single weight
   leaves was 592 ps against 631, at 0.50 of the scaled lead against 0.52, so most of the change is in which
   seeds sit near zero. The lead sigma at 27 C fell from 519 to 443 ps, and the pair ran at 22.85 MHz at
   ss_cold against 24.43, under the 23.5 MHz that the 1.1 us window needs (flips and bits benches, design runs
   on a copy, extracted core). The change was not kept. comp_hi's loads are therefore not the source that turns.
   comp_lo's gain device at 2/1 um for 1/0.5 um (four times the area) left 8 of 32 flipped with a 640 ps
   residual, at 24.1 MHz at ss_cold (same benches, design runs), so it was not kept either. comp_lo's rppd-
   degenerated loads, the tails and the latches, whose weights grew most in the budget, come next.

comp_hi's input pair in triode flipped the bits at 125 C and 1.08 V
   Finer groups of the budget bench (seeds 1 to 6, 27 C and 125 C at 1.08 V, design run) found the turning
   sources. comp_hi's gain stage grew from 86 to 723 ps of lead sigma (weight 8.2) and its tail from 8 to 244 ps
   (weight 25), and together they left 600 ps of residual against 138 to 175 ps for each group of loads. At
   1.08 V and 125 C the 2.4/0.6 um loads took 0.66 V, and the input pair sat at 137 mV of Vds against a Vdsat
   of 177 mV, with the tail 17 mV from triode (comparator block bench). The first stage's gain fell there, so
   the gain stage's offset and the share of the tail current that XMGN copies counted several times more at
   that condition alone. comp_hi's input pair went from 8/0.5 to 16/0.5 um and its loads and gain device from
   2.4/0.6 to 4.8/0.6 um. The input pair then has 179 mV of Vds against 161 mV and the tail 80 mV of margin,
   and 2 of 32 seeds flipped at 125 C and 1.08 V against 8, with a residual of 0.28 of the scaled lead
   against 0.52 (flips bench, design run on a copy). Its delay on the ramp grew by about 0.6 ns and the pair
   ran at 22.85 MHz at ss_cold, so the MIM units went from 7.45 to 7.05 um (0.30 pF), which gave back 24.6,
   25.1 and 25.4 MHz at ss_cold, tt and ff_hot (bits bench, design runs, extracted core). Making the tail and
   the gain device four times larger at the same W/L was tried first and not kept: at 2 um length their
   threshold is lower, the current at ss_cold rose by 27% and the tail went 15 mV into triode.

Dummy MIM plates left floating by a smaller unit
   With 7.05 um units the core failed DRC (TopMetal1 notch, TM1.b) and LVS (16 dummy top plates on nets of
   their own). The MIM PCell draws its TopMetal1 plate 0.055 um outside a 7.45 um MIM but 0.375 um inside a
   7.05 um one, so the tabs that tie the dummy plates to VSS, placed from the MIM edge, no longer reached them.
   The tabs now start from the PCell's own TopMetal1 box.

Model overestimated the lead per millivolt
   The first phase model moved the top turning point of the ramp by the whole threshold step and the bottom one
   not at all, and gave 1.5 to 2.2 times the locked pair's lead per mV at the three corners (design runs). The
   free-running pair with the coupler off shows that a step on VH moves the top turning point by 0.78 to 0.85
   of the step and the bottom one by 0.26 to 0.33 of it (0.82 to 0.91 and 0.25 to 0.40 with the present cells). The model
   now takes both shares from that run at each corner. It then agreed within 3.4 to 11.3% (CI run of 25dc193),
   and with the wider comp_hi within 0.2 to 20.1%, over the limit at ss_cold (the note on the wider comp_hi
   below). The shift of the bottom turning point is measured, not explained.

Model's oscillator deck needs source stepping at ss_cold
   With ss devices at -40 C the operating point of the model's free-running oscillator deck fails gmin stepping
   and converges by source stepping, at both supplies (CI run of 25dc193). The bench accepts the gmin line,
   because source stepping reports its own failure, and fails on any other error, failed or too-small line,
   apart from the case in the next note.


Model took a recovered operating point for a failed run
   With comp_hi's wider input pair the operating point of the model's locked-pair deck at ss_cold failed gmin
   stepping and source stepping, and ngspice then found it by its transient operating point, which reported
   success. The model voided every run with a "failed" line other than gmin stepping's, so uniqueness and
   model_agreement had no value at ss_cold in the CI run of f0f953c, and the planted fault aimed at uniqueness
   could not be judged. A failed stepping line now voids the run only when no later method reports success.

Wider comp_hi moved the model's agreement over its limit at ss_cold
   With comp_hi's 16/0.5 um input pair and 4.8/0.6 um loads the model gave -122.4 ps per mV of threshold step
   at ss_cold against -101.9 ps for the locked pair, 20.11% apart against the 20% limit (model bench after the
   log fix, design run). It was 10.3% with the old comp_hi (CI run of 25dc193). Scaling the model's delays by
   0.6 moved its figure by under 0.2%, so the comparator delay was ruled out. The cause is in the next note.

Model's weights were twice the lead and its shares came from beating oscillators
   Two faults in the model nearly cancelled. The weight of each source divided the lead difference between a
   step of +h and one of -h by h instead of 2h, so every weight and every chip's lead was twice the phase
   model's own. And the free-running deck ran A and B at two thresholds, so the two oscillators beat through
   the VL, PBL and supply that they share: at ss_cold the bottom turning point seemed to move 0.25 mV per mV of
   upper threshold at 330 ns and 0.08 at 900 ns, and the period 61 and 99 ps per mV, where twins at one
   threshold in two runs give 0.00 and 76 ps per mV (design runs on the ss_cold block runs, deck lengths
   changed by hand). The beating cut the difference of the shares to about 0.57 of its true 0.92, which the
   factor of 2 about made good. Fix: the weight is a central difference over 2h (``central_difference``, with
   a pytest case that a slope over h fails), and the oscillator deck runs twice per condition with A and B at
   one threshold (``threshold_response``; a run whose twins' thresholds differ by more than 3 mV, about half
   the step, fails). With both fixes, and the decks still started from an operating point, the model was 17.8,
   3.1 and 4.4% from the locked pair at tt, ss_cold and ff_hot (design run, and the CI run of 55ea48e).
   Started from zero (see "Model's locked-pair operating point failed with the planted capb fault") it is
   13.0, 2.3 and 11.5%, with a lead sigma at tt of 378 ps against the transistors' 434 ps (design runs).

Wider comp_hi made the pair transients slower
   In the CI run of f0f953c a macro run took 80 to 92 minutes against 68 to 72, and the median flips run 108 s
   against 85 s, with the same options and the same number of devices. The time points per cycle were not
   counted, so the cause is not known, and nothing was changed for it. The CI run of adae971, with the same
   circuits, took 56 to 63 minutes a macro run and 75 s a flips run at the median, so the slowdown came from
   the machine, not from the circuits.

Budget bench could not run from a relative output folder
   ngspice runs in each seed's folder, so the decks' includes under a relative ``--out`` (as ``make budget``
   gives it) were not found and every lead came back missing. The bench now makes ``--out`` a whole path.


Model's locked-pair operating point failed with the planted capb fault
   The model's pair decks started from the operating point of a pair behind its open header, whose switched
   rail and the nodes behind it float on leakage. At ss_cold ngspice found it only by its transient operating
   point, and with the capb_wire_load fault planted even that stopped ("timestep too small"), so the fault's
   run gave no uniqueness at ss_cold and the fault was not judged (CI run of 55ea48e). Neither gmin 1e-10 nor
   100 gmin and source steps found it (design runs). The decks now start from zero and raise EN 0.9 us later,
   as the pair benches do; the nominal locked lead at ss_cold moved from -557.3 to -556.8 ps (model bench,
   design run).

Planted bias fault did not apply after the local bias moved
   The local PMOS bias moved from ``cells/pair.sp`` to its own cell, and the bias_finger_length patch still
   named the old file, so the fault check stopped with a rejected hunk (CI run of 55ea48e). The patch now
   changes ``cells/pbias.sp``; with it the bits bench at tt runs at 16.57 MHz, under the 20 MHz limit (design
   run).


Switched-rail pull-down moved every mismatch sample
   A 0.5/0.13 um nMOS that holds each pair's switched rail at VSS while EN is low let the operating point of the
   model's locked-pair deck converge by gmin stepping at ss_cold (model bench, design run). But ngspice draws
   the kit's mismatch in netlist order, so the one new device moved the draw of every device after it: the bits
   leads of seeds 1 to 3 at tt went from 1167, 278 and -505 ps to 76, -1351 and 10 ps (design run). Every
   seeded row would have needed a whole new run, so the device was not kept, and the model's decks start from
   zero instead. Listed under convergence in ``signoff/pending``.

Model's own threshold dividers cut its lead per mV
   The model's oscillator and locked-pair decks fed VHA and VHB from rppd dividers of their own, about 6.4 kOhm
   each with 40 fF, where the macro ties both comp_hi to the ladder's one VH tap, about 30 kOhm behind 1 pF of
   MIM decoupling. The kickback that comp_hi's input pair gives at each trip then settled on a stiffer node
   than in the macro, and a change to the ladder did not reach the model. The model's lead per mV at tt was 13%
   under the locked pair's and its lead sigma 378 ps against the transistors' 434 ps (CI run of adae971). Each
   divider is now half of the ladder's VH tap, with its widths, lengths and decoupling read from the ladder's
   netlist by the model, so that two of them in parallel are the tap. At tt the model is then 5.7% from the
   pair with a lead sigma of 434.9 ps (model bench, design run of the work that followed a376cc0).

Per-code Vres values split in the DC deck's log
   The DC deck printed each code's Vres to standard output, where ngspice's notes on standard error cut some
   values apart, so the model could not read them back. Each value now goes to a file of its own.

PSP's operating-point vectors read other values after ``reset``
----------------------------------------------------------------

The flips deck runs its condition, then ``reset`` and the reference at 27 C and 1.2 V. Saved vectors of PSP's
instance variables (``@n.xpair.xhigha.xminp.nsg13_lv_nmos[vds]`` and the like) kept their names after the
reset, but in the reference run comp_hi's input devices read a vds of 0.343 and 0.016 V where the node voltages
gave 0.297 and 0.284 V (tt, 125 C and 1.08 V row, seed 1, design run). The node voltages and the leads of the
reference run are unaffected: its leads equal the bits bench's. Cause: not found; the vectors after a reset do
not belong to the devices that they name. Fix: the flips deck writes the comparators' operating points only for
its first run, the row's condition, and the 27 C point comes from the bits bench. The measurement checks that
the devices' vds add up to the node voltages at every trip and fails otherwise, which it does on the reference
run's vectors.

comp_hi's input pair in triode inside the pair at hot
-----------------------------------------------------

The comparators' operating points had been taken on the bare supply, where comp_hi's input pair kept 18 mV at
tt, 125 C and 1.08 V. Inside the pair, read at its trip behind the header, it sat 58 mV inside triode there and
only 33 and 39 mV out at 125 C and 1.32 V and at ff_hot, and comp_lo's tail had 45 mV at ss_cold (bits bench
with the comparators' operating points, design runs on the cells of a376cc0). Cause: to first order the input
pair's distance from triode is VDDS - Vsg(load) - VH + Vth(input), whatever its width, and the nMOS threshold
falls at hot faster than the loads' Vsg; the 30 um header took another 28 to 37 mV. Fix: the header at twice
the width (14 to 19 mV), comp_hi's loads and gain device at W/L 24 on 0.3 um, comp_hi's input pair at 12/0.5 um,
comp_lo's at 10/0.5 um and comp_lo's load resistors at 8 kOhm, which keep every input pair and tail 67 mV or
more out of triode at the three corners and the four flips conditions without mismatch and make the pair
faster at ss_cold (design notes, section Comparators inside the pair). Loads of the same W/L on 0.6 um took the
pair to 22.5 MHz at 1.32 V. Without the smaller resistors comp_lo's input pair kept 57 mV without mismatch but
48.7 mV on one of nine seeds at 125 C and 1.08 V: a margin judged without mismatch was too thin.

Discharge mirrors in triode at the foot of the ramp
---------------------------------------------------

At tt, 125 C and 1.08 V each discharge finger (1.5/5 um on NB) has a vdss of 0.286 V, while the cap falls to
0.223 V at the end of each discharge, past VL by the comparator's and latch's delay. The mirror sits 73 mV
inside triode there (15 mV clear at 27 C and 1.2 V; bits deck, seed 1, design runs). The lead takes the
mirrors' mismatch there at 0.58 of every source's weight, and their part of the turning at that condition is
126 ps (budget bench, seeds 1 to 8). Cause: VL is a quarter of the supply and the mirror was sized for its area, with an overdrive that
only the 27 C condition leaves room for. Tried: fingers of 3/2.5 um on a diode of their own (C10), which keep
the mirror 11 mV clear but halve the overdrive, so each finger's threshold mismatch counts about twice in its
current, and left every source's residual worse (design notes, section Mismatch budget). Not mended; it stays in the flips_wide item of the pending list.
