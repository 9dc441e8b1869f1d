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

The table below is copied from `spec/table.md`, which `signoff run signoff/wetmark.toml` wrote in the CI run of
commit adae971 on a clean clone (80 minutes on 8 cores, 617 CPU-minutes). Every transistor figure comes from
the pair core extracted from its layout and every other block from its schematic with the kit's junction areas
and estimated wire loads; signoff's status column says "schematic" because most blocks are. Rows marked
(model) come from the Python model, which takes its parameters from block runs at the same corner.

That run ended SIGNOFF PASS for the macro's configuration, with its three planted faults caught, and SIGNOFF
PASS for the drawn core's configuration; `.ci/run` exited 0. Only a SIGNOFF PASS from `signoff run` is a
sign-off. Every transistor figure of its `spec/values.csv` equals that of the CI run of f0f953c, whose circuits
are the same; the model's rows are new, because that run had no model figures at ss_cold. The model's figures
equal the design runs in section Model. The CI run of 55ea48e before it ended SIGNOFF FAIL: the bias fault's
patch still named the local bias in `cells/pair.sp`, and with the capb fault the model's locked-pair deck at
ss_cold found no operating point, so that fault was not judged (`doc/failures.rst`). The stretch rows
(flips_tight, flips_corners, ber_voted) print their figures and stay missed; `signoff/pending` lists what is
unmet.

