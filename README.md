# Wetmark

Wetmark is an 8-bit chip-identity macro for IHP SG13G2. It holds eight pairs of coupled relaxation
oscillators. Both oscillators of a pair are released together from VSS, a triode nMOS between their capacitors
locks them in phase, and the small lead that mismatch leaves decides the bit. A SystemVerilog sequencer reads
the pairs one after another, votes over seven samples of each, and raises VALID with the word. There is no trim,
so every figure is untrimmed.

```
 IREF ──► bias ──NB,PB──────────────┬────────────┬── ... ──┐
 PD  ───► (power-down)              │            │         │
 VSEL[1:0] ─► ladder ──VL,VH,VRES───┤            │         │
                                  pair0        pair1  ... pair7
                                  │ BIT,TICK     │         │
 CLK ──► sequencer ◄──────────────┴────────────┴── ... ──┘
          │ EN[7:0] ──────────────► pairs
          └─► KEY[7:0], VALID, FAULT

 pair = supply header (closed while EN is high), release delay, isolation of BIT and TICK
        + core (2 x 0.38 pF cap_cmim, 10 uA charge and discharge mirrors, coupler nMOS, clamps)
        + per oscillator: comp_lo, comp_hi, latch
        + sampler (symmetric NAND arbiter, BIT hold latch, TICK toggle)
```

## Results

Every figure below comes from the schematic with the kit's junction areas and estimated wire loads, run by
`signoff sim` on `signoff/wetmark.toml` (the bench and corner are named). No layout exists yet, and the model is
not built. Only a SIGNOFF PASS from `signoff run` is a sign-off; these are design runs.

The table below is copied from `spec/table.md`, which `signoff run` wrote in the CI run of this version
(schematic, 86 minutes on 8 cores). Rows marked "not measured" gave no figure: the whole-macro rows because that
run does not work yet (see `signoff/pending`), the model rows because the model is not built, and idle_outputs
because its unit was judged before `as_printed` was set (it read 0.026 mV at ff_hot).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| power-down release to valid, whole macro with sequencer (transistors) | at most 10 |  | us |  |  |  | not measured |
| share of 32 seeded pairs whose bit differs from its own value at 27 C and 1.2 V, 2 of 32 at most (transistors) | at most 0.0625 |  |  |  |  |  | not measured |
| share of ones over the same 32 seeded pairs at typical, 10 to 22 of 32 (transistors) | at least 0.3125, at most 0.6875 | 0.5625 |  | tt, mean of 32 samples | 0.5625 | 0.5625 | met on the schematic |
| sigma of the lead of oscillator A over B at typical, the scale of the goal lead_systematic_ratio (transistors) | no limit | 2583.3 | ps | tt, sigma of 32 samples | 2583.3 | 2583.3 | measured on the schematic (stretch) |
| magnitude of the lead with mismatch off; binding through the goal lead_systematic_ratio (extracted layout) | at most 1000 | 67.24 | ps | ss_cold | 0.26656 | 67.24 | met on the schematic (stretch) |
| supply current in power-down with the reference input cut, taken from a transient (transistors) | at most 5 | 1.1807 | uA | ff_hot | 1.1807 | 1.1807 | met on the schematic |
| supply current with one pair running (transistors) | at most 300 | 204.67 | uA | tt | 204.67 | 204.67 | met on the schematic |
| mean pairwise Hamming distance over 1,000 chips of 16 macros (model) | at least 45, at most 55 |  | % |  |  |  | not measured |
| lead per unit threshold mismatch, model against transistors | at most 20 |  | % |  |  |  | not measured |
| bits of the sequencer's word that differ from the pair samplers' own decisions (transistors) | at most 0 |  |  |  |  |  | not measured |
| valid raised with all eight pairs read and the word held stable afterwards (transistors) | at least 1 |  |  |  |  |  | not measured |
| power-down release to bias within 1% of its final value (transistors) | at most 1 |  | us |  |  |  | not measured |
| longest pair enable window, lock and vote included (transistors) | at most 1.1 |  | us |  |  |  | not measured |
| oscillation frequency of a locked pair (transistors) | at least 20, at most 30 | 24.345 | MHz | ss_cold | 24.345 | 25.566 | met on the schematic |
| Vres codes of four that lock a mismatched pair within 16 cycles (transistors) | at least 4 |  |  |  |  |  | not measured |
| initial states from which a pair fails to oscillate and lock (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC, routing and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0956 | ns | tt | 0.0956 | 0.0956 | met |
| flipped share of 3% or less (transistors) | at most 0.03 |  |  |  |  |  | not measured (stretch) |
| flipped bits over temperature and supply at every corner (model) | at most 3 |  | % |  |  |  | not measured (stretch) |
| bit error rate after the vote of seven samples (model) | at most 0.0001 |  |  |  |  |  | not measured (stretch) |
| highest BIT or TICK level of a pair whose EN is low, in operation and in power-down (transistors) | at most 60 |  | mV |  |  |  | not measured |

The rows that are not met, or not built, are listed in `signoff/pending`, which CI prints.

## Technique

- In-phase release. While EN is low the pair is unpowered behind its header, both caps are clamped to VSS and
  both latches are held in discharge. About 30 ns after EN rises a local delay releases the clamps, comparators,
  latches and sampler together, so both oscillators start their first ramp from VSS at the same instant. The lead
  then grows in the direction that mismatch sets and never passes through an unlocked state.
- Threshold-dominated mismatch. The comparators' input pairs (about 4 um2, W/L of 8 or more) set the lead. The
  10 uA mirrors are 30 um2 per device, so their share stays small.
- Symmetric arbiter. The sampler is a cross-coupled NAND mutex with a metastability filter and mirrored devices
  on both sides. Its offset sigma is 2.3 ps (sampler block bench, 16 mismatch samples at tt).
- TICK toggles only on a completed arbitration, which needs both rising edges. A dead oscillator stops TICK, and
  the sequencer stores 0 and sets FAULT after 60 clocks without a TICK edge.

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

`make setup` installs the Python packages. `make macro` builds the sequencer for d_cosim and runs the whole macro
at tt with two mismatch draws, from PD release to VALID, and prints KEY and the wake-up time. `make check` runs
the project's own tests (pytest for the measurement code, the sequencer's Icarus tests), then `signoff run
signoff/wetmark.toml`, and prints `signoff/pending`. `.ci/run` installs what it needs and calls `make check`.

