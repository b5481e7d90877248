# Design notes: StrongARM latch offset

## sa_latch (cells/sa_latch.spice)

This section tells you what the trim search's StrongARM comparator does and why it has its
sizes; its offset follows below. sa_latch is a pMOS-input StrongARM with an SR latch and a VDDD
output. CLK high means evaluate, CLK low reset; the SR latch holds the decision through the reset
phase.

| port | role |
|---|---|
| INP, INN | INP the OTA output's side (OUT), INN VOUT0's, input CM ~0.9 V: hence a pMOS pair; in the column they come through latch_pre's OUTP, OUTN (~1.0 V) |
| CLK | latch clock at VDDD level (1.08-1.32 V), from a kit sg13g2_buf_1 |
| CMP | decision at VDDD level: 1 means INP > INN |
| VBP | bias contract (PU = 5 uA); the cell buffers it |
| VDDA, VDDD, VSS | supplies, ground |

### Clocking

A pMOS tail switch on VDDA cannot be turned off from a VDDD-level clock, so the cell has its own
level shifter: the lvl_shift core (kit inverter, cross-coupled hv pair, the sizes of
cells/lvl_shift.spice; doc/blocks/latch-logic.md). It makes CKR, the reset clock at VDDA level
(high = reset), from the side whose strong pull-down starts the evaluation. CKA is CLK inverted
at VDDA level: it falls through the wide pull-down (0.5 ns after CLK at ss_hot), while CKB rises
only through the weak pMOS (1.9 ns). CKR = CKA through two inverters (CKD, then CKR), driving
~30 fF (4 reset switches, the delay chain, the neutraliser's driver). CKR from CKB through one
inverter fell 1.1 ns later and the decision took 1.65 ns longer (ss_hot). A dummy inverter on CKB
(output CKE unused) gives both sides of the core the same load.

CKR drives the nMOS reset switches; CKT, CKR delayed by two inverters, drives the pMOS tail
switch, so the tail turns on only after the reset switches are off (their Vth mismatch would
otherwise steer tail current: an offset term). The first stage is small (slow); the second has a
strong pull-up (switch off fast) and a weak long pull-down, so the switch closes over ~1 ns and
TS's charge enters TAIL less abruptly (pair dL term 0.37 -> 0.34 mV per 3 nm). The tail is off
while idle.

Core node hold: 3.6u x 3.6u of cap_cmim (~20 fF) on CKA and on CKB. As a pull-down turns off, its
channel charge and overlap pushed its node (held then by a 0.5u pMOS only) to -0.35 V (ff_cold);
-0.20 V with them, the decision 0.1 ns longer (ss_hot). Half-width charge dummies on the other
clock phase did as well (-0.13 V) but stopped the column bench's power-up at tt (timestep too
small while this core flipped with VDDA at 1.6 V).

### Bias buffer and tail

The tail is 20 PU units (sg13_hv_pmos 6u/2u, 5 uA each) = 100 uA while evaluating only, then a
switch to TAIL; no tail current flows while idle, and it flows only while CLK is high (one cycle
in ten of the search, none in frames). 100 uA buys the decision time (<= 20 ns at 1 mV with the
80u pair): 16 units gave 20.7 ns at ss_hot, 20 units 18.5 ns; each added unit raises the latch
pairs' referred share. The tail switch, 10u/0.45u, drops < 0.1 V at 100 uA.

The tail gates sit on VBL, the cell's own copy of VBP, so the tail's kick stays off the shared
VBP line. The tail gates (20 PU, ~1 pF) go from triode to saturation at every evaluation; on the
shared VBP they kicked it by -57 mV and OUT by 8 mV through the OTA's folded sources. The buffer
is VBP -> PU (XBF1) -> NU diode (NL, XBF2) -> NU (XBF3) -> PU diode (VBL, XBF4), 5 uA a branch,
10 uA at all times. The kick lands on VBL, reaches NL only through XBF3's Cgd and VBP only
through XBF1's: two mirrors of isolation, and every node settles in tens of ns (an RC filter of
0.5 MOhm / 2 pF held the bias 2.5 us from settled, through the core's loop, at ss_hot). XBF1 is
the only gate on the shared line (~30 fF); VBL = VBP, so each tail unit carries 5 uA. VBL holds
on 1 pF of cap_cmim (25.8u square) to VDDA, as the tail gates follow VDDA: tau ~35 ns with XBF4's
gm.

