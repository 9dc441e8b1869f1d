Design notes
============

Transistor figures below come from the pair with its core extracted from the layout and every other block as
its schematic, unless a note says otherwise. Each figure names its run, either a CI run by its commit or a design
run made outside CI (``signoff sim`` or a block bench), and model figures say so.

Pair
----

- The pair has two upper threshold inputs, VHA and VHB, where the plan has one VH. The macro ties both to the
  ladder's VH. The coupling bench feeds VHB from its own rppd divider 3.5% of VDD lower (38 mV at 1.08 V). With
  the wider comp_hi and the 0.30 pF MIM the lead sigma is 434 ps and the model's locked-pair deck gives 72.0 ps
  per mV at tt (CI run of f0f953c), so the threshold-referred sigma is 6.0 mV and the step is about 6.3 sigma.
  The step stays.
- The coupler is 0.5/9 um. At 12 um a 4 sigma pair settled at an 11.2 ns lead at code 0 at ss_cold, past a
  quarter period, so that code did not lock. At 9 um it settles at 4.8 ns (coupling bench, design run). The
  shorter coupler also moved the lead of seed 7 at tt from +233 to -275 ps while most leads only shrank (bits
  bench, design runs). The lead mixes mismatch whose lead scales with the coupler's resistance and mismatch whose
  lead hardly depends on it, which is one way the weights move with temperature and supply.
- The comparators' output stages take EN, not the delayed ENI, because releasing every block of the pair on one
  edge stopped the macro at ss_cold and one startup state at ff_hot (Design failures). ENI's driver is weak
  (0.3/1 um), so ENI rises over 2.6 ns (10 to 90%), a slope that ngspice's truncation error follows. With a
  0.5 ns edge the macro at ss_cold stopped at a release once the sine clock let the steps grow to 0.45 ns.
- The MIM is 0.30 pF per oscillator, below the specification's "about 0.5 pF". Each comparator-and-latch delay
  counts four times in the period, and the extracted cap nodes carry about 35 fF of wiring. The pair runs at
  25.09, 24.61 and 25.41 MHz at tt, ss_cold and ff_hot on the extracted core (CI run of f0f953c), above the
  23.5 MHz that the 1.1 us pair window needs. The units went from 7.45 to 7.05 um when comp_hi's wider input pair
  and loads added about 0.6 ns to its delay (22.85 MHz at ss_cold with the old units, design run). The
  thresholds scale with VDD and the current does not, so the frequency falls with the supply. At tt and 1.32 V
  it is 23.50 to 23.57 MHz from -40 to 125 C (``make datasheet-plots`` sweep, design run), and 23.498 to
  23.500 MHz from -40 to 27 C, just under the 23.5 MHz (``signoff/pending``, crossings). Design review, D3,
  gives the reasons for keeping this capacitor.
- The bias cell has no IREF port. The IREF pin of the macro is the NB net, so the reference current flows
  straight into the diode. There is no PB branch. Each pair makes its own pMOS mirror bias from NB
  (``cells/pbias.sp``) behind its header, so the header drop cancels in the charge mirrors.
- The mirrors in the core are four fingers per side (nMOS 1.5/5 um, pMOS 3/2.5 um), and the reference diodes
  in the bias and in each pair's local bias are drawn from the same fingers. Narrow fingers carry 17% less
  (nMOS) and 6% more (pMOS) current than one wide device of the same area, so single-device references would
  move the frequency by 10%.
- The sampler's offset sigma is 2.2 ps, and every sample gave 16 ticks and a BIT margin of 30 ps or more
  (sampler block bench, 16 mismatch samples at tt, schematic, design run).
- BIT and TICK leave each pair through always-on gates that hold them low while EN is low, so idle pairs never
  drive mid-level inputs into the sequencer.
- A pair whose lead is under the arbiter's resolution gives a BIT that toggles every cycle. With mismatch off
  every pair is such a pair, so the macro's nominal run cannot judge the word. A mismatched pair can be one
  too. At ss_cold the second draw's pair 6 toggled, and the vote stored 0 while its last BIT read 1 (CI run of
  f0f953c). Masking such weak pairs is later work.

Comparators at their thresholds, ss_cold
----------------------------------------

Operating points from ``benches/blocks/comparators.sp`` (schematic, ss_cold, each comparator's input tied to
its threshold). Margin is \|Vds\| - \|Vdsat\|.

.. list-table::
   :header-rows: 1

   * - device
     - comp_lo Vgs
     - Vds
     - Vdsat
     - margin
     - comp_hi Vgs
     - Vds
     - Vdsat
     - margin
   * - tail
     - 0.616
     - 0.225
     - 0.177
     - 48 mV
     - 0.477
     - 0.220
     - 0.158
     - 61 mV
   * - input pair
     - 0.587
     - 0.252
     - 0.134
     - 118 mV
     - 0.372
     - 0.250
     - 0.096
     - 154 mV
   * - loads
     - 0.490
     - 0.490
     - 0.129
     - 361 mV
     - 0.610
     - 0.610
     - 0.170
     - 440 mV

comp_hi's input pair is 16/0.5 um and its loads and gain device 4.8/0.6 um, on a 5 um tail (27 uA). With
8/0.5 um inputs and 2.4/0.6 um loads the input pair sat in triode at tt, 125 C and 1.08 V (137 mV of Vds
against 177 mV of Vdsat) with the tail 17 mV from triode, and 8 of 32 bits flipped there. comp_hi's tail margin
is now 61, 154 and 243 mV at ss_cold, tt and ff_hot, 80 mV at tt, 125 C and 1.08 V (input pair 18 mV), and 119
to 185 mV at the four crossings. Its delay on a 29 mV/ns ramp is 1.79 to 2.46 ns over those eight conditions,
against 1.44 to 1.82 ns for comp_lo (block bench, design runs).

These operating points are taken on the bare supply, not behind the pair's header. The design review's run
of the bits deck at tt, 125 C and 1.08 V found comp_hi's input pair in triode at its trip inside the pair
(Design review, D2). An operating-point bench of both comparators inside the pair does not exist yet, so their
headroom in the pair is not verified (``signoff/pending``, headroom_in_pair).

Comparators inside the pair
---------------------------

