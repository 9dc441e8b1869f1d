Wetmark datasheet
=================

Wetmark is an 8-bit chip-identity macro for IHP SG13G2. It holds eight pairs of coupled relaxation oscillators,
and each pair gives one bit of the word. Both oscillators of a pair charge and discharge a cap_cmim capacitor of
0.30 pF with 10 uA between two thresholds taken from an rppd ladder (0.25 and 0.55 VDD). A triode nMOS between
the two capacitors locks them in phase, and the small lead that device mismatch leaves decides the bit. A
SystemVerilog sequencer reads the pairs one after another, takes a majority of seven samples of each, and raises
VALID with the word on KEY. There is no trim, so every figure below is untrimmed.

Only one pair runs at a time. Idle pairs sit behind open supply headers with both capacitors clamped to VSS, and
a pair is released from that state with both oscillators starting their first ramp together. The lead then grows
in the direction that mismatch sets without passing through an unlocked state.

Block diagram
-------------

::

   IREF ──► bias ──NB─────────────────┬────────────┬── ... ──┐
   PD  ───► (power-down)              │            │         │
   VSEL[1:0] ─► ladder ──VL,VH,VRES───┤            │         │
                                    pair0        pair1  ... pair7
                                    │ BIT,TICK     │         │
   CLK ──► sequencer ◄──────────────┴────────────┴── ... ──┘
            ▲ │ EN[7:0] ──────────────► pairs
            │ └─► KEY[7:0], VALID, FAULT
   PD ───► logic switch ──VDDL, PDL (reset); clamps EN, KEY, VALID, FAULT low in power-down

   pair = supply header, release delay, BIT and TICK isolation
          + core: 2 x 0.30 pF cap_cmim (common centroid), 10 uA charge and discharge mirrors,
            coupler nMOS, clamps (drawn and extracted)
          + per oscillator: comp_lo, comp_hi, SR latch
          + sampler: symmetric NAND arbiter, BIT hold latch, TICK toggle

The pair core is drawn (figure below). The bias, ladder, comparators, latches, sampler and logic switch exist
as schematics only, and the sequencer has been through the stock OpenROAD flow on its own. No layout of the whole macro exists,
so no macro area is given.

.. image:: pair_core.png
   :width: 60%

The drawn pair core, plotted from its GDS by the layout's plot script (``make layout-plot``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, for the analog cell and, through the logic switch, for the sequencer.
   * - IREF
     - input
     - 10 uA reference current into the macro. The pin is the NB net, so the current flows straight into the
       bias diode. The power-down current below is measured with IREF cut. Power-down with IREF flowing was not
       simulated.
   * - PD
     - input
     - High cuts the bias and the ladder, opens every pair's header, cuts the sequencer's supply and holds EN,
       KEY, VALID and FAULT low. After PD falls the sequencer stays in reset until its supply is up.
   * - VSEL0, VSEL1
     - input
     - Coupling code 0 to 3, Vres at 0.90, 0.93, 0.96 and 1.0 VDD. All figures below are at code 0 unless a
       code is named. The benches hold the code static.
   * - CLK
     - input
     - 50 MHz sequencer clock. It may run in power-down, where the sequencer's supply is cut (power-down
       current below, with CLK stopped and running).
   * - KEY[7:0]
     - output
     - The word, held from VALID until PD rises.
   * - VALID
     - output
     - High once all eight pairs have been read.
   * - FAULT
     - output
     - High if a pair gave no TICK edge for 60 clocks. That pair's bit reads 0.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 10 20

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - Reference current into IREF
     -
     - 10
     -
     - uA
     - benches use 10 MOhm and 0.2 pF of source impedance
   * - CLK frequency
     -
     - 50
     -
     - MHz
     - benches use a sine through 1 kOhm and 20 fF
   * - PD, VSEL0, VSEL1 levels
     - 0
     -
     - VDD
     - V
     - benches drive them through a unit inverter of the cell library