TAIL bleed (XTB, 0.5u/20u at VBL): ~46 nA (tt) past the switch, through the pair into the reset
switches while idle. Without it TAIL floats in reset, set by pA leakages: its level at the next
evaluation depended on the decisions before (1.02-1.47 V over three, tt), and the operating
point failed (gmin and source stepping) at ss_cold. TAIL now idles at 1.36-1.60 V, settled
within the reset.

### Input pair and kick neutraliser

Input pair XM1/XM2, 80u/2.5u: 200 um^2 each for sigma(dVth) 0.45 mV; W/L 32 lowers Vov (gm/I up,
which also divides the latch devices' terms; dL/beta term 0.47 -> 0.37 mV per 3 nm against
40u/2.5u). Gate area ~0.96 pF each (Cox ~4.8 fF/um^2); the OTA side sees Cgd and, in reset, Cgs
in series with TAIL. 8 fingers of 10u (drains: 4 inner strips, sources: 5) keep DP/DN light. The
pair's own n-well is tied to TAIL (b = s): no body effect and no well-to-source mismatch term.

Kick: the input pair's channel (~1 pF of gate a side) forms while TAIL rises at every evaluation
and vanishes at every reset edge; the gates' charge goes onto INP/INN (latch_pre's outputs). It
drove them to -1.06 V (column, tt) and -1.31 V (ff_cold) at each reset edge and +0.7 V above idle
at each evaluation. The neutraliser cancels it: XK1/XK2, a copy of the pair as MOS capacitors on
INP/INN whose channel node KX is driven in anti-phase (VDDA in reset, VSS while evaluating), so
the charge on INP/INN stays nearly constant. They are the pair's size: the pair's channel charge
Cox W L (VDDA - Vg - abs(Vt)) at the end of an evaluation, TAIL at VDDA, equals the copies' in
reset with KX at VDDA; their well is on VDDA, so there is no body effect with KX at VDDA, as with
the pair's wells on TAIL. Kick at OUT 1.47 -> 0.02 mV (ff_hot); INP/INN within 0.50-1.31 V at the
five corners and the four crossings (were down to -1.31 V). Every node of the comparator stays
within -0.25 V and VDDA + 0.19 V there (latch_kick runs in doc/blocks/latch-pre.md).

KX = CKR through two inverters (XKA1/XKA2, then XKN/XKP). At the reset edge the pair's channel
vanishes in ~2 ns (TAIL falls), so KX rises through a strong pull-up (XKP 10u/0.45u); at an
evaluation the channel forms as TAIL rises over ~10-20 ns, so KX falls through a weak long
pull-down (XKN 1u/2u). Driven from CKD, one inverter after the level shifter, KX fell before
TAIL rose: INP/INN dipped to 0.15 V and the decision took 6 ns longer.

TAIL to DP/DN: 4u x 4u of cap_cmim (~24 fF) a side. As TAIL rises at an evaluation the pair's
forming channel draws part of its charge from its drains (~10 fC into ~20 fF), which pulled DP/DN
to -0.52 V (ff_cold); the caps feed them the same rise (-0.52 -> -0.23 V with the equaliser's
dummies below) and add integration capacitance (nMOS latch term 0.92 -> 0.85 mV).

### Latch, reset and output

