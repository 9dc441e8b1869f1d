Design notes
============

Transistor figures below come from the pair with its core extracted from the layout and every other block as
its schematic, unless a note says otherwise. Each figure names its run: a CI run by its commit, or a design run
made outside CI (``signoff sim``, a make target or a block bench). Model figures say so. The sections up to
Independent checks describe the present cells. Section Comparator trials keeps the candidates that led to
them, on the cells that each was tried on.

Pair
----

- The pair has two upper threshold inputs, VHA and VHB, where the plan has one VH. The macro ties both to the
  ladder's VH. The coupling bench feeds VHB from its own rppd divider 3.5% of VDD lower (38 mV at 1.08 V). The
  lead sigma at tt is 471 ps (CI run of 0df76bd) and the locked pair gives 67.3 ps per mV of VHB at tt (model
  bench, CI run of 801720b), so the threshold-referred sigma is 7.0 mV and the step is about 5.4 sigma. The
  same step was 4 sigma on the first cut and 6.3 sigma on the cells of f0f953c (434 ps and 72.0 ps/mV), and we
  kept it.
- The coupler is 0.5/9 um. At 12 um a 4 sigma pair settled at an 11.2 ns lead at code 0 at ss_cold, past a
  quarter period, so that code did not lock (coupling bench, design run). In the CI run of 0df76bd code 0
  settles at 4.28 ns with ss devices at -40 C and 1.08 V. The shorter coupler also moved the lead of seed 7 at
  tt from +233 to -275 ps while most leads only shrank (bits bench, design runs). The lead mixes mismatch whose
  lead scales with the coupler's resistance and mismatch whose lead hardly depends on it, which is one way the
  weights move with temperature and supply.
- The comparators' output stages take EN, not the delayed ENI, because releasing every block of the pair on one
  edge stopped the macro at ss_cold and one startup state at ff_hot (Design failures). ENI's driver is weak
  (0.3/1 um), so ENI rises over 2.6 ns (10 to 90%), a slope that ngspice's truncation error follows.
- The MIM is 0.30 pF per oscillator, below the specification's "about 0.5 pF". Each comparator-and-latch delay
  counts four times in the period, and the extracted cap nodes carry about 35 fF of wiring. The pair runs at
  26.19, 25.61 and 26.56 MHz at tt, ss_cold and ff_hot (CI run of c45a2b2; 25.27, 24.89 and 25.50 MHz in the CI
  run of 0df76bd, before the stiffer ladder and the idle pairs' loads), 2.11 MHz over the 23.5 MHz that the 1.1 us
  pair window needs at its slowest. The thresholds scale with VDD and the current does not, so the
  frequency falls with the supply. At tt and 1.32 V it is 23.63 to 23.84 MHz from -40 to 125 C (datasheet
  sweep, design run on the cells of 801720b), 0.13 MHz over the 23.5 MHz at its lowest. The same sweep gave
  23.50 to 23.57 MHz on the cells of a376cc0. Design review, D3, gives the reasons for keeping this capacitor.
- The bias cell has no IREF port. The IREF pin of the macro is the NB net, so the reference current flows
  straight into the diode. There is no PB branch. Each pair makes its own pMOS mirror bias from NB
  (``cells/pbias.sp``) behind its header, so the header drop cancels in the charge mirrors.
- The mirrors in the core are four fingers per side (nMOS 1.5/5 um, pMOS 3/2.5 um), and the reference diodes
  in the bias and in each pair's local bias are drawn from the same fingers. Narrow fingers carry 17% less
  (nMOS) and 6% more (pMOS) current than one wide device of the same area, so single-device references would
  move the frequency by 10%.
- The header is two 60 um pMOS in series, which take 14 to 19 mV in the locked pair over the corners and the
  flips conditions (bits bench, design runs). At 30 um they took 28 to 37 mV, which the comparators could not
  spare.
- The sampler's offset sigma is 2.2 ps, and every sample gave 16 ticks and a BIT margin of 30 ps or more
  (sampler block bench, 16 mismatch samples at tt, schematic, design run).
- BIT and TICK leave each pair through always-on gates that hold them low while EN is low, so idle pairs never
  drive mid-level inputs into the sequencer.

A pair whose lead is under the arbiter's resolution gives a BIT that toggles every cycle. With mismatch off
every pair is such a pair, so the macro's nominal run cannot judge the word. A mismatched pair can be one too.
In the CI runs of f0f953c, adae971 and a198ff8 the second draw's pair 6 toggled at ss_cold, and the vote stored
0 while its last BIT read 1. That is one word error, and row function_typ, which runs at tt only, did not judge
it. The six macro runs of the CI run of 0df76bd, on the headroom sizes, counted no word error. Their KEY
values were not recorded, so we do not know whether that pair still sits under the arbiter's resolution.
Masking such weak pairs is later work.

Comparators inside the pair
---------------------------

.. list-table::
   :header-rows: 1

   * - device
     - comp_lo (pMOS input, at VL)
     - comp_hi (nMOS input, at VH)
   * - tail
     - XMTAIL pMOS 12/1 um on PBL
     - XMTAIL nMOS 5/1 um on NB
   * - input pair
     - XMINP, XMINM pMOS 10/0.5 um
     - XMINP, XMINM nMOS 12/0.5 um
   * - loads
     - XMLD1, XMLD2 nMOS 2/0.5 um over 8 kOhm rppd (1/30.4 um)
     - XMLD1, XMLD2 pMOS 7.2/0.3 um
   * - gain stage
     - XMGN nMOS 1/0.5 um on D2, XMGP pMOS 1.5/1 um on PBL
     - XMGP pMOS 7.2/0.3 um on D2, XMGN nMOS 2.9/1 um on NB
   * - output
     - NAND-type stage held high while EN is low
     - the same

The bits and flips benches save, for both comparators of both oscillators, the first stage's outputs D1 and D2
and PSP's vds and vdss of the input pair and the tail, behind the pair's header. ``wetmark.post`` reads them at
each of the last eight trips, where D2 rises through D1 and both input devices share one Vds, and prints the
least vds - vdss of each group over both oscillators (PSP prints both as positive numbers for either type). It
fails unless the devices' vds add up to the node voltages at the trips. The trip lies later than the crossing
of the inputs by the first stage's delay, so the input has overshot its threshold and the tail has followed.

To first order comp_hi's input pair has VDDS - Vsg(load) - VH + Vth(input) of room from triode, less a few
thermal voltages, whatever its width, because a wider pair lowers its Vgs and its vdss together. The nMOS
threshold falls with temperature faster than the load's Vsg, so the room shrinks at hot. Short loads of a low
Vsg and a header of twice the width give it back, and comp_lo's 8 kOhm source resistors do the same for
comp_lo's input pair (section Comparator trials).

In the CI run of c45a2b2 row headroom_corners (bits bench, mismatch off, three corners) gave 64.18 mV at its
worst, at ss_cold, and row headroom_in_pair (flips runs, 32 seeds at the four flips conditions) 72.98 mV, at
125 C and 1.08 V on sample 28. Both rows ask for 50 mV. The stiffer ladder took 4 mV from comp_hi's tail at
ss_cold (68.7 to 64.2 mV, bits bench, design runs on 3a89352).

Thresholds and the fixture
--------------------------

The pair benches include ``benches/idle_pairs.inc`` after the pair: the comp_hi reference inputs, comp_lo inputs
and couplers of the seven idle pairs, as devices with every other terminal at VSS, and their routes on VH, VL and
VRES. Placed after the pair, they leave its mismatch draws as they were (with the loads made tiny the leads of
seed 7 came back within 0.09 ps). One macro pair (``benches/macro_pair.toml``, about 11 minutes) and the bits
bench agree within 0.04% in frequency at tt with mismatch off (design runs on 3a89352 with the loads).

comp_hi's first stage collapses every cycle, so its reference input sits in triode with its channel on the tail,
which follows the ramp, and moves about 25 fC on and off VH per cycle in both oscillators together. With the
macro's loads and 1 pF, VH stood 8 to 13 mV off its tap at the trips. The ladder now has 6.5 pF on VH, 1.9 pF on
VL and three times the string current (30 uA at 1.2 V), and its header is three times wider. The bits and flips
benches read VH and VL at each comparator's trip against their values in the 200 ns before EN, which must agree
within 0.2 mV over that span. In the CI run of c45a2b2 the distance was at most 3.82 mV at the corners and 3.98 mV
over 32 seeds at the four flips conditions (rows thresholds_corners and thresholds_in_pair, 5 mV). The cost is
about 4,500 um2 of MIM and poly, 20 uA of active current (216.8 uA at tt in that run, analog cell only), 0.09 uA in power-down and
0.4 MHz.

Mirror headroom
---------------

The 1.5/5 um discharge fingers need about 0.28 V from drain to source at 125 C and 1.08 V, and at the VL
crossing they have less. Branch mirror-headroom measures each finger's distance from triode where its cap
crosses its threshold, the finger's saturation voltage taken from the local bias finger of the same size on
the same gate (within 1 uV of the finger's own in a schematic check). On the landed cells the discharge
fingers give -34.2 mV at 125 C and 1.08 V, 30.8 mV at 125 C and 1.32 V and 34.4 mV at ff_hot, and 65.7 mV or
more elsewhere; the charge fingers keep 116 mV or more (bits bench, mismatch off, design runs).

Fingers of the same area at 3.75/2 um (0.18 V), with the reference and local bias fingers changed with them
and comp_hi's tail and gain device widened for the lower NB, keep 73 mV or more everywhere. They also double
the fingers' gm/I, and so their weight in the lead, which turns with temperature: on draw 101 at 125 C and
1.08 V they flipped 4 of 32 (0 on the landed cells) with a residual of 0.262 of sigma, and ss_cold fell to
24.03 MHz. So the room must come from more mirror area or from a smaller drop in the discharge switch, and the
rows wait for that mirror (pending mirror_headroom).

Flips and the wide record
-------------------------

The flips row is met on the CI draw only. In the CI run of 9502f3f it gave 0, 1, 1 and 1 of 32 at (-40 C,
1.08 V), (-40 C, 1.32 V), (125 C, 1.08 V) and (125 C, 1.32 V): seed 14 (27 C lead 42.9 ps) at both 125 C
conditions, as in every CI run since 0df76bd, and seed 8 at -40 C, 1.32 V, where its lead of 0.55 ps is under
the arbiter's resolution. With Sparse 1.3 that lead was 0.22 ps and its BIT kept its 27 C value (flips bench on
6fb4f56, design run), so the CI run of c8d9125 gave 0, 0, 1 and 1. Draw 777 of the same bench flips 3 of 32 at
125 C and 1.08 V on this head (design run on 375fe3c, extracted core), samples 7770005, 7770013 and 7770018
with 27 C leads of -6.3, -54.3 and +6.5 ps; its leads there are 2.103 times their 27 C leads with a residual of
0.142 of sigma (27 C sigma 508 ps). At its other three conditions it flips 1, 2 and 4 of 32 (design runs on
b048582, same circuits); at 125 C and 1.32 V samples 7770005, 7770018, 7770025 and 7770026, three of them with
leads there under 1.4 ps. Draw 101 flips 0, 1, 0 and 0 of 32 there (design runs on b048582). Without the sampler's input buffers (ace7bd3) the same seeds gave 0, 2, 2 and 2
of 32 (design runs): seeds 13 (4.0 ps at 27 C), 14 (32.4 ps) and 18 (-77.3 ps), whose BIT the arbiter decides
within a few ps of its resolution while the mutex's kickback on QA and QB follows the winner.

The kickback was found by moving one group of the sampler's loads at a time back from the buffers onto QA and
QB (bits bench, ff_hot, mismatch off, design runs on ace7bd3 with the buffers of 231125c): the lead took turns
by 4.906 ps with the mutex on QA and QB, and by 0.001, 0.029 and 0.001 ps with the arming stack, the hold
latch or the toggle there. Balancing TICK's load on its inverse moved nothing (4.909 ps).

``make flips-wide`` runs the flips bench on draws 777, 101, 202 and 303 of 32 seeds that CI never runs, about
110 minutes on 8 cores. ``python3 -m wetmark.wide`` judges the specification's flips row, 2 of 32 at most, on
each draw at each condition, and fails when one draw misses it. It also fits each condition's leads as a + b
times their 27 C leads; the residual is the rms of what that fit leaves, over the sigma of the condition's
leads. Draws 101, 202 and 303 were last run on the comparators of C9 (section Comparator trials), before the
sampler's input buffers came back: draw 101 flipped 0, 1, 0 and 0 of 32 (design run on a copy, before
801720b), draw 202 1, 1, 2 and 0 (design run on ef3d083) and draw 303 0, 1, 2 and 0 (design run on 616f3a2),
each within 2 of 32. The least distance from triode over those runs was 61.6 mV. The table pools them.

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

