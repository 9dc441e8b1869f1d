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
            │ EN[7:0] ──────────────► pairs
            └─► KEY[7:0], VALID, FAULT

   pair = supply header, release delay, BIT and TICK isolation
          + core: 2 x 0.30 pF cap_cmim (common centroid), 10 uA charge and discharge mirrors,
            coupler nMOS, clamps (drawn and extracted)
          + per oscillator: comp_lo, comp_hi, SR latch
          + sampler: symmetric NAND arbiter, BIT hold latch, TICK toggle

The pair core is drawn (figure below). The bias, ladder, comparators, latches and sampler exist as schematics
only, and the sequencer has been through the stock OpenROAD flow on its own. No layout of the whole macro exists,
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
     - 1.08 to 1.32 V. The benches feed the sequencer's output stages from a second source at the same voltage.
   * - IREF
     - input
     - 10 uA reference current into the macro. The pin is the NB net, so the current flows straight into the
       bias diode. The power-down current below is measured with IREF cut. Power-down with IREF flowing was not
       simulated.
   * - PD
     - input
     - High cuts the bias and the ladder, opens every pair's header and resets the sequencer, which clears KEY,
       VALID and FAULT.
   * - VSEL0, VSEL1
     - input
     - Coupling code 0 to 3, Vres at 0.90, 0.93, 0.96 and 1.0 VDD. All figures below are at code 0 unless a
       code is named. The benches hold the code static.
   * - CLK
     - input
     - 50 MHz sequencer clock.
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
schematic, with the times measured in the six macro runs of the CI run of f0f953c (two mismatch draws at each
corner).

#. PD falls. The bias and the ladder start, and the sequencer leaves reset two clocks later.
#. The bias settles within 1% of its final value in 0.47 to 0.78 us.
#. 45 clocks (0.9 us) after PD falls, EN of pair 0 rises. Its header closes and its comparator outputs are
   released. About 30 ns later a local delay releases the clamps, latches and sampler of both oscillators on one
   edge.
#. TICK toggles once for each completed arbitration, so once per oscillator period. The sequencer counts TICK
   edges through a two-flop synchroniser, lets 16 cycles pass for lock, samples BIT on the next seven edges and
   stores the majority.
#. EN falls, and after a gap of two clocks the next pair is enabled. One pair window, lock and vote included,
   lasted 1.00 to 1.06 us.
#. After pair 7 all pairs are off, KEY is held and VALID rises, 9.07 to 9.49 us after PD fell.

If a pair gives no TICK edge for 60 clocks (1.2 us), its bit is stored as 0, FAULT is set and the sequence goes
on. KEY does not change again until PD rises.