| device | size | why |
|---|---|---|
| XM3, XM4 cross-coupled pMOS on DP/DN | 16u/2u, 2 fingers | Vth mismatch reaches the input divided by ~3.1 (simulated): 1.1 mV -> 0.36 mV |
| XM5, XM6 cross-coupled nMOS to VSS | 8u/1u, 2 fingers | divided by ~3.5 (simulated, 100 uA tail): 3.5 mV -> 0.99 mV, the largest term; 16u/2u cost 4 ns of decision; a long, low-gm latch pair made both terms worse (the latch's own threshold sets when each side starts) |
| XR1-XR4 reset switches | 1u/0.45u on CKR | pair drains and outputs to VSS while CKR is high |
| XE1, XE2 equalisers DP-DN, OUTP-OUTN | 1u/0.45u on CKT | released after the reset switches: the four reset switches (sigma(dVth) ~15 mV each) release with unequal charge, one device shorting the two sides until later leaves them equal (5 mV on one reset switch moved the trip 0.34 mV) |
| XQ1, XQ2 | 0.5u/0.45u on CKM | half-width dummies that take back XE1's channel charge at its release (DP/DN floating, TAIL rising) |
| XB1-XB4 output buffers | nMOS 1u, pMOS 2u | equal inverters (both start high) isolate OUTP/OUTN from the SR latch, whose state-dependent (Miller) load gave the comparator a memory of its last decision |
| XSA1-4, XSB1-4 SR latch | NAND pair on VDDA, pMOS 1u, nMOS 2u | SB, RB both high in reset = hold; QP = NAND(SB, QN), QN = NAND(RB, QP): OUTP high -> SB low -> QP high -> QN low. Set/reset input at the bottom of each stack, fed-back input on top: with SB on top the stack node was left floating low as QN fell and went to -0.36 V (ss_cold) |
| XO1, XO2 output inverter | thick oxide on VDDD, nMOS 1u, pMOS 4u | input QN (VDDA level), CMP = NOT QN = QP; the gate oxide takes VDDA, the pMOS sees only VDDD - 0 = 1.08 V of drive at worst: wide |
| XCCMP | 2.6u x 2.6u cap_cmim (~10 fF) | QN falls in 0.2 ns; between XO1's release and XO2's turn-on CMP floats and XO2's forming channel pulled it to -0.35 V (tt); with it -0.20 V at ff_cold, the decision 0.3 ns longer (ss_hot) |
| XO3, XO4 | the output inverter's gate on QP | load-matching dummy |
| XCw* | cparasitic: DP, DN, TAIL, CKR, KX 5 fF; OUTP, OUTN 3 fF | estimated wire loads, equal on both sides |

INP and INN carry equal capacitance by symmetry. Junction areas for one finger: as = ad =
w x 0.34u, ps = pd = 2 (w + 0.34u).

### Offset in brief

The kit draws dVth (4.5 mV.um pMOS, 7 mV.um nMOS) and dL, dW of 3 nm per device, not scaled by
area. Simulated sensitivities at tt (one device shifted at a time, at the latch bench's column
timing), referred sigma of each pair: input pair dVth 0.45 mV, input pair dL 0.75 mV, pMOS latch
dVth 0.35 / dL 0.49 mV, nMOS latch dVth 0.85 / dL 0.22 mV: rss ~1.38 mV, still open against the
1 mV row (table "Sensitivities of the final cell" below). dL acts through beta (Vov/2 x dL/L): the
pair runs at high overdrive just after the tail switch closes, when the tail devices' drain node
(TS, idle at VDDA) dumps its charge into TAIL; the latch devices see large Vgs.

| figure | value | run |
|---|---|---|
| decision at 1 mV (row <= 20 ns), tt | 16.81 ns | latch |
| VDDA current idle / evaluating | 10.274 / 55.281 uA | latch |
| VBP kick | 0.002 mV | latch |
| kick at OUT (row <= 0.4 mV) | 0.027051 mV | latch_kick |
| node extremes (rows -0.3 V, +0.3 V) | -0.23808 V, VDDA + 0.17879 V | latch_kick |

Runs: `signoff sim signoff/colreadout.toml B --corner tt --samples 0 -j 1`, folder
/tmp/sty_cells/before/colreadout_B (schematic, this revision, nominal: no mismatch samples).

## Design failures met

Design failures met, cause and fix, one line each; then the measurements behind them and what
is still open.

- sa_latch, per-device breakdown with the kit's `mm_ok=0` on all devices but one: the pieces did
  not add up to the whole (seed 6: -0.60 mV summed against -2.93 mV), since a device with
  `mm_ok=0` draws no random numbers and every later device gets another draw. Fix: read each
  device's drawn delvto, factuo, l, w from `show all` of the full run and apply them explicitly,
  one device at a time, through a scratch wrapper of the PSP model; the pieces then add up
  (seed 6: -2.92 against -2.93 mV).
- sa_latch, offset budget counted dVth only: the kit also draws dL and dW of 3 nm per device,
  not scaled by area. dL acts through beta (Vov/2 * dL/L) and is as large as dVth: input pair
  40u/2.5u 0.66 mV (dVth 0.65 mV), pMOS latch 16u/2u 0.62 mV (dVth 0.32 mV). Area does not
  reduce it; a longer L or a lower overdrive does. Not fixed (see Open).
- sa_latch, tail switch between the PU units and TAIL: while idle the PU drains (TS) sit at VDDA;
  when the switch closes their charge dumps into TAIL and the pair starts at a high overdrive
  (low gm/I), so the preamp gain before the latch pairs engage is only ~3 (nMOS latch term 1.18 mV).
  Switch at the VDDA side instead (no dump) cut the nMOS term to 0.29 mV and the whole to 0.85
  mV, but the decision took 28.6-33 ns and VBP was kicked 127 mV. Kept the switch at TAIL; it
  closes more slowly now (weak CKT pull-down), a small gain (0.99 -> 0.94 mV).
- sa_latch, bench VBP from an ideal 5 uA and a diode: it hid that the tail switching kicks the
  column's VBP by 63 mV peak-to-peak (first cut; 70 mV now), which also slowed the decision
  1.5 ns. Fix of the bench: col_bias and a 0.5 pF estimate of the column's other VBP loads; the
  kick itself is open.
- sa_latch, input pair 80u/2.5u with the first cut's 60 uA tail: sigma estimate 0.94 mV but the
  decision took 22.6 ns (tt, col_bias). 16 PU units (80 uA): 18.9 ns at tt but 20.7 ns at ss_hot
  (12 samples: up to 21.1 ns), sigma estimate 1.16 mV (12 samples at tt: 1.49 mV). Fix: 20 PU
  units (100 uA) only while evaluating: 18.5 ns at ss_hot, sigma estimate 1.44 mV.
- sa_latch, cross-coupled pMOS in wells tied to their sources (DP, DN) to remove their body
  effect (DP rises to ~1.8 V, near TAIL, putting the pair in triode): the search ended at the
  range end with two wrong decisions. Reverted; not analysed further.

## Method

Scratch decks only (nothing of it in the project): the bench's netlist at a seed with the kit's
mismatch sections, an `op` with `show all` gives every device's drawn delvto, factuo, l and w;
the same netlist with the nominal sections and a wrapper of the kit's PSP model taking
delvto, factuo, l + dl, w + dw per instance applies any subset of the draws. The offset is linear
in them (sum of the parts within 0.02 mV of the whole). Sensitivities: +2 mV delvto and +3 nm dl
on one device of each pair, nominal otherwise; referred sigma of a pair = shift/2 mV *
sigma(dVth of one device) * sqrt(2), or shift/3 nm * 3 nm * sqrt(2).

## Seed 6 of the first cut (-2.93 mV at tt)

| part | offset | draw |
|---|---|---|
| nMOS latch pair M5/M6 | -1.91 mV | dVth(M5) - dVth(M6) = -6.4 mV (2.6 sigma of 3.5 mV) |
| input pair M1/M2 | -1.23 mV | dVth 0.55 mV -> -0.56 mV; dL 3.4 nm -> -0.53 mV |
| pMOS latch pair M3/M4 | +0.20 mV | |
| all others (reset, equalisers, buffers, SR latch, tail, clock) | +0.03 mV | |

The nMOS latch pair dominates it, with the input pair's dL second.

## Variants, tt, referred sigma of each pair (mV)

| variant | pair dVth | pair dL | pMOS dVth | pMOS dL | nMOS dVth | nMOS dL | rss | decision ns | VBP kick mV |
|---|---|---|---|---|---|---|---|---|---|
| first cut: 40u/2.5u, 60 uA, switch at TAIL (ideal VBP) | 0.65 | 0.66 | 0.32 | 0.62 | 1.18 | 0.32 | 1.69 | 14.8 (16.3 col_bias) | 63 |
| switch at VDDA, 60 uA (ideal VBP) | 0.65 | 0.35 | 0.25 | 0.17 | 0.29 | 0.08 | 0.85 | 33.4 (28.6 col_bias) | 127 |
| 80u/2.5u pair, 60 uA | 0.46 | 0.53 | 0.34 | 0.32 | 0.51 | 0.14 | 0.99 | 22.0 | 65 |
| 80u/2.5u, switch at VDDA, 100 uA | 0.46 | 0.40 | 0.31 | 0.22 | 0.32 | 0.09 | 0.79 | 30.0 | 161 |
| 80u/2.5u, 60 uA, slow switch | 0.46 | 0.48 | 0.32 | 0.28 | 0.49 | 0.14 | 0.94 | 22.6 | 63 |
| 80u/2.5u, 80 uA, slow switch | 0.46 | 0.55 | 0.34 | 0.39 | 0.73 | 0.20 | 1.16 | 18.9 (20.7 ss_hot) | 70 |
| **chosen: 80u/2.5u, 100 uA, slow switch** | 0.46 | 0.64 | 0.36 | 0.53 | 0.99 | 0.28 | 1.44 | 16.6 (18.5 ss_hot) | 75 |

The nMOS latch term follows the preamp gain: it falls from 1.18 to 0.29 mV when the tail
charge dump is removed, and rises again with the tail current: at a fixed decision time the
switch-at-TAIL StrongARM trades the two rows against each other. The estimate (rss) is for the
true sigma; the 12 fixed samples are in the table below.

## Sign-off figures of the chosen cell (12 samples each)

`signoff sim signoff/colreadout.toml latch --corner C --samples 12 -j 2` (ss_cold without
--samples, which ran the row's 12 samples too):

| corner | offset sigma (row <= 1 mV) | offset mean | decision, nominal (samples) (row <= 20 ns) | VBP kick | latch I_eval avg / idle |
|---|---|---|---|---|---|
| tt | 1.34 mV, missed | +0.35 mV | 16.6 ns (16.3-16.9) | 75 mV | 40.8 / 0.06 uA |
| ss_hot | 1.27 mV, missed | +0.35 mV | 18.5 ns (18.3-18.8) | 70 mV | 33.1 / 0.05 uA |
| ss_cold | 0.90 mV, met | +0.19 mV | 17.8 ns (17.5-18.1) | 62 mV | 31.4 / 0.05 uA |
| ff_cold | 1.66 mV, missed | +0.47 mV | 14.7 ns (14.5-14.9) | 84 mV | 50.4 / 0.06 uA |

I_eval is the average over 80 ns of the evaluation phase (100 uA while the tail runs, none after
the decision). Fixed seeds draw other values once the device count changes, so samples of
different variants are not paired.

## Sample 12 of the 80 uA variant (+3.37 mV at tt)

Input pair +1.93 mV (dL 7.5 nm between M1 and M2, 1.8 sigma, and dVth -0.98 mV), pMOS latch
pair +0.99 mV (dL 8.2 nm, 1.9 sigma), nMOS latch pair +0.45 mV, all others +0.05 mV. The
area-independent dL draws dominate it.

## The latch bench at the column's timing

benches/latch.sp now runs as the column's search does: one decision every 10 clock cycles of
100 ns (CLK high 800-900 ns of each 1 us), the input stepped 100 ns after CLK falls and 800 ns
before the next clock, one decision at +16 mV from the operating point before the search, a
10-step search (+-16 mV down to a 31 uV interval), then the decision times at trip +1 and -1 mV.
Comparator (1), the StrongARM alone, has its own col_bias copy (it kicked the shared VBP on the
edge where (2) decides); each VBP carries 0.5 pF of cap_cmim for the OTA's loads. The offsets
are the same at a 1, 2, 5 or 10 ns largest step (samples 1, 2, 8, 12 at tt, scratch copies);
5 ns: ~35 CPU-s a run, 13 runs at tt and 4 nominal corners ~580 CPU-s (507 as landed with 16
decisions in 3.3 us).

The landed cells at this timing (a copy of this revision with the cells of 2c7845c, `signoff sim
signoff/colreadout.toml latch --corner tt -j 3`, folder /tmp/cmp/landed_latch): StrongARM alone
1.11 mV sigma (1.81 mV in the old bench), comparator 0.73 mV (0.80), decision 16.99 ns at tt
(16.4); 19.28 ns at ss_hot (scratch copy, 18.7 in the old bench): after 900 ns of reset the
floating TAIL starts lower.

## Sensitivities of the final cell

Method as above, at the latch bench's column timing (scratch deck with comparator (1) only), the
shift of the trip per +5 mV on one device's gate (a series source) and per +3 nm of its L:

| corner | pair dVth | pair dL | pMOS dVth | pMOS dL | nMOS dVth | nMOS dL | rss |
|---|---|---|---|---|---|---|---|
| tt, landed cell (with the resized latch_pre) | 0.45 | 0.66 | 0.32 | 0.53 | 0.92 | 0.22 | 1.39 |
| tt, final cell | 0.45 | 0.75 | 0.35 | 0.49 | 0.85 | 0.22 | 1.38 |
| ss_hot, final cell | 0.45 | 0.75 | 0.28 | 0.49 | 0.81 | 0.22 | 1.34 |
| tt, + 24 fF MIM on DP and DN (earlier cut, not kept) | 0.45 | 0.71 | 0.31 | 0.44 | 0.72 | 0.18 | 1.24 |
| tt, + 54 fF MIM on DP and DN (earlier cut, not kept) | 0.45 | 0.62 | 0.28 | 0.31 | 0.61 | 0.18 | 1.08 |

The search resolves 31 uV, so a term carries +-0.03 mV. More capacitance on DP/DN lengthens the
integration before the latch pairs engage and divides their terms, but costs decision time:
19.18 ns (24 fF) and 20.2 ns (54 fF, over the row) at ss_hot against 18.4 ns without (scratch
latch bench, on the cut before the CMP and level-shifter holds, which added 0.4 ns). Neither was kept: the row
stays missed with either, and the comparator as wired meets its own row with a wide margin.

## Sign-off figures of the final cell

`signoff sim signoff/colreadout.toml latch --corner tt -j 3` (the rows' 12 samples and the
nominal run, folder /tmp/cmp/final/latch_tt) and `signoff sim signoff/colreadout.toml latch
--corner C --samples 0` (folders /tmp/cmp/final/latch_C):

| corner | StrongARM alone sigma (row <= 1 mV) | comparator sigma (row <= 1 mV) | decision, nominal (samples) (row <= 20 ns) | VBP kick of (2) | (1) I_eval / idle |
|---|---|---|---|---|---|
| tt | 1.38 mV, missed (mean +0.23, -2.42..+3.11) | 0.39 mV, met (mean +0.05, -0.48..+0.70) | 16.81 ns (16.37-17.67) | 0.002 mV | 55.3 / 10.3 uA |
| ss_hot | - | - | 18.82 ns | 0.001 mV | 49.4 / 9.9 uA |
| ss_cold | - | - | 18.52 ns | 0.001 mV | 45.1 / 8.3 uA |
| ff_cold | - | - | 15.42 ns | 0.003 mV | 67.4 / 11.3 uA |
| ff_hot | - | - | 14.93 ns | 0.001 mV | 53.9 / 13.1 uA |

I_idle includes the latch's own VBP buffer (10 uA) and the TAIL bleed (~46 nA). The samples draw
other values than the landed cell's (the device count changed).

## Open

- latch.offset_mv sigma: 1.38 mV over the row's 12 samples at tt (row: 1 mV), not met (1.81 mV in
  the old bench, 2.69 mV at ff_hot there). Attempts with the final cell: DP/DN capacitance (table
  above). What is left
  to try, from the numbers above: (1) longer L where dL dominates: pair 5u (dL term halves at
  the same Vov; keep W/L with the area, which doubles the gate area to ~1.9 pF a side) and
  pMOS latch 4u; (2) remove the tail charge dump without moving the switch to VDDA (the VDDA
  switch cuts the latch terms 3x but is slow and kicks VBP), e.g. a tail that stays in
  saturation during reset by another path than VDDA, or a precharge of TAIL to its evaluation
  level; (3) raise the preamp gain with the pair kept in saturation: DP/DN rise to ~1.8 V, close
  to TAIL, because the cross-coupled pMOS sit in a VDDA well (body effect); a well at TAIL
  shared with the pair may keep it in saturation (not tried).
- VBP kick: closed by the latch's own VBP buffer; comparator (2)'s VBP moves 0.001-0.003 mV at its
  decision in the latch bench (table above).
- Input capacitance: closed; OUT sees latch_pre's pair, not this one (settling in
  doc/blocks/latch-pre.md).