Each of these draws was within 2 of 32 at each condition on those cells; draw 777 is not, on this head. The
residual is over the 0.08 that the design review (D1) asks for at three of the four conditions. The two
seeds flipped at 125 C and 1.08 V with 27 C leads of 116 and 154 ps are not weak pairs, so the weights turn.
A cubic fit leaves nearly the same residual (0.158 and 0.156 of sigma at -40 C, 1.32 V and at 125 C, 1.08 V
over draws 101 and 202), so the lock's own bend at large leads is not the cause.

Coupling per cycle
------------------

Write alpha = 2 g T / C for the coupling per cycle, with g the coupler's mean conductance over the locked cycle,
T the period and C the cap node. An offset of comp_hi moves the lead by w_hi = (P/2)/sinh(alpha/2) per mV and
one of comp_lo by w_lo = (P/2) coth(alpha/2), so comp_lo counts cosh(alpha/2) times comp_hi, and a coupling that
changes with temperature and supply turns the bit's weights.

The coupling bench (``make coupling-steps``, ``benches/coupling.toml``) measures, with mismatch off, the lead per
mV of a VHB step and of a VLB step at Vres codes 0 and 3, and reads the coupler's own gds and current over the
locked cycle (schematic core, because the operating point is read by instance name). The pair's VL input is
split into VLA and VLB for it; in the macro both are VL. alpha_g comes from the conductance, the cap node's
ramp slope and the period. The P of the free-running pair is not usable: A and B still pull on each other as
their phases drift, so its slope depends on the window (Design failures). alpha taken from the rising and
falling edges of both steps agrees with alpha_g within -4 to -13% at all 14 points, and w_lo/w_hi follows
cosh(alpha_g/2) within 10%.

On the landed coupler (Vres a fixed fraction of VDD, code 0 at 0.90 VDD), design runs of the bench on the
split pair with the fixture of 3a89352 gave:

.. list-table::
   :header-rows: 1

   * - condition
     - alpha_g, code 0
     - w_lo/w_hi, code 0
     - alpha_g, code 3
     - w_lo/w_hi, code 3
   * - tt
     - 1.28
     - 1.25
     - 1.76
     - 1.47
   * - ss_cold
     - 1.03
     - 1.12
     - 1.61
     - 1.31
   * - ff_hot
     - 1.22
     - 1.24
     - 1.54
     - 1.43
   * - -40 C, 1.08 V
     - 1.28
     - 1.19
     - 1.90
     - 1.45
   * - -40 C, 1.32 V
     - 2.13
     - 1.68
     - 2.95
     - 2.36
   * - 125 C, 1.08 V
     - 0.73
     - 1.16
     - 0.96
     - 1.22
   * - 125 C, 1.32 V
     - 1.09
     - 1.19
     - 1.41
     - 1.35

