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

The table is `spec/table.md` as `signoff run signoff/wetmark.toml` wrote it in the CI run of commit 0df76bd on
a clean clone (81 minutes on 8 cores, 621 CPU-minutes), with a margin column added. That run ended SIGNOFF PASS
for the macro's configuration, with its three planted faults caught, and SIGNOFF PASS for the pair core's
configuration. Transistor figures use the pair core extracted from its layout and every other block as its
schematic with the kit's junction areas and estimated wire loads. The status column says "schematic" because
most blocks are. Rows marked (model) come from the Python model, which takes its parameters from block runs at
the same corner. Stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| power-down release to valid, whole macro with sequencer (transistors) | at most 10 | 9.4465 | us | ss_cold sample 2 | 9.086 | 9.4465 | met on the schematic | 0.55 us under |
| share of 32 seeded pairs whose bit differs from its own value at 27 C and 1.2 V, 2 of 32 at most (transistors) | at most 0.0625 | 0.03125 |  | tt temp=125 vdd=1.08, mean of 32 samples | 0 | 0.03125 | met on the schematic | 1 of 32 under the limit |
| share of ones over the same 32 seeded pairs at typical, 10 to 22 of 32 (transistors) | at least 0.3125, at most 0.6875 | 0.5 |  | tt, mean of 32 samples | 0.5 | 0.5 | met on the schematic | 0.19 (6 of 32) inside either limit |
| sigma of the lead of oscillator A over B at typical, the scale of the goal lead_systematic_ratio (transistors) | no limit | 471.45 | ps | tt, sigma of 32 samples | 471.45 | 471.45 | measured on the schematic (stretch) | no limit |
| magnitude of the lead with mismatch off; binding through the goal lead_systematic_ratio (extracted layout) | at most 1000 | 3.8641 | ps | tt | 0.58656 | 3.8641 | met on the schematic (stretch) | 996 ps under |
| supply current in power-down with the reference input cut, taken from a transient (transistors) | at most 5 | 2.0495 | uA | ff_hot | 2.0495 | 2.0495 | met on the schematic | 2.95 uA under |
| supply current with one pair running (transistors) | at most 300 | 196.63 | uA | tt | 196.63 | 196.63 | met on the schematic | 103 uA under |
| mean pairwise Hamming distance over 1,000 chips of 16 macros (model) | at least 45, at most 55 | 49.986 | % | ss_cold | 49.986 | 49.995 | met on the schematic | 4.99 points over the lower limit |
| lead per unit threshold mismatch, model against transistors | at most 20 | 12.279 | % | ff_hot | 0.95803 | 12.279 | met on the schematic | 7.72 points under |
| bits of the sequencer's word that differ from the pair samplers' own decisions (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic | met, zero required |
| valid raised with all eight pairs read and the word held stable afterwards (transistors) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | met, one required |
| power-down release to bias within 1% of its final value (transistors) | at most 1 | 0.78208 | us | ff_hot sample 1 | 0.47199 | 0.78208 | met on the schematic | 0.22 us under |
| longest pair enable window, lock and vote included (transistors) | at most 1.1 | 1.0401 | us | ss_cold sample 2 | 0.99995 | 1.0401 | met on the schematic | 0.060 us under |
| oscillation frequency of a locked pair (transistors) | at least 20, at most 30 | 25.497 | MHz | ff_hot | 24.887 | 25.497 | met on the schematic | 4.50 MHz under the upper limit |
| Vres codes of four that lock a mismatched pair within 16 cycles (transistors) | at least 4 | 4 |  | tt temp=-40 vdd=1.08 | 4 | 4 | met on the schematic | met at its limit (all 4 codes) |
| initial states from which a pair fails to oscillate and lock (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | met, zero required |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | met, zero required |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | met, zero required |
| DRC, routing and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | met, zero required |
| worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0956 | ns | tt | 0.0956 | 0.0956 | met | 0.0956 ns over |
| flipped share of 3% or less (transistors) | at most 0.03 | 0.03125 |  | tt temp=125 vdd=1.08, mean of 32 samples | 0 | 0.03125 | missed on the schematic (stretch) | missed by 0.00125 (1 of 32 where 0 would meet it) |
| flipped bits over temperature and supply at every corner (model) | at most 3 | 8.4812 | % | ff_hot | 5.2188 | 8.4812 | missed on the schematic (stretch) | missed by 5.48 points |
| bit error rate after the vote of seven samples (model) | at most 0.0001 | 0.006139 |  | ff_hot | 0.0031927 | 0.006139 | missed on the schematic (stretch) | missed, 61 times the limit |
| highest BIT or TICK level of a pair whose EN is low, in operation and in power-down (transistors) | at most 60 | 0.025972 | mV | ff_hot | 8.5894e-05 | 0.025972 | met on the schematic | 59.97 mV under |
| least distance from triode of both comparators' input pairs and tails at their trips inside the pair, behind its header, 32 seeded pairs (transistors) | at least 50 | 61.443 | mV | tt temp=125 vdd=1.08 sample 2 | 61.443 | 231.16 | met on the schematic | 11.4 mV over |
| least distance from triode of both comparators' input pairs and tails at their trips inside the pair, mismatch off (transistors) | at least 50 | 66.983 | mV | ss_cold | 66.983 | 167.82 | met on the schematic | 17.0 mV over |
| flips over temperature and supply plus errors after the vote, at the worst Vres code, against the main figure (model) | at most 6 | 9.6102 | % | ff_hot | 7.0806 | 9.6102 | missed on the schematic (stretch) | missed by 3.61 points |

### Wide seed record

`make flips-wide` runs the flips bench on draws 101, 202 and 303 of 32 seeds that CI never runs (outside CI,
design runs of C9's cells, draw 303 on 616f3a2). Flipped of 96 at (-40 C, 1.08 V), (-40 C, 1.32 V), (125 C,
1.08 V) and (125 C, 1.32 V): 1, 3, 4 and 0, within the specification's 6 of 96 and over the aim of 3 at 125 C and
1.08 V. The residual of the leads against their 27 C leads is 0.072, 0.185, 0.170 and 0.127 of sigma, against
0.08 (flips_wide).

### Reference input cut

`make fault-run` runs the whole macro at tt with IREF cut while PD is low (bench fault of
`benches/longer.toml`, outside CI). No oscillator can run, so each pair must stall, have its bit stored as 0
after 60 clocks without a TICK edge, and set FAULT, and VALID must still rise.

Record of `make fault-run` on 616f3a2 (headroom sizes), a design run at tt, schematic with the extracted core,
about 12 minutes on one thread: VALID rose 10.767 us after PD release with FAULT high and KEY 00000000. Each
pair stalled 1.1997 to 1.2004 us (EN window), the 60 clocks at 50 MHz that the sequencer waits for a TICK edge.
The run is not part of CI and gates nothing.

## Technique

- In-phase release. While EN is low the pair is unpowered behind its header, both caps are clamped to VSS and
  both latches are held in discharge. EN releases the comparators' outputs, and about 30 ns later a local delay
  releases the clamps, latches and sampler of both oscillators on one edge. Both oscillators start their first
  ramp from VSS together, and the lead grows in the direction that mismatch sets without passing through an
  unlocked state.
- Threshold-dominated mismatch, as the aim. The comparators' input pairs (5 um2 at W/L 20 in comp_lo, 6 um2 at
  W/L 24 in comp_hi) are meant to set the lead. comp_lo's loads sit over 8 kOhm rppd source resistors, meant
  to cut their share of the offset, and the 10 uA mirrors are 30 um2 per side in four interdigitated fingers. The
  measured budget shows that the input pairs do not dominate yet: comp_lo's loads give 297 ps of lead sigma
  against 171 ps for its input pair (Design notes, section Mismatch budget).
- Headroom inside the pair. Every comparator input pair and tail stays 50 mV or more out of triode at its trip,
  behind the pair's header, at the three corners and the four flips conditions (rows headroom_corners and
  headroom_in_pair). comp_hi's loads of W/L 24 and a header of twice the width give its input pair the Vds that
  it lacked at 125 C (Design notes, section Comparators inside the pair).
