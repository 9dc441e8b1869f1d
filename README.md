# Wetmark

Wetmark is an 8-bit chip-identity macro for IHP SG13G2. It holds eight pairs of coupled relaxation
oscillators. Both oscillators of a pair are released together from VSS, a triode nMOS between their capacitors
locks them in phase, and the small lead that mismatch leaves decides the bit. A SystemVerilog sequencer reads
the pairs one after another, votes over seven samples of each, and raises VALID with the word. There is no trim,
so every figure is untrimmed.

```
 IREF ──► bias ──NB─────────────────┬────────────┬── ... ──┐
 PD  ───► (power-down)              │            │         │
 VSEL[1:0] ─► ladder ──VL,VH,VRES───┤            │         │
                                  pair0        pair1  ... pair7
                                  │ BIT,TICK     │         │
 CLK ──► sequencer ◄──────────────┴────────────┴── ... ──┘
          ▲ │ EN[7:0] ──────────────► pairs
          │ └─► KEY[7:0], VALID, FAULT
 PD ───► logic switch ──VDDL, PDL (reset); clamps EN, KEY, VALID, FAULT low in power-down

 pair = supply header (closed while EN is high), release delay, isolation of BIT and TICK
        + core (2 x 0.30 pF cap_cmim in common centroid, 10 uA charge and discharge mirrors
                in interdigitated fingers, coupler nMOS, clamps), drawn and extracted
        + per oscillator: comp_lo, comp_hi, latch
        + sampler (symmetric NAND arbiter, BIT hold latch, TICK toggle)
```

## Results

The table condenses `spec/table.md` of the CI run of 9502f3f (section Runs), which ended SIGNOFF PASS for the
macro's configuration, with its three planted faults caught, and for the pair core's configuration. T marks
transistor figures, with the pair core extracted from its layout and every other block as its schematic
(signoff prints "schematic" because most blocks are). M marks the Python model. Each margin is taken against
the limit that binds. Stretch rows gate nothing. Every pair's mismatch draw is that of the CI runs of 231125c to
c8d9125. The sign-off's transient decks now solve with KLU, whose round-off moved the pair benches' leads a
little: one more seed flipped, at a lead under the arbiter's resolution (0.55 ps, sample 8 at -40 C, 1.32 V), and
lead_alternation, a difference of two leads of a few picoseconds, went from 0.138 to 0.341 ps, and the other
transistor figures moved in their last digits or not at all. The model's decks keep Sparse 1.3, and its figures
are those of c8d9125.