So the weights turn by up to 35% at code 0 between 27 C and -40 C, 1.32 V, and alpha at 125 C and 1.08 V is
under the lock floor: the coupling bench's 38 mV pair (4.9 sigma there) locked 3 of 4 codes at tt and ff_hot
and 2 of 4 at ss_cold at 125 C, 1.08 V (design runs on the split pair).

Vres servo, built but not in the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A long MOS in triode carries the integral of its channel conductance over the channel potential. So a stack of
copies of the coupler with its gates on VRES, its top on VH and its foot X held at the bottom of the ramp carries
N times less than the coupler's mean conductance over the ramp times the swing. We checked this on single kit
devices: I/(VH - VL) equals the ramp mean of g within 1.6% at five temperature and supply conditions (design
runs). A servo that forces a current mirrored from NB through such a stack therefore holds g at
N I_R/(0.3 VDD), and alpha = 2 g T / C at about 4 N I_R / I plus a delay term, whatever the mobility, the
threshold and the supply.

The cell built on the branch ``vres-servo`` (commit 920958b, not merged) has eight replicas of a 0.5/3 um
coupler, a sink of seven reference fingers in series (2.5 uA over seven), a two-stage amplifier (degenerated pMOS
pair, nMOS common-source output with a pMOS load, 0.5 pF Miller cap), a start-up pull-down on X while VRES is
low, and a clamp and pull-ups for power-down. The ladder's selector picks the span's foot at 2, 2 1/3, 2 2/3 or 3
units below VL for codes 3 to 0, and the core's MIM units grow to 7.25 um to keep the frequency. In design runs
the loop had a phase margin of 75 to 83 degrees at 1.0 to 2.6 MHz over the three corners at -40 and 125 C, VRES
settled within 1% 0.24 to 0.57 us after PD release, at least 153 mV under VDD at ss, 125 C, 1.08 V, and the
cell draws about 10 uA in operation by design (2.5 uA bias, 2.5 uA tail, 5 uA output) and drew 45 nA in
power-down at ff_hot. The coupling bench on it (tt, mismatch off):

.. list-table::
   :header-rows: 1

   * - condition
     - alpha_g, code 0
     - w_lo/w_hi, code 0
     - alpha_g, code 3
     - w_lo/w_hi, code 3
   * - -40 C, 1.08 V
     - 1.04
     - 1.10
     - 1.25
     - 1.14
   * - -40 C, 1.32 V
     - 0.89
     - 1.11
     - 1.12
     - 1.15
   * - 125 C, 1.08 V
     - 1.01
     - 1.18
     - 1.16
     - 1.20
   * - 125 C, 1.32 V
     - 0.96
     - 1.13
     - 1.12
     - 1.16

alpha stays within 0.89 to 1.25 over codes and conditions, so cosh(alpha_max/2)/cosh(alpha_min/2) is 1.09, and
w_lo/w_hi moves by -2 to +4% around its mean at code 0. The 27 C point and the corners were not run on the servo,
and code 3 reaches 1.25 at -40 C, 1.08 V, over the 1.2 aimed at.

On the flips bench (draw 101 of 32 seeds, design runs on the servo branch's cells) the servo removed the leads'
growth at 125 C, 1.08 V (leads 1.03 times their 27 C leads, against 2.66 on the landed coupler over three draws)
but not the residual: 1 of 32 flipped there with a residual of 0.149 of sigma, and 3 of 32 at -40 C, 1.32 V
with 0.157 (0.170 and 0.185 on the landed coupler). The flipped seeds' 27 C leads were -40.9 ps at 125 C and
-41.8, -26.4 and -72.2 ps at -40 C; one of the four is under 30 ps. Draw 202 was not run. So the coupling was
one cause of the turning, and the rest lies inside the comparators, as the budget showed at 125 C.

The servo is not in the macro, because with it the model's lead per mV missed the transistors by 31 to 33% at
ff_hot (10.4% at ss_cold, 17.6% at tt; model bench, design runs), against 6.3% for the same model on the landed
coupler. A 2 pF VRES decoupling left the miss at 32%, so VRES ripple is not its cause.

The coupler is not the cause either. Over a locked cycle at ff_hot the MOS coupler's differential current is
4.225 uS times the cap difference, against 4.208 uS from the model's conductance table, and a transistor pair
with an ideal coupler that carries that table still gives -68.2 ps/mV against the model's -89.9. The missing
term is the layout's coupling between the two oscillators: the extracted core has 3.10 fF from CAPA to CAPB,
1.97 fF from CHA to CHB and 3.02 fF from DSA to DSB, and with the coupler off they pull a phase error back by
27 to 32% a cycle. With the three removed the locked pair gives -91.6 ps/mV at ff_hot, within 1.9% of the
model (design runs on 920958b, extracted core, mismatch off). We infer, without isolating it, that the
discharge drain's step of about 0.5 V at each bottom turn reaches the other oscillator through DSA to DSB.
Carrying CAPA to CAPB alone in the model took the servo's ff_hot miss to 25.7% (17.3% at tt, 5.1% at
ss_cold), and moved main's to 9.0%, 11.1% and 2.4% at tt, ss_cold and ff_hot. Branch vres-servo (8e28b82)
also carries the mirror drains: CHA to CHB and DSA to DSB from the extracted core, and each drain's level and
step time from the free-running twins' run (the discharge drain steps +0.50 V at the bottom turn at ff_hot).
With the threshold step taken at the pair runs' own 0.5% of VDD, because the drain pull saturates as the
lead grows, the servo's miss falls to 3.3%, 4.4% and 7.3% at tt, ss_cold and ff_hot. On main's coupler the
same model misses by 18.8%, 18.8% and 22.3% (branch model-drains, 4bfafcf; model bench, design runs), so
neither change is in main. The model bench's own locked-pair decks of the CI run of c45a2b2, rerun with
capacitances taken out of the extracted core, give main's transistor lead per mV as follows (design runs).

.. list-table::
   :header-rows: 1

   * - main, ps/mV
     - tt
     - ff_hot
   * - transistors, all capacitances
     - -69.63
     - -58.56
   * - transistors, CHA-CHB and DSA-DSB removed
     - -73.94
     - -73.37
   * - transistors, all three removed
     - -75.86
     - -75.78
   * - model without them (landed)
     - -68.81
     - -62.50
   * - model with all three (model-drains)
     - -56.53
     - -45.52

So the capacitances weaken main's lead per mV by 8.2% at tt and 22.7% at ff_hot, against 17.8% and 27.2% in
the model: the drain term pulls about twice too hard at tt. Without them the model is 9.3% and 17.5% under
the transistors, so the landed model's agreement on main rests on two errors that cancel. The same capacitances are a coupling that Vres does not
set: with the coupler off (VRES at VSS, tt, mismatch off) they alone lock the pair, at -585 ps, and a 1.1 fC
step on CAPA decays by 12% a cycle (bits bench copy, design run on 13e7852).