After that CI run the final commits add the model's `hamming.json` output with its plot and pytest cases, and
documents. The model bench with that output ran at the three corners through `signoff sim` (design runs) and
gave every figure of the CI run again; no whole CI run was made of the final commit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| power-down release to valid, whole macro with sequencer (transistors) | at most 10 | 9.486 | us | ss_cold sample 2 | 9.0661 | 9.486 | met on the schematic |
| share of 32 seeded pairs whose bit differs from its own value at 27 C and 1.2 V, 2 of 32 at most (transistors) | at most 0.0625 | 0.0625 |  | tt temp=125 vdd=1.08, mean of 32 samples | 0 | 0.0625 | met on the schematic |
| share of ones over the same 32 seeded pairs at typical, 10 to 22 of 32 (transistors) | at least 0.3125, at most 0.6875 | 0.5625 |  | tt, mean of 32 samples | 0.5625 | 0.5625 | met on the schematic |
| sigma of the lead of oscillator A over B at typical, the scale of the goal lead_systematic_ratio (transistors) | no limit | 434.26 | ps | tt, sigma of 32 samples | 434.26 | 434.26 | measured on the schematic (stretch) |
| magnitude of the lead with mismatch off; binding through the goal lead_systematic_ratio (extracted layout) | at most 1000 | 12.264 | ps | ss_cold | 5.155 | 12.264 | met on the schematic (stretch) |
| supply current in power-down with the reference input cut, taken from a transient (transistors) | at most 5 | 1.1775 | uA | ff_hot | 1.1775 | 1.1775 | met on the schematic |
| supply current with one pair running (transistors) | at most 300 | 196.54 | uA | tt | 196.54 | 196.54 | met on the schematic |
| mean pairwise Hamming distance over 1,000 chips of 16 macros (model) | at least 45, at most 55 | 49.973 | % | ss_cold | 49.973 | 49.994 | met on the schematic |
| lead per unit threshold mismatch, model against transistors | at most 20 | 13.034 | % | tt | 2.3471 | 13.034 | met on the schematic |
| bits of the sequencer's word that differ from the pair samplers' own decisions (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| valid raised with all eight pairs read and the word held stable afterwards (transistors) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| power-down release to bias within 1% of its final value (transistors) | at most 1 | 0.7823 | us | ff_hot sample 1 | 0.47177 | 0.7823 | met on the schematic |
| longest pair enable window, lock and vote included (transistors) | at most 1.1 | 1.0599 | us | ss_cold sample 2 | 1 | 1.0599 | met on the schematic |
| oscillation frequency of a locked pair (transistors) | at least 20, at most 30 | 25.412 | MHz | ff_hot | 24.608 | 25.412 | met on the schematic |
| Vres codes of four that lock a mismatched pair within 16 cycles (transistors) | at least 4 | 4 |  | tt temp=-40 vdd=1.08 | 4 | 4 | met on the schematic |
| initial states from which a pair fails to oscillate and lock (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC, routing and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0956 | ns | tt | 0.0956 | 0.0956 | met |
| flipped share of 3% or less (transistors) | at most 0.03 | 0.0625 |  | tt temp=125 vdd=1.08, mean of 32 samples | 0 | 0.0625 | missed on the schematic (stretch) |
| flipped bits over temperature and supply at every corner (model) | at most 3 | 5.9977 | % | ss_cold | 5.7391 | 5.9977 | missed on the schematic (stretch) |
| bit error rate after the vote of seven samples (model) | at most 0.0001 | 0.0064681 |  | ff_hot | 0.0038073 | 0.0064681 | missed on the schematic (stretch) |
| highest BIT or TICK level of a pair whose EN is low, in operation and in power-down (transistors) | at most 60 | 0.026028 | mV | ff_hot | 8.3761e-05 | 0.026028 | met on the schematic |

## Technique

- In-phase release. While EN is low the pair is unpowered behind its header, both caps are clamped to VSS and
  both latches are held in discharge. The comparators' outputs are released with EN, and about 30 ns later a
  local delay releases the clamps, latches and sampler of both oscillators on one edge, so both start their first
  ramp from VSS at the same instant. The lead
  then grows in the direction that mismatch sets and never passes through an unlocked state.
- Threshold-dominated mismatch. The comparators' input pairs (4 um2 at W/L 16 in comp_lo, 8 um2 at W/L 32 in
  comp_hi) are meant to set the lead. comp_lo's loads sit over 10 kOhm rppd source resistors, which cut their
  share of the input-referred offset, and comp_hi's wide input pair and loads keep its first stage out of triode
  at 1.08 V and 125 C, where its gain stage and tail would otherwise take over the lead. The 10 uA
  mirrors are 30 um2 per side in four interdigitated fingers. The measured budget below shows that the input
  pairs do not dominate yet.
- Symmetric arbiter. The sampler is a cross-coupled NAND mutex with a metastability filter and mirrored devices
  on both sides. Its offset sigma is 2.2 ps, and every sample gave 16 ticks and a BIT margin of 30 ps or more (sampler block
  bench, 16 mismatch samples at tt, schematic, design run). Because the release makes QA and QB rise together, the mutex is armed only after both requests have
  been high and then both low: the release is never arbitrated, and the first contest is the first real one.
- TICK toggles only on a completed arbitration, which needs both rising edges. A dead oscillator stops TICK, and
  the sequencer stores 0 and sets FAULT after 60 clocks without a TICK edge.
- A drawn core. The two MIMs are four 7.05 um units each in an ABBA/BAAB array ringed by dummy units, the
  mirrors are interdigitated with end dummies, the coupler sits on the axis of symmetry, and CAPA and CAPB run as
  mirror images on TopMetal2. Every bench simulates the extracted core.

![Drawn pair core](doc/pair_core.png)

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
layout, runs the whole macro at tt with two mismatch draws, from PD release to VALID, and prints KEY and the
wake-up time (about 85 minutes of CPU per draw, two draws run side by side). `make check` runs the project's own tests
(pytest for the measurement code and the rule script, the sequencer's Icarus tests), then `signoff run` on
`signoff/wetmark.toml` and `signoff/pair_core.toml`, and prints `signoff/pending`. `.ci/run` installs what it
needs, calls `make check` and prints its wall and CPU time.

The project needs these tools, which the machine image provides: ngspice 45 with d_cosim, Icarus Verilog 13,
KLayout, the OpenROAD flow scripts with the ihp-sg13g2 platform, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run` is a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `pair.sp` and `wetmark.sp` |
| `layout/` | the pair core's klayout.db script, its own rule check (LU.b, wide-metal spacing) and its plot |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `benches/blocks/` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow |
| `wetmark/` | measurement code that turns bench waveforms into figures |
| `tests/` | pytest cases, the sequencer's Icarus tests and the planted faults |
| `signoff/` | the configurations (`wetmark.toml` for the macro, `pair_core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | design review and design failures |

## Design notes

- The pair has two upper threshold inputs, VHA and VHB, where the plan has one VH. The macro ties both to the
  ladder's VH. The coupling bench feeds VHB from its own rppd divider 3.5% of VDD lower (38 mV at 1.08 V). The
  lead sigma at tt (885 ps over 32 seeds, CI run of ab28004) and the lead per mV of a VHB step (93 ps,
  `benches/blocks/step.sp`, design run on the same netlist) put the threshold-referred sigma at 9.5 mV, so that
  step is a pair of 4 sigma. The first cut's 1.8% step was about 2 sigma of this design. Both figures were
  measured with the 12 um coupler and not repeated with the 9 um one, which took the lead sigma of seeds 1 to 8
  at tt from 1,067 to 644 ps (bits bench, design runs) and that of all 32 seeds to 518.6 ps (CI run of
  7b8eaf4). With the 9 um coupler a VHB step gives 80.2 ps per mV at tt (`benches/blocks/step.sp`, design
  run), so the threshold-referred sigma is 6.5 mV and the 38 mV step is now about 6 sigma. With the wider
  comp_hi and the 0.30 pF MIM the lead sigma is 434 ps and the model's locked-pair deck gives 72.0 ps per mV
  at tt (CI run of f0f953c), so the threshold-referred sigma is 6.0 mV and the step about 6.3 sigma. The step
  stays.
- The coupler is 0.5/9 um. At 12 um a 4 sigma pair settled at an 11.2 ns lead at code 0 at ss_cold, past a
  quarter period, so that code did not lock; at 9 um it settles at 4.8 ns (coupling bench, design run). The
  shorter coupler also moved the lead of seed 7 at tt from +233 to -275 ps while most leads only shrank
  (bits bench, design runs): the lead mixes mismatch whose lead scales with the coupler's resistance and mismatch
  whose lead hardly depends on it, which is one way the weights move with temperature and supply.
- The comparators' output stages take EN, not the delayed ENI, because releasing every block of the pair on
  one edge stopped the macro at ss_cold and one startup state at ff_hot (`doc/failures.rst`). ENI's driver is
  weak (0.3/1 um), so ENI rises over 2.6 ns (10 to 90%), a slope that ngspice's truncation error follows; with a 0.5 ns
  edge the macro at ss_cold stopped at a release once the sine clock let the steps grow to 0.45 ns.
- The macro bench's 50 MHz clock is a sine through 1 kOhm and 20 fF into the bridge, whose threshold stands for
  the sequencer's clock receiver. A pulse's corners cost ngspice about 35 time points each, a third of a run.
  d_cosim's output delay, which stands for the sequencer's clock-to-output time, is 1 ns, no less than the
  largest time step. With 100 ps the sine's longer steps made d_cosim cut steps back after a clock edge, and
  four of six macro runs of the CI run of 7b8eaf4 printed a "time reversal" error, which voids a run
  (`doc/failures.rst`). With 1 ns all six macro runs of the CI run of 25dc193 finished without one. They gave
  the same words (85 and 62) as the waves of 7b8eaf4's runs, wake-up 0.7 to 1.3 ns later and pair windows
  within 0.4 ns, and every figure of the other benches was equal. The six macro runs of the CI run of f0f953c
  printed no reversal either.
- The bias cell has no IREF port. The IREF pin of the macro is the NB net, so the reference current flows
  straight into the diode. There is no PB branch: each pair makes its own pMOS mirror bias from NB (`cells/pbias.sp`) behind its
  header, so the header drop cancels in the charge mirrors.
- The mirrors in the core are four fingers per side (nMOS 1.5/5 um, pMOS 3/2.5 um), and the reference diodes
  in the bias and in each pair's local bias are drawn from the same fingers. Narrow fingers carry 17% less
  (nMOS) and 6% more (pMOS) current than one wide device of the same area, so single-device references would
  move the frequency by 10%.
- The MIM is 0.30 pF per oscillator, below the specification's "about 0.5 pF". Each comparator-and-latch delay
  counts four times in the period, and the extracted cap nodes carry about 35 fF of wiring. The pair runs at
  25.09, 24.61 and 25.41 MHz at tt, ss_cold and ff_hot on the extracted core (CI run of f0f953c), above the
  23.5 MHz that the 1.1 us pair window needs. The units went from 7.45 to 7.05 um when comp_hi's wider input
  pair and loads added about 0.6 ns to its delay (22.85 MHz at ss_cold with the old units, design run). The
  thresholds scale with VDD and the current does not, so the frequency falls with the supply: at tt and 1.32 V it is 23.50 to 23.57 MHz from -40 to 125 C
  (`make datasheet-plots` sweep, design run), 23.498 to 23.500 MHz from -40 to 27 C, just under the 23.5 MHz
  (`signoff/pending`, crossings).
- The pair benches release PD at 10 ns and raise EN 0.9 us later, as after the sequencer's 45-clock bias wait,
  and NB carries the gates that the seven idle pairs hang on it (mirrors, comp_hi tails and gain devices).
- There is no step cap. At the release both latches raise QA and QB together, and the mutex used to meet that
  exact tie as its first contest; it sat metastable and the transient stopped there. The armed mutex removes
  that case from the circuit. A 0.5 to 1 ns step across a comparator trip still makes Newton diverge into a
  NaN that ngspice 45 does not recover from with OSDI devices (it retries from the last Newton iterate, which
  OSDI devices read, and PSP 103 has no limiting), so the `[spice]` options keep a tighter truncation error
  (`trtol=0.2` with `reltol=1e-3`, gear). Against the old 0.2 ns cap with `reltol=1e-4` the
  lead moved by 0.6 to 5% and the frequency by under 0.1%, and no bit changed (seeds 1 and 2 at tt). It is not
  proven robust: a stopped run fails its row.
- Every deck with idle pairs starts from initial conditions (`uic`), because the DC operating point of the
  unpowered pairs (floating behind open headers) does not converge. The model's pair decks start from zero too
  (section Model); its DC deck has no pair behind a header and starts from an operating point.
- BIT and TICK leave each pair through always-on gates that hold them low while EN is low, so idle pairs never
  drive mid-level inputs into the sequencer.
- A pair whose lead is under the arbiter's resolution gives a BIT that toggles every cycle. With mismatch off
  every pair is such a pair, so the macro's nominal run cannot judge the word. A mismatched pair can be one too:
  at ss_cold the second draw's pair 6 toggled, and the vote stored 0 while its last BIT read 1 (CI run of
  f0f953c). Masking such weak pairs is later work.

### Comparators at their thresholds, ss_cold

Operating points from `benches/blocks/comparators.sp` (schematic, ss_cold, each comparator's input tied to its
threshold). Margin is |Vds| - |Vdsat|.

| device | comp_lo Vgs | Vds | Vdsat | margin | comp_hi Vgs | Vds | Vdsat | margin |
|---|---|---|---|---|---|---|---|---|
| tail | 0.616 | 0.225 | 0.177 | 48 mV | 0.477 | 0.220 | 0.158 | 61 mV |
| input pair | 0.587 | 0.252 | 0.134 | 118 mV | 0.372 | 0.250 | 0.096 | 154 mV |
| loads | 0.490 | 0.490 | 0.129 | 361 mV | 0.610 | 0.610 | 0.170 | 440 mV |

comp_hi's input pair is 16/0.5 um and its loads and gain device 4.8/0.6 um, on a 5 um tail (27 uA). With
8/0.5 um inputs and 2.4/0.6 um loads the input pair sat in triode at tt, 125 C and 1.08 V (137 mV of Vds
against 177 mV of Vdsat) with the tail 17 mV from triode, and 8 of 32 bits flipped there. With the earlier
1.6/0.6 um loads and 6 um tail it was worse: the load diode took 0.78 V, and comp_hi tripped 2.0 ns before
its threshold, which is where the pair ran at 32 to 37 MHz. comp_hi's tail margin is now 61, 154 and 243 mV
at ss_cold, tt and ff_hot, 80 mV at tt, 125 C and 1.08 V (input pair 18 mV), and 119 to 185 mV at the four
crossings. Its delay on a 29 mV/ns ramp is 1.79 to 2.46 ns over those eight conditions, against 1.44 to 1.82
ns for comp_lo (block bench, design runs).

### Mismatch budget

`benches/blocks/budget.py` switches mismatch off (`mm_ok=0`) for every device outside one group and runs the
pair bench for fixed seeds at 27 C and 1.2 V and at the four flips conditions. Sigma is the lead sigma of the
group alone; weight is the slope of its leads at a condition against its leads at 27 C and 1.2 V, and the
residual is what that slope leaves. The first table comes from an earlier design run on the schematic core
(seeds 1 to 8, `trtol=0.3`) with comp_lo's load resistors at 16 kOhm, before the resistors went to 10 kOhm,
the coupler to 9 um and comp_hi's loads to 2.4/0.6 um. Runs that stopped are left out, so the seed count is
given.

| group | condition | seeds | sigma (ps) | weight | residual (ps) |
|---|---|---|---|---|---|
| every source | 27 C, 1.20 V | 8 | 565 | 1 | 0 |
| every source | -40 C, 1.08 V | 8 | 567 | 0.98 | 126 |
| every source | -40 C, 1.32 V | 8 | 197 | 0.32 | 88 |
| every source | 125 C, 1.08 V | 5 | 7765 | 2.77 | 8727 |
| every source | 125 C, 1.32 V | 7 | 1074 | 1.63 | 566 |
| comparator input pairs | 27 C, 1.20 V | 7 | 888 | 1 | 0 |
| comparator input pairs | -40 C, 1.08 V | 7 | 861 | 1.04 | 54 |
| comparator input pairs | -40 C, 1.32 V | 7 | 354 | 0.42 | 19 |
| comparator input pairs | 125 C, 1.08 V | 5 | 2896 | 3.59 | 901 |
| comparator input pairs | 125 C, 1.32 V | 5 | 793 | 1.32 | 107 |
| comparator loads and gain stages | 27 C, 1.20 V | 8 | 747 | | |
| comp_lo loads and gain stage | 27 C, 1.20 V | 7 | 679 | | |
| comparator tails and output logic | 27 C, 1.20 V | 8 | 203 | | |

With the first cut's 0.6/0.3 um loads the loads alone gave 1,875 ps against 793 ps for the input pairs. In
that earlier run the input pairs held about 55% of the summed group variance at 27 C and the loads sat at 0.84
of their sigma, and at 125 C and 1.08 V the pair did not lock (leads of 5 to 9 ns at about 32 MHz, with the
comp_hi of that time). In the run with the intermediate cells the other groups were small: charge mirrors 196
ps, discharge mirrors 170 ps, MIM 94 ps, latches and steering 113 ps, coupler, sampler, bias and ladder under
5 ps.

With the cells before the last comp_hi change (9 um coupler, comp_hi input pair 8/0.5 um, loads 2.4/0.6 um,
0.33 pF MIM) the budget bench was run again at 27 C, 1.2 V and at 125 C, 1.08 V, where the flips were worst,
for seeds 1 to 4 only (design run, schematic core, every run
finished). Share is the group's variance over that of every source at the condition. With four seeds the
groups' variances add up to only 0.59 of every source's at 27 C, so against the summed group variance the
input pairs' share is 0.62 at 27 C and 0.49 at 125 C, 1.08 V (`doc/mismatch_budget.png`).

| group | sigma at 27 C (ps) | share | sigma at 125 C, 1.08 V (ps) | share | weight | residual (ps) |
|---|---|---|---|---|---|---|
| every source | 1011 | 1 | 2559 | 1 | 2.53 | 197 |
| comparator input pairs | 613 | 0.37 | 1403 | 0.30 | 2.29 | 44 |
| comparator loads and gain stage | 444 | 0.19 | 1325 | 0.27 | 2.89 | 407 |
| comparator tails and output logic | 43 | 0.002 | 382 | 0.022 | 8.81 | 25 |
| charge mirrors | 119 | 0.014 | 315 | 0.015 | 2.64 | 34 |
| discharge mirrors | 118 | 0.014 | 135 | 0.003 | 1.14 | 16 |
| MIM | 52 | 0.003 | 146 | 0.003 | 2.83 | 7 |
| latches and steering | 22 | 0.0005 | 200 | 0.006 | 9.01 | 48 |
| sampler, coupler, bias and ladder | 4 or less | | 9 or less | | | |

Four seeds give each sigma to about ±35%, so the table shows direction more than share. At 125 C and 1.08 V
the loads' weight grows faster than the input pairs', and their residual (407 ps) is the largest, while the
tails and output logic and the latches grow about ninefold; comp_hi's tail was 17 mV out of triode there. The
shares at 27 C remain far from the plan's 85%, and the loads at 0.72 of the input pairs' sigma remain above
the third that the review asks for.

The finer groups of the budget bench split the comparators by cell and device (same cells, seeds 1 to 6, 27 C
and 125 C at 1.08 V, design run). The residual here is taken against every source's own weight through zero
(2.40), since that is what moves a lead across zero.

| group | sigma at 27 C (ps) | sigma at 125 C, 1.08 V (ps) | weight | residual (ps) |
|---|---|---|---|---|
| every source | 853 | 2233 | 2.60 | 479 |
| comp_lo loads | 354 | 888 | 2.49 | 138 |
| comp_lo gain stage | 77 | 324 | 4.13 | 137 |
| comp_lo tail | 12 | 50 | 3.97 | 22 |
| comp_hi loads | 110 | 357 | 2.81 | 175 |
| comp_hi gain stage | 86 | 723 | 8.24 | 574 |
| comp_hi tail | 8 | 244 | 25.0 | 212 |
| output logic of both | under 1 | under 1 | | 2 |

comp_hi's gain stage and tail turn: at that condition its input pair sat in triode, so the first stage's gain
fell and the gain stage's offset and the share of the tail current that XMGN copies counted several times
more. The input pair of 16/0.5 um and loads of 4.8/0.6 um now keep it out of triode (see the operating
points above).

With the present cells (comp_hi input pair 16/0.5 um, loads and gain device 4.8/0.6 um, 0.30 pF MIM) the budget
bench ran for five groups at the same two conditions, seeds 1 to 4 (design run, schematic core). Every source's weight through zero is 2.81, and the residual is taken against it.

| group | sigma at 27 C (ps) | sigma at 125 C, 1.08 V (ps) | weight | residual (ps) |
|---|---|---|---|---|
| every source | 842 | 2525 | 2.99 | 388 |
| comparator input pairs | 413 | 1240 | 3.00 | 77 |
| comparator loads and gain stage | 421 | 1498 | 3.55 | 320 |
| comparator tails and output logic | 29 | 290 | 9.55 | 190 |
| latches and steering | 23 | 180 | 7.71 | 101 |

Against the summed variance of these four groups the input pairs hold 0.49 at 27 C and 0.39 at 125 C, 1.08 V,
below the 0.62 and 0.49 before, because comp_hi's input pair has twice the area, and the loads and gain stage
sit at 1.02 of the input pairs' sigma. The residuals are smaller relative to the lead than before (388 ps
against 2.81 times 842 ps, where the old cells left 479 against 2.40 times 853 ps), which is what the flips
bench shows. The dominance that the review asks for is further away, so row mismatch_budget stays pending.