The bits and flips benches save, for both comparators of both oscillators, the first stage's outputs D1 and D2
and PSP's vds and vdss of the input pair and the tail, behind the pair's header. ``wetmark.post`` reads them at
each of the last eight trips, where D2 rises through D1 and both input devices share one Vds, and prints the
least vds - vdss of each group over both oscillators (PSP prints both as positive numbers for either type). It
fails unless the devices' vds add up to the node voltages at the trips, which caught PSP's vectors after the
flips deck's ``reset`` (Design failures). The trip lies later than the crossing of the inputs by the first
stage's delay, so the input has overshot its threshold and the tail has followed it: at tt, 125 C and 1.08 V
comp_hi's input pair reads -58 mV at its trip and about -30 mV where its inputs cross.

.. list-table::
   :header-rows: 1

   * - condition
     - comp_hi pair (mV)
     - comp_hi tail (mV)
     - comp_lo pair (mV)
     - comp_lo tail (mV)
     - header drop, mean (mV)
     - header dip (mV)
   * - tt, 27 C, 1.2 V
     - 52.8
     - 186.1
     - 147.2
     - 142.1
     - 31.4
     - 67.9
   * - ss_cold
     - 63.7
     - 88.4
     - 120.8
     - 44.8
     - 29.9
     - 56.2
   * - ff_hot
     - 38.6
     - 279.6
     - 149.1
     - 243.5
     - 32.0
     - 76.2
   * - tt, -40 C, 1.08 V
     - 58.9
     - 129.6
     - 136.6
     - 85.8
     - 28.0
     - 56.7
   * - tt, -40 C, 1.32 V
     - 157.1
     - 263.4
     - 207.0
     - 238.0
     - 27.7
     - 71.4
   * - tt, 125 C, 1.08 V
     - -58.4
     - 98.8
     - 61.6
     - 49.4
     - 37.4
     - 67.1
   * - tt, 125 C, 1.32 V
     - 33.4
     - 236.7
     - 134.7
     - 199.7
     - 36.1
     - 80.3

Bits bench through ``signoff sim``, mismatch off, schematic with the extracted core, design runs on the cells
of a376cc0; its leads and frequencies equal those of the CI run of adae971 (7.2984 ps and 25.088 MHz at tt).
Two seeds of the flips bench at tt, 125 C and 1.08 V read comp_hi's input pair at -56.1 and -60.3 mV against
-58.4 mV without mismatch.

Five of these 28 figures are under 50 mV out of triode: comp_hi's input pair at 125 C with either supply and at
ff_hot, and comp_lo's tail at ss_cold and at 125 C and 1.08 V. comp_hi's input pair loses 117 mV from -40 C to
125 C at 1.08 V. To first order its distance from triode is VDDS - Vsg(load) - VH + Vth(input) minus a few
thermal voltages, whatever the input pair's width: a wider pair lowers its Vgs and its vdss together. The
nMOS threshold falls with temperature faster than the load's Vsg, so the margin falls at hot, and the header
takes 28 to 37 mV more.

Candidates for headroom, each on a copy of the cells of a376cc0 (bits bench through ``signoff sim`` at the seven
conditions of the table above, mismatch off, design runs). The least distance from triode is over both
comparators' input pairs and tails at all seven conditions; the pair window of 1.1 us needs 23.5 MHz or more.

.. list-table::
   :header-rows: 1

   * - candidate
     - change
     - least distance from triode (mV)
     - ss_cold (MHz)
     - least at 1.32 V, tt (MHz)
   * - C1
     - header 2 x 60 um (was 2 x 30 um)
     - -45.6 (comp_hi pair at tt, 125 C, 1.08 V)
     - 24.68
     - 23.52
   * - C2
     - C1, comp_hi loads and XMGP 9.6/0.6 um
     - 13.5 (comp_hi pair at tt, 125 C, 1.08 V)
     - 23.60
     - 22.46
   * - C3
     - C1, comp_hi loads and XMGP 4.8/0.3 um
     - 19.6 (comp_hi pair at tt, 125 C, 1.08 V)
     - 25.18
     - 23.96
   * - C4
     - C1, comp_hi loads and XMGP 7.2/0.3 um
     - 51.9 (comp_hi pair at tt, 125 C, 1.08 V)
     - 24.77
     - 23.55
   * - C5
     - C3, comp_hi input pair 12/0.5 um
     - 40.6 (comp_hi pair at tt, 125 C, 1.08 V)
     - 25.68
     - 24.44
   * - C6
     - C4, comp_hi input pair 12/0.5 um
     - 54.0 (comp_lo tail at ss_cold)
     - 25.22
     - 23.98
   * - C7
     - C1, comp_hi loads and XMGP 9.6/0.4 um, input pair 12/0.5 um, comp_lo input pair 10/0.5 um
     - 57.0 (comp_lo pair at tt, 125 C, 1.08 V)
     - 24.15
     - 22.97
   * - C8
     - C6, comp_lo input pair 10/0.5 um
     - 57.1 (comp_lo pair at tt, 125 C, 1.08 V)
     - 24.88
     - 23.65
   * - C9
     - C8, comp_lo's load resistors 8 kOhm (were 10 kOhm)
     - 67.0 (comp_lo tail at ss_cold)
     - 24.89
     - 23.63

- Halving the header's drop gives 12 mV at hot and closes comp_lo's tail (C1), but comp_hi's input pair stays
  46 mV inside triode at 125 C and 1.08 V.
- Loads of a lower Vsg are the lever. At L = 0.6 um (C2) their area loads D1 and D2, and the pair falls to
  23.60 MHz at ss_cold and 22.5 MHz at 1.32 V. Short loads (C3, C4) are lighter than the present ones and the
  pair runs faster.
- A narrower comp_hi input pair gains about 20 mV at hot, where it works in weak inversion, and takes about
  20 mV from its tail at ss_cold (C4 to C6).
- A wider comp_lo input pair lowers its Vsg and gives its tail 13 mV at ss_cold, for 6 mV of its own margin at
  125 C and 1.08 V (C6 to C8).
- Smaller source resistors under comp_lo's loads lower D1 and give comp_lo's input pair 24 mV at 125 C and
  1.08 V, at no cost in frequency (C8 to C9).

C8 kept every input pair and tail 57 mV or more out of triode at all seven conditions without mismatch, ran at
24.88 MHz at ss_cold and 23.65 MHz or more at 1.32 V (23.50 MHz before), and on the same copy kept the
power-down current at 2.05 uA at ff_hot, the active current at 196.6 uA, all four codes locked at -40 C and
1.08 V at every corner and no stuck start-up state (current, coupling and startup benches, design runs). With
mismatch, a draw of 32 seeds (``--seed 101``) at 125 C and 1.08 V put comp_lo's input pair at 48.7 to 59.3 mV
over its first nine seeds, because mismatch moves its trip, so 57 mV without mismatch was too little. The
source resistors of comp_lo's loads at 8 kOhm lower D1 by 22 mV and give that input pair 81 mV (C9). The cells
carry C9.