The project needs these tools, which the machine image provides: ngspice 45 with d_cosim, Icarus Verilog 13,
the OpenROAD flow scripts with the ihp-sg13g2 platform, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `pair.sp` and `wetmark.sp` |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `benches/blocks/` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow |
| `wetmark/` | measurement code that turns bench waveforms into figures |
| `tests/` | pytest cases, the sequencer's Icarus tests and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |

## Design notes

- The pair has two upper threshold inputs, VHA and VHB, where the plan has one VH. The macro ties both to the
  ladder's VH. The coupling bench feeds VHB from its own rppd divider 1.8% of VDD lower, which is a 4 sigma
  threshold difference between the oscillators.
- The bias cell has no IREF port. The IREF pin of the macro is the NB net, so the reference current flows
  straight into the diode. A short rppd link between the pin and NB held the bias off after power-down in
  ngspice, and a metal link would have to be a kit device that the sign-off netlist does not carry.
- The pair makes its own pMOS mirror bias from NB behind its header, so the header drop cancels in the charge
  mirrors. The PB port of the pair is not used inside it.
- The MIM is 0.38 pF per oscillator, below the specification's "about 0.5 pF". Each comparator-and-latch delay
  counts four times in the period (the cap overshoots each threshold by the delay and needs as long to return),
  and with 1.2 to 1.5 ns per threshold a 0.45 pF MIM ran at 21 MHz, under the 23.5 MHz that the 1.1 us pair
  window needs.
- The pair benches cap the time step at 0.2 ns. With 1 ns steps, Newton failed whenever both oscillators'
  comparators switched within one step, and no smaller step recovered from that point. Every deck starts from
  initial conditions (`uic`), because the DC operating point of the unpowered pairs (floating behind open
  headers) did not converge.
- BIT and TICK leave each pair through always-on gates that hold them low while EN is low, so idle pairs never
  drive mid-level inputs into the sequencer.

## Run times

CPU time of one run of each bench at tt, from the CI run (one thread per run, 8 runs side by side):

| bench | runs in CI | one run at tt |
|---|---|---|
| macro | 6 | 42 min |
| flips | 128 | 2.4 min |
| bits | 35 | 1.0 min |
| current | 2 | about 11 min |
| coupling, startup | 3 each | about 5 min |
| seq, flow | 1 each | 1 and 3 min |

The whole CI run took 86 minutes on 8 cores, against the aim of 30 minutes and the plan's estimate of 45. The
macro runs (42 minutes each against a 25 minute target) and the 0.2 ns step cap of the pair benches are the
largest shares.

## Crossings

The `bits` bench was run once at the crossings (`make crossings`, schematic): 21.3 MHz with ss devices and wcs
passives at 1.32 V and -40 C, and 30.8 MHz with ff devices and bcs passives at 1.08 V and 125 C, which misses the
30 MHz limit of row frequency. The ladder and sampler block benches passed at both crossings. The other blocks
have not been run there.