### Flip budget

A bit can differ from its own value at 27 C and 1.2 V in two ways. Its lead can drift through zero, because
the groups' weights move with temperature and supply, which the flips bench measures without noise. Or noise
can win the vote of seven samples, which the model estimates from its jitter. The specification's main figure
is 6% over temperature and supply.

For a Gaussian lead of sigma S and a jitter J per sample, the share of pairs whose majority of seven is wrong
is about 0.146 J/S (the vote's error integrated over the lead, as the model's `voted_error` does). We give the
voted noise 1% of the bits, which asks for S/J of 15 or more at every Vres code and corner, and leave the rest
to the drift.

| corner | jitter per sample (ps) | lead sigma at code 0 (ps) | S/J at code 0 | code 3 lead over code 0 | S/J at code 3 | voted errors at code 3 (%) |
|---|---|---|---|---|---|---|
| tt | 14.6 | 378 | 26 | 0.53 | 14 | 1.1 |
| ss_cold | 13.9 | 538 | 39 | 0.49 | 19 | 0.8 |
| ff_hot | 18.1 | 401 | 22 | 0.56 | 12 | 1.2 |

Jitter and lead sigma come from the model with its two fixes (design runs, section Model), and the ratio of
codes from the coupling bench's lead at -40 C and 1.08 V with each corner's devices (CI run of f0f953c). The
lead scales with the coupler's resistance only roughly, and the coupling bench runs at -40 C, so the code-3
columns are estimates. Code 0 meets the bound at every corner, and code 3 misses it at tt and ff_hot: voted
noise there takes 1.1 and 1.2% of the bits against the 1% given to it. With the transistors' lead sigma at tt
(434 ps, CI run of f0f953c) instead of the model's, code 3 gives S/J of 15.8 there. The previous version of
this table, with the model's doubled leads, put code 3 at 15 to 27 and kept the coupler window; the window was
not changed in this session: a weaker code 3 moves the Vres ladder's top taps and needs the coupling, lock_cold
and flips runs again, so the budget is listed in `signoff/pending` (flip_budget). The drift takes 0, 1, 2 and 2
of 32 at the four flips conditions (CI run of f0f953c), so at 125 C drift and voted noise together come to
about 7.4% at code 3, over the main figure, and the flips row sits at its limit there.