The flips bench on C8 with a draw of 32 seeds that CI never runs (``signoff sim ... flips --seed 101``, design
run, summary by ``python3 -m wetmark.wide``) flipped 0, 1, 0 and 0 of 32 at (-40 C, 1.08 V), (-40 C, 1.32 V),
(125 C, 1.08 V) and (125 C, 1.32 V). The leads there were 1.066, 0.567, 2.659 and 1.182 times their 27 C leads
with residuals of 0.083, 0.196, 0.185 and 0.136 of each condition's sigma. The review measured 0.21 at 125 C and
1.08 V on the cells of a376cc0 and another draw, so the weights still turn: headroom was part of the cause, as
the review found, and the residual stays over the 0.08 that D1 asks for.

C9 on the same draw flipped 0, 1, 0 and 0 of 32, with leads 1.058, 0.566, 2.630 and 1.182 times their 27 C
leads and residuals of 0.081, 0.192, 0.168 and 0.127 of sigma (design run). Its least distance from triode over
the 128 runs was 64.9 mV, at 125 C and 1.08 V. Draw 202, run on commit ef3d083 with the same cells, flipped 1,
1, 2 and 0 of 32 with residuals of 0.058, 0.168, 0.155 and 0.112 of sigma and a least distance from triode of
62.8 mV (design run). Over both draws that is 1, 2, 2 and 0 of 64; the two seeds flipped at 125 C and 1.08 V had
27 C leads of 116 and 154 ps, so they are not weak pairs: the weights still turn. Draw 303, run on commit
616f3a2 with the same cells, flipped 0, 1, 2 and 0 of 32 with a least distance from triode of 61.6 mV (design
run). The whole wide record of C9 is below.

.. list-table::
   :header-rows: 1

   * - condition
     - flipped of 96
     - leads over their 27 C leads
     - residual (of sigma)
     - 27 C leads of the flipped seeds (ps)
   * - -40 C, 1.08 V
     - 1
     - 1.076
     - 0.072
     - 45.2
   * - -40 C, 1.32 V
     - 3
     - 0.554
     - 0.185
     - -38.5, 45.2, -43.4
   * - 125 C, 1.08 V
     - 4
     - 2.664
     - 0.170
     - 116.3, 154.1, -62.5, -94.1
   * - 125 C, 1.32 V
     - 0
     - 1.195
     - 0.127
     -

Every condition is within the 6 of 96 of the main figure, and all but 125 C and 1.08 V within the aim of 3 of
96. The residual is over the 0.08 that D1 asks for at three of the four conditions. A cubic fit of the leads on
their 27 C leads leaves nearly the same residual (0.158 and 0.156 of sigma at -40 C, 1.32 V and at 125 C,
1.08 V over draws 101 and 202), so the lock's own bend at large leads is not the cause; the groups' weights are
(section Mismatch budget).