Branch core-shield (6aa406b) separates the halves in the layout: a supply track between CHA and CHB and
between DSA and DSB, and grounded TopMetal1 lines between facing A and B cap units. Extraction gives 0.58,
0.20 and 0.17 fF for the three capacitances, at 3.1% more area, with DRC, LVS, the layout rules and ramp_skew
(3.17 to 3.25 ps) clean. With the coupler off the pair no longer locks. The shields load each node by 1.4 to
2.3 fF, so the frequency falls 1.1 to 1.7%, and the systematic lead with mismatch off first moved to -24.4,
-9.1 and -43.0 ps at tt, ss_cold and ff_hot (4.2, 16.0 and -0.04 ps before). A was about 0.37 fF heavier than
B, because every mirror finger had its output on the right and the ENB track ran under B's verticals only.
With the fingers right of the axis flipped, CHA/CHB and DSA/DSB swapping rows at the axis and ENB run under
both halves (ae2f781), every A-to-B load difference is 0.013 fF or less, the three cross capacitances are
0.58, 0.42 and 0.41 fF, and the systematic lead is 0.011, 0.065 and -0.016 ps, with the frequency 1.3% under
main's and ramp_skew 0.01 ps or less (bits bench, mismatch off, design runs). Of two crossovers with equal
extracted loads, the one of the smaller lead was kept (0.1 to 0.17 ps apart). On draw 101 it flipped 2 of 32
at 125 C, 1.08 V (leads 2.05 times their 27 C leads, residual 0.169 of sigma; flipped pairs of -72.0 and -28.0
ps at 27 C) and 2 of 32 at -40 C, 1.32 V (0.61 times, residual 0.166; 5.9 and -35.5 ps), against 0 of 32
(2.10 times, residual 0.167) and 1 of 16 on main's cells, and gave 16 ones of 32 and a lead sigma of 554.5 ps
at tt (flips and bits benches, design runs on ae2f781). The extracted devices' order, and so the mismatch
draws, changed, so the comparison is statistical; the residuals show that the A-to-B capacitances are not
what turns the leads. It is not in main: the macro and the other codes were not run on it.

Mismatch budget
---------------

``benches/blocks/budget.py`` switches mismatch off (``mm_ok=0``) for every device outside one group and runs
the pair bench for fixed seeds at 27 C and 1.2 V and at the four flips conditions. Sigma is the lead sigma of
the group alone. Weight is the slope of its leads at a condition against its leads at 27 C and 1.2 V.

The table is from design runs on 616f3a2 (present cells, schematic core, seeds 1 to 8, every run finished).
The finer groups ran at 27 C, at -40 C and 1.32 V and at 125 C and 1.08 V only. Each cell gives the group's
weight and its part of the turning in ps, which is its own residual and its weight's distance from every
source's weight times its sigma at 27 C, added in quadrature. The sampler, coupler, bias and ladder were 4 ps or
less at 27 C on earlier cells and were not run again.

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

.. image:: mismatch_budget.png

Eight seeds give each sigma to about ±25%, and the parts do not add up to every source's residual, because the
groups' deviations partly cancel. Against every source's variance the input pairs hold 0.47 at 27 C and 0.50 at
125 C and 1.08 V, and the loads and gain stage 0.39 and 0.53, at 0.91 of the input pairs' sigma. The plan asks
for 0.85 and a third, so row mismatch_budget stays pending.

- At 125 C and 1.08 V the turning comes from both comparators and from the discharge mirrors. comp_hi's input
  pair counts 16% more than every source, with a residual of its own of 142 ps, comp_hi's loads 28% more, and
  comp_lo's loads and gain stage 15% and 40% more.
- The discharge mirrors count 42% less there. A discharge finger's vdss is 0.286 V, and the mirror sits 73 mV
  inside triode at the foot of each discharge ramp (0.223 V on the cap), against 15 mV clear at 27 C and 84 mV at
  -40 C and 1.32 V (bits deck, seed 1, design runs). In triode a finger's current depends less on its
  threshold.
- At -40 C and 1.32 V only comp_lo turns (its input pair and loads count 30% more than every source), and the
  discharge mirrors count 60% more.

Flip budget
-----------

A bit can differ from its own value at 27 C and 1.2 V in two ways. Its lead can drift through zero, because the
groups' weights move with temperature and supply, which the flips bench measures without noise. Or noise can
win the vote of seven samples. The specification's main figure is 6% over temperature and supply, and the two
add.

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
     - 437
     - 15.2
     - 5.72
     - 0.50
     - 6.22
   * - tt
     - 1
     - 1.115
     - 391
     - 15.1
     - 6.12
     - 0.54
     - 6.66
   * - tt
     - 2
     - 1.155
     - 355
     - 15.1
     - 6.50
     - 0.60
     - 7.10
   * - tt
     - 3
     - 1.195
     - 326
     - 15.1
     - 6.82
     - 0.67
     - 7.49
   * - ss_cold
     - 0
     - 0.967
     - 594
     - 13.6
     - 5.20
     - 0.34
     - 5.53
   * - ss_cold
     - 1
     - 1.003
     - 502
     - 13.2
     - 5.58
     - 0.37
     - 5.95
   * - ss_cold
     - 2
     - 1.039
     - 434
     - 13.0
     - 5.95
     - 0.43
     - 6.38
   * - ss_cold
     - 3
     - 1.075
     - 382
     - 13.0
     - 6.33
     - 0.50
     - 6.83
   * - ff_hot
     - 0
     - 1.184
     - 422
     - 17.7
     - 5.79
     - 0.62
     - 6.41
   * - ff_hot
     - 1
     - 1.227
     - 389
     - 17.5
     - 6.16
     - 0.66
     - 6.82
   * - ff_hot
     - 2
     - 1.271
     - 363
     - 17.5
     - 6.44
     - 0.71
     - 7.15
   * - ff_hot
     - 3
     - 1.315
     - 340
     - 17.5
     - 6.62
     - 0.75
     - 7.37

Model bench in the CI run of c45a2b2, with the model's own comp_lo step (no figure is typed in). The drift rows
of code 0 are the model's flips_corners figures.

- Voted noise takes 0.34 to 0.75% of the bits at every code and corner. A weaker code lowers the lead sigma but
  barely the jitter, so the voted share grows from code 0 to code 3 by a fifth to a half.
- The drift is the larger part, 5.20 to 6.82%. The sum is over the main figure at every code of every corner
  apart from ss_cold's codes 0 and 1. In the CI run of 801720b, before the stiffer ladder and the model's own
  comp_lo step, the sums were 5.71 to 7.08% at tt, 6.42 to 7.21% at ss_cold and 9.10 to 9.61% at ff_hot.
- The transistors flipped 0, 0, 1 and 1 of 32 on the CI seeds (CI run of 0df76bd) and 4 of 96 at 125 C and
  1.08 V on the wide record. The model's drift leaves out the gain stages and tails, whose weights turn most.

The budget is missed through the drift, not through noise, and stays listed in ``signoff/pending``
(flip_budget). Its fix is the one of D1 and D2 of the design review: leads with the same make-up at every
condition.

Model
-----

``wetmark/model.py`` runs as the command bench ``model`` at each corner and takes every parameter from block
runs that it makes there (``benches/model/``):

- the pair with the coupler off (Vres at VSS), run three times with A and B as twins: at the nominal
  thresholds, with both upper thresholds 0.5% of VDD lower and with both lower thresholds 0.5% of VDD higher,
  for the period, the ramp slopes, the comparator delays and how far each turning point and the period move
  with each threshold. The two steps are solved together, because a step moves the other threshold a little
  through kickback. The thresholds are time means over whole periods, because kickback crowds the time points
  at the trips. A and B of one run are twins, because at two thresholds they beat through the PBL and supply
  that they share (Design failures);
- DC runs of the ladder taps, of both comparators at their trip points (gm and current of the input pairs,
  loads and mirror fingers), of the mirror current and coupler conductance along the ramp with both caps held,
  and ``.noise`` of both comparators at their trip points, with the pair's own local bias cell and the enables
  driven by the sequencer's output stage;
- the locked pair with VHB 0.5% of VDD below and above VHA, which is the transistor side of
  ``model_agreement`` and gives the systematic lead.