With IREF cut while PD is low, no oscillator runs. In the whole macro at tt (T, D: ``make fault-run``, a design
run of a376cc0's circuits with the fault bench that saves the enables, about 14 minutes on one thread) each pair
stalled for 1.1996 to 1.2003 us, the 60 clocks, every bit was stored as 0, FAULT rose, and VALID rose 10.766 us
after PD fell with KEY 00000000. This run is outside CI.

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

- CI, the CI run of commit a198ff8 on a clean clone, ``signoff run`` of the macro configuration. It ended
  SIGNOFF PASS. Its transistor figures equal those of the CI runs of adae971 and f0f953c, whose circuits are
  the same, and its model figures equal the design runs of the model bench on the same work.
- CI core, the same CI run, ``signoff run`` of the pair core configuration. It ended SIGNOFF PASS.
- Sweep, the frequency sweep made for this datasheet (section Plots and how they were made).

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
     - 24.61 (ss_cold)
     - 25.09
     - 25.41 (ff_hot)
     - 20 to 30
     - MHz
     - T
     - CI
   * - Frequency, 32 seeds
     - tt
     - 24.64
     - 24.99 (median)
     - 25.63
     -
     - MHz
     - T
     - CI
   * - Frequency, mismatch off
     - tt devices, -40 to 125 C, 1.08 to 1.32 V
     - 23.498 (1.32 V)
     - 25.09
     - 27.38 (125 C, 1.08 V)
     - 20 to 30
     - MHz
     - T
     - Sweep
   * - Active current, one pair running
     - tt and ff_hot
     -
     - 196.5
     - 229.6 (ff_hot)
     - 300 at tt
     - uA
     - T
     - CI
   * - Power-down current, IREF cut
     - tt and ff_hot
     -
     - 0.0040
     - 1.178 (ff_hot)
     - 5 at ff_hot
     - uA
     - T
     - CI
   * - Bias settling to 1% after PD release
     - 6 macro runs
     - 0.472 (ss_cold)
     - 0.574
     - 0.782 (ff_hot)
     - 1
     - us
     - T
     - CI
   * - Pair window, lock and vote included
     - 6 macro runs, longest of each
     - 1.000 (ff_hot)
     - 1.020
     - 1.060 (ss_cold)
     - 1.1
     - us
     - T
     - CI
   * - Wake-up, PD release to VALID
     - 6 macro runs
     - 9.066 (ff_hot)
     - 9.186 to 9.286
     - 9.486 (ss_cold)
     - 10
     - us
     - T
     - CI
   * - Word errors (KEY against each pair's own decision), VALID raised with the word held
     - 6 macro runs
     - 0
     - 0
     - 1 (ss_cold, not judged)
     - 0 at tt
     -
     - T
     - CI
   * - Lead sigma of A over B
     - tt, 32 seeds
     -
     - 434.3
     -
     - no limit
     - ps
     - T
     - CI
   * - Systematic lead, mismatch off
     - three corners
     - 5.16 (ff_hot)
     - 7.30
     - 12.26 (ss_cold)
     - 1000 (stretch)
     - ps
     - T
     - CI
   * - Systematic lead over lead sigma
     - three corners
     -
     -
     - 0.0282
     - 0.15
     -
     - T
     - CI
   * - Systematic lead, mismatch off
     - tt devices, -40 to 125 C, 1.08 to 1.32 V
     - 2.80
     - 7.30
     - 34.29 (90 C, 1.08 V)
     -
     - ps
     - T
     - Sweep
   * - Ones over 32 seeds
     - tt
     -
     - 18
     -
     - 10 to 22
     - of 32
     - T
     - CI
   * - Flipped bits against 27 C and 1.2 V, 32 seeds
     - tt devices, -40 and 125 C, 1.08 and 1.32 V
     - 0
     -
     - 2 (125 C, both supplies)
     - 2
     - of 32
     - T
     - CI
   * - Flipped share
     - same
     - 0
     -
     - 6.25%, missed
     - 3% (stretch)
     -
     - T
     - CI
   * - Flipped bits over temperature and supply, worst condition
     - 1,000 chips, three corners, code 0
     - 5.31 (ss_cold)
     - 5.68
     - 8.28 (ff_hot), missed
     - 3 (stretch)
     - \%
     - M
     - CI
   * - Flip budget, drift and voted errors, worst Vres code
     - 1,000 chips, three corners, codes 0 to 3
     - 6.22 (ss_cold)
     - 6.73
     - 8.95 (ff_hot), missed
     - 6 (stretch)
     - \%
     - M
     - CI
   * - Uniqueness, mean pairwise Hamming distance
     - 1,000 chips of 16 macros
     - 49.974 (ss_cold)
     - 49.988
     - 49.996 (ff_hot)
     - 45 to 55
     - \%
     - M
     - CI
   * - Bit error rate after the vote of seven
     - 1,000 chips, with the jitter estimate
     - 3.6e-3 (ss_cold)
     - 4.8e-3
     - 6.6e-3 (ff_hot), missed
     - 1e-4 (stretch)
     -
     - M
     - CI
   * - Weak pairs, lead under twice the jitter
     - 1,000 chips
     - 3.9 (ss_cold)
     - 5.2
     - 7.2 (ff_hot)
     -
     - \%
     - M
     - CI
   * - Lead per unit threshold mismatch, model against transistors
     - three corners
     - 5.66 (tt)
     - 5.66
     - 12.38 (ff_hot)
     - 20
     - \%
     - M, T
     - CI
   * - Lead jitter per sample, estimate from .noise
     - three corners
     - 13.9 (ss_cold)
     - 14.3
     - 18.0 (ff_hot)
     -
     - ps
     - M
     - CI
   * - Mismatch budget, comparator input pairs' share of the summed group variance
     - 27 C, 1.2 V and 125 C, 1.08 V, 4 seeds
     - 39 (125 C, 1.08 V)
     - 49
     -
     - 85 (plan), missed
     - \%
     - T, schematic core
     - D
   * - Vres codes that lock a pair 38 mV apart (about 6.3 sigma) within 16 cycles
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
     - tt and ff_hot
     -
     - 0.0004
     - 0.026 (ff_hot)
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

- The current bench runs at tt and ff_hot only. The specification's active-current row is at tt and its
  power-down row at ff_hot, so the active current at ff_hot (229.6 uA) and the power-down current at tt
  (4.0 nA) are printed by the same runs but not judged.
- The first mismatch draw of the macro runs gave KEY 79 at every corner. The second gave 110 at tt and ff_hot
  and 46 at ss_cold, where its pair 6 has a lead under the arbiter's resolution: its BIT toggled every cycle,
  the vote stored 0 and the last BIT read 1, which is the one word error at ss_cold. Row function_typ judges the
  word at tt only.
- The lead sigma is known at code 0 and tt only. A sigma for each Vres code was not run. The coupling bench gives
  the lead of a pair whose VHB sits 3.5% of VDD (38 mV at 1.08 V) below VHA, for every code, in the table below.
- The mismatch budget comes from a design run of the budget bench on the schematic core with the present
  cells, seeds 1 to 4, at 27 C, 1.2 V and 125 C, 1.08 V only, for five groups. The 85% is the target of the design plan, not a
  limit of the specification.
- The model's figures are taken from block runs at each corner, and what it leaves out is listed in the
  design notes, section Model. Its jitter is an estimate from ``.noise``, because ngspice has no periodic
  noise analysis and its devices are silent in transient. Its flips come from the drift of the weights alone.

Coupling codes
--------------

Lead of A over B with VHB 38 mV below VHA, at -40 C and 1.08 V (coupling bench, T, CI). All four codes locked
within 16 cycles at all three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Code
     - Vres (share of VDD)
     - tt devices (ns)
     - ss devices (ns)
     - ff devices (ns)
   * - 0
     - 0.90
     - -3.12
     - -4.33
     - -2.37
   * - 1
     - 0.93
     - -2.45
     - -3.24
     - -1.92
   * - 2
     - 0.96
     - -2.00
     - -2.57
     - -1.58
   * - 3
     - 1.0
     - -1.65
     - -2.11
     - -1.32

Flipped bits
------------

The flips bench runs one pair with its own mismatch draw first at 27 C and 1.2 V, then at the row's temperature
and supply, and compares the two bits. The specification's limit is 2 of 32 at each of the four conditions.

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
     - 30
     - 10
   * - 125 C, 1.08 V
     - 2 of 32
     - 14, 20
     - 59, 36
   * - 125 C, 1.32 V
     - 2 of 32
     - 14, 20
     - 59, 36

The flipped seeds are the three with the smallest reference lead (10, 36 and 59 ps). At -40 C and
1.32 V seed 30 goes to -42 ps. At 125 C and 1.08 V seeds 14 and 20 go to -317 and -167 ps, and at 125 C and
1.32 V to +4 and -4 ps, where seed 14 keeps its sign but reads the other bit, at a lead near the arbiter's
offset sigma of 2.2 ps (sampler block bench, design run). Pairs of small lead do not hold their sign, because
the weights of the mismatch groups still move with temperature and supply, but no pair of larger lead flips.
Two conditions sit exactly at the limit, and 2 of 32 is a small sample: its 95% interval for the true share
is 0.8 to 21%.

.. image:: flips_leads.png

Reference leads of the 32 seeds (bars) and the seeds flipped at each condition (crosses), drawn by
``doc/plots.py`` from the flips runs of the CI run of adae971 (T), equal to those of the CI run of f0f953c and
to the design runs made before it.

Frequency over temperature and supply
-------------------------------------

.. image:: frequency_temperature.png

Drawn by ``doc/plots.py`` from the Sweep (T, tt devices, lines) and from the bits runs of the CI run of adae971
at its three corners (T, squares).

With tt devices the frequency stays inside the specification's 20 to 30 MHz over the whole range, but at 1.32 V
it is 23.50 to 23.57 MHz from -40 to 125 C, just under the 23.5 MHz that the pair window needs from -40 to 27 C
(Sweep).
The macro was not run at tt with 1.32 V. Scaling the pair windows of the tt macro runs with frequency gives
about 1.09 us there and a wake-up of about 9.9 us, which is an estimate near the specification's limits, not a
measurement. It stands on the pending list under crossings.

Mismatch budget
---------------

.. image:: mismatch_budget.png

Drawn by ``doc/plots.py`` from the output of the budget bench (D, schematic core, seeds 1 to 4, the present
cells, five groups, every run finished).

The budget bench switches mismatch off for every device outside one group and runs the pair for fixed seeds.
The plot gives each group's share of the summed lead variance at 27 C and 1.2 V and at 125 C and 1.08 V, where
the flips were worst. The comparator input pairs hold 0.49 and 0.39 against the planned 0.85, and the comparator
loads and gain stage 0.51 and 0.58. With four seeds each sigma is known to about 35%, so the plot shows the
direction more than the shares. Between the two conditions the input pairs' lead grows 3.0 times and the
loads' 3.6 times, and the tails and output logic and the latches grow eight to tenfold, but from leads of under
30 ps. Pairs of small lead can therefore still change sign.

Hamming distances of the model's chips
--------------------------------------

.. image:: model_hamming.png

Drawn by ``doc/plots.py`` from the ``hamming.json`` that the model bench writes at each corner (M, design runs
of the model bench on the work of a198ff8 through ``signoff sim``, whose figures equal those of the CI run of
a198ff8). Solid: the distance between every two of the 1,000 chips of 128 bits at 27 C and 1.2 V, centred on
50%. Dashed: each chip at 27 C and 1.2 V against itself at the four flips conditions, 3.9% of the bits on
average at tt and 18 bits at most, 5.2% and 22 bits at ff_hot. Both come from the drift of the weights alone, without
noise.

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
     - 0.0956
     - 0
     - CI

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

The CI run of a198ff8 ended SIGNOFF PASS for both configurations. The stretch rows stay missed, and the items
of the pending list of the sign-off configuration are:

- Flip budget. Drift and voted errors together, for each Vres code, come to 6.16 to 6.73% at tt, 5.67 to 6.22%
  at ss_cold and 8.92 to 8.95% at ff_hot, against the main figure of 6%. Voted noise takes only 0.36 to 0.78%;
  the drift of the leads through zero is the larger part (M, design runs, design notes section Flip budget).
- Wide seed record and headroom inside the pair. A draw of 32 seeds meets the flips row only on the CI seeds:
  13 of 128 flipped at 125 C and 1.08 V over the CI draw and three unseen draws, and the comparators' operating
  points inside the pair, behind its header, have no bench yet (Design review, D1 and D2).
- Flipped bits are met at 0, 1, 2 and 2 of 32, two conditions at the limit. The stretch rows of 3%
  (transistors and model) are missed.
- The planted layout fault cannot be aimed at the goal on the systematic lead, because signoff refuses a fault
  aimed at a goal. It is caught by the core's ramp-skew row instead.
- Mismatch budget. The comparator input pairs hold less of the lead variance than the planned 85%.
- Convergence. Every transient of the CI run finished at ``trtol=0.2``, but a larger truncation error stops
  pair transients at comparator trips (5 of 6 tt seeds at ``trtol=0.5``). The operating point of a pair behind
  its open header is ill-conditioned, so every pair deck starts from zero.
- CI time. The CI run took 93 minutes on 8 cores (with design runs beside it for part of the time) and 621
  CPU-minutes, against the specification's aim of 30 minutes and the first cut's review's 45 minutes and 200
  CPU-minutes.
- Crossings (design runs of the pair bench, outside CI). With ss devices, wcs passives, 1.32 V and -40 C the pair
  runs at 21.76 MHz, under the 23.5 MHz that the pair window needs, and with tt devices at 1.32 V at 23.50 to 23.57 MHz,
  just under that bound from -40 to 27 C.
  With ff devices, bcs passives, 1.08 V and 125 C it runs at 29.70 MHz, inside the window. The macro was not run
  at any crossing.

Plots and how they were made
----------------------------

The plots other than the pair core are drawn by ``doc/plots.py`` (``make datasheet-plots``) from a sign-off
build folder, the frequency sweep below and the budget bench's output (``make budget``). The pair core plot comes
from the layout script.

The sweep ran the bits bench at tt with mismatch off, at six temperatures and three supplies, on the cells of
commit f0f953c with the core's layout of its CI run. Its point at 27 C and 1.2 V gave 25.0876 MHz and 7.2984 ps,
equal to the CI run's tt figures. The 18 runs took about 3.5 minutes on four cores; ``make datasheet-plots``
runs them on two.

::

   signoff sim signoff/wetmark.toml bits --corner tt --samples 0 \
       --at temp=-40,-10,27,60,90,125 --at vdd=1.08,1.2,1.32 -j 2 --out build/datasheet_sweep
   python3 doc/plots.py build/signoff/wetmark build/datasheet_sweep build/budget [MODEL_BUILD]

MODEL_BUILD is a sign-off build folder whose model runs wrote ``hamming.json``; it defaults to the first
argument. The Hamming plot here used the three ``signoff sim`` runs of the model bench named above, put side by
side in one folder. The script needs matplotlib.