In the CI run of 801720b, with C9's cells, row headroom_corners gave 67.0 mV at its worst (comp_lo's tail at
ss_cold) and row headroom_in_pair 61.4 mV (comp_hi's input pair at 125 C and 1.08 V, CI seed 2), and the flips
row 0, 0, 1 and 1 of 32. The fast crossing (ff devices, bcs passives, 1.08 V, 125 C) runs at 29.40 MHz
(29.70 MHz before, bits bench through ``make crossings``' configuration, design run).

Mismatch budget
---------------

``benches/blocks/budget.py`` switches mismatch off (``mm_ok=0``) for every device outside one group and runs
the pair bench for fixed seeds at 27 C and 1.2 V and at the four flips conditions. Sigma is the lead sigma of
the group alone. Weight is the slope of its leads at a condition against its leads at 27 C and 1.2 V, and the
residual is what that slope leaves. Runs that stopped are left out.

With the headroom sizes of C9 (section Comparators inside the pair) the budget bench ran for seeds 1 to 8 at 27 C
and 1.2 V and at the four flips conditions (design runs on commit 616f3a2, schematic core, every run finished).
The finer groups ran at 27 C, at -40 C and 1.32 V and at 125 C and 1.08 V only. Each cell gives the group's
weight and its part of the turning in ps, which is its own residual and its weight's distance from every
source's weight times its sigma at 27 C, added in quadrature. A group whose weight equals every source's and
whose leads scale exactly has no part. The groups not listed (sampler, coupler, bias and ladder) were 4 ps or
less at 27 C in the runs before and were not run again.

.. list-table::
   :header-rows: 1

   * - group
     - sigma at 27 C (ps)
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 125 C, 1.08 V
     - 125 C, 1.32 V
   * - every source
     - 711
     - 1.04 / 20
     - 0.45 / 29
     - 2.84 / 256
     - 1.30 / 27
   * - comparator input pairs
     - 485
     - 1.06 / 23
     - 0.47 / 22
     - 2.96 / 78
     - 1.26 / 36
   * - comparator loads and gain stage
     - 443
     - 0.97 / 40
     - 0.51 / 31
     - 3.34 / 246
     - 1.35 / 46
   * - comparator tails and output logic
     - 39
     - 1.17 / 7
     - 0.50 / 5
     - 3.63 / 67
     - 1.11 / 20
   * - charge mirrors
     - 80
     - 1.13 / 9
     - 0.46 / 2
     - 2.87 / 23
     - 1.18 / 12
   * - discharge mirrors
     - 96
     - 1.14 / 17
     - 0.71 / 27
     - 1.66 / 126
     - 1.01 / 35
   * - MIM
     - 37
     - 0.93 / 4
     - 0.51 / 3
     - 3.15 / 15
     - 1.43 / 5
   * - latches and steering
     - 22
     - 1.69 / 23
     - 0.36 / 2
     - 5.42 / 64
     - 1.06 / 9
   * - comp_hi input pairs
     - 402
     - not run
     - 0.45 / 7
     - 3.28 / 229
     - not run
   * - comp_lo input pairs
     - 171
     - not run
     - 0.58 / 23
     - 3.07 / 61
     - not run
   * - comp_hi loads
     - 166
     - not run
     - 0.45 / 5
     - 3.64 / 151
     - not run
   * - comp_lo loads
     - 297
     - not run
     - 0.58 / 39
     - 3.26 / 194
     - not run
   * - comp_hi gain stage
     - 81
     - not run
     - 0.52 / 7
     - 2.66 / 42
     - not run
   * - comp_lo gain stage
     - 70
     - not run
     - 0.48 / 3
     - 3.98 / 89
     - not run

Eight seeds give each sigma to about ±25%, and the parts do not add up to every source's residual, because the
groups' deviations partly cancel. The turning at 125 C and 1.08 V comes from both comparators and from the
discharge mirrors. comp_hi's input pair counts 16% more there than every source, with a residual of its own of
142 ps, comp_hi's loads 28% more, and comp_lo's loads and gain stage 15% and 40% more. The discharge mirrors
count 42% less. At 125 C and 1.08 V PSP's vdss of a discharge finger is 0.286 V, and the mirror sits 73 mV
inside triode at the foot of each discharge ramp (0.223 V on the cap), against 15 mV clear at 27 C and 84 mV at
-40 C and 1.32 V (bits deck, seed 1, design runs). In triode a finger's current depends less on its threshold,
which fits its low weight there. At -40 C and
1.32 V only comp_lo turns (its input pair and loads count 30% more than every source) and the discharge
mirrors 60% more. Against every source's variance the input pairs hold 0.47 at 27 C and 0.50 at 125 C and
1.08 V, and the loads and gain stage 0.39 and 0.53, at 0.91 of the input pairs' sigma.

Four candidates were tried against this budget on copies of the cells (budget bench, every source, seeds 1 to
8, five conditions, design runs):

- C10: discharge mirrors of four 3/2.5 um fingers on a diode of their own in the pair, fed from PBL, so that
  the fingers' vdss falls to 0.194 V at 125 C and 1.08 V and the mirror stays 11 mV out of triode at the foot
  of the ramp. Every source's residual there rose from 256 to 652 ps (0.47 of sigma) and a seed flipped. At
  half the overdrive each finger's threshold mismatch moves its current about twice as much (inferred from the
  overdrive, the group was not run alone). The added devices change the seeds'
  draws, so this comparison is not seed for seed. Not kept.
- C11: comp_hi's loads and gain device at 14.4/0.6 um (four times the area, same W/L). The same seeds' residual
  at 125 C and 1.08 V fell from 256 to 112 ps (0.126 to 0.064 of sigma), and at the other three conditions it
  went from 20, 29 and 27 ps to 39, 28 and 43 ps. The larger gates slow comp_hi, so the pair ran 2.3 to 2.7 MHz
  slower (23.11 MHz at -40 C and 1.32 V and 22.93 MHz at 125 C and 1.32 V at tt, under the 23.5 MHz that the
  pair window needs), and the longer loads' higher Vsg left comp_hi's input pair 43.6 mV out of triode at
  125 C and 1.08 V, under row headroom_in_pair. Not kept.
- C12: comp_hi's loads and gain device at 10.2/0.42 um (twice the area). Residual at 125 C and 1.08 V 163 ps
  (0.085 of sigma), 28, 28 and 29 ps at the other three, 1.0 MHz slower, input pair 60.1 mV out of triode at
  125 C and 1.08 V. Not kept.
- C13: comp_hi's loads alone at 14.4/0.6 um, with the gain device left at 7.2/0.3 um, so D2 keeps its load.
  Residual at 125 C and 1.08 V 199 ps (0.106 of sigma), 20, 27 and 32 ps at the other three, 0.3 MHz slower,
  and the input pair 76.8 mV out of triode at 125 C and 1.08 V, 15 mV more than C9. The gain device, now
  shorter than the loads, probably conducts more at a given D2 and moves the trip (inferred, not measured). On
  draw 101 of the flips bench (design run, C9's cells with this change) it flipped 3, 2, 1 and 0 of 32
  against C9's 0, 1, 0 and 0, with residuals of 0.080, 0.169, 0.159 and 0.125 of sigma against 0.081, 0.192,
  0.168 and 0.127, and its least distance from triode was 70.6 mV. The seeds that flipped had 27 C leads of
  -5.6, -17.5 and 33.9 ps, so the smaller residual did not buy fewer flips on this draw. Not kept.

The three comp_hi candidates show that comp_hi's load area is the lever at 125 C and 1.08 V. Gate area on D2
(the gain device) costs frequency and headroom, while both loads' gates sit on D1 and cost little, so the next
step is to take comp_lo's loads and the discharge mirrors in turn, with C13, and judge them on the wide record.

With the cells of a376cc0 (comp_hi input pair 16/0.5 um, loads and gain device 4.8/0.6 um, 0.30 pF MIM) the
budget bench ran for five groups at 27 C, 1.2 V and at 125 C, 1.08 V, seeds 1 to 4 (design run, schematic
core). Every source's weight through zero is 2.81, and the residual is taken against it.

.. list-table::
   :header-rows: 1

   * - group
     - sigma at 27 C (ps)
     - sigma at 125 C, 1.08 V (ps)
     - weight
     - residual (ps)
   * - every source
     - 842
     - 2525
     - 2.99
     - 388
   * - comparator input pairs
     - 413
     - 1240
     - 3.00
     - 77
   * - comparator loads and gain stage
     - 421
     - 1498
     - 3.55
     - 320
   * - comparator tails and output logic
     - 29
     - 290
     - 9.55
     - 190
   * - latches and steering
     - 23
     - 180
     - 7.71
     - 101

.. image:: mismatch_budget.png

Against the summed variance of these four groups the input pairs held 0.49 at 27 C and 0.39 at 125 C,
1.08 V, below the 0.62 and 0.49 of the cells before (next table), because comp_hi's input pair has twice the
area. The loads and gain stage sit at 1.02 of the input pairs' sigma. The residuals are smaller relative to the
lead than with the cells before (388 ps against 2.81 times 842 ps, where those cells left 479 against 2.40
times 853 ps), which is what the flips bench shows. The dominance that the review asks for is further away, so
row mismatch_budget stays pending.

With the cells before the last comp_hi change (9 um coupler, comp_hi input pair 8/0.5 um, loads 2.4/0.6 um,
0.33 pF MIM) the budget bench ran for every group at 27 C, 1.2 V and at 125 C, 1.08 V, where the flips were
worst, for seeds 1 to 4 (design run, schematic core, every run finished). Share is the group's variance over
that of every source at the condition. With four seeds the groups' variances add up to only 0.59 of every
source's at 27 C, so against the summed group variance the input pairs' share is 0.62 at 27 C and 0.49 at
125 C, 1.08 V.

.. list-table::
   :header-rows: 1

   * - group
     - sigma at 27 C (ps)
     - share
     - sigma at 125 C, 1.08 V (ps)
     - share
     - weight
     - residual (ps)
   * - every source
     - 1011
     - 1
     - 2559
     - 1
     - 2.53
     - 197
   * - comparator input pairs
     - 613
     - 0.37
     - 1403
     - 0.30
     - 2.29
     - 44
   * - comparator loads and gain stage
     - 444
     - 0.19
     - 1325
     - 0.27
     - 2.89
     - 407
   * - comparator tails and output logic
     - 43
     - 0.002
     - 382
     - 0.022
     - 8.81
     - 25
   * - charge mirrors
     - 119
     - 0.014
     - 315
     - 0.015
     - 2.64
     - 34
   * - discharge mirrors
     - 118
     - 0.014
     - 135
     - 0.003
     - 1.14
     - 16
   * - MIM
     - 52
     - 0.003
     - 146
     - 0.003
     - 2.83
     - 7
   * - latches and steering
     - 22
     - 0.0005
     - 200
     - 0.006
     - 9.01
     - 48
   * - sampler, coupler, bias and ladder
     - 4 or less
     -
     - 9 or less
     -
     -
     -

Four seeds give each sigma to about ±35%, so the table shows direction more than share. At 125 C and 1.08 V
the loads' weight grows faster than the input pairs', and their residual (407 ps) is the largest, while the
tails and output logic and the latches grow about ninefold. comp_hi's tail was 17 mV out of triode there. The
shares at 27 C remain far from the plan's 85%, and the loads at 0.72 of the input pairs' sigma remain above
the third that the review asks for.

The finer groups of the budget bench split the comparators by cell and device (same cells, seeds 1 to 6, 27 C
and 125 C at 1.08 V, design run). The residual here is taken against every source's own weight through zero
(2.40), since that is what moves a lead across zero.

.. list-table::
   :header-rows: 1

   * - group
     - sigma at 27 C (ps)
     - sigma at 125 C, 1.08 V (ps)
     - weight
     - residual (ps)
   * - every source
     - 853
     - 2233
     - 2.60
     - 479
   * - comp_lo loads
     - 354
     - 888
     - 2.49
     - 138
   * - comp_lo gain stage
     - 77
     - 324
     - 4.13
     - 137
   * - comp_lo tail
     - 12
     - 50
     - 3.97
     - 22
   * - comp_hi loads
     - 110
     - 357
     - 2.81
     - 175
   * - comp_hi gain stage
     - 86
     - 723
     - 8.24
     - 574
   * - comp_hi tail
     - 8
     - 244
     - 25.0
     - 212
   * - output logic of both
     - under 1
     - under 1
     -
     - 2

comp_hi's gain stage and tail turn. At that condition its input pair sat in triode, so the first stage's gain
fell, and the gain stage's offset and the share of the tail current that XMGN copies counted several times
more. The present input pair of 16/0.5 um and loads of 4.8/0.6 um keep it out of triode on the comparator
bench (section Comparators at their thresholds, ss_cold), though not inside the pair (Design review, D2).

Flip budget
-----------

A bit can differ from its own value at 27 C and 1.2 V in two ways. Its lead can drift through zero, because
the groups' weights move with temperature and supply, which the flips bench measures without noise. Or noise
can win the vote of seven samples. The specification's main figure is 6% over temperature and supply, and the
two add.

The model prints both for each Vres code at its corner (project row flip_budget, stretch). For each code it
takes Vres from the ladder's DC run, sweeps the coupler's conductance along the ramp there, and runs the same
1,000 chips through the phase model at the reference and at the four flips conditions. The drift is the largest
share of bits that differ from their reference sign at any of the four conditions. The voted error is the mean
chance that the majority of seven samples, each the lead plus Gaussian jitter, has the wrong sign at the
corner's own condition. Their sum is the code's budget, and the row takes the worst code.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - Vres (V)
     - lead sigma (ps)
     - jitter per sample (ps)
     - drift, worst condition (%)
     - voted errors (%)
     - sum (%)
   * - tt
     - 0
     - 1.075
     - 421
     - 14.6
     - 5.22
     - 0.50
     - 5.71
   * - tt
     - 1
     - 1.115
     - 377
     - 14.5
     - 5.64
     - 0.55
     - 6.19
   * - tt
     - 2
     - 1.155
     - 342
     - 14.5
     - 6.04
     - 0.60
     - 6.64
   * - tt
     - 3
     - 1.195
     - 315
     - 14.5
     - 6.41
     - 0.67
     - 7.08
   * - ss_cold
     - 0
     - 0.967
     - 613
     - 13.8
     - 6.10
     - 0.32
     - 6.42
   * - ss_cold
     - 1
     - 1.003
     - 519
     - 13.4
     - 6.29
     - 0.36
     - 6.65
   * - ss_cold
     - 2
     - 1.039
     - 449
     - 13.2
     - 6.51
     - 0.42
     - 6.93
   * - ss_cold
     - 3
     - 1.075
     - 395
     - 13.2
     - 6.72
     - 0.49
     - 7.21
   * - ff_hot
     - 0
     - 1.184
     - 428
     - 17.9
     - 8.48
     - 0.61
     - 9.10
   * - ff_hot
     - 1
     - 1.227
     - 395
     - 17.7
     - 8.70
     - 0.66
     - 9.36
   * - ff_hot
     - 2
     - 1.271
     - 367
     - 17.7
     - 8.78
     - 0.71
     - 9.49
   * - ff_hot
     - 3
     - 1.315
     - 345
     - 17.7
     - 8.86
     - 0.75
     - 9.61

Model bench in the CI run of 801720b, with the comparators' headroom sizes (schematic with the extracted core;
no figure is typed in). The drift rows of code 0 are the model's flips_corners figures.

- Voted noise takes 0.32 to 0.75% of the bits at every code and corner, inside the 1% that the earlier budget
  gave it. A weaker code lowers the lead sigma but barely the jitter, so the voted share grows from code 0 to
  code 3 by a fifth to a half.
- The drift is the larger part: 5.2 to 6.7% at tt and ss_cold and 8.5 to 8.9% at ff_hot. With the voted errors
  the sum is 5.71 to 7.08% at tt, 6.42 to 7.21% at ss_cold and 9.10 to 9.61% at ff_hot, over the main figure
  at every corner apart from tt's code 0. With the cells of a376cc0 the sums were 6.16 to 6.73%, 5.67 to 6.22%
  and 8.92 to 8.95% (design runs, repeated by the CI run of a198ff8): the model's drift did not fall with the
  headroom sizes.
- The transistors' flips bench gives 0, 0, 1 and 1 of 32 on its CI seeds (CI run of 801720b), and gave 13 of 128
  at 125 C and 1.08 V over the CI draw and three unseen draws with the cells of a376cc0 (Design review, D1). The model's drift leaves out the
  gain stages and tails, whose weights turn most (section Mismatch budget), so the transistors' drift is larger
  than the model's.

The budget is therefore missed through the drift, not through noise, and stays listed in ``signoff/pending``
(flip_budget). Its fix is the one of D1 and D2: leads with the same make-up at every condition.

Model
-----

``wetmark/model.py`` runs as the command bench ``model`` at each corner and takes every parameter from block
runs that it makes there (``benches/model/``):

- the pair with the coupler off (Vres at VSS), run twice with VHA and VHB equal, at 0.55 and 0.545 of VDD, for
  the period, the ramp slopes, the comparator delays and how far each turning point and the period move with
  the upper threshold. A and B of one run are twins at one threshold, because at two thresholds they beat
  through the VL, PBL and supply that they share, and the slow walk of their phase moved the turning points
  and the period (Design failures);
- DC runs of the ladder taps, of both comparators at their trip points (gm and current of the input pairs,
  loads and mirror fingers), of the mirror current and coupler conductance along the ramp with both caps held,
  and ``.noise`` of both comparators at their trip points, with the pair's own local bias cell
  (``cells/pbias.sp``) and the enables driven by the sequencer's output stage;
- the locked pair with VHB 0.5% of VDD below and above VHA, which is the transistor side of
  ``model_agreement`` and gives the systematic lead.

The pair decks start from zero and raise EN 0.9 us later, as the pair benches do, because the operating point
of a pair behind its open header is ill-conditioned (Design failures). The DC and free-running runs are
repeated at the four flips conditions for the drift of each weight. Each source's weight is the phase model's
lead at a difference of +h between A and B minus its lead at -h, over 2h.

The model then draws 1,000 chips of 16 macros (seed 1) from the kit's mismatch coefficients, read from the
kit's model files: threshold and current factor by area, and the current factor's width and length terms
(4 nm and 2 nm, which give 0.27% on the 1.5 um discharge fingers, more than their area term), for the
comparator input pairs and first-stage loads, the charge and discharge mirror fingers and the MIM units. It
composes each pair's lead from those offsets, their weights and the coupler's conductance.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - uniqueness (%)
     - 49.995
     - 49.986
     - 49.993
     - 45 to 55
   * - model against pair, lead per mV (%)
     - 2.86
     - 0.96
     - 12.28
     - 20 at most
   * - lead per mV, model and pair (ps)
     - -65.33, -67.25
     - -105.87, -104.87
     - -63.61, -56.66
     -
   * - flipped bits over temperature and supply, worst condition, code 0 (%)
     - 5.22
     - 6.10
     - 8.48
     - 3 at most (stretch)
   * - flip budget, drift and voted errors, worst code (%)
     - 7.08
     - 7.21
     - 9.61
     - 6 at most (stretch)
   * - bit errors after the vote of seven
     - 5.0e-03
     - 3.2e-03
     - 6.1e-03
     - 1e-4 at most (stretch)
   * - weak pairs, lead under twice the jitter (%)
     - 5.5
     - 3.5
     - 6.6
     -
   * - jitter of the lead per sample, estimate (ps)
     - 14.6
     - 13.8
     - 17.9
     -
   * - lead sigma (ps)
     - 421
     - 613
     - 428
     -
   * - systematic lead, mismatch off (ps)
     - -0.17
     - 6.04
     - -5.12
     -
   * - turning points per volt of upper threshold, top and bottom
     - 0.936, -0.001
     - 1.003, 0.002
     - 0.977, -0.003
     -
   * - free-running period per mV of upper threshold (ps)
     - 69.3
     - 82.3
     - 64.6
     -
   * - comp_hi and comp_lo delay in the free-running pair (ns)
     - 3.04, 2.01
     - 3.33, 2.23
     - 3.08, 1.87
     -
   * - CPU time of the block runs (s)
     - 241
     - 223
     - 249
     -

These figures come from the model bench in the CI run of 801720b, with the comparators' headroom sizes
(extracted core, schematic elsewhere). With the cells of a376cc0 the model gave 5.66, 6.39 and 12.38% against
the pair, a lead sigma of 434.9 ps and flip budgets of 6.73, 6.22 and 8.95% (design runs, repeated by the CI
run of a198ff8).

Against the decks of a376cc0 the pair decks now feed VHA and VHB as halves of the ladder's VH tap: each is an
rppd divider of the ladder's own tap resistance (read from the ladder's netlist) behind its 1 pF MIM, with 20 fF
of wiring, where they were 6.4 kOhm dividers behind 40 fF. The kickback of the two comp_hi now meets the same
source impedance as in the macro, and the gap between the model's lead per mV and the pair's fell from 13.0% to 5.7% at tt
(Design failures). Each model deck at tt, run alone on one thread, took 276.8 CPU-seconds in all against
279.7 for the decks of a376cc0: the code sweeps add 2.6 s to each DC run, and the pair and oscillator decks
run 2 to 9 s faster, so the change adds no CPU time to CI.