### Model

`wetmark/model.py` runs as the command bench `model` at each corner and takes every parameter from block runs
that it makes there (`benches/model/`):

- the pair with the coupler off (Vres at VSS), run twice with VHA and VHB equal, at 0.55 and 0.545 of VDD, for
  the period, the ramp slopes, the comparator delays and how far each turning point and the period move with
  the upper threshold. A and B of one run are twins at one threshold: at two thresholds they beat through the
  VL, PBL and supply that they share, and the slow walk of their phase moved the turning points and the period
  (`doc/failures.rst`);
- DC runs of the ladder taps, of both comparators at their trip points (gm and current of the input pairs,
  loads and mirror fingers), of the mirror current and coupler conductance along the ramp with both caps held,
  and `.noise` of both comparators at their trip points, with the pair's own local bias cell (`cells/pbias.sp`)
  and the enables driven by the sequencer's output stage;
- the locked pair with VHB 0.5% of VDD below and above VHA, which is the transistor side of `model_agreement`
  and gives the systematic lead.

The pair decks start from zero and raise EN 0.9 us later, as the pair benches do. They used to start from the
operating point of a pair behind its open header, which at ss_cold only ngspice's transient operating point
found, and which with the planted capb fault it did not find at all (`doc/failures.rst`).

The DC and free-running runs are repeated at the four flips conditions for the drift of each weight. Each
source's weight is the phase model's lead at a difference of +h between A and B minus its lead at -h, over 2h.
The model then draws 1,000 chips of 16 macros (seed 1) from the kit's mismatch coefficients, read from the
kit's model files: threshold and current factor by area, and the current factor's width and length terms
(4 nm and 2 nm, which give 0.27% on the 1.5 um discharge fingers, more than their area term), for the
comparator input pairs and first-stage loads, the charge and discharge mirror fingers and the MIM units. It
composes each pair's lead from those offsets, their weights and the coupler's conductance.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| uniqueness (%) | 49.986 | 49.973 | 49.994 | 45 to 55 |
| model against pair, lead per mV (%) | 13.03 | 2.35 | 11.50 | 20 at most |
| lead per mV, model and pair (ps) | -62.76, -72.16 | -99.54, -101.93 | -64.73, -58.05 | |
| flipped bits over temperature and supply, worst condition (%) | 5.99 | 6.00 | 5.74 | 3 at most (stretch) |
| bit errors after the vote of seven | 5.7e-3 | 3.8e-3 | 6.5e-3 | 1e-4 at most (stretch) |
| weak pairs, lead under twice the jitter (%) | 6.2 | 4.1 | 7.2 | |
| jitter of the lead per sample, estimate (ps) | 14.6 | 13.9 | 18.1 | |
| lead sigma (ps) | 378 | 538 | 401 | |
| turning points per volt of upper threshold, top and bottom | 0.889, 0.001 | 0.925, -0.001 | 0.971, -0.004 | |
| free-running period per mV of upper threshold, twins and phase model with the coupler off (ps) | 66.1, 65.2 | 76.2, 76.7 | 65.2, 64.6 | |
| comp_hi and comp_lo delay in the free-running pair (ns) | 2.75, 2.06 | 3.23, 2.30 | 2.64, 1.93 | |
| CPU time of the block runs (s) | 212 | 201 | 226 | |