Three corners are simulated in CI, and the figures below refer to them by name.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Devices
     - Passives
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 1.32 V
     - 125 C

Power-down release to VALID
---------------------------

The word is read once after each release of PD. The sequence below follows the sequencer RTL and the pair
schematic, with the times measured in the six macro runs of the CI run of 9502f3f (two mismatch draws at each
corner).

#. PD falls. The bias and the ladder start, and the logic switch powers the sequencer's rail (VDDL). Its
   reset is released once VDDL passes about 0.6 VDD, and the sequencer leaves reset two clocks later.
#. The bias settles within 1% of its final value in 0.47 to 0.78 us, ahead of the first EN at 0.9 us.
#. 45 clocks (0.9 us) after PD falls, EN of pair 0 rises. Its header closes and its comparator outputs are
   released. About 30 ns later a local delay releases the clamps, latches and sampler of both oscillators on one
   edge.
#. TICK toggles once for each completed arbitration, so once per oscillator period. The sequencer counts TICK
   edges through a two-flop synchroniser, lets 16 cycles pass for lock, samples BIT on the next seven edges and
   stores the majority.
#. EN falls, and after a gap of two clocks the next pair is enabled. One pair window, lock and vote included,
   lasted 1.00 to 1.02 us.
#. After pair 7 all pairs are off, KEY is held and VALID rises, 8.99 to 9.31 us after PD fell.

If a pair gives no TICK edge for 60 clocks (1.2 us), its bit is stored as 0, FAULT is set and the sequence goes
on. KEY does not change again until PD rises.

With IREF cut while PD is low, no oscillator runs. In the whole macro at tt (T, D: ``make fault-run`` on
616f3a2, the headroom sizes, about 12 minutes on one thread) each pair stalled for 1.1997 to 1.2004 us, the 60
clocks, every bit was stored as 0, FAULT rose, and VALID rose 10.767 us after PD fell with KEY 00000000. This
run is outside CI.

The pair window is set by the oscillator frequency, about 24 cycles plus 80 ns of synchroniser delay and gap, so
it needs 23.5 MHz or more to stay within the specification's 1.1 us. The frequency falls with the supply (see
the frequency plot below).

Electrical characteristics
--------------------------

Sources are given as:

- T, transistors. The pair core is the netlist extracted from its layout, and every other block is its schematic
  with the kit's junction areas and estimated wire loads. The sign-off report calls these figures "schematic"
  because most blocks are.
- L, the extracted pair core alone, in its own sign-off configuration.
- M, the Python model.
- D, a design run outside CI, as recorded in the design notes.

Runs are given as:

- CI, the CI run of commit 9502f3f on a clean clone, ``signoff run`` of the macro configuration, with the
  sequencer on its switched rail and the routed sequencer as transistors in the current bench. It ended
  SIGNOFF PASS. Every pair's mismatch draw is that of the CI runs of 231125c to c8d9125. Its transient decks
  solve with KLU, whose round-off moved the pair benches' figures in their last digits, the lead alternation
  from 0.138 to 0.341 ps and one flips seed whose lead is under the arbiter's resolution. The model's figures
  equal those of c8d9125.
- CI core, the same CI run, ``signoff run`` of the pair core configuration. It ended SIGNOFF PASS.
- Sweep, the frequency sweep made for this datasheet on the cells of 801720b (section Plots and how they were
  made).
- Crossings, a design run of ``make crossings`` on 616f3a2, and for the macro at slow_high a design run of the
  macro deck on 3a89352 with mismatch off (design notes, section Crossings).