With the cells of a376cc0 the model's lead sigma at tt was 434.9 ps against the transistors' 434.26 ps over 32
seeds (CI run of adae971), 0.15% apart; with the headroom sizes it is 420.6 ps against 471.45 ps (CI run of
801720b), 11% under, which 32 seeds know to about 13%. At code 3 a one-step pair deck by hand (tt, Vres of code 3, VHB 0.5% of VDD under VHA) gave
-49.87 ps/mV against the model's -50.23 ps/mV at that code, 0.7% apart (design run). The phase model with the
coupler off reproduces the twins' period per mV within 1.4% at every corner (``pair_transient`` with the
conductance set to zero, run outside the bench on the block runs of adae971), so what is left of the
disagreement lies in the lock.

The bench also writes ``hamming.json``, the counts of the Hamming distance between every two chips at 27 C and
1.2 V and between each chip there and itself at the four flips conditions. ``doc/plots.py`` draws them as
``model_hamming.png`` for the datasheet (tt: 50.00% between chips, 3.9% across temperature and supply on
average, 15 of 128 bits at most; ff_hot 4.7% and 22 bits; CI run of 801720b).

What the model leaves out or estimates:

- The phase model turns each ramp a fixed delay after its crossing, so a comparator's delay does not depend on
  the ramp's overdrive or on the supply that both oscillators share, and the coupler is a conductance that
  follows the two caps' mean voltage. The lock is where the model still differs from the pair by 2.9% at tt,
  1.0% at ss_cold and 12.3% at ff_hot. Which of these leaves it there was not tested.