These figures come from `signoff sim` of the model bench at each corner on the netlists of commit adae971
(design runs, extracted core, schematic elsewhere); its CI run repeated every one of them apart from the block
runs' CPU time (239, 223 and 249 s there).
Before the two fixes the model agreed within 0.6, 20.1 and 0.2% (tt, ss_cold, ff_hot): its weights were twice
the phase model's lead per unit difference, and the beating oscillators gave it turning-point shares of 0.89
and 0.33 at tt, whose difference was about two thirds of the twins'. The two errors about cancelled at tt and
ff_hot, and the wider comp_hi broke the balance at ss_cold (`doc/failures.rst`). With the fixes the model's
lead sigma at tt is 378 ps against the transistors' 434 ps over 32 seeds (CI run of f0f953c), and the model's
lead per mV at tt is 13% under the pair's, the same direction and about the same size. The phase model with
the coupler off, on the same block runs (`pair_transient` with the conductance set to zero, run by hand; the
bench prints only the twins' figure), reproduces the twins' period per mV within 1.4% at every corner, so what
is left of the disagreement lies in the lock. With the decks still started from an operating point (the CI run
of 55ea48e, and a design run before it) the model gave 17.8, 3.1 and 4.4%, and at ff_hot a twins' period of
39.6 ps per mV that the phase model put at 55.7 ps, with the twins' ramp slopes there moving by 0.2 and 0.3%
between the two thresholds; started from zero, they move by under 0.07% at ff_hot and the two agree.

The bench also writes `hamming.json`, the counts of the Hamming distance between every two chips at 27 C and
1.2 V and between each chip there and itself at the four flips conditions, which `doc/plots.py` draws as
`doc/model_hamming.png` (datasheet; tt: 49.99% between chips, 4.1% across temperature and supply on average,
17 of 128 bits at most, design run).

What the model leaves out or estimates:

- The phase model turns each ramp a fixed delay after its crossing, so a comparator's delay does not depend on
  the ramp's overdrive or on the supply that both oscillators share, and the coupler is a conductance that
  follows the two caps' mean voltage. The lock is where the model still differs from the pair by 13% at tt and
  11.5% at ff_hot; which of these leaves it there was not tested.
- The pair has one VL port, so comp_lo's weight is taken as the mirror image of comp_hi's.
- The model's shares of the lead variance at tt are 38.7% for the comparator input pairs, 42.0% for their
  loads, 17.4% for the discharge mirrors, 1.4% for the charge mirrors and 0.5% for the MIM (design run of the
  final commit). The budget bench on transistors gave the discharge mirrors 118 ps of 1011 ps, about 1.4% of
  the variance, with the cells before the last comp_hi change, and it has not run the mirror groups with the
  present cells. So the model's discharge share (14.6% in an intermediate design run without the width and length
  terms) is not confirmed by a transistor run, and the core's sizing comment that 30 um2 keeps the mirrors' share
  small rests on the budget bench.