The pair decks start from zero and raise EN 0.9 us later, as the pair benches do, because the operating point
of a pair behind its open header is ill-conditioned (Design failures). VHA and VHB are each half of the
ladder's VH tap, with its widths, lengths and decoupling read from the ladder's netlist, so comp_hi's kickback
meets the macro's source impedance. The DC and free-running runs are repeated at the four flips conditions for
the drift of each weight. Each source's weight is the phase model's lead at a difference of +h between A and
B minus its lead at -h, over 2h.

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

Model bench in the CI run of 801720b, on the present cells (extracted core, schematic elsewhere). The CI run of
0df76bd printed the same row figures.

- The model's lead sigma at tt is 420.6 ps against the transistors' 471.45 ps over 32 seeds, 11% under, which
  32 seeds know to about 13%. On the cells of a376cc0 it was 434.9 ps against 434.26 ps.
- At code 3 a one-step pair deck (tt, VHB 0.5% of VDD under VHA) gave -49.87 ps/mV against the model's
  -50.23 ps/mV at that code (design run on the work after a376cc0).
- The phase model with the coupler off reproduces the twins' period per mV within 1.4% at every corner (run
  outside the bench on the block runs of adae971), so the rest of the disagreement lies in the lock.
- The bench also writes ``hamming.json``, the Hamming distances between every two chips at 27 C and 1.2 V and
  between each chip there and itself at the four flips conditions. ``doc/plots.py`` draws them for the
  datasheet (tt: 50.00% between chips, 3.9% across temperature and supply on average, 15 of 128 bits at most;
  ff_hot: 4.7% and 22 bits).

What the model leaves out or estimates:

- The phase model turns each ramp a fixed delay after its crossing, so a comparator's delay does not depend on
  the ramp's overdrive or on the supply that both oscillators share, and the coupler is a conductance that
  follows the two caps' mean voltage. The core's A-to-B capacitances are left out, and they move main's pair
  by 8.2% at tt and 22.7% at ff_hot (section Coupling per cycle), so the model's agreement with the pair rests
  on that omission and a weakness of its own of about the same size.
- comp_lo's weight comes from its own VL step. Against the coupling bench (code 0, mismatch off) the model's
  w_lo/w_hi is 5.6 to 13.6% under the transistors' at the three corners and the four flips conditions, with
  w_hi within 1 to 9%, and its turning from 27 C agrees within 0.2 to 5.2% except at 125 C and 1.08 V (0.877
  against 0.925). At tt the model's ratio corresponds to a coupling per cycle of about 1.06, against 1.13
  from the bench's edges, so the phase model's lock couples a little weaker than the pair (design runs on
  the work after 465c7fe, extracted core in the model, schematic core in the coupling bench).
- The model's shares of the lead variance at tt are 37.2% for the comparator input pairs, 47.0% for their
  loads, 14.4% for the discharge mirrors, 1.1% for the charge mirrors and 0.4% for the MIM. The budget bench
  gives the discharge mirrors 96 ps of 711 ps at 27 C, about 1.8% of the variance, so the model's discharge
  share is not confirmed by the transistors.
- Gain stages, tails and output logic, comp_lo's rppd resistors, latches and steering, the sampler, the
  coupler, bias and ladder, and comparator delay mismatch are left out. comp_lo's loads are referred to its
  input as gm/(1+gm R), an approximation. The systematic lead is simulated at the corner only and added at
  every condition, although the datasheet sweep shows it moving from 0.90 to 5.12 ps with temperature and
  supply.
- The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
  transient. The comparators' input-referred noise from ``.noise``, integrated from 100 kHz to 1/(4 delay), is
  divided by the ramp slope. Both oscillators add, and the lock forgets errors over a memory taken from the
  phase model. The seven samples are taken as independent. The rppd string and the bias mirrors appear in
  comp_hi's noise summary, and the bench fails if they do not. The core's mirror noise does not reach the
  estimate, because the DC deck holds both caps with sources and drives the comparators' inputs from sources
  through 1 kOhm, whose noise the estimate then includes.
- The model's flips come from the drift of the weights alone, without noise. Its 5.22 to 8.48% at the worst
  condition compares with the transistors' 1 of 32 on the CI seeds and 4 of 96 at 125 C and 1.08 V on the wide
  record.

The planted fault ``tests/faults/capb_wire_load.patch`` types oscillator B's wire-load estimate as 10 fF for
1 fF. It gave a systematic lead of 775, 1082 and 779 ps, 94.7, 97.2 and 97.7% ones, and 10.04, 5.47 and 4.49%
uniqueness at tt, ss_cold and ff_hot, out of the specification's limit at every corner (``signoff sim`` of the
model bench on a patched copy, design runs on the work after a376cc0).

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
     - CI run of 0df76bd, pair core configuration
   * - DRC errors, kit deck (density and antenna rules not run)
     - 0
     - same
   * - LVS
     - 61 devices and 10 ports match
     - same
   * - extracted wiring capacitance, all nets
     - 204.9 fF
     - same
   * - ramp_skew at tt, ss_cold, ff_hot
     - 3.41, 2.68, 5.35 ps
     - same
   * - wiring on CAPA, CAPB (coupling between them included)
     - 36.4, 36.7 fF
     - extracted netlist of a design run of ``signoff/pair_core.toml`` on the 7.05 um units
   * - own LU.b and wide-metal check
     - 0 violations
     - ``layout/rules.py``, design run

The planted layout fault (``tests/faults/core_cap_load.patch``) draws CAPA's Metal3 vertical 3 um wide, which
adds about 4 fF to CAPA alone. signoff refuses a fault aimed at the goal ``lead_systematic_ratio``, so the
fault is caught by ``ramp_skew`` instead (109 to 120 ps against 20 ps in the CI run of f0f953c).

Crossings
---------

``make crossings`` runs each block's shortest bench once, outside CI, at four crossings: ss devices with wcs
passives at 1.32 V and -40 C (slow_high), ff devices with bcs passives at 1.08 V and 125 C (fast_low), and tt
devices against wcs and bcs passives at 1.2 V and 27 C (tt_wcs, tt_bcs). The pair bench stands for the
comparators, latch, core and bias, and the comparator block bench gives their operating points and delay. The
table is from a design run of ``make crossings`` on 616f3a2, the present cells (extracted core in the pair
bench, schematic elsewhere, mismatch off).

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

- slow_high stays in the specification's window but runs at 22.06 MHz, 1.44 MHz under the 23.5 MHz that the
  1.1 us pair window needs (Design review, C8).
- tt_wcs is 0.40 MHz over the 23.5 MHz at 23.90 MHz.
- fast_low is inside the window at 29.40 MHz, 0.60 MHz under 30 MHz (Design review, E4). The loads of the idle
  pairs on VH, VL and VRES take it to 30.04 MHz, and the stiffer ladder to 30.46 MHz, over the 30 MHz (pair
  bench, design runs on 3a89352 with those changes only).

``make crossings-macro`` runs a copy of the macro deck that stops at 11 us, made from the CI deck, at the four
crossings with mismatch off. On 3a89352 with that stop (design runs, one thread each, 73 to 91 minutes beside
other work):

.. list-table::
   :header-rows: 1

   * - figure
     - slow_high
     - fast_low
     - tt_wcs
     - tt_bcs
   * - longest pair window (us)
     - 1.140
     - 0.880
     - 1.060
     - 0.960
   * - PD release to VALID (us)
     - 10.286
     - 8.206
     - 9.646
     - 8.826
   * - PD release to bias (us)
     - 0.468
     - 0.789
     - 0.578
     - 0.573