- The pair has one VL port, so comp_lo's weight is taken as the mirror image of comp_hi's.
- The model's shares of the lead variance at tt are 37.2% for the comparator input pairs, 47.0% for their
  loads, 14.4% for the discharge mirrors, 1.1% for the charge mirrors and 0.4% for the MIM (CI run of 801720b). The budget bench on transistors gave the discharge mirrors 118 ps of 1011 ps, about 1.4% of the
  variance, with the cells before the last comp_hi change, and it has not run the mirror groups with the
  present cells. So the model's discharge share is not confirmed by a transistor run, and the core's sizing
  comment that 30 um2 keeps the mirrors' share small rests on the budget bench.
- Gain stages, tails and output logic, comp_lo's rppd resistors, latches and steering, the sampler, the
  coupler, bias and ladder, and comparator delay mismatch are left out. comp_lo's loads are referred to its
  input as gm/(1+gm R), an approximation. The systematic lead is simulated at the corner only and added at
  every condition, although the sweep for the datasheet shows it moving from 2.80 to 34.29 ps with temperature
  and supply.
- The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
  transient. The comparators' input-referred noise from ``.noise``, integrated from 100 kHz to 1/(4 delay), is
  divided by the ramp slope. Both oscillators add, and the lock forgets errors over a memory taken from the
  phase model. The seven samples are taken as independent. The rppd string and the bias mirrors appear in
  comp_hi's noise summary, and the bench fails if they do not. The core's mirror noise does not reach the
  estimate, because the DC deck holds both caps with sources and drives the comparators' inputs from sources
  through 1 kOhm, whose noise the estimate then includes.