- Gain stages, tails and output logic, comp_lo's rppd resistors, latches and steering, the sampler, the coupler,
  bias and ladder, and comparator delay mismatch are left out. comp_lo's loads are referred to its input as
  gm/(1+gm R), an approximation. The systematic lead is simulated at the corner only and added at every
  condition, although the sweep for the datasheet shows it moving from 2.6 to 19.8 ps with temperature and
  supply.
- The oscillator and locked-pair decks feed VHA and VHB from rppd dividers of about 6.4 kOhm each, where the
  macro ties both comp_hi to the ladder's one VH tap of about 30 kOhm, so the kickback that they share there is
  not in the block runs (`signoff/pending`, model_benches).
- The jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient.
  The comparators' input-referred noise from `.noise`, integrated from 100 kHz to 1/(4 delay), is divided by
  the ramp slope; both oscillators add, and the lock forgets errors over a memory taken from the phase model.
  The seven samples are taken as independent. The rppd string and the bias mirrors appear in comp_hi's noise
  summary, and the bench fails if they do not. The core's mirror noise does not reach the estimate, because
  the DC deck holds both caps with sources and drives the comparators' inputs from sources through 1 kOhm,
  whose noise the estimate then includes.
- The model's flips come from the drift of the weights alone, without noise. Its 5.7 to 6.0% at the worst
  condition is close to the transistors' 2 of 32 (6.25%) at 125 C, whose 95% interval reaches 21%; the model
  leaves out the gain stages and tails whose weights turn most.