| Row | Figure | Limit | Worst (where) | Margin |
|---|---|---|---|---|
| wakeup | PD release to VALID, whole macro with sequencer (T) | 10 us | 9.306 us (ss_cold, draw 2) | 0.69 us |
| pair_time | longest pair window, lock and vote included (T) | 1.1 us | 1.020 us (ss_cold, draw 2) | 0.080 us |
| frequency | locked pair, mismatch off (T) | 20 to 30 MHz, 23.5 binds | 25.61 (ss_cold) to 26.56 MHz (ff_hot) | 2.11 MHz over 23.5 |
| bias_settle | PD release to bias within 1% (T) | 1 us, 0.9 binds | 0.782 us (ff_hot) | 0.12 us before the first EN |
| function | VALID raised with the word held (T) | 1 | 1 in all six runs | met |
| function_typ | word bits that differ from the pairs' own decisions, tt (T) | 0 | 0 | met |
| flips | flipped of 32 seeds at -40 and 125 C, 1.08 and 1.32 V (T) | 2 of 32 | 1 of 32 (-40 C at 1.32 V, 125 C at both supplies) on the CI draw; 3 and 4 of 32 on draw 777 at 125 C, 1.08 and 1.32 V | met on the CI draw only, missed on draw 777 |
| ones | ones of the 32 seeds at tt (T) | 10 to 22 | 16 | 6 of 32 |
| lead_sigma | lead sigma at tt, 32 seeds (T) | none | 409.2 ps | |
| lead_systematic | lead with mismatch off (T, extracted core) | 0.15 sigma binds, 1000 ps (stretch) | 15.7 ps (ss_cold), 0.038 sigma | 45.7 ps under 61.4 ps |
| pd_current | power-down, IREF cut, ff_hot, whole macro with the routed sequencer, CLK stopped and running (T) | 5 uA | 2.268 uA | 2.73 uA |
| active_current | one pair running, tt, whole macro with the routed sequencer (T) | 300 uA | 267.5 uA | 32.5 uA |
| uniqueness | mean pairwise Hamming distance, 1,000 chips of 16 macros (M) | 45 to 55% | 49.984% (ss_cold) | 4.98 points |
| model_agreement | lead per mV, model against transistors | 20% | 6.72% (ff_hot) | 13.3 points |
| lock_cold | Vres codes that lock a 5.4 sigma pair at -40 C, 1.08 V (T) | 4 of 4 | 4 at every corner | at its limit |
| startup | initial states from which a pair fails to lock (T) | 0 | 0 of 8 at every corner | met |
| pd_clock_running | power-down as above with CLK running at 50 MHz (T) | 5 uA | 2.268 uA | 2.73 uA |
| idle_outputs | highest BIT or TICK level of an idle pair (T) | 60 mV | 0.076 mV (tt) | 59.92 mV |
| headroom_corners | least distance from triode of comparator input pairs and tails, in the pair, mismatch off (T) | 50 mV | 64.18 mV (ss_cold) | 14.2 mV |
| headroom_in_pair | the same, 32 seeds at the four flips conditions (T) | 50 mV | 72.98 mV (125 C, 1.08 V, seed 28) | 23.0 mV |
| thresholds_corners | VH and VL off their taps at the trips, mismatch off (T) | 5 mV | 3.82 mV (ff_hot) | 1.18 mV |
| thresholds_in_pair | the same, 32 seeds at the four flips conditions (T) | 5 mV | 3.97 mV (-40 C, 1.32 V, seed 1) | 1.03 mV |
| lead_alternation | lead of even against odd cycles, mismatch off (T) | 1 ps | 0.341 ps (ss_cold) | 0.66 ps |
| sequencer_bench | failed checks of the self-checking bench around the model | 0 | 0 | met |
| sequencer_reset | outputs unknown after reset in Icarus | 0 | 0 | met |
| flow_violations | DRC, routing and antenna violations of the routed sequencer | 0 | 0 | met |
| flow_slack | worst setup or hold slack, slow and fast, 5% derate | 0 ns | 0.0939 ns | 0.0939 ns |
| flips_tight (stretch) | flipped share (T) | 3% | 3.125% (1 of 32) | missed by 1 of 32 |
| flips_corners (stretch) | flipped bits over temperature and supply (M) | 3% | 5.79% (ff_hot) | missed by 2.79 points |
| ber_voted (stretch) | bit error rate after the vote of seven (M) | 1e-4 | 6.2e-3 (ff_hot) | missed, 62 times |
| flip_budget (stretch) | flips plus voted errors, worst Vres code (M) | 6% | 7.49% (tt) | missed by 1.49 points |

- The frequency must reach 23.5 MHz, because the 1.1 us pair window needs it. At tt with 1.32 V the sweep
  gave 23.63 MHz at its lowest on the cells of 801720b, before the stiffer ladder and the idle pairs' loads,
  which raise the frequency about 1.4%. The slow crossing runs at 22.06 MHz (1.44 MHz under), and the whole
  macro there takes 1.140 us a pair and 10.286 us to VALID, over both limits (crossings, outside CI).
- The bias must settle before the 45-clock wait enables pair 0 (0.9 us).
- lead_systematic binds through the goal of 0.15 times lead_sigma (61.4 ps), not through its 1000 ps.
- Word errors are counted at every corner, judged at tt only. The CI run counted none.
- The flips row is met on the CI draw of 32 seeds only. Draw 777 flips 1, 2, 3 and 4 of 32 at (-40 C, 1.08 V),
  (-40 C, 1.32 V), (125 C, 1.08 V) and (125 C, 1.32 V) (T, design runs on 375fe3c and b048582, same circuits),
  so the row is not met by the design as a whole (flips_wide). Draw 101 flips 0, 1, 0 and 0 of 32 (T, design
  runs on b048582). `make flips-wide` judges the
  row on draws 777, 101, 202 and 303, each on its own. Three attempts at the turning of the leads were not kept
  (design failures).