- The model's flips come from the drift of the weights alone, without noise; the flip budget (section Flip
  budget) adds the voted errors. Its 5.3 to 8.3% at the worst condition compares with the transistors' 2 of 32
  (6.25%) at 125 C on the CI seeds and 13 of 128 (10.2%) at 125 C and 1.08 V over four draws. The model leaves
  out the gain stages and tails whose weights turn most.

The planted fault ``tests/faults/capb_wire_load.patch`` types oscillator B's wire-load estimate as 10 fF for
1 fF. With the present cells and model it shows a systematic lead of 775, 1082 and 779 ps, 94.7, 97.2 and
97.7% ones, and 10.04, 5.47 and 4.49% uniqueness at tt, ss_cold and ff_hot, out of the specification's limit
at every corner, and every run finished (``signoff sim`` of the model bench on a patched copy, design runs of
the work after a376cc0).

Pair core layout
----------------

``layout/pair_core.py`` draws the ``core`` cell from the kit's PCells (``make layout`` writes
``build/layout/core.gds``). ``signoff/pair_core.toml`` judges that block alone as kind analog: the kit's
KLayout DRC, LVS against ``cells/core.sp``, capacitance-only extraction, and the project row ``ramp_skew``
(the ramp-time difference of CAPA and CAPB from 0.25 to 0.55 VDD with equal steering inputs, coupler off and
mismatch off, ``benches/core_ramp.sp``). ``signoff/wetmark.toml`` carries the core's layout key, so every
macro and pair bench simulates the extracted core. ``layout/rules.py`` measures two of the kit's rules on the
GDS (``make layout-rules``): every part of an N+ area outside an n-well within 20 um of a substrate tie (LU.b),
and the space beside wide lines on Metal1 to Metal5 and TopMetal2. Its tests draw a clean layout and one that
breaks each rule.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - area
     - 10,199 um2
     - ``signoff run signoff/pair_core.toml``, design run
   * - DRC errors, kit deck (density and antenna rules not run)
     - 0
     - same
   * - LVS
     - match
     - same
   * - own LU.b and wide-metal check
     - 0 violations
     - ``layout/rules.py``, design run
   * - wiring on CAPA, CAPB (coupling between them included)
     - 36.4, 36.7 fF
     - extracted netlist of the same run
   * - ramp_skew at tt, ss_cold, ff_hot
     - 3.41, 2.68, 5.35 ps
     - CI run of adae971 (extracted layout)

The planted layout fault (``tests/faults/core_cap_load.patch``) draws CAPA's Metal3 vertical 3 um wide, which
adds about 4 fF to CAPA alone. It must fail ``ramp_skew`` and the goal ``lead_systematic_ratio``.

Crossings
---------

``make crossings`` runs each block's shortest bench once, outside CI, at four crossings: ss devices with wcs
passives at 1.32 V and -40 C (slow_high), ff devices with bcs passives at 1.08 V and 125 C (fast_low), and tt
devices against wcs and bcs passives at 1.2 V and 27 C. The pair bench stands for the comparators, latch, core
and bias, and the comparator block bench gives their operating points and delay. Figures from a design run of
``make crossings`` on commit 616f3a2 with the headroom sizes (extracted core in the pair bench, schematic
elsewhere, mismatch off):

.. list-table::
   :header-rows: 1

   * - bench
     - slow_high
     - fast_low
     - tt_wcs
     - tt_bcs
   * - pair frequency (MHz)
     - 22.06
     - 29.40
     - 23.90
     - 26.81
   * - least distance from triode in the pair (mV)
     - 206
     - 78
     - 159
     - 167
   * - ladder VL, VH, Vres code 0 (share of VDD)
     - 0.249, 0.548, 0.897
     - 0.249, 0.548, 0.896
     - 0.249, 0.548, 0.896
     - 0.249, 0.547, 0.896
   * - ladder settling (ns)
     - 254
     - 175
     - 255
     - 174
   * - sampler BIT margin (ps), 16 ticks, dead side stops TICK
     - 44
     - 69
     - 44
     - 41
   * - comp_lo, comp_hi tail margin on the bare supply (mV)
     - 211, 171
     - 127, 103
     - 160, 139
     - 160, 139
   * - comp_lo, comp_hi delay on a 29 mV/ns ramp (ns)
     - 1.82, 2.35
     - 1.56, 2.01
     - 1.78, 2.15
     - 1.76, 2.14

- fast_low is inside the frequency window at 29.40 MHz (Design review, E4).
- slow_high stays in the frequency window but runs at 22.06 MHz, under the 23.5 MHz that the 1.1 us pair window
  needs (Design review, C8). tt_wcs is just above it at 23.90 MHz.
- With the cells of a376cc0 the same run gave 21.76, 29.70, 23.74 and 26.59 MHz.
- The macro was not run at a crossing.

Benches and convergence
-----------------------

- The pair benches release PD at 10 ns and raise EN 0.9 us later, as after the sequencer's 45-clock bias wait,
  and NB carries the gates that the seven idle pairs hang on it (mirrors, comp_hi tails and gain devices).