Min, typ and max are over the three corners, with typ at tt, unless the condition says otherwise. A limit marked
(stretch) gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 17 8 8 8 11 6 8 14

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - Frequency of a locked pair, mismatch off
     - three corners
     - 25.61 (ss_cold)
     - 26.19
     - 26.56 (ff_hot)
     - 20 to 30, 23.5 binds
     - MHz
     - T
     - CI
   * - Frequency, 32 seeds
     - tt
     - 25.76
     - 26.09 (median)
     - 26.74
     -
     - MHz
     - T
     - CI
   * - Frequency, mismatch off
     - tt devices, -40 to 125 C, 1.08 to 1.32 V
     - 23.63 (125 C, 1.32 V)
     - 25.27
     - 27.10 (125 C, 1.08 V)
     - 20 to 30, 23.5 binds
     - MHz
     - T
     - Sweep
   * - Frequency at the crossings, mismatch off
     - ss, wcs, 1.32 V, -40 C; ff, bcs, 1.08 V, 125 C; tt with wcs and bcs, 1.2 V, 27 C
     - 22.06 (ss, 1.32 V, -40 C), under 23.5
     - 23.90 (tt, wcs), 26.81 (tt, bcs)
     - 29.40 (ff, 1.08 V, 125 C); 30.46 with the stiffer ladder and the idle pairs' loads, over 30
     - 20 to 30, 23.5 binds
     - MHz
     - T
     - Crossings
   * - Pair window and wake-up at the slow crossing, mismatch off
     - ss, wcs, 1.32 V, -40 C
     -
     - 1.140 and 10.286, both over
     -
     - 1.1 and 10
     - us
     - T
     - Crossings
   * - Active current, one pair running, whole macro with the routed sequencer
     - tt
     -
     - 267.5
     -
     - 300
     - uA
     - T
     - CI
   * - Power-down current, IREF cut, whole macro with the routed sequencer, CLK stopped and CLK at 50 MHz
     - ff_hot
     -
     -
     - 2.268 (both)
     - 5
     - uA
     - T
     - CI
   * - Bias settling to 1% after PD release
     - 6 macro runs
     - 0.472 (ss_cold)
     - 0.574
     - 0.782 (ff_hot)
     - 1, and 0.9 for the first EN
     - us
     - T
     - CI
   * - Pair window, lock and vote included
     - 6 macro runs, longest of each
     - 1.000 (tt)
     - 1.000
     - 1.020 (ss_cold)
     - 1.1
     - us
     - T
     - CI
   * - Wake-up, PD release to VALID
     - 6 macro runs
     - 8.986 (ff_hot)
     - 9.026 to 9.166
     - 9.306 (ss_cold)
     - 10
     - us
     - T
     - CI
   * - Word errors (KEY against each pair's own decision), VALID raised with the word held
     - 6 macro runs, 2 draws at each corner
     - 0 in each run
     -
     - 0 in each run
     - 0 at tt
     -
     - T
     - CI (see notes)
   * - Lead sigma of A over B
     - tt, 32 seeds
     -
     - 409.2
     -
     - no limit
     - ps
     - T
     - CI
   * - Systematic lead, mismatch off
     - three corners
     - 0.04 (ff_hot)
     - 4.28
     - 15.7 (ss_cold)
     - 61.4 (0.15 sigma)
     - ps
     - T
     - CI
   * - Lead of even against odd cycles, mismatch off
     - three corners
     - 0.014 (ff_hot)
     - 0.063
     - 0.341 (ss_cold)
     - 1
     - ps
     - T
     - CI
   * - Systematic lead over lead sigma
     - three corners
     -
     -
     - 0.038
     - 0.15
     -
     - T
     - CI
   * - Systematic lead, mismatch off
     - tt devices, -40 to 125 C, 1.08 to 1.32 V
     - 0.90
     - 3.86
     - 5.12 (125 C, 1.08 V)
     -
     - ps
     - T
     - Sweep
   * - Ones over 32 seeds
     - tt
     -
     - 16
     -
     - 10 to 22
     - of 32
     - T
     - CI
   * - Least distance from triode of the comparators' input pairs and tails at their trips, in the pair
     - three corners, mismatch off; tt with 32 seeds at -40 and 125 C, 1.08 and 1.32 V
     - 64.2 (ss_cold)
     - 156.8
     -
     - 50
     - mV
     - T
     - CI
   * - Flipped bits against 27 C and 1.2 V, 32 seeds, CI draw (another draw fails the limit at 125 C, 1.08 V)
     - tt devices, -40 and 125 C, 1.08 and 1.32 V
     - 0
     -
     - 1 (-40 C at 1.32 V, 125 C at both supplies)
     - 2
     - of 32
     - T
     - CI
   * - Flipped share
     - same
     - 0
     -
     - 3.125%, missed
     - 3% (stretch)
     -
     - T
     - CI
   * - Flipped bits over temperature and supply, worst condition
     - 1,000 chips, three corners, code 0
     - 5.20 (ss_cold)
     - 5.72
     - 5.79 (ff_hot), missed
     - 3 (stretch)
     - \%
     - M
     - CI
   * - Flip budget, drift and voted errors, worst Vres code
     - 1,000 chips, three corners, codes 0 to 3
     - 6.83 (ss_cold)
     - 7.49
     - 7.49 (tt), missed
     - 6 (stretch)
     - \%
     - M
     - CI
   * - Uniqueness, mean pairwise Hamming distance
     - 1,000 chips of 16 macros
     - 49.984 (ss_cold)
     - 49.996
     - 49.996 (tt)
     - 45 to 55
     - \%
     - M
     - CI
   * - Bit error rate after the vote of seven
     - 1,000 chips, with the jitter estimate
     - 3.4e-3 (ss_cold)
     - 5.0e-3
     - 6.2e-3 (ff_hot), missed
     - 1e-4 (stretch)
     -
     - M
     - CI
   * - Weak pairs, lead under twice the jitter
     - 1,000 chips
     - 3.6 (ss_cold)
     - 5.5
     - 6.6 (ff_hot)
     -
     - \%
     - M
     - CI
   * - Lead per unit threshold mismatch, model against transistors
     - three corners
     - 1.18 (tt)
     - 1.18
     - 6.72 (ff_hot)
     - 20
     - \%
     - M, T
     - CI
   * - Lead jitter per sample, estimate from .noise
     - three corners
     - 13.6 (ss_cold)
     - 15.2
     - 17.7 (ff_hot)
     -
     - ps
     - M
     - CI
   * - Mismatch budget, comparator input pairs' share of every source's lead variance
     - 27 C, 1.2 V and the four flips conditions, 8 seeds
     - 43 (125 C, 1.32 V)
     - 47 (27 C, 1.2 V)
     - 51 (-40 C, 1.32 V)
     - 85 (plan), missed
     - \%
     - T, schematic core
     - D
   * - Vres codes that lock a pair 38 mV apart (about 5.4 sigma) within 16 cycles
     - -40 C, 1.08 V, each corner's devices
     - 4
     - 4
     - 4
     - 4
     - of 4
     - T
     - CI
   * - Initial states from which a pair fails to start and lock
     - 8 states, three corners
     - 0
     - 0
     - 0
     - 0
     - of 8
     - T
     - CI
   * - Highest BIT or TICK level of an idle pair
     - tt (pair 0 running), ff_hot (power-down)
     -
     - 0.076
     - 0.064 (ff_hot)
     - 60
     - mV
     - T
     - CI
   * - Ramp skew of CAPA and CAPB, mismatch and coupler off
     - three corners
     - 2.68 (ss_cold)
     - 3.41
     - 5.35 (ff_hot)
     - 20
     - ps
     - L
     - CI core

Notes on the table:

- Limits are those that bind. The frequency must reach 23.5 MHz, because the 1.1 us pair window needs it, so
  ss_cold at 25.61 MHz has 2.11 MHz of margin. The sweep's 23.63 MHz at 1.32 V (0.13 MHz of margin) was taken
  before the stiffer ladder and the idle pairs' loads, which raise the frequency about 1.4%. The slow crossing
  at 22.06 MHz is 1.44 MHz short, and its pair window and wake-up are over their limits. The bias must settle
  before the sequencer's 45-clock wait ends (0.9 us), so 0.78 us leaves 0.12 us. The systematic lead binds
  through the goal of 0.15 of the lead sigma (61.4 ps at 409.2 ps), not through the stretch row's 1000 ps.
- The sampler's input buffers hold the lead's turns with the arbiter's winner to 0.34 ps with mismatch off.
  Without them (a7eeb93) CI counted one word error at tt and a model agreement of 20.4% at ff_hot.
- The current bench reads the active current at tt and the power-down current at ff_hot, the specification's
  conditions, and nothing else. Both are for the whole macro: the analog cell, the logic switch and the flow's
  routed sequencer on the kit's cell netlists with its extracted wire capacitance. The active current is read
  over two oscillator periods, about four clocks, with the sequencer reading pair 0. The run starts with the
  sequencer held at the last clock of its bias wait; a run through the whole wait gave 267.29 uA (D). In
  power-down VDDL sits at 6.4 mV, and the macro draws 2.268 uA with CLK stopped and with CLK running, against
  2.143 uA for the analog cell alone in the CI run of c45a2b2.
- Word errors. The six macro runs of the CI run of 9502f3f (draws 1 and 2 at tt, ss_cold and ff_hot) counted
  no word error, and row function_typ judges the word at tt only. Their KEY values were 191 and 250 at tt,
  191 and 122 at ss_cold, and 191 and 248 at ff_hot. In the CI
  runs of f0f953c, adae971 and a198ff8, on the cells before the headroom sizes, draw 1 gave KEY 79 at every
  corner, and draw 2 gave 110 at tt and ff_hot and 46 at ss_cold. There pair 6 of draw 2 has a lead under the
  arbiter's resolution: its BIT toggled every cycle, the vote stored 0 and the last BIT read 1, one word error
  at ss_cold that no row judged. Whether that pair still toggles on the present cells is not known.
- The lead sigma is known at code 0 and tt only. A sigma for each Vres code was not run.
- The mismatch budget comes from design runs of the budget bench on the schematic core with the headroom
  sizes, seeds 1 to 8, at 27 C, 1.2 V and the four flips conditions, for seven groups (sampler, coupler, bias
  and ladder not run). The 85% is the target of the design plan, not a limit of the specification.
- The model's figures are taken from block runs at each corner, and what it leaves out is listed in the
  design notes, section Model. Its jitter is an estimate from ``.noise``, because ngspice has no periodic
  noise analysis and its devices are silent in transient. Its flips come from the drift of the weights alone.

Coupling codes
--------------

The coupling bench runs one pair at -40 C and 1.08 V with A's upper threshold on the ladder's VH tap (0.55 VDD)
and B's on its own rppd divider at 0.515 VDD, 38 mV lower at 1.08 V, once for each Vres code. In the CI run of
9502f3f all four codes locked within 16 cycles at all three corners (T, row lock_cold). The leads that the bench
gives for each code on the present cells are not published here: the table that stood in this section came
from an older run, before the stiffer ladder, the idle pairs' loads and the split pair.

Flipped bits
------------

The flips bench runs one pair with its own mismatch draw at the row's temperature and supply and compares its
bit with the same pair's at 27 C and 1.2 V. The specification's limit is 2 of 32 at each of the four conditions.
The table gives the CI draw of 32 seeds (CI run of 9502f3f), on which the row is met. Draw 777 of the same bench
flips 3 of 32 at 125 C and 1.08 V and 4 of 32 at 125 C and 1.32 V (T, design runs on 375fe3c and b048582), so
the row holds on the CI draw only.

.. list-table::
   :header-rows: 1
   :widths: 22 14 28 36

   * - Condition
     - Flipped
     - Seeds
     - Their leads at 27 C, 1.2 V (ps)
   * - -40 C, 1.08 V
     - 0 of 32
     -
     -
   * - -40 C, 1.32 V
     - 1 of 32
     - 8
     - -46.1
   * - 125 C, 1.08 V
     - 1 of 32
     - 14
     - 42.9
   * - 125 C, 1.32 V
     - 1 of 32
     - 14
     - 42.9

Seed 14 goes to -191 ps at 125 C and 1.08 V and to -7.1 ps at 125 C and 1.32 V. Seed 8 reaches 0.55 ps at -40 C
and 1.32 V, under the arbiter's resolution, where the solver's round-off decides the bit: with Sparse 1.3 it
reached 0.22 ps there (27 C lead -45.5 ps) and its BIT did not flip (D, flips bench on 6fb4f56, as in the CI run
of c8d9125). Seed 13, whose 27 C lead is the smallest (3.0 ps), flips nowhere.
The leads at 125 C and 1.08 V still differ from a scaled copy of
the 27 C leads, so the weights of the mismatch groups still move with temperature and supply (design notes,
section Mismatch budget). On draws 101, 202 and 303 of ``make flips-wide`` (D, on cells before the sampler's
input buffers came back), 1, 3, 4 and 0 of 96 flipped at the four conditions, 2 of 32 at most on each draw,
with residuals of the leads against their 27 C leads of 0.072, 0.185, 0.170 and 0.127 of sigma. 1 of 32 is a small sample: its 95% interval for the true share
is 0.1 to 16%.

.. image:: flips_leads.png

Reference leads of the 32 seeds (bars) and the seeds flipped at each condition (crosses), drawn by
``doc/plots.py`` from the flips runs of the CI run of 801720b (T).

Frequency over temperature and supply
-------------------------------------

.. image:: frequency_temperature.png

Drawn by ``doc/plots.py`` from the Sweep (T, tt devices, lines) and from the bits runs of the CI run of 801720b
at its three corners (T, squares).

With tt devices the frequency stays inside the specification's 20 to 30 MHz over the whole range, and at 1.32 V
it is 23.63 to 23.84 MHz from -40 to 125 C, just over the 23.5 MHz that the pair window needs (Sweep; 23.50 to
23.57 MHz with the cells of a376cc0). The macro was not run at tt with 1.32 V.

Mismatch budget
---------------

.. image:: mismatch_budget.png

Drawn by ``doc/plots.py`` from the output of the budget bench (D, schematic core, seeds 1 to 8, the headroom
sizes, seven groups, every run finished, on commit 616f3a2). The sampler, coupler, bias and ladder were not run
with these cells; they were 4 ps or less at 27 C before.

The budget bench switches mismatch off for every device outside one group and runs the pair for fixed seeds.
The plot gives each group's share of the summed lead variance at 27 C and 1.2 V and at the four flips
conditions. The comparator input pairs hold about half against the planned 0.85, and the comparator loads and
gain stage nearly as much (0.91 of the input pairs' sigma at 27 C). With eight seeds each sigma is known to
about 25%. From 27 C and 1.2 V to 125 C and 1.08 V every source's lead grows 2.84 times, comp_hi's input pair's
3.28 times, comp_hi's loads' 3.64 times and the discharge mirrors' only 1.66 times, so pairs of small lead can
still change sign there (design notes, section Mismatch budget).

Hamming distances of the model's chips
--------------------------------------

.. image:: model_hamming.png

Drawn by ``doc/plots.py`` from the ``hamming.json`` that the model bench writes at each corner (M, model bench
runs of the CI run of 801720b). Solid: the distance between every two of the 1,000 chips of 128 bits at 27 C and
1.2 V, centred on 50%. Dashed: each chip at 27 C and 1.2 V against itself at the four flips conditions, 3.9% of
the bits on average at tt and 15 bits at most, 4.7% and 22 bits at ff_hot. Both come from the drift of the weights alone, without
noise.

Using the word
--------------

One macro gives 8 bits, so it names no chip by itself: among 1,000 chips nearly every one of the 256 words
occurs several times. At the main figure's limit of 6% flipped bits an 8-bit word reads back exactly as enrolled
with a probability of 0.94^8, about 61%. The word is therefore meant to be compared by Hamming distance, never
by equality, and a product that needs a name or a key places several macros and keeps helper data off chip.

- Enrolment. Read the word at test, at 27 C and 1.2 V, and store it (or a hash of it with the helper data of an
  error-correcting code) outside the chip.
- Identification. With 16 macros (128 bits, the model's chip) the model gives at most 17 bits between a chip
  and itself over the flips conditions at every corner, against 64 bits on average and 38 at the least
  between two of its 1,000 chips (M, CI run of c45a2b2, drift without noise). A threshold of 32 bits leaves 15
  bits above the worst chip, and two chips fall under it by chance with a probability of 6.4e-9 per pair (a
  binomial of 128 bits at one half), about 0.003 over the 499,500 pairs of 1,000 chips.
- Keys. At 6% flipped bits a key needs helper data and a code that corrects that many errors, or an
  enrolment that masks the pairs of small lead. Neither is part of the macro.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 60 14 12 14

   * - Figure
     - Value
     - Limit
     - Run
   * - Failed checks of the self-checking bench around the model
     - 0
     - 0
     - CI
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     - CI
   * - DRC, routing and antenna violations of the routed sequencer
     - 0
     - 0
     - CI
   * - Worst setup or hold slack, slow and fast corners, 5% derate (ns)
     - 0.0939
     - 0
     - CI

The routed sequencer has 228 cells, 46 flip-flops and a clock tree of 14 sg13g2_buf_2, with 0.84 pF of wiring
(flow of this release). Only the pair being read is synchronised, and the 22 flip-flops that change only where
a pair window opens or closes (state, pair, EN, KEY, VALID, FAULT) take their clock from the library's
integrated clock gate. Clocked at 50 MHz in its bias wait at tt it draws 43 uA on its own (T, D: the routed
netlist on the kit's cell netlists, with its SPEF capacitance). It sits on VDDL, which PD cuts, so it draws
nothing in power-down, whether CLK runs or not.

Pair core layout
----------------

.. list-table::
   :header-rows: 1
   :widths: 60 22 18

   * - Figure
     - Value
     - Run
   * - Area of the core cell
     - 10,199 um2
     - CI core
   * - DRC errors, kit deck (density and antenna rules not run)
     - 0
     - CI core
   * - LVS
     - 61 devices and 10 ports match
     - CI core
   * - Extracted wiring capacitance, all nets (capacitance only)
     - 204.9 fF
     - CI core

Open items
----------

The CI run of 9502f3f ended SIGNOFF PASS for both configurations in 107 minutes and 810 CPU-minutes. The stretch rows stay missed, and the items of the pending list are:

- Flip budget. Drift and voted errors together, at the worst Vres code, come to 7.49% at tt, 6.83% at ss_cold
  and 7.37% at ff_hot, against the main figure of 6% (M, CI). The drift of the leads through zero is the larger
  part (design notes, section Flip budget).
- Coupling window. The coupling per cycle runs 0.73 to 2.95 over codes and conditions, and comp_lo's weight
  turns against comp_hi's by up to 35%. A Vres servo holds it at 0.89 to 1.25 in design runs but is not in the
  macro, because the model then misses the transistors by 31 to 33% at ff_hot, for want of the core's A-to-B
  layout capacitances (design notes, Coupling per cycle).
- Lock at the weakest coupling. On the landed coupler 2 to 3 of 4 codes lock a 4.9 sigma pair at 125 C, 1.08 V
  (D); its row comes with a coupling that meets it.
- Mirrors' headroom and an integrator's views (top-level view, behavioural model, LEF, pin timing) are not
  built.
- Flipped bits are met at 0, 1, 1 and 1 of 32 on the CI draw only (CI run of 9502f3f). Draw 777 flips 1, 2, 3
  and 4 of 32 at the four conditions, its leads at 125 C and 1.08 V turned by 0.142 of sigma against their 27 C
  leads (D, on 375fe3c and b048582). Draw 101 flips 0, 1, 0 and 0 of 32 (D, b048582). ``make flips-wide``
  judges the row on draws 777, 101, 202 and 303, each on its own; draws 202 and 303 were last run before the
  sampler's input buffers came back (D, 616f3a2). Three attempts at the turning, larger comp_lo loads, discharge fingers clear of
  triode and both, left the residual at 0.148 to 0.184 of sigma and were not kept.
- The stretch rows of 3% (transistors, 1 of 32, and model) are missed.
- The planted layout fault cannot be aimed at the goal on the systematic lead, because signoff refuses a fault
  aimed at a goal. It is caught by the core's ramp-skew row instead.
- Mismatch budget. The comparator input pairs hold less of the lead variance than the planned 85%.
- Convergence. Every transient of the CI run finished at ``trtol=0.2``, but a larger truncation error stops
  pair transients at comparator trips (5 of 6 tt seeds at ``trtol=0.5``). The operating point of a pair behind
  its open header is ill-conditioned, so every pair deck starts from zero, except the current bench's active
  run, whose operating point converges with the sequencer's flops held.
- CI time. The CI run of 9502f3f took 107 minutes on 8 cores and 810 CPU-minutes on a slower day, its macro
  runs 86 to 92 minutes each (71 to 77 in the CI run of c8d9125, 106 minutes and 780 CPU-minutes, before each
  seed's 27 C run was shared and KLU chosen). The same circuits took 92 minutes on CI's machine at a72c942, did
  not finish within 120 minutes there at c51b9ad, b048582 and 6fb4f56, and took 209 minutes and 1523
  CPU-minutes in the CI run of 8698769 on a slower day still. Every run is over the 720 CPU-minutes allowed and far from the specification's aim of 30 minutes.
- Crossings (Crossings runs, outside CI). With ss devices, wcs passives, 1.32 V and -40 C the pair runs at
  22.06 MHz, under the 23.5 MHz that the pair window needs, and the macro there takes 1.140 us a pair and
  10.286 us to VALID. With ff devices, bcs passives, 1.08 V and 125 C the pair ran at 29.40 MHz, and at 30.46 MHz
  with the stiffer ladder and the idle pairs' loads, over the window.

Plots and how they were made
----------------------------

The plots other than the pair core are drawn by ``doc/plots.py`` (``make datasheet-plots``) from a sign-off
build folder, the frequency sweep below and the budget bench's output (``make budget``). The pair core plot comes
from the layout script.

The sweep ran the bits bench at tt with mismatch off, at six temperatures and three supplies, on the cells of
commit 801720b with the core's layout. Its point at 27 C and 1.2 V gave 25.271 MHz and 3.8641 ps, equal to
the CI run's tt figures. The 18 runs took about 2 minutes on eight cores; ``make datasheet-plots`` runs them on
two.

::

   signoff sim signoff/wetmark.toml bits --corner tt --samples 0 \
       --at temp=-40,-10,27,60,90,125 --at vdd=1.08,1.2,1.32 -j 2 --out build/datasheet_sweep
   python3 doc/plots.py build/signoff/wetmark build/datasheet_sweep build/budget [MODEL_BUILD]

MODEL_BUILD is a sign-off build folder whose model runs wrote ``hamming.json``; it defaults to the first
argument. The Hamming plot here used the three ``signoff sim`` runs of the model bench named above, put side by
side in one folder. The script needs matplotlib.