- Draws 202 and 303 were last run on the comparators before the sampler's input buffers came back (616f3a2),
  at most 2 of 32 each at every condition. They were not rerun on this head.
- pd_current and active_current are those of the whole macro: the analog cell, the logic switch and the flow's
  routed sequencer on the kit's cell netlists with its SPEF capacitance. pd_current is printed twice, with CLK
  stopped and with CLK at 50 MHz, and both are judged, so CLK may run in power-down. The active run starts with
  the sequencer held at the last clock of its bias wait (design notes, Sequencer supply and clock).
- model_agreement is met through two errors that cancel: the model lacks the core's A-to-B capacitances and
  is otherwise 9 to 18% weak (design notes).
- Without the sampler's input buffers (a7eeb93, to save CPU time) CI missed function_typ, with one word bit at
  tt (draw 2) against its pair's own decision, and model_agreement, 20.4% at ff_hot. The buffers are back.

## Technique

- In-phase release. While EN is low the pair is unpowered behind its header, both caps are clamped to VSS and
  both latches are held in discharge. About 30 ns after EN a local delay releases the clamps, latches and
  sampler of both oscillators on one edge, so the lead grows as mismatch sets it, never through an unlocked state.
- Threshold-dominated mismatch, as the aim. The comparators' input pairs (5 um2 in comp_lo, 6 um2 in comp_hi)
  are meant to set the lead. The budget shows that they hold only about half of its variance, with the loads and
  gain stages close behind (design notes, section Mismatch budget).
- Headroom inside the pair. Every comparator input pair and tail stays 50 mV or more out of triode at its trip,
  behind the pair's header, at the three corners and the four flips conditions.
- Thresholds that hold still. comp_hi's reference gate moves about 25 fC on VH each cycle, so VH carries
  6.5 pF, VL 1.9 pF and the string 30 uA, which keeps both within 5 mV of their taps at every trip.
- Symmetric arbiter. The sampler is a cross-coupled NAND mutex with a metastability filter, armed only after
  both requests have been high and then both low, so the release is never arbitrated. TICK toggles only on a
  completed arbitration, so a dead oscillator stops TICK, and the sequencer stores 0 and sets FAULT. QA and QB
  drive only two equal inverters, because the mutex's kickback follows the winner and, with mismatch off, made
  the lead take turns by up to 4.9 ps.
- Coupling. Vres is a fixed share of VDD, so the coupling per cycle changes about three times over temperature
  and supply and turns comp_lo's weight against comp_hi's. A Vres servo on a replica that spans the ramp holds
  it in design runs but is not in the macro yet (coupling_window; design notes, Coupling per cycle).
- Sequencer on a switched rail. A header of two pMOS in series cuts the sequencer's supply (VDDL) in
  power-down, clamps hold its outputs low there, and its reset holds until VDDL is up. Only the pair being read
  is synchronised, and the registers that change once a window run on a gated clock, so the routed sequencer
  draws about 43 uA clocked at tt (design run) and nothing in power-down, with CLK running or not.
- The MIM is 0.30 pF per oscillator, below the specification's "about 0.5 pF", because a larger MIM takes the
  pair under the 23.5 MHz that the pair window needs (Design review, D3).

## Ports

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current into the macro |
| PD | input | power-down, high cuts the bias, the ladder, every pair and the sequencer's supply, and clears KEY, VALID and FAULT |
| VSEL0, VSEL1 | input | Vres code, 0 to 3, Vres at 0.90, 0.93, 0.96 and 1.0 VDD |
| CLK | input | 50 MHz sequencer clock, may run in power-down |
| KEY[7:0] | output | the word, held from VALID until PD |
| VALID | output | all eight pairs read |
| FAULT | output | a pair gave no TICK for 60 clocks, its bit reads 0 |

## Use

On a fresh machine of this project's kind, from the project root:

```
make setup
make macro
```

`make setup` installs the Python packages. `make macro` builds the sequencer for d_cosim and the pair core's
layout, runs the whole macro at tt with two mismatch draws from PD release to VALID, and prints KEY and the
wake-up time (86 to 92 minutes a draw on one thread in the CI run of 9502f3f). `make check` runs pytest, the
sequencer's Icarus tests and `signoff run` on both configurations, and prints `signoff/pending`. `.ci/run`
installs what it needs, calls `make check` and prints its wall and CPU time. Longer records are make targets outside CI:
`fault-run`, `flips-wide` (judged per draw, with `FLIPS_AT` and `FLIPS_SEEDS` to pick conditions and draws), `crossings`, `crossings-macro`,
`coupling-steps`, `budget` and `datasheet-plots`.

