Design review
=============

The plan was reviewed twice before design work, each time by readers who had only the specification and the
plan. They worked concrete cases by hand and ran no simulation. Each finding is kept below with its failing case,
its severity, what the design does about it, and the test or run that covers it. "Pending" means that the test or
run exists only as a row of ``signoff/pending``, and "open" that the fix is not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt with pair 0 running, the 14 idle oscillators held in charge push 10 uA each into their clamps through
       the shared NB and PB, so the macro draws 330 to 470 uA.
     - serious
     - Every pair sits behind its own supply header, closed only while EN is high, and idle latches are held in
       discharge with both caps clamped to VSS.
     - ``current`` bench, row active_current, with all seven idle pairs present.
   * - R2
     - With a Pelgrom-based frequency sigma of 1.5 to 2.5%, a 400 kOhm coupler leaves a 4 sigma pair with a lead
       beyond T/8 at ss_cold, so it does not lock.
     - serious
     - Coupler window of 60 to 270 kOhm at a 1.5% sigma, overdrive near the coupler's zero-temperature-coefficient
       point, Vres taps between 0.90 and 1.0 VDD.
     - ``coupling`` bench, row lock_cold (four codes, 4 sigma threshold difference, -40 C, 1.08 V).
   * - R3
     - A 1 um2 pMOS input pair at ss and -40 C needs 0.76 V of gate-source voltage, so comp_lo cannot reach a VL
       of 0.32 V.
     - serious
     - Thresholds at 0.25 and 0.55 VDD, and input pairs of about 4 um2 in weak or moderate inversion.
     - ``bits``, ``startup`` and ``coupling`` benches at ss_cold, and the slow-and-cold crossing run.
   * - R4
     - The first ramp after enable is a whole period, and the C and supply crossings move the frequency by -17%
       and +20%, so a pair takes 1.18 us and the wake-up 10.4 us at C +10% and 1.32 V.
     - serious
     - First ramp booked as one period, 40 fF of node parasitics in Ceff, MIM sized for 25 MHz or more at
       ss_cold. The crossings run outside CI and their misses are listed.
     - ``macro`` bench, rows pair_time and wakeup at three corners; crossing runs (pending).
   * - R5
     - At ff_hot, 100 to 160 um of gate width in eight pairs holds VDD in power-down and leaks 5 to 16 uA.
     - serious
     - Every pair and the ladder sit behind headers, an off-width ledger lists every device that holds VDD in
       power-down, and no long device holds VDD.
     - ``current`` bench, row pd_current at ff_hot with IREF cut, read from a transient.
   * - R6
     - With IREF cut while PD is low, no pair ticks and VALID never rises. With one oscillator dead, the arbiter
       reports a confident constant bit.
     - serious
     - TICK toggles only on a completed arbitration, which needs both edges. A pair with no TICK for 60 clocks
       stores 0, sets FAULT, and the sequence goes on.
     - Icarus test ``tests/seq`` (stuck TICK) in CI. The ``fault`` bench (whole macro with IREF cut) runs
       outside CI as ``make fault-run``, because one run takes over half an hour.
   * - R7
     - Comparator noise gives 40 to 50 ps of lead jitter, not 5 ps, so the error rate after the vote is far above
       1e-4.
     - moderate
     - The resolution bound uses twice the jitter, the jitter is an estimate from ``.noise`` and says so, and
       ber_voted is expected to stay unmet until weak pairs are masked.
     - Model bench, row ber_voted (pending: the model is not built yet).
   * - R8
     - Six whole-macro runs of about 25 minutes and 128 flips runs take about 45 minutes of CI on 8 cores.
     - moderate
     - The CI time is stated, the macro's device count and time points are the first lever, and long sweeps
       are make targets.
     - Wall time of each CI run, recorded in the README (section Run times).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pair whose EN falls leaves BIT and TICK floating on a decaying rail, so up to 16 sequencer inputs can
       rest off the rails after VALID and in power-down and draw crowbar current.
     - moderate
     - BIT and TICK leave each pair through always-on gates that force both to 0 while EN is low.
     - ``current`` bench, project row idle_outputs (outputs of idle pairs in operation and in power-down).
   * - 2
     - At the lower coupling bound (60 kOhm at ff_hot) the lead sigma is about 104 ps against 40 to 50 ps of
       jitter, so the voted bit alone is wrong in about 6.5% of pairs, above the 6% main figure before any drift.
     - serious
     - The model prints, for each Vres code at each corner, the drift flips over the four flips conditions and
       the voted errors at the corner, and their sum (project row flip_budget, stretch). With the model's own
       code sweeps (design runs of the work after a376cc0) the voted errors are 0.36 to 0.78% at every code and
       corner, so the lead sigma stays 18 to 40 times the jitter, but the sums are 5.67 to 6.22% at ss_cold,
       6.16 to 6.73% at tt and 8.92 to 8.95% at ff_hot, over the 6% main figure through the drift. The coupler
       window was not changed; the row stays pending (flip_budget) with D1 and D2, whose fix it needs.
     - Model bench, row flip_budget (per code drift and voted errors), Design notes, section Flip budget.
   * - 3
     - On the schematic both halves of the pair are equal, so the systematic lead is zero and row
       lead_systematic passes even if the drawn core loads one cap node with 5 fF more wiring.
     - serious
     - The mismatch-off runs for lead_systematic must use the extracted core netlist and fail where it is
       missing, and a planted layout fault of a few femtofarads on one cap node must fail the goal.
     - Pending rows for the pair core layout and its planted fault, until the core is drawn.