At slow_high the pair window is 0.040 us over the 1.1 us and the wake-up 0.286 us over the 10 us. VALID rose at
every crossing. With mismatch off every pair's lead is its few-picosecond systematic lead, under the arbiter's
resolution, so the sequencer's vote and the pair's last BIT differ on 1 to 7 of 8 pairs in these runs; that
says nothing about the word of a mismatched macro.
- On the cells of a376cc0 the same run gave 21.76, 29.70, 23.74 and 26.59 MHz.

Sequencer supply and clock
--------------------------

The macro holds the sequencer, so the power-down and active rows count its standard cells as well as the analog
cell. The routed sequencer of 0df76bd to 490d844 (74 flops, a clock tree of 30 sg13g2_buf_8, all sixteen TICK
and BIT inputs synchronised) leaked 15.1 uA at ff_hot with PD high and drew about 190 uA clocked at tt, so both
rows failed for the whole macro. Three changes bring it inside them.

- Only the pair being read is synchronised. TICK and BIT of that pair are picked ahead of one two-flop
  synchroniser each, and those flops are cleared outside READ, so a change of pair gives no edge. With unbuffered
  ports and a clock tree of sg13g2_buf_2 in clusters of 16, the flow gives 46 flops and 14 tree buffers, and the
  clocked current fell to 72 uA (routed netlist alone on VDD, tt, bias wait, design run).
- State, pair, EN, KEY, VALID and FAULT change only where a pair window opens or closes, so these 22 flops run on
  a clock from the library's integrated clock gate (sg13g2_lgcp_1), enabled one clock ahead. 43 uA in the same
  run, 228 cells in all. The self-checking bench printed the same keys, wake-up times and windows for every
  case before and after both changes.
- ``cells/logic_switch.sp`` puts the sequencer on VDDL behind a header of two 30 um pMOS in series, gated by PD,
  with about 10 pF of gate capacitance on VDDL in 2 um fingers. PDL, the sequencer's reset, is PD or NRDY, and
  NRDY is high while VDDL is under about 0.6 VDD, so no flop leaves reset on a rail that is still rising. The
  two-flop reset synchroniser then holds the rest for two more clocks. Clamps hold EN, KEY, VALID and FAULT low
  while PD is high, because the sequencer's outputs float once VDDL is cut. CLK may run in power-down: the
  clock tree sits on the collapsed VDDL.

The current bench runs the flow's routed netlist on the kit's cell netlists with each net's SPEF capacitance,
the switch and the whole analog macro (design runs on this head):

.. list-table::
   :header-rows: 1

   * - figure
     - condition
     - value
   * - power-down current, CLK stopped
     - ff_hot, IREF cut
     - 2.268 uA (analog cell alone 2.143 uA in the CI run of c45a2b2)
   * - power-down current, CLK at 50 MHz
     - ff_hot, IREF cut
     - 2.268 uA
   * - VDDL in power-down
     - ff_hot
     - 6.4 mV
   * - active current, pair 0 running, over two oscillator periods
     - tt
     - 267.5 uA
   * - VDDL at its lowest in that window
     - tt
     - 1.164 V

The VDDL dip comes from the quasi-static model, which leaves out the channel resistance of the gate
capacitor. With the kit's non-quasi-static mode and 10 um fingers the design review found 71 mV at tt and 94 mV
at ff_hot, so the fingers are 2 um now. The flow signs off at the library's 1.08 and 1.32 V with a 5% derate,
and the dip was not carried into its timing.

In the macro bench the switch adds 33 devices, and the enable stand-ins, which stand for the sequencer's
output cells, now sit on VDDL. Pair 0's window at tt (``benches/macro_pair.toml``, mismatch off, design runs)
took 14.9 against 14.6 CPU-minutes before the change, and it is one clock shorter (0.980 against 1.000 us): the
pair's TICK moved by 0.27 ns, and its 23rd edge now falls 0.17 ns before a clock edge instead of 0.07 ns after
it.

A run from PD release through the sequencer's 45-clock bias wait takes about 300 time points a clock for the
routed netlist at ``trtol=0.2``, and did not finish within 30 minutes. At ``trtol=1`` and 7 it stopped where the
pair is released (node iref). So the active run starts from the operating point with PD low and every flop of
the sequencer held (``.ic`` on its slave latch) at the last clock of the wait, which ``wetmark/logic_netlist.py``
writes beside the netlist. Its first clock edge enables pair 0, and the current is read between the pair's
first and second TICK rises after 60 ns, because TICK rises briefly while EN closes the header. The same deck
was run once from PD release at 50 ns through the whole bias wait at ``trtol=0.2`` (63 CPU-minutes, design
run): EN0 rose 0.901 us after PD fell, and the active current over the same TICK window came to 267.29 uA
against 267.49 uA from the held state, with VDDL at 1.1636 V in both.

Benches and convergence
-----------------------

- The pair benches release PD at 10 ns and raise EN 0.9 us later, as after the sequencer's 45-clock bias wait,
  and NB carries the gates that the seven idle pairs hang on it (mirrors, comp_hi tails and gain devices).
- The bits and flips benches are signoff commands (``wetmark.pair_bench``) that run ``benches/bits.sp`` and
  ``benches/flips.sp`` with signoff's header and netlist. A flips run judges its bit against the same seed's
  ``bits.sp`` run at 27 C and 1.2 V. Every ``bits.sp`` run is kept in ``build/pair_runs`` under a SHA-256 digest
  of its whole deck (the header with corner, seed, temperature and supply, the netlist, the deck and its included
  project files, comments aside) and its ngspice start-up lines, behind a lock on the digest, so a seed's four
  flips conditions and its bits run at typical share one 27 C run. ``make check`` empties the store first, so
  every run of a sign-off is simulated in it.
- The sign-off's transient decks select KLU in place of Sparse 1.3. The model's decks keep Sparse 1.3: KLU
  breaks ``.noise``, which its DC deck runs, and its figures were not rerun with KLU.
- The macro bench's 50 MHz clock is a sine through 1 kOhm and 20 fF into the bridge, whose threshold stands for
  the sequencer's clock receiver. A pulse's corners cost ngspice about 35 time points each, a third of a run.
- d_cosim's output delay, which stands for the sequencer's clock-to-output time, is 1 ns, no less than the
  largest time step, so no output forces a step back and d_cosim reports no time reversal (Design failures).
- There is no step cap. A 0.5 to 1 ns step across a comparator trip still makes Newton diverge into a NaN
  that ngspice 45 does not recover from with OSDI devices, because it retries from the last Newton iterate and
  PSP 103 has no limiting. The ``[spice]`` options therefore keep a tighter truncation error (``trtol=0.2``
  with ``reltol=1e-3``, gear). Against the old 0.2 ns cap with ``reltol=1e-4`` the lead moved by 0.6 to 5.3%
  and the frequency by under 0.1%, and no bit changed (seeds 1 and 2 at tt). It is not proven robust, and a
  stopped run fails its row.
- Every deck with idle pairs starts from initial conditions (``uic``), because the DC operating point of the
  unpowered pairs, floating behind open headers, does not converge. The current bench's active run is the
  exception: with the sequencer's flops held, its operating point converged through gmin stepping. The model's DC deck has no pair behind a
  header and starts from an operating point.

Simulation time
---------------