The machine image provides ngspice 45 with d_cosim, Icarus Verilog 13, KLayout, the OpenROAD flow scripts with
the ihp-sg13g2 platform, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
Only SIGNOFF PASS from `signoff run` is a sign-off.

## Pair core layout

`layout/pair_core.py` draws the `core` cell from the kit's PCells (`make layout`): four 7.05 um MIM units per
node in an ABBA/BAAB array ringed by dummies, interdigitated mirrors with end dummies, the coupler on the axis
and CAPA and CAPB as mirror images on TopMetal2. `signoff/pair_core.toml` judges the cell alone (DRC, LVS,
capacitance-only extraction, ramp skew), and every bench of `signoff/wetmark.toml` simulates the extracted core.
`layout/rules.py` checks LU.b and the wide-metal spacing (`make layout-rules`).

![Drawn pair core](doc/pair_core.png)

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `pair.sp` and `wetmark.sp` |
| `layout/` | the pair core's layout script, its own rule check and its plot |
| `benches/` | ngspice decks of the sign-off benches, block benches under `benches/blocks/` |
| `rtl/`, `flow/` | the sequencer, its d_cosim wrapper and its OpenROAD flow |
| `wetmark/` | measurement code and the model |
| `tests/` | pytest cases, the sequencer's Icarus tests and the planted faults |
| `signoff/` | both configurations, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review and design failures |

## Run times

The CI run of 9502f3f, on a clean clone and alone on the machine with an empty HOME, ended SIGNOFF PASS for both
configurations and took 107 minutes on 8 cores and 810 CPU-minutes, as printed by `.ci/run`: 99 minutes of spec
check and 6.7 minutes of planted faults. It ran on a slower day than the CI run of c8d9125 (106 minutes and 780
CPU-minutes for more work): its macro runs took 86 to 92 minutes each against 71 to 77, and a flips transient
about 60 s against 48 s. The work is less: each seed's 27 C run is simulated once for its four flips
conditions and its bits run at typical (160 flips transients against 256, and 3 bits runs against 35), and the
transient decks solve with KLU, which took 0.90 of the time of the macro deck, 0.75 of the current bench's active
run and 0.89 of the bits deck in design runs side by side (design notes, section Simulation time). Before this
change the same circuits took 92 minutes on CI's machine at a72c942 and 110 minutes at c45a2b2, and did
not finish within CI's 120 minutes at c51b9ad, b048582 and 6fb4f56. Every run is over the 720 CPU-minutes that CI may take (ci_time),
and the specification aims at 30 minutes.

The macro runs set the length. Each evaluates about 1,700 PSP devices at about 6,000 time points a microsecond
through eight pair windows. The flips runs on the two cores beside them end before them, and the current bench's
active run, queued after them in the specification's row order, and the start-up bench end the spec check a few
minutes after the macros. The macro bench's time-out is 180 minutes, so that a slower machine still gives a
verdict. Each bench's time is in the design notes (section Simulation time).

## Open

CI prints `signoff/pending`, which lists every open item with its reason: the stretch rows, the turning of the
leads and the flips row on draws other than CI's (flips_wide), the coupling window, the lock row at the weakest coupling, the mirrors' headroom,
an integrator's views, the mismatch budget, convergence, CI time,
the crossings and fault_layout_goal.

## Glossary

- Lead: the time by which oscillator A's latch output rises ahead of B's in the locked pair, averaged over the
  last four cycles. Its sign is the bit.
- Vres code: the value of VSEL[1:0], which picks the coupler's gate voltage Vres from the ladder and so sets
  the coupling.
- Coupling per cycle (alpha): 2 g T / C, with g the coupler's mean conductance over the locked cycle, T the
  period and C a cap node. comp_lo's offsets count cosh(alpha/2) times comp_hi's in the lead.
- Flips condition: one of the four points (-40 and 125 C, each at 1.08 and 1.32 V) at which a pair's bit is
  compared with its own bit at 27 C and 1.2 V.
