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

RESULTS_TABLE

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

CPU_TABLE