The CI run of 9502f3f, alone on a clean clone with an empty HOME, took 107 minutes on 8 cores and 810
CPU-minutes (2026-12-29): 99 minutes of spec check and 6.7 minutes of planted faults after it. signoff queues the
runs in the order of the specification's rows, so the six macro runs hold six cores from the start and the other
benches share the remaining two until the macros end. The times below are from the run folders of that run, and
those of the CI run of c8d9125 (2026-12-28, Sparse 1.3, each flips run with its own 27 C run) beside them.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one run, 9502f3f
     - started and ended (minutes into the spec check), 9502f3f
     - one run, c8d9125
   * - macro
     - 6
     - 86.3 to 92.3 min
     - 0 to 92
     - 71.2 to 76.7 min
   * - flips
     - 128
     - 0.7 to 3.2 min, median 1.0; 160 transients, 166 CPU-minutes
     - 0 to 84
     - 1.2 to 2.6 min, median 1.6; 256 transients, 215 CPU-minutes
   * - bits
     - 35
     - 0.9 min at the three corners; the 32 seeded runs taken from the store
     - 83 to 86
     - 0.7 to 1.0 min
   * - current
     - 2
     - 3.2 min (ff_hot) and 13.2 min (tt)
     - 85 to 99
     - 4.1 and 13.0 min
   * - model
     - 3
     - 5.1 to 5.4 min, three ngspice at once
     - 86 to 93
     - 3.9 to 4.2 min
   * - coupling
     - 3
     - 5.6 to 6.5 min
     - 91 to 98
     - 6.2 to 6.6 min
   * - startup
     - 3
     - 6.4 to 7.1 min
     - 92 to 99
     - 5.5 to 6.0 min

The machine was slower on the day of 9502f3f: its model bench, which changed in nothing, took 5.1 to 5.4
minutes a corner against 3.9 to 4.2, and the macro runs 1.20 times as long with KLU, which took 0.90 of
Sparse 1.3's time in the macro deck side by side. Design runs on 6fb4f56 (2026-12-29, tt, mismatch off, three
with KLU beside the same three with Sparse 1.3, one thread each) gave:

- the macro deck stopped at 2.5 us: 744 s against 829 s (13,083 and 13,085 accepted time points);
- the current bench's active run: 619 s against 824 s, 267.51 against 267.49 uA;
- the bits deck: 42.3 s against 47.5 s, lead 4.28 against 4.22 ps.

In design runs on fac24f5 against 6fb4f56 (2026-12-29, tt, four side by side) the coupling bench took 322 s
against 326 s and the start-up bench 380 s against 399 s, so KLU saves little there.

Before this change the same circuits took 92 minutes on CI's machine at a72c942 and 110 minutes at c45a2b2, did
not finish within CI's 120 minutes at c51b9ad, b048582 and 6fb4f56, and took 209 minutes and 1523 CPU-minutes
here on a slower day (CI run of 8698769, macro runs of 132 to 140 minutes). The macro bench's time-out is 180
minutes, so that such a machine still gives a verdict.

Design runs on 8324637 (same circuits, alone on the machine, one thread each, 2026-12-28) show where the time goes:

- The macro deck at tt with mismatch off, stopped at 2.5 us, took 880 s: 19,080 time points (13,086 accepted)
  and 62,366 Newton iterations, 3.27 a point. The bits deck at tt took 46 s: 9,992 time points and 3.36
  iterations a point. A macro iteration costs 11.6 ms of device evaluation against 1.2 ms, for about 1,700 PSP
  devices against about 230, so the macro's cost is in its devices and not in its convergence.
- The bits deck at ``trtol=7`` stopped at the release (0.991 us, time step too small at nb), so a larger
  truncation error is no lever for the macro either.
- The current bench's active run (0.18 us of the whole macro with the routed sequencer as transistors) took
  831 s with 5,673 time points, about 630 a clock, and 33 ms an iteration. It is queued after every flips and
  bits run, so it and the start-up bench end the spec check. The power-down run took 162 s.
- The model bench at tt took 3.0 minutes and 7.2 CPU-minutes. Its two locked-pair runs now start first.

The truncation error that convergence needs (``trtol=0.2``) sets the time points. A locked pair takes about
7,000 accepted time points per microsecond (about 280 a cycle), and a profile of a bits run at tt put 57% of the
CPU in PSP 103's evaluation and 19% in the math library's power, logarithm and exponential (``perf`` and
``rusage``, 1.2 us of the bits deck, design run).

- Each seed's 27 C run is simulated once and kept for its four flips conditions and its bits run at typical
  (section Benches and convergence). Before, the flips deck ran it again in each of its four runs, 96 of its 256
  transients, and the bits bench a fifth time.
- The sampler's input buffers cost about 10% of a macro run and 14% of a flips run (design runs on ace7bd3).
- The sine clock took the macro from 98,000 to about 66,000 time points.
- A looser truncation error or ``reltol``, a larger largest step and a higher integration order were tried and
  did not help (Design failures), so the budget stays open in ``signoff/pending`` (ci_time).

Independent checks
------------------

Before a bench's figure gated anything it was compared once with a run that must agree. Each check names the
cells that it ran on.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - result
   * - flips reference leads (27 C, 1.2 V), cells of f0f953c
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
   * - flips row per draw in ``wetmark.wide``, draw 777 at 125 C, 1.08 V (design run on 375fe3c)
     - signoff's own verdict on row flips printed by the same ``signoff sim`` run
     - 3 of 32 against 0.09375, the same three samples and leads as the run in review M1
   * - active current at tt, current bench, sequencer held at the end of its bias wait
     - the same deck from PD release through the 45-clock wait at transistor level (design run)
     - 267.49 against 267.29 uA, VDDL at its lowest 1.1636 V in both
   * - power-down current at ff_hot, current bench, 30 um header
     - sum of the off-width ledgers of pair, bias and ladder (DC run)
     - 1.1746 uA, equal. Not repeated with the 60 um header, whose ledger entry is inferred from the current
       bench's 2.05 uA
   * - model's pair lead per mV (tt, mismatch off), cells of f0f953c
     - a one-step deck on the same fixture with VHA and VHB equal, paired with the bench's lower step
     - -71.158 against -71.141 ps/mV (design runs, decks started from an operating point)
   * - the same figure
     - ``benches/blocks/step.sp`` at tt through ``signoff sim`` (A on the ladder's VH, B on its own divider, one
       edge, 4.8 mV step)
     - -80.2 against -71.1 ps/mV, 12.7% apart. The fixtures differ, and step.sp's even run already shows 43 ps of
       lead
   * - KEY of the macro
     - each pair's BIT just before its EN falls, in the same run
     - counted by the macro bench at every corner, judged by row function_typ at tt only (section Pair)
   * - model's turning points and period per volt of upper threshold, ss_cold (twins at 0.55 and 0.545 of VDD,
       330 ns)
     - the same two decks run to 900 ns outside the bench
     - top 0.920 and 0.921, bottom 0.001 and -0.005, period 75.6 and 76.3 ps/mV (design runs, decks started from
       an operating point)
   * - bits bench with the local PMOS bias as its own cell (``cells/pbias.sp``)
     - bits bench at tt in the CI run of f0f953c, seeds 1 to 3
     - equal to the picosecond (design run), so ngspice's mismatch draws kept their order
   * - model's mean distance between chips in ``hamming.json`` (tt), cells of adae971
     - row uniqueness of the same run, computed by ``uniqueness``
     - 49.9857% both (design run)
   * - bits and flips of the command benches (``wetmark.pair_bench``, 9502f3f), KLU
     - the deck benches that they replace (6fb4f56 with KLU added; the flips deck reran its 27 C run itself),
       seeds 1 and 2, flips at 125 C and 1.08 V, bits at tt
     - every printed figure equal to its last digit (27 C leads 1170.95 and 331.272 ps, leads at 125 C 2708.3 and
       888.817 ps); the bits runs at typical were both taken from the store that the flips runs had filled
       (design runs)
   * - bits deck and the current bench's active run with KLU, tt, mismatch off (6fb4f56)
     - the same decks with Sparse 1.3, side by side
     - bits: lead 4.28 against 4.22 ps, 26.192 MHz both, headroom and thresholds within 0.02 mV, same bit;
       current: 267.51 against 267.49 uA (design runs)
   * - coupling and start-up benches with KLU (fac24f5), tt
     - the same benches with Sparse 1.3 (6fb4f56), side by side
     - coupling: 4 codes locked in both, leads within 3.2 ps (-2055.9 against -2059.1 ps at code 0); start-up:
       0 of 8 states stuck in both (design runs)
   * - flips of the CI run of 9502f3f (KLU), seed 8 at -40 C, 1.32 V
     - the flips bench of 6fb4f56 (Sparse 1.3), same seed and condition
     - 27 C lead -46.08 against -45.49 ps, lead there 0.55 against 0.22 ps, flipped with KLU only (design run)

