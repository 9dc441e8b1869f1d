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
          │ EN[7:0] ──────────────► pairs
          └─► KEY[7:0], VALID, FAULT

 pair = supply header (closed while EN is high), release delay, isolation of BIT and TICK
        + core (2 x 0.30 pF cap_cmim in common centroid, 10 uA charge and discharge mirrors
                in interdigitated fingers, coupler nMOS, clamps), drawn and extracted
        + per oscillator: comp_lo, comp_hi, latch
        + sampler (symmetric NAND arbiter, BIT hold latch, TICK toggle)
```

## Results

The table condenses `spec/table.md` of the CI run (section Runs), which ended SIGNOFF PASS for the macro's
configuration, with its three planted faults caught, and for the pair core's configuration. T marks transistor
figures: the pair core is extracted from its layout, and every other block is its schematic with the kit's
junction areas and estimated wire loads (signoff prints "schematic" because most blocks are). M marks the
Python model, which takes its parameters from block runs at the same corner. Each margin is taken against the
limit that binds, which for three rows is not the row's own (notes below). Stretch rows gate nothing.

| Row | Figure | Limit | Worst (where) | Margin |
|---|---|---|---|---|
| wakeup | PD release to VALID, whole macro with sequencer (T) | 10 us | 9.447 us (ss_cold, draw 2) | 0.55 us |
| pair_time | longest pair window, lock and vote included (T) | 1.1 us | 1.040 us (ss_cold, draw 2) | 0.060 us |
| frequency | locked pair, mismatch off (T) | 20 to 30 MHz, 23.5 binds | 24.89 (ss_cold) to 25.50 MHz (ff_hot) | 1.39 MHz over 23.5 |
| bias_settle | PD release to bias within 1% (T) | 1 us, 0.9 binds | 0.782 us (ff_hot) | 0.12 us before the first EN |
| function | VALID raised with the word held (T) | 1 | 1 in all six runs | met |
| function_typ | word bits that differ from the pairs' own decisions, tt (T) | 0 | 0 | met |
| flips | flipped of 32 seeds at -40 and 125 C, 1.08 and 1.32 V (T) | 2 of 32 | 1 of 32 (125 C, both supplies) | 1 of 32 |
| ones | ones of the 32 seeds at tt (T) | 10 to 22 | 16 | 6 of 32 |
| lead_sigma | lead sigma at tt, 32 seeds (T) | none | 471.45 ps | |
| lead_systematic | lead with mismatch off (T, extracted core) | 0.15 sigma binds, 1000 ps (stretch) | 3.86 ps (tt), 0.0082 sigma | 66.9 ps under 70.7 ps |
| pd_current | power-down, IREF cut, ff_hot (T) | 5 uA | 2.050 uA | 2.95 uA |
| active_current | one pair running, tt (T) | 300 uA | 196.6 uA | 103 uA |
| uniqueness | mean pairwise Hamming distance, 1,000 chips of 16 macros (M) | 45 to 55% | 49.986% (ss_cold) | 4.99 points |
| model_agreement | lead per mV, model against transistors | 20% | 12.28% (ff_hot) | 7.72 points |
| lock_cold | Vres codes that lock a 5.4 sigma pair at -40 C, 1.08 V (T) | 4 of 4 | 4 at every corner | at its limit |
| startup | initial states from which a pair fails to lock (T) | 0 | 0 of 8 at every corner | met |
| idle_outputs | highest BIT or TICK level of an idle pair (T) | 60 mV | 0.026 mV (ff_hot) | 59.97 mV |
| headroom_corners | least distance from triode of comparator input pairs and tails, in the pair, mismatch off (T) | 50 mV | 66.98 mV (ss_cold) | 17.0 mV |
| headroom_in_pair | the same, 32 seeds at the four flips conditions (T) | 50 mV | 61.44 mV (125 C, 1.08 V, seed 2) | 11.4 mV |
| sequencer_bench | failed checks of the self-checking bench around the model | 0 | 0 | met |
| sequencer_reset | outputs unknown after reset in Icarus | 0 | 0 | met |
| flow_violations | DRC, routing and antenna violations of the routed sequencer | 0 | 0 | met |
| flow_slack | worst setup or hold slack, slow and fast, 5% derate | 0 ns | 0.0956 ns | 0.0956 ns |
| flips_tight (stretch) | flipped share (T) | 3% | 3.125% (1 of 32) | missed by 1 of 32 |
| flips_corners (stretch) | flipped bits over temperature and supply (M) | 3% | 8.48% (ff_hot) | missed by 5.48 points |
| ber_voted (stretch) | bit error rate after the vote of seven (M) | 1e-4 | 6.1e-3 (ff_hot) | missed, 61 times |
| flip_budget (stretch) | flips plus voted errors, worst Vres code (M) | 6% | 9.61% (ff_hot) | missed by 3.61 points |

- The frequency must reach 23.5 MHz, because the 1.1 us pair window needs it. At tt with 1.32 V the sweep
  gives 23.63 MHz at its lowest (0.13 MHz over). The slow crossing runs at 22.06 MHz (1.44 MHz under), and the
  macro there takes 1.140 us a pair and about 10.29 us to VALID, over both limits (crossings and slow-crossing
  runs, outside CI).
- The bias must settle before the sequencer's 45-clock wait ends and enables pair 0 (0.9 us).
- lead_systematic binds through the goal of 0.15 times lead_sigma (70.7 ps), not through its 1000 ps.
- Word errors are counted at every corner but judged at tt only. The CI run counted none. On earlier cells
  draw 2 at ss_cold had one, from a pair whose lead sits under the arbiter's resolution (datasheet, notes).
- The wide record flipped 1, 3, 4 and 0 of 96 at (-40 C, 1.08 V), (-40 C, 1.32 V), (125 C, 1.08 V) and
  (125 C, 1.32 V), within the specification's 6 of 96 but over the aim of 3 at 125 C and 1.08 V. The residual
  of the leads is 0.072, 0.185, 0.170 and 0.127 against 0.08 (flips_wide in the pending list).
- With IREF cut while PD is low (fault run, tt) every pair stalled for 1.1997 to 1.2004 us, its bit was stored
  as 0, FAULT rose, and VALID rose 10.767 us after PD release with KEY 00000000.

## Technique

- In-phase release. While EN is low the pair is unpowered behind its header, both caps are clamped to VSS and
  both latches are held in discharge. EN releases the comparators' outputs, and about 30 ns later a local delay
  releases the clamps, latches and sampler of both oscillators on one edge, so the lead grows in the direction
  that mismatch sets without passing through an unlocked state.
- Threshold-dominated mismatch, as the aim. The comparators' input pairs (5 um2 in comp_lo, 6 um2 in comp_hi)
  are meant to set the lead. The budget shows that they hold only about half of its variance, with the loads and
  gain stages close behind (design notes, section Mismatch budget).
- Headroom inside the pair. Every comparator input pair and tail stays 50 mV or more out of triode at its trip,
  behind the pair's header, at the three corners and the four flips conditions.
- Symmetric arbiter. The sampler is a cross-coupled NAND mutex with a metastability filter, armed only after
  both requests have been high and then both low, so the release is never arbitrated. TICK toggles only on a
  completed arbitration, so a dead oscillator stops TICK, and the sequencer stores 0 and sets FAULT.
- The MIM is 0.30 pF per oscillator, below the specification's "about 0.5 pF", because a larger MIM takes the
  pair under the 23.5 MHz that the pair window needs (Design review, D3).

## Ports

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current into the macro |
| PD | input | power-down, high cuts the bias, the ladder and every pair and resets the sequencer |
| VSEL0, VSEL1 | input | Vres code, 0 to 3, Vres at 0.90, 0.93, 0.96 and 1.0 VDD |
| CLK | input | 50 MHz sequencer clock |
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
wake-up time (55 to 63 minutes a draw on one thread in the CI run). `make check` runs the project's own tests
(pytest for the measurement code and the rule script, the sequencer's Icarus tests), then `signoff run` on
`signoff/wetmark.toml` and `signoff/pair_core.toml`, and prints `signoff/pending`. `.ci/run` installs what it
needs, calls `make check` and prints its wall and CPU time. Longer records are make targets outside CI:
`fault-run`, `flips-wide`, `crossings`, `budget` and `datasheet-plots`.

The machine image provides ngspice 45 with d_cosim, Icarus Verilog 13, KLayout, the OpenROAD flow scripts with
the ihp-sg13g2 platform, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
Only SIGNOFF PASS from `signoff run` is a sign-off.

## Pair core layout

`layout/pair_core.py` draws the `core` cell from the kit's PCells (`make layout`). The two MIMs are four
7.05 um units each in an ABBA/BAAB array ringed by dummy units, the mirrors are interdigitated with end
dummies, the coupler sits on the axis of symmetry, and CAPA and CAPB run as mirror images on TopMetal2.
`signoff/pair_core.toml` judges the cell alone (kit DRC, LVS, capacitance-only extraction and the ramp skew of
CAPA against CAPB), and `signoff/wetmark.toml` simulates the extracted core in every bench. `layout/rules.py`
checks LU.b and the wide-metal spacing on the GDS (`make layout-rules`).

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

The CI run took 81 minutes on 8 cores and 621 CPU-minutes, as printed by `.ci/run`, alone on the machine. Its
six macro runs took 55 to 63 minutes each and set the critical path. The specification aims at 30 minutes and
the first cut's review at 45 minutes and 200 CPU-minutes. With `trtol=0.2`, which the pair needs because
PSP 103 has no limiting, both are out of reach (ci_time). CI may not grow beyond the 720 CPU-minutes of the
clean-clone run. Each bench's time is in the design notes (section Simulation time).

## Open

CI prints `signoff/pending`, which lists every open item with its reason. The stretch rows flips_tight,
flips_corners, ber_voted and flip_budget are missed. The flips row is met on its CI seeds and the wide record
within 6 of 96, but the leads still turn (flips_wide). The items mismatch_budget, convergence, ci_time,
crossings and fault_layout_goal stay open as well. The design review gives each finding with its state.

## Glossary

- Lead: the time by which oscillator A's latch output rises ahead of B's in the locked pair, averaged over the
  last four cycles. Its sign is the bit.
- Vres code: the value of VSEL[1:0], which picks the coupler's gate voltage Vres from the ladder and so sets
  the coupling.
- Flips condition: one of the four points (-40 and 125 C, each at 1.08 and 1.32 V) at which a pair's bit is
  compared with its own bit at 27 C and 1.2 V.
- Stretch row: a row of the specification that is printed with its figure but gates nothing.
- Crossing: a corner outside CI that pairs process and passives with the supply and temperature the other way
  round from the CI corners, for example ss devices and wcs passives at 1.32 V and -40 C (slow_high).
- Residual of the leads: what is left when a condition's leads are fitted as a + b times their 27 C leads, as
  an rms over the sigma of that condition's leads. Leads that only scale have none and cannot flip.

## Runs

Every figure above comes from one of these runs. Dates are those of the commits.

| run | commit | date | what it gave |
|---|---|---|---|
| CI run | 0df76bd | 2026-12-26 | SIGNOFF PASS on both configurations from a clean clone in 81 minutes and 621 CPU-minutes, the results table and run times |
| earlier CI run | 801720b | 2026-12-26 | the same row figures in 80 minutes and 609 CPU-minutes, and the datasheet's flips and Hamming plots and model tables |
| sweep | 801720b | 2026-12-26 | bits bench at tt with mismatch off from -40 to 125 C and 1.08 to 1.32 V, 23.63 to 27.10 MHz |
| wide record | 616f3a2 | 2026-12-26 | `make flips-wide` on the present cells, 1, 3, 4 and 0 of 96 (draw 303 on this commit, draws 101 and 202 before it) |
| fault run | 616f3a2 | 2026-12-26 | `make fault-run` at tt, VALID at 10.767 us with FAULT high and KEY 00000000 |
| crossings | 616f3a2 | 2026-12-26 | `make crossings`, 22.06, 29.40, 23.90 and 26.81 MHz at slow_high, fast_low, tt_wcs and tt_bcs |
| slow-crossing macro | 3a89352 | 2026-12-26 | macro deck at slow_high with mismatch off, pair window 1.140 us and VALID about 10.29 us |
| clean clone | a376cc0 | 2026-12-25 | 94 minutes and 720 CPU-minutes on 8 cores, which caps CI's CPU time |