Review of the first cut
-----------------------

The first transistor cut was reviewed after it landed. Its netlists, benches and CI results were read, and
runs were repeated outside CI to find causes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In the macro bench VL, VH and VRES stay at 0 V and every pair times out with FAULT. The deck's
       ``.param a0={aunif(0.5,0.5)}`` shadows the kit's rppd parameter ``a0``, so every rppd of that deck is a
       dead load.
     - serious
     - Deck parameters renamed with a prefix (``init_cap_a0``). Both failure notes that blamed rppd corrected.
       The macro post-processing counts EN edges only after PD release.
     - ``macro`` bench (function_typ, function, wakeup) at every corner; pytest cases for an EN glitch before
       and after the release.
   * - C2
     - The lead is set by comp_lo's 0.18 um2 loads, not by the input pairs: at tt over 8 seeds the loads alone
       give 2,267 ps of lead sigma and the input pairs alone 831 ps.
     - serious
     - comp_lo's input pair 8/0.5 um (4 um2, W/L 16). comp_lo's loads are 2/0.5 um over 10 kOhm rppd source
       resistors and its gain device has none. The lead sigma fell from 2,117 to 1,066 ps (bits bench, tt, 8
       seeds, with comp_hi's 1.6/0.6 um loads of that time). Finer groups of the budget bench then found comp_hi's
       gain stage and tail turning at 125 C and 1.08 V, where its input pair sat in triode, and comp_hi's input
       pair is now 16/0.5 um with 4.8/0.6 um loads and gain device: 2 of 32 bits flip there instead of 8 (CI run
       of f0f953c). The input pairs still hold well under the 85% of the variance asked for, so the fix is
       incomplete and listed in ``signoff/pending``.
     - Block bench ``benches/blocks/budget.py`` (mismatch budget by device group at 27 C and the four flips
       conditions), and row flips.
   * - C3
     - The coupling bench's 1.8% threshold step is well inside one sigma of the measured lead.
     - serious
     - The step comes from the measured lead sigma (885 ps over 32 seeds) and the lead per mV of a VHB step
       (93 ps): 38 mV at 1.08 V, a pair of 4 sigma. With that step the 12 um coupler left code 0 at an
       11.2 ns lead at ss_cold, past a quarter period, so 3 of 4 codes locked. The coupler is now 9 um long,
       three quarters of the resistance, and code 0 settles at a 4.8 ns lead with all four codes locked
       (coupling bench, ss_cold, -40 C, 1.08 V, design run on the extracted core).
     - ``coupling`` bench, row lock_cold.
   * - C4
     - Without the 0.2 ns step cap the bits bench stops at 517 ns ("trouble with node nb"), and runs stop even
       with it.
     - serious
     - Two causes. In the circuit: at the release both latches raise QA and QB together, so the mutex met an
       exact tie as its first contest and sat metastable, and the runs that stopped at the release at -40 C
       and 1.08 V stopped there. The sampler now arms its mutex only after both requests have been high and
       then both low, so the release is never arbitrated. In the simulator: a 0.5 to 1 ns step across a
       comparator trip makes Newton diverge into a NaN, from which ngspice 45 does not recover with OSDI
       devices, and nb is only the first node named. The cap is gone, and ``trtol=0.2`` with
       ``reltol=1e-3`` keeps ngspice from taking the diverging step. With the armed mutex all 128 flips runs
       finished in the CI run of ab28004 (3 had stopped in the CI run before), but two runs of it still
       stopped: the macro at ss_cold sample 1 at the release of pair 1, and one initial state of the startup
       bench at ff_hot. Both stopped where one ENI edge released every block of the pair half-way at once. The
       comparators' output stages now take EN, about 30 ns ahead of ENI, so the ENI edge moves only the
       latches, the core and the sampler; both cases then finished (design runs: the macro deck past pair 1's
       release to 2.3 us, the startup bench at ff_hot with 0 stuck states of 8). A larger ``trtol`` still
       stops: with that release tt seed 2 finished at ``trtol=0.5``, but seeds 1, 4, 5, 6 and 7 stopped at
       comparator trips. ngspice retries a failed time point from the last Newton iterate, which the OSDI
       devices read, and the kit's PSP 103 has no limiting function, so the simulator side is not closed.
     - Every bench at every corner; a run that stops fails its row.
   * - C5
     - CI takes 86 minutes on 8 cores, and a macro run that reaches VALID takes 63 minutes.
     - serious
     - Step cap lifted and ``reltol=1e-3``. The tighter truncation error that C4 needs costs more than the cap
       saved, so CI is still far over 45 minutes and 200 CPU-minutes (README, section Run times). A clock in
       the event domain removed about 30% of the macro's iterations over its first 2 us but made d_cosim fail
       the run with time reversals, so it was taken out. The pulse clock's four corners per cycle cost about
       35 time points each, a third of a macro run; the clock is now a 50 MHz sine through the same 1 kOhm and
       20 fF, which took 14,680 time points over the first 2.5 us at tt against 21,612 (design run). d_cosim's
       output delay is 1 ns, no less than the largest step, so that the sine's longer steps no longer cause
       time reversals. CI of 25dc193: 89 minutes on 8 cores, 693 CPU-minutes, macro runs of 68 to 72 minutes.
       CI of f0f953c, with the wider comp_hi: 110 minutes and 850 CPU-minutes, macro runs of 80 to 92 minutes.
       ``reltol=2e-3`` moved leads by 45 to 76 ps and a 2 ns largest step saved 1% (design runs), so neither
       was taken. Listed in ``signoff/pending``.
     - The README's record of the last CI run (section Run times).
   * - C6
     - The pair fixture enables the pair 200 ns after PD, on a rising bias, and leaves out the gate load that
       the idle pairs hang on NB.
     - serious
     - PD falls at 10 ns and EN rises 0.9 us later, as after the sequencer's 45-clock wait. NB carries the
       gates of the seven idle pairs' mirrors, comp_hi tails and comp_hi gain devices.
     - ``bits``, ``flips``, ``coupling`` benches.
   * - C7
     - The PB branch of the bias burns 10 uA that no pair uses, and the off-width ledger leaves out the ladder
       header.
     - moderate
     - PB branch and port removed. Ledgers in the bias, ladder and pair list every device that holds VDD in
       power-down, with its leak from a DC run at ff_hot; they add up to the current bench's figure.
     - ``current`` bench, rows pd_current and active_current.
   * - C8
     - The frequency window and the pair time cannot both hold at the crossings of C against supply.
     - moderate
     - None that keeps the architecture. The crossings are run outside CI and listed with their figures.
     - ``make crossings``, recorded in the design notes (section Crossings).
   * - C9
     - comp_hi's tail may leave saturation at ss_cold.
     - moderate
     - Operating-point table at ss_cold in the design notes. comp_lo's load resistors went to 10 kOhm, which
       takes its input pair out of triode. comp_hi's loads went from 1.6/0.6 to 2.4/0.6 um and its tail from 6
       to 5 um: its tail margin was then 17 to 180 mV over the three corners, both crossings and tt at 125 C
       and 1.08 V (3 mV at ss_cold and 33 mV inside triode at 125 C and 1.08 V before), and it no longer trips
       early at the fast crossing (block bench, design runs). That left comp_hi's input pair in triode at tt,
       125 C and 1.08 V (137 mV of Vds against 177 mV of Vdsat), where it flipped 8 of 32 bits. The input
       pair is now 16/0.5 um and the loads and gain device 4.8/0.6 um: the tail margin is 61 to 243 mV over
       the three corners, the four crossings and tt at 125 C and 1.08 V, where the input pair has 18 mV of
       margin (block bench, design runs).
     - ``benches/blocks/comparators.sp``, operating points in the design notes (section Comparators at their
       thresholds, ss_cold).
   * - C10
     - The flips deck's ``reset`` re-reads the row's ``.temp``, so its "27 C" reference ran at the row's
       temperature.
     - serious
     - The temperature is set after the reset. For seeds 1 and 2 the reference leads of a flips run at 125 C
       and 1.32 V (-1829.65 and 1970.14 ps) equal those of the bits bench at tt to the picosecond.
     - Row flips; the comparison is repeated whenever the deck changes.

Review of the corners, the drawn core and the model
---------------------------------------------------

The design was reviewed again after the CI run of adae971. Every cell, the pair and macro benches, the layout
script, the sequencer, the pending list, the sign-off configurations and the results of that run were read.
Outside CI the review ran draws of 32 flips seeds that CI never ran at the four conditions, the bits deck at tt
and at tt, 125 C and 1.08 V with internal nodes and PSP's operating-point variables saved, the whole macro with
IREF cut (``make fault-run``), and the whole macro with PD raised during pair 1. Two further reviews read the
plan alone and worked by hand, E on restoring the 0.5 pF capacitor and F on the enrollment plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - D1
     - On a draw of 32 seeds that CI never ran, 6 of 32 flipped at 125 C and 1.08 V. With two more such draws and
       the CI's own, 13 of 128 seeds (10.2%) flipped there and 6 of 96 at -40 C and 1.32 V, against the main
       figure of 6%. At 125 C and 1.08 V the leads are 2.93 times their 27 C leads with a residual of 0.21 of
       sigma, and seeds with 27 C leads of 76 to 194 ps flipped, so the weights turn.
     - serious
     - Partly met. The headroom sizes keep the flips row met on its 32 CI seeds, and ``make flips-wide`` (draws
       101, 202 and 303, outside CI) flipped 1, 3, 4 and 0 of 96, within 6 of 96. The residual of the leads
       against their 27 C leads is still 0.072 to 0.185 of sigma against 0.08, from comp_hi's input pair and
       loads, comp_lo's loads and the discharge mirrors (budget bench at the four conditions). Attempts C8, C9
       (landed) and C10 to C13 are recorded; C13 was judged on draw 101 and flipped more. Listed in
       ``signoff/pending`` as flips_wide.
     - Row flips on the CI seeds. ``make flips-wide`` and the budget bench (design runs, design notes).
   * - D2
     - In the pair at tt, 125 C and 1.08 V (bits deck, seed 1) the header takes 35 mV, and comp_hi's input pair
       sits 36 mV inside triode at its trip in the locked oscillation (65 mV at the first trip), where comp_lo's
       tail has 39 mV. The operating-point table of the design notes was taken on the bare supply and shows that
       input pair 18 mV clear. With the header shorted the unseen draw still flipped 6 of its first 26 seeds, and
       with both comp_hi on their own 1.32 V rail 3 of 26, with the residual still at 0.21 of sigma. comp_hi's
       headroom is part of the cause, and other groups turn as well.
     - serious
     - Fixed for the headroom. The bits and flips decks read both comparators' operating points at each trip,
       behind the header; with the present cells of a376cc0 comp_hi's input pair read -58 mV at 125 C and 1.08 V
       and comp_lo's tail 45 mV at ss_cold. A header of twice the width, comp_hi's loads and gain device at
       7.2/0.3 um with a 12/0.5 um input pair, comp_lo's input pair at 10/0.5 um and its load resistors at 8 kOhm
       keep every input pair and tail 67 mV or more out of triode at the three corners and the four flips
       conditions without mismatch (design runs, nine candidates in the design notes, section Comparators inside
       the pair). Whether the weights now hold is D1.
     - Rows headroom_corners (bits bench, three corners) and headroom_in_pair (flips runs, 32 seeds, four
       conditions).
   * - D3
     - The specification asks for about 0.5 pF, and the MIM is 0.30 pF per oscillator.
     - moderate
     - No fix, the 0.30 pF capacitor stays. At 10 uA the ramp is 25.5 mV/ns on 0.40 pF effective, and the
       comparator delays overshoot VH by 76 mV and VL by 46 mV, a quarter of the 39.0 ns period at tt. A narrower
       swing, the only way to keep 25 MHz at 0.5 pF and 10 uA, costs the comparator tails about 100 mV of headroom
       at ss_cold wherever the thresholds sit, breaks the pair window at ss_cold, leaves no room at the fast
       crossing (29.70 MHz), and doubles the lead per mV unless the coupler is scaled (E1 to E5). The deviation is
       kept in the design notes (section Pair).
     - Rows frequency, pair_time and lock_cold.
   * - D4
     - A tilt test at 27 C cannot mask the pairs whose leads turn. A held-out seed with 175 ps at 27 C went to -33
       ps at -40 C and 1.32 V (weight 0.57, residual 89 ps), which any tilt inside the plan's 0.2 to 0.35 sigma
       keeps. With the model's residual a 0.25 sigma tilt leaves 0.65 to 0.79% of kept bits flipping and a
       kept-bit voted error of about 1.4e-3 at ff_hot.
     - serious, for the enrollment plan
     - No fix now. Enrollment waits until the residual falls (D1, D2). The plan is corrected in the Wetmark
       architecture, section Enrollment and masking (F1 to F5).
     - The model's kept-bit figures, once enrollment is built.
   * - D5
     - At tt, seed 1, the bits deck stops near 1.0 us with ``trtol=1`` or the default, with or without gmin,
       cshunt, rshunt, maxord 2 or reltol 1e-4, because the kit's PSP 103 has no limiting. One macro run takes 56
       to 63 minutes on one thread and sets the critical path, so CI cannot reach 45 minutes.
     - moderate
     - The 45-minute and 200 CPU-minute budget stays listed as out of reach (``signoff/pending``, ci_time). A
       clean clone of a376cc0 took 94 minutes and 720 CPU-minutes in this review, and CI may not grow beyond 720
       CPU-minutes. Long records (wide seeds, crossings) are make targets.
     - The README's record of the last CI run (section Run times).
   * - D6
     - ``make fault-run`` at tt reached VALID with FAULT high and KEY 0 at 10.77 us (this review's run), but
       neither the README nor the datasheet gave the run or its figures.
     - moderate
     - Fixed. The fault bench now saves the eight enables and prints each pair's stall. ``make fault-run`` on
       a376cc0's circuits gave VALID at 10.766 us, FAULT high, KEY 0 and stalls of 1.1996 to 1.2003 us (design
       run at tt), and on the headroom sizes (616f3a2) VALID at 10.767 us, FAULT high, KEY 0 and stalls of
       1.1997 to 1.2004 us, recorded in the README and the datasheet.
     - ``make fault-run`` and its record.
   * - D7
     - The README had grown to 45.5 kB of per-commit comparisons and run histories, next to failure notes of 29
       kB, a design review of 15 kB and a datasheet of 22 kB.
     - moderate
     - Fixed. The README is under 15,000 characters and gives what the IP is, the block diagram, the results with
       their margins, the technique, ports, use, the pair core's layout and the last CI run's times. The design
       notes are a document of their own, and the run history stays in the repository's history.
     - Reading, and the README's length (``wc -c``).
   * - E1
     - Cutting the swing from 0.3 to 0.2 VDD takes 108 mV from the summed tail room of comp_lo and comp_hi at ss,
       -40 C and 1.08 V, 99 mV short of two 50 mV margins wherever the thresholds sit.
     - serious
     - No fix, the capacitor stays (D3).
     - Rows frequency, pair_time and lock_cold (D3).
   * - E2
     - The comparators' operating points were taken on the bare supply, not behind the pair's header.
     - serious
     - No fix under this review, the capacitor stays. The same fault in the present circuit is D2, which is open.
     - As D2 (pending, headroom_in_pair).
   * - E3
     - Slower ramps lengthen each comparator delay by 1.23 to 1.5 times and the first ramp by 13 ns, so the pair
       window at ss_cold reaches 1.12 to 1.13 us. Faster comparators would need about 50 uA more.
     - serious
     - No fix, the capacitor stays.
     - Row pair_time.
   * - E4
     - The fast crossing runs at 29.70 MHz, 1% under 30 MHz, so any faster pair or a smaller MIM breaks it.
     - serious
     - No fix, the capacitor stays. The fast crossing stays a listed row with its figure of 29.70 MHz.
     - ``make crossings``, recorded in the design notes (section Crossings), and ``signoff/pending`` (crossings).
   * - E5
     - At 0.6 pF effective and 0.2 VDD the lead per mV doubles, and a 4 sigma pair at ss_cold and code 0 leads by
       5.9 ns against a T/8 of 5.1 to 5.4 ns.
     - serious
     - No fix. Scaling the coupler with Ceff over the swing is not needed while the MIM stays.
     - Row lock_cold.
   * - F1
     - A tilt read at 27 C cannot meet the kept-bit targets while the residual rotation is 0.18 to 0.3 of sigma
       (D4).
     - serious
     - Enrollment is not built. Correction to the plan, applied when it is built: the residual falls first, then a
       tilt of about 0.3 sigma or a second tilt read at -40 C and 1.32 V.
     - The model's kept-bit figures, once built.
   * - F2
     - A top-plate nMOS switch at ss_cold has 0.49 V of gate drive at VH and leaves inversion near 0.40 V, so the
       tilt's share spreads 2.3 to 1 over the corners.
     - serious
     - Enrollment is not built. Correction to the plan, applied when it is built: the tilt cap's bottom plate is
       switched to VSS.
     - Transistor tilt runs at ss_cold and ff_hot, once built.
   * - F3
     - A pair that stalls in enrollment keeps MA = MB = 0 and MASK = 0, so a dead pair is kept.
     - serious
     - Enrollment is not built. Correction to the plan, applied when it is built: MASK is set for any stalled
       read.
     - A sequencer bench case with a stalled pair in enrollment, once built.
   * - F4
     - The five-bit cycle counter wraps before the tilt phases end (32 and 41 cycles), so EN stays high and VALID
       never rises.
     - serious
     - Enrollment is not built. Correction to the plan, applied when it is built: a six-bit counter or one per
       phase.
     - A sequencer bench case that VALID rises in enrollment, once built.
   * - F5
     - Sixteen macros keep 90 to 109 bits at a masked share of 15 to 30%, so no chip keeps 128.
     - serious
     - Enrollment is not built. Correction to the plan, applied when it is built: the model gives the macro count
       for a 128-bit key (about 23 to 29) or the key length that sixteen give.
     - The model's macro count, once built.

Still open from this review:

- D1 is open for its residual and stands in ``signoff/pending`` as flips_wide; its counts are within 6 of 96.
  D2's headroom is met by rows of its own.
- D4 waits for D1 and D2, and F1 to F5 apply to an enrollment mode that is not built, so nothing covers them
  yet.
- D5 leaves CI over the 45 minutes and 200 CPU-minutes of the first cut's review and over the specification's
  30 minutes. The budget is out of reach and stays listed (ci_time).
- D3 and E1 to E5 need no change while the capacitor stays at 0.30 pF.

Review of the landed pair, the documents and the coupling plan
--------------------------------------------------------------

Three reviews followed the CI run of 0df76bd. G read the pair as netlists and waveforms (two transient probes at
tt with mismatch off), H read the documents as an integrator and as a maintainer, and I worked the coupling plan
by hand. The coupling plan was then reviewed twice more before anything was built, by readers who had only the
specification and the plan: J on a Vres made of a ladder tap plus a replica's Vgs, K on a Vres servo on a replica
that spans the ramp. Both ran single-device decks of the kit and no pair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - G1, I1
     - The coupler's mean conductance over the cycle is 3.6 uS at 125 C, 1.08 V and 10.3 uS at -40 C, 1.32 V, so
       the coupling per cycle alpha = 2 g T / C changes about three times, and comp_lo counts cosh(alpha/2) times
       comp_hi.
     - serious
     - Measured, not fixed in the macro. The coupling bench gives alpha from the coupler's own conductance of
       0.73 to 2.13 at code 0 and 0.96 to 2.95 at code 3, and w_lo/w_hi of 1.12 to 2.36, following
       cosh(alpha/2) within 10% (Design notes, Coupling). The Vres servo of K meets the window in design runs
       but is not in the macro (open).
     - ``make coupling-steps``; pending coupling_window.
   * - G2
     - The pair fixture loads NB with the idle pairs but not VH, VL and VRES, which carry 1 to 1.3 pF, 1 pF and
       0.4 pF of idle gates in the macro.
     - serious
     - Fixed. ``benches/idle_pairs.inc`` hangs the seven idle pairs' gates and routes on VH, VL and VRES after the
       pair, so the pair's mismatch draws stay as they were. One macro pair and the bits bench agree within
       0.04% in frequency at tt.
     - Every pair bench; ``benches/macro_pair.toml`` (design run).
   * - G3
     - comp_hi's first stage collapses each cycle and its reference-side gate carries the ramp onto VH, which sits
       12 to 19 mV above its tap at the trip.
     - moderate
     - Fixed in the ladder: 6.5 pF on VH, 1.9 pF on VL and a string of three times the current, so VH and VL
       stay within 2.4 to 3.8 mV of their taps at every trip (mismatch off, three corners and four flips
       conditions, design runs).
     - Rows thresholds_corners and thresholds_in_pair.
   * - G4
     - At 125 C and 1.08 V the discharge fingers are 36 mV inside triode at the VL crossing, so the slope at the
       sampled threshold falls about 7%.
     - moderate
     - Open. The mirrors are not yet in the headroom rows, and the lower-saturation-voltage mirror is not built.
     - Pending mirror_headroom.
   * - G5
     - The sampler's state changes the load on QA and QB, so with mismatch off the lead alternates by 2 to 6 ps.
     - minor
     - Fixed. Two equal inverters at the sampler's input took the even-odd difference of the lead from 1.6, 2.1
       and 4.9 ps to 0.05, 0.01 and 0.02 ps at tt, ss_cold and ff_hot (bits bench, mismatch off, design runs on
       3a89352 with only the sampler changed); the mutex's kickback, which follows the winner, is the cause
       (design notes, Flips and the wide record). Taken out once for CPU time (ace7bd3), which cost CI its
       function_typ and model_agreement rows, and put back.
     - Row lead_alternation, 1 ps: 0.138 ps in the CI run of 231125c.
   * - H1, H2
     - Figures disagree between README, datasheet, design notes and pending, and the word-error row hides the
       ss_cold draw where pair 6 toggled.
     - serious
     - Fixed in the documents: every figure names its run, and the word-error row says what was run.
     - Reading.
   * - H3, H4
     - There is no top-level view or behavioural model for an integrator, and nothing says what 8 bits are good
       for.
     - serious
     - Open. Not addressed in this round.
     - None yet.
   * - H5
     - Margins are taken against 30 MHz where 23.5 MHz binds, and the slow crossing's pair window and wake-up
       are over their limits.
     - moderate
     - Margins are now against the binding limit. ``make crossings-macro`` runs a copy of the macro deck that
       stops at 11 us at the four crossings: at the slow crossing every pair window took 1.140 us and VALID came
       10.286 us after PD release.
     - Pending crossings.
   * - H6 to H9
     - Undefined terms and hashes in the README, device comments that recite trials, stale tables and long
       failure notes.
     - moderate
     - Fixed in the documents and in the comments of comp_hi, comp_lo and bias.
     - Reading.
   * - H10
     - model.py mixes the equations with deck writing and parsing.
     - minor
     - Open.
     - None yet.
   * - I2
     - The leads grow about three times at 125 C and 1.08 V, and a 4 sigma lead (about 5.7 ns) exceeds T/8 there;
       no lock row covers it.
     - serious
     - Open. On the landed coupler the lock bench at 125 C and 1.08 V locked 3 of 4 codes at tt and ff_hot and 2
       of 4 at ss_cold (design runs); the row comes with a coupling that meets it.
     - Pending lock_weak.
   * - I3
     - With Vres a fixed fraction of VDD, alpha changes 1.64 to 1.83 times between the supplies alone.
     - serious
     - See K. A servo that holds the coupler's mean conductance over the ramp removes the supply and the
       mobility.
     - Pending coupling_window.
   * - I4
     - A tenfold comp_lo input pair adds 90 to 150 fF to a cap node and costs the 23.5 MHz floor at ss_cold.
     - serious
     - Not taken.
     - None needed.
   * - I5
     - Moving VL up for the discharge mirror's room takes the pair over 30 MHz or takes the coupler's overdrive.
     - serious
     - Not taken; G4 stays open.
     - Pending mirror_headroom.
   * - J1
     - A diode replica of 0.25 uA at the ramp's middle gives alpha 0.35 at code 0, 125 C, 1.08 V, under the lock
       floor, and a larger current puts VRES over VDD at ss, -40 C.
     - serious
     - The tap-plus-Vgs plan was dropped for K.
     - None needed.
   * - J2
     - The ramp mean of the coupler's conductance is set by the bottom of the ramp, where it follows the mobility,
       not its root: g(-40 C)/g(125 C) is 1.7 to 2.0.
     - serious
     - Dropped for K, whose replica spans the ramp.
     - ``make coupling-steps`` on the servo (design runs).
   * - J3
     - 0.25 uA into 0.5 pF leaves VRES at 0.49 V at the first EN.
     - serious
     - Dropped for K, whose amplifier slews VRES within 0.25 to 0.57 us of PD release (design runs).
     - A macro run with the servo, not yet made.
   * - J4 to J7
     - The replica's pMOS source runs short of headroom, idle couplers' gate leakage, two devices missing from
       the off-width ledger, and alpha figures that do not follow the plan's own formula.
     - moderate to minor
     - Dropped with J1 to J3; the formula point is answered by the coupling bench, whose alpha from the
       conductance tracks w_lo/w_hi.
     - ``make coupling-steps``.
   * - K1
     - A pMOS output stage cannot reach VRES at ff, 125 C, 1.32 V, because the first stage's output stops near
       VL + Vsg.
     - serious
     - Built as an nMOS common-source second stage with a pMOS current load.
     - Servo's DC runs (design runs).
   * - K2
     - With the bias cut, the output device turns on against the VRES clamp and draws 250 uA in power-down.
     - serious
     - The load's gate is pulled to VDD in power-down. The whole servo drew 45 nA at ff_hot with PD high.
     - pd_current, once the servo is in the macro.
   * - K3
     - Span taps above VH hardly change the coupling, because the coupler barely conducts there.
     - serious
     - The codes move the span's foot below VL instead, in thirds of a unit, where the channel conducts most:
       code 3 gives alpha 1.12 to 1.25 and code 0 0.89 to 1.04 (design runs).
     - ``make coupling-steps`` on the servo.
   * - K4
     - VRES comes within 91 mV of VDD at ss, 125 C, 1.08 V.
     - moderate
     - Coupler and replica at W/L 1/6 (0.5/3 um): at least 153 mV at code 3 there.
     - Servo's DC runs (design runs).
   * - K5
     - VRES is not settled at the first EN with 16 replica devices.
     - moderate
     - Eight replica devices of 0.5/3 um: VRES within 1% 0.24 to 0.57 us after PD release (design runs).
     - A macro run with the servo, not yet made.
   * - K6, K7, K8
     - About 43 more PSP devices per pair bench, gate tunnelling in a long replica stack at 125 C, and a replica
       current sink that leaves saturation at 125 C.
     - moderate to minor
     - Eight replica devices and a stack of seven reference fingers (26 devices), 0.5% gate current.
     - Open until the servo is in the macro.

Still open from this round: the servo (K) is built on a copy and meets the coupling window in design runs, but
it is not in the macro. With it the model's lead sensitivity misses the transistors by 31 to 33% at ff_hot
against the specification's 20% (model bench, design runs), while the same model on the landed coupler agrees
within 6.3% there. The miss was later traced to the extracted core's capacitances between the A and B halves,
which the model lacks (design notes, Coupling per cycle). Its first unseen draw (101) flipped 3 of 32 at -40 C and 1.32 V with a residual of 0.157 of
sigma. G4, G5, H3, H4, H10 and I2 stay open as pending rows.

Review of the sequencer's supply and clock
------------------------------------------

One fresh reviewer read the specification, the plan and the planned change (switched VDDL, output clamps, reset
from PD or a rail monitor, one synchroniser, gated window registers) and ran small decks of a stand-in logic on
the kit's cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L0
     - The current bench left out the sequencer's cells, which leaked 15.1 uA at ff_hot in power-down and drew
       about 190 uA clocked at tt.
     - serious
     - VDDL cut in power-down with clamps, one synchroniser, gated window registers.
     - ``current`` bench with the routed netlist, rows pd_current, pd_clock_running and active_current.
   * - L1
     - A 10 um gate capacitor has about 27 Ohm of channel in the kit's non-quasi-static mode, so VDDL dips 71 mV
       at tt and 94 mV at ff_hot on each clock edge, not the 43 mV of the quasi-static model.
     - moderate
     - Fingers of 2 um. The dip was not rerun in the non-quasi-static mode, and the flow still signs off at the
       library voltages.
     - Open. The current bench prints VDDL's lowest level at tt (quasi-static).
   * - L2
     - A transistor run through the 45-clock bias wait adds about 17 CPU-minutes or more to CI.
     - moderate
     - The active run starts with the flops held at the wait's last clock, checked once against a run through
       the whole wait (267.49 against 267.29 uA).
     - The CI run time in the README.
   * - L3
     - The planned enrollment reads tilt phases inside a window and captures ENROLL at reset release, where the
       window clock is gated off.
     - moderate
     - None yet. Enrollment is not built, and its registers must take CLK or widen the gate's enable.
     - Open until enrollment.
   * - L4
     - NRDY releases the reset at 0.56 to 0.77 V of VDDL, not with VDDL up.
     - minor
     - Wording corrected. The reset synchroniser holds the other flops two more clocks at full VDDL.
     - Current deck from PD release at tt (design run), not at ss_cold.

Review of the flips row on further draws
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Draw 777 flips 3 of 32 at 125 C, 1.08 V; the CI draw hides it.
     - serious
     - Not found: three sizing attempts left the residual at 0.148 to 0.184 of sigma.
     - ``make flips-wide``, judged per draw; pending flips_wide.