Comparator trials
-----------------

The comparators reached their present sizes through the trials below. Each names the cells that it changed.

Earlier sizing
~~~~~~~~~~~~~~

- On the first cut comp_lo's 0.6/0.3 um loads set the lead. At tt over 8 seeds they alone gave 2,267 ps of
  lead sigma and the four input pairs 831 ps. comp_lo then got an 8/0.5 um input pair and 2/0.5 um loads over
  10 kOhm rppd resistors, and the lead sigma fell from 2,117 to 1,066 ps (bits bench, design runs).
- comp_hi's tail went from 6 to 5 um (32 to about 27 uA) with 2.4/0.6 um loads, for tail headroom at hot.
- The budget bench on earlier cells gave the input pairs 0.62 and 0.49 of the summed group variance at 27 C and
  at 125 C, 1.08 V (9 um coupler, comp_hi input pair 8/0.5 um, 0.33 pF MIM, seeds 1 to 4), and 0.49 and 0.39 on
  the cells of a376cc0, because comp_hi's input pair had twice the area. Finer groups on the first of these
  found comp_hi's gain stage (weight 8.24) and tail (weight 25.0) turning, which led to the 16/0.5 um input pair
  (Design failures).

Comparators at their thresholds, ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/comparators.sp`` ties each comparator's input to its threshold on the bare supply. On the cells
of f0f953c (comp_hi input pair 16/0.5 um, loads 4.8/0.6 um) it put comp_hi's tail 61 mV and comp_lo's 48 mV out
of triode at ss_cold, and comp_hi's input pair 18 mV out at tt, 125 C and 1.08 V (design runs). The bare supply
misses the header's drop, and inside the pair that input pair sat in triode (Design review, D2). We judge
headroom inside the pair since, and the table of that bench was dropped with those cells.

Headroom inside the pair, C1 to C9
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The starting point was the cells of a376cc0 (30 um header, comp_hi input pair 16/0.5 um with 4.8/0.6 um loads,
comp_lo input pair 8/0.5 um over 10 kOhm). The table gives each group's least vds - vdss at its trips inside
the pair and the header's drop (bits bench through ``signoff sim``, mismatch off, design runs). Its leads and
frequencies equal those of the CI run of adae971 (7.2984 ps and 25.088 MHz at tt).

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

Five of these 28 figures are under 50 mV, and comp_hi's input pair loses 117 mV from -40 C to 125 C at 1.08 V.
Two seeds of the flips bench at tt, 125 C and 1.08 V read it at -56.1 and -60.3 mV against -58.4 mV without
mismatch.

Each candidate below ran on a copy of the cells of a376cc0 (bits bench through ``signoff sim`` at the seven
conditions of the table above, mismatch off, design runs). The least distance from triode is over both
comparators' input pairs and tails at all seven conditions.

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
- Loads of a lower Vsg are the lever, 97 mV from C1 to C4. At L = 0.6 um (C2) their area loads D1 and D2, and
  the pair falls to 23.60 MHz at ss_cold and 22.5 MHz at 1.32 V. Short loads (C3, C4) are lighter and the pair
  runs faster.
- A narrower comp_hi input pair gains about 20 mV at hot, where it works in weak inversion, and takes about
  20 mV from its tail at ss_cold (C4 to C6).
- A wider comp_lo input pair lowers its Vsg and gives its tail 13 mV at ss_cold, for 6 mV of its own margin at
  125 C and 1.08 V (C6 to C8).
- Smaller source resistors under comp_lo's loads lower D1 and give comp_lo's input pair 24 mV at 125 C and
  1.08 V, at no cost in frequency (C8 to C9).

C8 kept every input pair and tail 57 mV or more out of triode at all seven conditions without mismatch. On the
same copy it kept the power-down current at 2.05 uA at ff_hot, the active current at 196.6 uA, all four codes
locked at -40 C and 1.08 V at every corner and no stuck start-up state (current, coupling and startup benches,
design runs). With mismatch, draw 101 at 125 C and 1.08 V put comp_lo's input pair at 48.7 to 59.3 mV over its
first nine seeds, so 57 mV without mismatch was too little. C8 flipped 0, 1, 0 and 0 of draw 101 with residuals
of 0.083, 0.196, 0.185 and 0.136 of sigma.

C9 is C8 with comp_lo's load resistors at 8 kOhm, which lower D1 by 22 mV and give comp_lo's input pair 81 mV
at 125 C and 1.08 V. comp_hi's input pair sits 73 mV out of triode there and its tail 75 mV at ss_cold (bits
bench, mismatch off, design runs). The cells carry C9, whose wide record is in section Flips and the wide
record.

Budget candidates, C10 to C13
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ran on a copy of the present cells (budget bench, every source, seeds 1 to 8, five conditions, design
runs). The residual of every source at 125 C and 1.08 V is 256 ps on the present cells.

- C10: discharge mirrors of four 3/2.5 um fingers on a diode of their own in the pair, fed from PBL. The
  fingers' vdss falls to 0.194 V at 125 C and 1.08 V and the mirror stays 11 mV out of triode at the foot of
  the ramp, but every source's residual there rose to 652 ps (0.47 of sigma) and a seed flipped. At half the
  overdrive each finger's threshold mismatch moves its current about twice as much (inferred, the group was
  not run alone). The added devices change the seeds' draws, so this comparison is not seed for seed. Not kept.
- C11: comp_hi's loads and gain device at 14.4/0.6 um (four times the area, same W/L). The residual at 125 C
  and 1.08 V fell to 112 ps (0.064 of sigma), and at the other three conditions it went from 20, 29 and 27 ps
  to 39, 28 and 43 ps. The pair ran 2.3 to 2.7 MHz slower (23.11 MHz at -40 C and 1.32 V and 22.93 MHz at
  125 C and 1.32 V at tt), and comp_hi's input pair kept only 43.6 mV at 125 C and 1.08 V. Not kept.
- C12: comp_hi's loads and gain device at 10.2/0.42 um (twice the area). Residual 163 ps (0.085 of sigma) at
  125 C and 1.08 V, 28, 28 and 29 ps at the other three, 1.0 MHz slower, input pair 60.1 mV. Not kept.
- C13: comp_hi's loads alone at 14.4/0.6 um, the gain device left at 7.2/0.3 um. Residual 199 ps (0.106 of
  sigma), 20, 27 and 32 ps at the other three, 0.3 MHz slower, input pair 76.8 mV. We infer that the gain
  device, now shorter than the loads, conducts more at a given D2 and moves the trip. On draw 101 it flipped 3,
  2, 1 and 0 of 32 against C9's 0, 1, 0 and 0, with residuals of 0.080, 0.169, 0.159 and 0.125 of sigma and a
  least distance from triode of 70.6 mV. The seeds that flipped had 27 C leads of -5.6, -17.5 and 33.9 ps, so
  the smaller residual did not buy fewer flips on this draw. Not kept.

comp_hi's load area is the lever at 125 C and 1.08 V. Gate area on D2 (the gain device) costs frequency and
headroom, while both loads' gates sit on D1 and cost little. The next step is to take comp_lo's loads and the
discharge mirrors in turn, with C13, and judge them on the wide record.