- The macro bench's 50 MHz clock is a sine through 1 kOhm and 20 fF into the bridge, whose threshold stands for
  the sequencer's clock receiver. A pulse's corners cost ngspice about 35 time points each, a third of a run.
- d_cosim's output delay, which stands for the sequencer's clock-to-output time, is 1 ns, no less than the
  largest time step. With 100 ps the sine's longer steps made d_cosim cut steps back after a clock edge, and
  four of six macro runs of the CI run of 7b8eaf4 printed a "time reversal" error, which voids a run (Design
  failures). The six macro runs of the CI runs of 25dc193 and f0f953c printed none.
- There is no step cap. At the release both latches raise QA and QB together, and the mutex used to meet that
  exact tie as its first contest, sat metastable and stopped the transient. The armed mutex removes that case
  from the circuit. A 0.5 to 1 ns step across a comparator trip still makes Newton diverge into a NaN that
  ngspice 45 does not recover from with OSDI devices. It retries from the last Newton iterate, which OSDI
  devices read, and PSP 103 has no limiting. The ``[spice]`` options therefore keep a tighter truncation error
  (``trtol=0.2`` with ``reltol=1e-3``, gear). Against the old 0.2 ns cap with ``reltol=1e-4`` the lead moved
  by 0.6 to 5.3% and the frequency by under 0.1%, and no bit changed (seeds 1 and 2 at tt). It is not proven
  robust, and a stopped run fails its row.
- Every deck with idle pairs starts from initial conditions (``uic``), because the DC operating point of the
  unpowered pairs, floating behind open headers, does not converge. The model's pair decks start from zero too
  (section Model). Its DC deck has no pair behind a header and starts from an operating point.

Simulation time
---------------

The table gives the time of one run of each bench in the CI run of commit adae971 (80 minutes on 8 cores and
617 CPU-minutes, run alone; the README gives the last CI run's totals). Each run had one thread, eight ran side by side, and the times were taken from the
times of each run folder's files. The targets are those of the first cut's review (Design review, C5).

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - one run
     - minutes in all
     - target
   * - macro
     - 6
     - 56 to 63 min
     - 358
     - 10 min
   * - flips
     - 128
     - 65 to 95 s, median 75 s
     - 162
     - 40 s
   * - bits
     - 35
     - 34 to 51 s, median 40 s
     - 23
     - 20 s
   * - coupling
     - 3
     - 5.0 to 5.7 min
     - 16
     -
   * - startup
     - 3
     - 4.9 to 5.1 min
     - 15
     -
   * - current
     - 2
     - about 8.6 min
     - 17
     -
   * - model
     - 3
     - about 3 min, three ngspice at once, 223 to 249 s of block-run CPU
     - 12 (CPU)
     -

The truncation error that C4 needs (``trtol=0.2``) sets the time points. A locked pair takes about 7,000
accepted time points per microsecond (about 280 a cycle, design run of the bits bench), and a macro time point
costs about 70 ms, 91% of it in device evaluation (PSP for the eight pairs' 1,600 MOS devices, ``rusage`` of a
bits run). A profile of a bits run at tt put 57% of the CPU in PSP 103's evaluation and 19% in the math
library's power, logarithm and exponential, with 3.2 Newton iterations per time point tried and a quarter of
the points tried rejected (``perf`` and ``rusage``, 1.2 us of the bits deck, design run).

- The flips deck runs its 27 C reference again for each of its four conditions, 96 of its 256 transients,
  because signoff runs each condition as a deck of its own.
- The sine clock took the macro from 98,000 to about 66,000 time points.
- A looser truncation error or ``reltol``, a larger largest step and a higher integration order were tried and
  did not help (Design failures), so the budget stays open in ``signoff/pending`` (ci_time).

Independent checks
------------------

Before a bench's figure gated anything it was compared once with a run that must agree.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - result
   * - flips reference leads (27 C, 1.2 V) with the present cells
     - bits bench at tt in the CI run of f0f953c, seeds 1 to 3, flips runs at -40 C, 1.08 V and 125 C, 1.32 V
     - equal to the picosecond (1167.28, 277.578 and -504.986 ps)
   * - flips of the CI run of f0f953c
     - design runs of the flips bench on the same cells before it, all 128 runs
     - the same seeds flipped with the same leads
   * - budget bench, every source on
     - bits bench at tt, same seeds 1 and 2
     - equal to the picosecond
   * - bits bench without the step cap (``trtol=0.2``)
     - the same seeds with the 0.2 ns cap and ``reltol=1e-4``
     - lead within 0.6 to 5.3%, frequency within 0.07%, same bits
   * - power-down current at ff_hot (current bench)
     - sum of the off-width ledgers of pair, bias and ladder (DC run)
     - 1.1746 uA, equal
   * - model's pair lead per mV (tt, mismatch off)
     - a one-step deck on the same fixture with VHA and VHB equal, paired with the bench's lower step
     - -71.158 against -71.141 ps/mV (design runs, decks started from an operating point; the bench now gives -72.16)
   * - the same figure
     - ``benches/blocks/step.sp`` at tt through ``signoff sim`` (A on the ladder's VH, B on its own divider, one edge, 4.8 mV step)
     - -80.2 against -71.1 ps/mV, 12.7% apart; the fixtures differ, and step.sp's even run already shows 43 ps of lead
   * - KEY of the macro
     - each pair's BIT just before its EN falls, in the same run
     - counted by row function_typ at tt; in the CI run of f0f953c 0 errors in five macro runs and 1 at ss_cold sample 2, whose pair 6 has a lead under the arbiter's resolution and a BIT that toggles every cycle
   * - model's turning points and period per volt of upper threshold, ss_cold (twins at 0.55 and 0.545 of VDD, 330 ns)
     - the same two decks run to 900 ns outside the bench
     - top 0.920 and 0.921, bottom 0.001 and -0.005, period 75.6 and 76.3 ps/mV (design runs, decks started from an operating point; the final bench, started from zero, gives 0.925, -0.001 and 76.2 ps/mV)
   * - bits bench with the local PMOS bias as its own cell (``cells/pbias.sp``)
     - bits bench at tt in the CI run of f0f953c, seeds 1 to 3
     - equal to the picosecond (1167.28, 277.578 and -504.986 ps, design run), so ngspice's mismatch draws kept their order
   * - model's mean distance between chips in ``hamming.json`` (tt)
     - row uniqueness of the same run, computed by ``uniqueness``
     - 49.9857% both (design run)