The planted fault `tests/faults/capb_wire_load.patch` types oscillator B's wire-load estimate as 10 fF for
1 fF. With the present cells and the fixed model it then shows a systematic lead of 986 ps, 97% ones and 5.97%
uniqueness at ss_cold, out of the specification's limit (`signoff sim` of the bench on a patched copy of the
final commit, design run), and 768 ps, 98% ones and 3.77% at tt on an earlier patched copy whose decks started
from an operating point.
With the old model it gave 40.78% at tt (design run on a patched copy after the log fix); the model's leads
are half what they were, so the same systematic lead tips more of them to one side.

## Pair core layout

`layout/pair_core.py` draws the `core` cell from the kit's PCells (`make layout` writes `build/layout/core.gds`).
`signoff/pair_core.toml` judges that block alone as kind analog: the kit's KLayout DRC, LVS against
`cells/core.sp`, capacitance-only extraction, and the project row `ramp_skew` (the ramp-time difference of
CAPA and CAPB from 0.25 to 0.55 VDD with equal steering inputs, coupler off and mismatch off, `benches/core_ramp.sp`).
`signoff/wetmark.toml` carries the core's layout key, so every macro and pair bench simulates the extracted
core. `layout/rules.py` measures two of the kit's rules on the GDS (`make layout-rules`): every part of an N+
area outside an n-well within 20 um of a substrate tie (LU.b), and the space beside wide lines on Metal1 to
Metal5 and TopMetal2. Its tests draw a clean layout and one that breaks each rule.

| figure | value | run |
|---|---|---|
| area | 10,199 um2 | `signoff run signoff/pair_core.toml`, design run |
| DRC errors, kit deck (density and antenna rules not run) | 0 | same |
| LVS | match | same |
| own LU.b and wide-metal check | 0 violations | `layout/rules.py`, design run |
| wiring on CAPA, CAPB (coupling between them included) | 36.4, 36.7 fF | extracted netlist of the same run |
| ramp_skew at tt, ss_cold, ff_hot | 3.33, 2.59, 5.27 ps | CI run of 7b8eaf4 (extracted layout) |

The planted layout fault (`tests/faults/core_cap_load.patch`) draws CAPA's Metal3 vertical 3 um wide, which
adds about 4 fF to CAPA alone. It must fail `ramp_skew` and the goal `lead_systematic_ratio`.

## Independent checks

Before a bench's figure gated anything it was compared once with a run that must agree:

| figure | compared with | result |
|---|---|---|
| flips reference leads (27 C, 1.2 V) | bits bench at tt, same seeds 1 and 2 | equal to the picosecond (-1829.65 and 1970.14 ps, first-cut pair; repeated on the pair with the new fixture) |
| flips reference leads, armed mutex | bits bench at tt in the CI run of ab28004, seeds 1 to 3, flips runs at -40 C, 1.08 V and 125 C, 1.32 V | equal to the picosecond (2286.88, 372.94 and -1140.17 ps) |
| flips reference leads, 9 um coupler and new comp_hi | bits bench at tt in the CI run of 7b8eaf4, seeds 1 to 3, flips runs at -40 C, 1.08 V and 125 C, 1.32 V | equal to the picosecond (1461.27, 299.317 and -605.75 ps) |
| flips reference leads, wider comp_hi and 0.30 pF MIM | bits bench at tt in the CI run of f0f953c, seeds 1 to 3, flips runs at -40 C, 1.08 V and 125 C, 1.32 V | equal to the picosecond (1167.28, 277.578 and -504.986 ps) |
| flips of the CI run of f0f953c | design runs of the flips bench on the same cells before it, all 128 runs | the same seeds flipped with the same leads |
| budget bench, every source on | bits bench at tt, same seeds 1 and 2 | equal to the picosecond |
| bits bench without the step cap (`trtol=0.2`) | the same seeds with the 0.2 ns cap and `reltol=1e-4` | lead within 0.6 to 5.3%, frequency within 0.07%, same bits |
| power-down current at ff_hot (current bench) | sum of the off-width ledgers of pair, bias and ladder (DC run) | 1.1746 uA, equal |
| model's pair lead per mV (tt, mismatch off) | a one-step deck on the same fixture with VHA and VHB equal, paired with the bench's lower step | -71.158 against -71.141 ps/mV (design runs, decks started from an operating point; the bench now gives -72.16) |
| the same figure | `benches/blocks/step.sp` at tt through `signoff sim` (A on the ladder's VH, B on its own divider, one edge, 4.8 mV step) | -80.2 against -71.1 ps/mV, 12.7% apart; the fixtures differ, and step.sp's even run already shows 43 ps of lead |
| KEY of the macro | each pair's BIT just before its EN falls, in the same run | counted by row function_typ at tt; in the CI run of f0f953c 0 errors in five macro runs and 1 at ss_cold sample 2, whose pair 6 has a lead under the arbiter's resolution and a BIT that toggles every cycle |
| model's turning points and period per volt of upper threshold, ss_cold (twins at 0.55 and 0.545 of VDD, 330 ns) | the same two decks run to 900 ns by hand | top 0.920 and 0.921, bottom 0.001 and -0.005, period 75.6 and 76.3 ps/mV; the old deck with A and B at two thresholds gave bottom 0.25 and 0.08 and period 61 and 99 ps/mV over the same two lengths (design runs; these decks still started from an operating point, and the final bench, started from zero, gives 0.925, -0.001 and 76.2 ps/mV) |
| bits bench with the local PMOS bias as its own cell (`cells/pbias.sp`) | bits bench at tt in the CI run of f0f953c, seeds 1 to 3 | equal to the picosecond (1167.28, 277.578 and -504.986 ps, design run), so ngspice's mismatch draws kept their order |
| model's mean distance between chips in `hamming.json` (tt) | row uniqueness of the same run, computed by `uniqueness` | 49.9857% both (design run) |
| every figure but the macro's and the model's, CI run of 25dc193 | the CI run of 7b8eaf4, whose circuits are the same and whose benches differ in d_cosim's output delay, the macro's named largest step, the new model bench and the sequencer bench's new cases | equal in every value of `spec/values.csv` |

## Run times

The CI run of commit adae971 on a clean clone took 80 minutes on 8 cores and 617 CPU-minutes (printed by
`.ci/run`); those of 55ea48e, f0f953c, 25dc193, 7b8eaf4 and ab28004 took 75, 110, 89, 96 and 112 minutes, and
573, 850, 693, 747 and 866 CPU-minutes (55ea48e stopped in the fault check). All are far over the aim of 45
minutes and 200 CPU-minutes, and a machine with 2 cores could not finish it within CI's 120 minutes. The
circuits of adae971 and f0f953c are the same, and the macro runs took 56 to 63 minutes against 80 to 92, so
the slowdown of the run of f0f953c came from the machine, not from the wider comp_hi; what else ran on the
machine then was not recorded. Time of one run of each bench
in the run of adae971, one thread each, eight runs side by side (from the times of each run folder's files):

| bench | runs in CI | one run | minutes in all | target |
|---|---|---|---|---|
| macro | 6 | 56 to 63 min (80 to 92 in the run of f0f953c) | 358 | 10 min |
| flips | 128 | 65 to 95 s, median 75 s | 162 | 40 s |
| bits | 35 | 34 to 51 s, median 40 s | 23 | 20 s |
| coupling | 3 | 5.0 to 5.7 min | 16 | |
| startup | 3 | 4.9 to 5.1 min | 15 | |
| current | 2 | about 8.6 min | 17 | |
| model | 3 | about 3 min, three ngspice at once, 223 to 249 s of block-run CPU | 12 (CPU) | |

The truncation error that C4 needs (`trtol=0.2`) sets the time points: a locked pair takes about 7,000 accepted
time points per microsecond (about 280 a cycle, design run of the bits bench), and a macro time point costs
about 70 ms, 91% of it in device evaluation (PSP for the eight pairs' 1,600 MOS devices; `rusage` of a bits
run). A profile of a bits run at tt put 57% of the CPU in PSP 103's evaluation and 19% in the math library's
power, logarithm and exponential, with 3.2 Newton iterations per time point tried and a quarter of the points
tried rejected (`perf` and `rusage`, 1.2 us of the bits deck, design run). The flips deck runs its 27 C
reference again for each of its four conditions, 96 of its 256 transients, because signoff runs each
condition as a deck of its own. The sine clock took the macro from 98,000 to about 66,000 time points. A looser truncation error or
`reltol`, a larger largest step and a higher integration order were tried and did not help (`doc/failures.rst`),
so the budget stays open in `signoff/pending`.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at four crossings: ss devices with wcs
passives at 1.32 V and -40 C (slow_high), ff devices with bcs passives at 1.08 V and 125 C (fast_low), and tt
devices against wcs and bcs passives at 1.2 V and 27 C. The pair bench stands for the comparators, latch, core
and bias, and the comparator block bench gives their operating points and delay. Figures from a design run of
`make crossings` with the present cells (extracted core in the pair bench, schematic elsewhere):

| bench | slow_high | fast_low | tt_wcs | tt_bcs |
|---|---|---|---|---|
| pair frequency (MHz) | 21.76 | 29.70 | 23.74 | 26.59 |
| ladder VL, VH, Vres code 0 (share of VDD) | 0.249, 0.548, 0.897 | 0.249, 0.548, 0.896 | 0.249, 0.548, 0.896 | 0.249, 0.547, 0.896 |
| ladder settling (ns) | 254 | 175 | 255 | 174 |
| sampler BIT margin (ps), 16 ticks, dead side stops TICK | 44 | 69 | 44 | 41 |
| comp_lo, comp_hi tail margin (mV) | 198, 185 | 110, 119 | 145, 154 | 146, 154 |
| comp_lo, comp_hi delay on a 29 mV/ns ramp (ns) | 1.76, 2.46 | 1.46, 1.79 | 1.70, 2.16 | 1.70, 2.14 |

- fast_low is inside the frequency window at 29.70 MHz. With comp_hi's earlier cells it ran at 38.5 MHz and
  then 30.25 MHz, because comp_hi tripped before its threshold there.
- slow_high stays in the frequency window but runs at 21.76 MHz, under the 23.5 MHz that the 1.1 us pair
  window needs (C8). tt_wcs is just above it at 23.74 MHz.