- Stretch row: a row of the specification that is printed with its figure but gates nothing.
- Crossing: a corner outside CI with supply and temperature the other way round from the CI corners, such as
  ss devices and wcs passives at 1.32 V and -40 C (slow_high).
- Residual of the leads: what is left when a condition's leads are fitted as a + b times their 27 C leads, as
  an rms over the sigma of that condition's leads. Leads that only scale have none and cannot flip.

## Runs

Every figure above comes from one of these runs. Dates are those of the commits.

| run | commit | date | what it gave |
|---|---|---|---|
| CI run | 9502f3f | 2026-12-29 | SIGNOFF PASS on both configurations, clean clone, empty HOME, KLU and shared 27 C runs, 107 minutes, 810 CPU-minutes on a slower day |
| solver and benches | 6fb4f56 and 9502f3f | 2026-12-29 | KLU against Sparse 1.3 side by side at tt (macro deck to 2.5 us, current, bits), command benches against the decks they replace (seeds 1 and 2) |
| CI run | c8d9125 | 2026-12-28 | SIGNOFF PASS on both configurations, clean clone, empty HOME, same figures as a72c942, 106 minutes, 780 CPU-minutes |
| CI run | 8698769 | 2026-12-28 | SIGNOFF PASS on both configurations, clean clone, alone on a slower machine, same figures as a72c942, macro runs 132 to 140 minutes, 209 minutes, 1523 CPU-minutes |
| CI run | a72c942 | 2026-12-27 | SIGNOFF PASS on both configurations, clean clone, 114 minutes, 826 CPU-minutes |
| CI run, not green | 375fe3c | 2026-12-27 | clean clone: SIGNOFF FAIL (spec ERROR), the macro runs timed out at 120 minutes with design runs beside them on a slower machine; every other row as in a72c942, faults 3 of 3, pair core PASS; 219 minutes, 1275 CPU-minutes |
| earlier CI run | c45a2b2 | 2026-12-26 | SIGNOFF PASS on both configurations, clean clone, 97 minutes, 709 CPU-minutes |
| current, held start | a72c942 | 2026-12-27 | current deck at tt from PD release through the whole bias wait, 267.29 against 267.49 uA |
| CI run on record | a7eeb93 | 2026-12-26 | failed function_typ and model_agreement without the sampler's buffers; 80 minutes, 616 CPU-minutes |
| CI run before that | 231125c | 2026-12-26 | SIGNOFF PASS, same transistor figures, macro stop 11 us, 102 minutes, 785 CPU-minutes |
| without buffers | ace7bd3 | 2026-12-26 | flips on the CI seeds and bits, design runs |
| coupling bench | 3a89352 with the split | 2026-12-26 | `make coupling-steps`, alpha and w_lo/w_hi |
| Vres servo | 920958b (branch) | 2026-12-26 | coupling bench and flips draw 101 on the servo |
| sweep | 801720b | 2026-12-26 | bits bench at tt with mismatch off from -40 to 125 C and 1.08 to 1.32 V, 23.63 to 27.10 MHz |
| wide record | 616f3a2 | 2026-12-26 | `make flips-wide` on draws 101, 202 and 303, at most 2 of 32 a draw, 1, 3, 4 and 0 of 96 |
| draw 777 | 375fe3c | 2026-12-27 | flips bench, draw 777 at 125 C, 1.08 V, extracted core: 3 of 32, residual 0.142 |
| draws 777 and 101 | b048582 | 2026-12-28 | flips bench, extracted core: draw 777 1, 2 and 4 of 32 at its other three conditions, draw 101 0, 1, 0 and 0 of 32 |
| flips attempts | 375fe3c with changes | 2026-12-27 | comp_lo loads, discharge fingers and both, draw 777 at 125 C, 1.08 V (design failures) |
| fault run | 616f3a2 | 2026-12-26 | `make fault-run` at tt, VALID at 10.767 us with FAULT high and KEY 00000000 |
| crossings | 616f3a2 | 2026-12-26 | `make crossings`, 22.06, 29.40, 23.90 and 26.81 MHz at slow_high, fast_low, tt_wcs and tt_bcs |
| crossing macro | 3a89352 | 2026-12-26 | macro deck stopped at 11 us at the four crossings |