- Symmetric arbiter. The sampler is a cross-coupled NAND mutex with a metastability filter and mirrored
  devices. It is armed only after both requests have been high and then both low, so the release, which raises
  both together, is never arbitrated.
- TICK toggles only on a completed arbitration, which needs both rising edges. A dead oscillator stops TICK,
  and the sequencer stores 0 and sets FAULT after 60 clocks without a TICK edge.
- The MIM is 0.30 pF per oscillator, below the specification's "about 0.5 pF". Each comparator-and-latch delay
  counts four times in the period, and a larger MIM takes the pair under the 23.5 MHz that the 1.1 us pair
  window needs (Design review, D3).

## Ports

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current into the macro |
| PD | input | power-down, high cuts the bias, the ladder and every pair and resets the sequencer |
| VSEL0, VSEL1 | input | coupling code, 0 to 3, Vres at 0.90, 0.93, 0.96 and 1.0 VDD |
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
wake-up time (two draws side by side, 56 to 63 minutes each on one thread in the CI run of adae971). `make check` runs the project's own tests
(pytest for the measurement code and the rule script, the sequencer's Icarus tests), then `signoff run` on
both configurations, `signoff/wetmark.toml` and `signoff/pair_core.toml`, and prints `signoff/pending`.
`.ci/run` installs what it needs, calls `make check` and prints its wall and CPU time. Longer records are make
targets outside CI: `fault-run`, `crossings`, `budget` and `datasheet-plots`.

The project needs these tools, which the machine image provides: ngspice 45 with d_cosim, Icarus Verilog 13,
KLayout, the OpenROAD flow scripts with the ihp-sg13g2 platform, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only SIGNOFF PASS from `signoff run` is a sign-off.

## Pair core layout

`layout/pair_core.py` draws the `core` cell from the kit's PCells (`make layout`). The two MIMs are four
7.05 um units each in an ABBA/BAAB array ringed by dummy units, the mirrors are interdigitated with end
dummies, the coupler sits on the axis of symmetry, and CAPA and CAPB run as mirror images on TopMetal2.
`signoff/pair_core.toml` judges the cell alone (kit DRC, LVS, capacitance-only extraction and the ramp skew of
CAPA against CAPB). `signoff/wetmark.toml` carries its layout, so every bench of the macro's configuration
simulates the extracted core. `layout/rules.py` checks LU.b and the wide-metal spacing on the GDS
(`make layout-rules`). Figures of the drawn core are in the datasheet and the design notes.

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

The CI run of 0df76bd on a clean clone took 81 minutes on 8 cores and 621 CPU-minutes, as printed by `.ci/run`,
alone on the machine; its six macro runs took 55 to 63 minutes each and set the critical path. The CI run of
801720b took 80 minutes and 609 CPU-minutes. These aims stay unmet:

- The specification aims at 30 minutes, the first cut's review at 45 minutes and 200 CPU-minutes; with
  `trtol=0.2`, which the pair needs because PSP 103 has no limiting, both are out of reach (ci_time).
- A clean clone of a376cc0 took 94 minutes and 720 CPU-minutes (Design review, D5). CI may not grow beyond 720
  CPU-minutes.

Each bench's time and what sets it are in the design notes (section Simulation time).

## Open

CI prints `signoff/pending`, which lists every open item with its reason. The stretch rows flips_tight,
flips_corners, ber_voted and flip_budget are missed. The flips row is met on its 32 CI seeds and the
wide record within 6 of 96, but its leads still turn (flips_wide). The items
mismatch_budget, convergence, ci_time, crossings and fault_layout_goal stay open as well. The design review
gives each finding with its state.
