Design review
=============

The plan was reviewed twice before design work, each time by readers who had only the specification and the
plan. They worked concrete cases by hand and ran no simulation. Each finding is kept below with its failing case,
its severity, what the design does about it, and the test or run that covers it. "Pending" means that the test or
run exists only as a row of ``signoff/pending``.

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
     - Wall time of each CI run, recorded in the README.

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
     - Not fixed yet. The minimum ratio of lead sigma to jitter must come from one flip budget that covers drift
       and voted noise at every corner, which needs the model's jitter estimate. The coupler window will be
       narrowed to match.
     - Pending row flip_budget, until the model exists.
   * - 3
     - On the schematic both halves of the pair are equal, so the systematic lead is zero and row
       lead_systematic passes even if the drawn core loads one cap node with 5 fF more wiring.
     - serious
     - The mismatch-off runs for lead_systematic must use the extracted core netlist and fail where it is
       missing, and a planted layout fault of a few femtofarads on one cap node must fail the goal.
     - Pending rows for the pair core layout and its planted fault, until the core is drawn.
