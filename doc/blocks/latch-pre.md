# Design notes: kickback-isolating preamplifier latch_pre, and the comparator's kick

## latch_pre (cells/latch_pre.spice)

This section tells you what the trim comparator's preamplifier does and why. latch_pre is a
continuous-time preamplifier between (OUT, VOUT0) and the StrongARM (OUTP -> sa_latch INP,
OUTN -> sa_latch INN). Its job is isolation: the StrongARM's kick lands on OUTP/OUTN, and a
cascode keeps it off the pair that OUT drives. sa_latch cancels most of its kick itself (its
neutraliser, doc/blocks/latch-offset.md); what is left moves OUTP/OUTN by tenths of a volt. It
has no clock and no switch: nothing here switches.

| port | role |
|---|---|
| INP, INN | OUT and VOUT0 of the CDS amplifier (input CM 0.9 V) |
| OUTP, OUTN | to sa_latch INP, INN (~1.0 V, the StrongARM's pMOS pair CM) |
| VBP | bias contract (PU = 5 uA) |
| VDDA, VSS | supply, ground |

Topology: a pMOS differential pair with a tail of 2 PU units at VBP (10 uA), pMOS cascodes at VC,
nMOS diode loads to VSS, and 0.3 pF of cap_cmim on each output for the kick's charge. Sign:
INP > INN gives less current in XM1, so OUTN falls and OUTP rises: OUTP/OUTN keep the polarity of
INP/INN (CMP = 1 means OUT > VOUT0 through the StrongARM).

The pair and the cascodes have their n-well on VDDA: the body effect raises S, and so D, which
leaves D 0.49 V or more above the highest OUTP/OUTN under the kick (ff_hot, bias 31 % high).
With the wells on the sources the cascodes conducted backwards under the kick and OUT moved
17 mV. Operating points over the five corners: S 1.91-2.10 V, D1/D2 1.66-1.89 V, VC 0.54-0.68 V,
OUTP/OUTN 0.98-1.04 V (headroom table below).

Device reasons (the sizing table below lists them all):

- Tail, 5 uA a side: the pair's gm/I in weak inversion is what buys gain at this current;
  abs(Vds) ~1.0-1.3 V (S at 1.9-2.1 V), saturated down to VDDA = 3.0 V.
- Pair, 353 um^2 each: sigma(dVth) = 4.5 mV.um x sqrt(2/353) = 0.34 mV. W/L 80 for weak
  inversion at 5 uA (gm/I ~18, gm ~91 uS); L 2.1u halves the 3 nm dL term against 1.5u. Gate
  ~0.65 pF on INP and on INN alike; 8 fingers of 21u.
- Cascodes 10u/0.5u isolate D1/D2 (and, through the pair's Cgd, INP/INN) from the outputs: small
  overlap to VC and OUTx. Vsg ~1.24 V at 5 uA puts D 0.15-0.25 V below S (the pair saturated in
  weak inversion, >= 4 kT/q). Their mismatch reaches the input only through the pair's output
  conductance.
- Loads, 6 nMOS diode units 2.2u/22u a side (W/L 0.1, 290 um^2): Vgs ~1.0 V at 5 uA puts the
  outputs where the StrongARM's pMOS pair wants its CM. sigma(dVth) 7 mV.um over 290 um^2 a side
  is 0.58 mV, divided by gm(pair)/gm(load) ~4.1 at the input: 0.14 mV. Their ~0.9 pF of gate a
  side takes the kick's charge too. 1.1u/22u (gain 5.6) put the outputs at 1.21 V and the kick
  past the cascodes. Diodes only, no cross-coupled pair: the output stays linear and memory-free.
- Kick charge, 14u x 14u of cap_cmim (~0.3 pF) a side with the loads' gates: without them (or at
  10u x 10u) the kick left the cascodes' range and reached OUT (1.8 mV, 0.36 mV). Cost: the output
  pole, ~95 ns with the StrongARM's inputs in reset, settled in the 800 ns from a trial bit to
  the latch clock.
- Cascode gate VC: a narrow PU-length pMOS at VBP (1.25 uA) into a wide nMOS diode in weak
  inversion (0.62 V tt). D = VC + Vsg(cascode) and S = 0.9 V + Vsg(pair), both pMOS with the same
  well bias and near the same current density, so S - D ~ 0.9 V - VC - 0.1 V tracks over the
  corners.
- VC decoupling, 18u x 18u of cap_cmim (~0.5 pF): the kick through the cascodes' Cgd moves VC
  (and with it D) by a few mV only.
- Estimated wire loads as the kit's cparasitic: S 5 fF, D1, D2 and VC 3 fF each.

Junction areas: one finger as = ad = w x 0.34u, ps = pd = 2 (w + 0.34u); for ng fingers the inner
strips are shared (sources ng/2 + 1 strips, drains ng/2).

| figure | value | run |
|---|---|---|
| gain, -3 dB into sa_latch in reset, tt | 4.1 (4.07), 1.7 MHz (1.69) | scratch `.op`/`.ac` deck (sizing section below) |
| offset sigma at the input | pair dVth 0.34 mV, loads 0.14 mV | computed from the kit's mismatch coefficients, above |
| VDDA current | 11.3 uA (tail 10 uA, VC bias 1.3 uA); 11.289 uA | sizing run; `signoff sim signoff/colreadout.toml latch_kick --corner tt --samples 0 -j 1`, folder /tmp/sty_cells/before/colreadout_latch_kick (ipre_ua) |
| kick at OUT (row <= 0.4 mV), tt | 0.027051 mV | the same latch_kick run |

## Design failures met

Design failures met, cause and fix, one line each; then the sizing, the headroom at the highest
bias, and the comparator's kick and node extremes with the runs that made them.

- latch_pre, first cut (pair and cascodes with n-well on their sources, outputs 1.03 V): the
  StrongARM's kick lifted OUTP/OUTN by +0.53 V, past the cascode source D (1.42 V); the cascodes
  conducted backwards, D and the pair's source S followed, and OUT moved 17 mV (tt). Fix: pair and
  cascode n-wells on VDDA (body effect lifts S to 2.06 V and D to 1.85 V: 0.7 V of headroom).
- latch_pre without output capacitance: kick 1.8 mV at OUT (0.36 mV with 10u x 10u MIM). Fix: 14u x
  14u cap_cmim (~0.3 pF) a side: 0.1 mV with the StrongARM on its own VBP.
- latch_pre with a cross-coupled nMOS load (gain 6-8): offset sigma 0.9-1.07 mV (16 seeds). The load's
  referred mismatch depends only on its total area and gm(load)/gm(pair), not on the split; the
  positive feedback added gain the StrongARM does not need. Fix: diode loads only (gain 4.1), pair
  120u/1.5u (W/L 80, weak inversion): 0.70 mV over 40 seeds.
- latch_kick, the StrongARM's tail on the shared VBP: its 12 PU gates (144 um2) go from triode to
  saturation at every evaluation, kicking VBP -57 mV and VBN +40 mV through col_bias; the OTA moved
  OUT by 8 mV (tt) with the preamplifier in place. Fix (proposed for cells/column.spice): the
  StrongARM's VBP through 0.5 MOhm of rhigh with 2 pF of cap_cmim to VDDA: 0.18 mV.
- latch_kick bench, DC level of the floating summing node X: a 1 TH inductor (as in benches/loop.sp)
  stalled the transient at its first step at random ("timestep too small" at 2 fs); 1 TOhm left X's
  operating point to the solver's current tolerance and OUT drifted 0.4 mV/us. Fix: 1 GOhm (time
  constant 1.6 ms with X's 1.6 pF; drift < 1 uV over the run).
- latch_kick bench, the SR latch's operating point is the balanced, metastable one and the first
  step failed with it. Fix: .ic on the SR latch (CMP = 0 at the start, every decision a flip).
- latch_pre 168u/2.1u with loads 1.1u/22u (gain 5.6): outputs at 1.21 V, the kick lifted them past
  the cascodes (latch_kick 1.47 mV at tt). Loads 2.2u/22u (same W/L as 1.1u/11u, 4x the area) keep
  the outputs at ~1.0 V and put ~0.9 pF of gate a side on them.
- The kick at the highest bias (ff_hot, ss_bcs: sink 12.5-13.1 uA against ~10, bcs rppd at 70 C in
  the constant-gm reference): with the landed cells the StrongARM lifted OUTP/OUTN to 1.75 V against
  D1/D2 at 1.64 V (ff_hot), the cascodes left saturation and OUT moved 1.47 mV (2.31 mV at ss_bcs).
  With the resized latch_pre alone 0.34 mV at ff_hot (1.59 V against 1.65 V: 0.06 V, still in
  triode at the peak; scratch copy of the latch_kick deck with the landed sa_latch). Fix, at the source: sa_latch's neutraliser (below) holds OUTP/OUTN within
  0.50-1.31 V; D1/D2 now stay 0.49 V or more above them at every corner and crossing.
- RT-1, latch_pre's outputs 1 V below ground on every StrongARM reset edge: the StrongARM's input
  pair holds ~1 pF of channel a side at the end of an evaluation (TAIL, DP, DN at VDDA, gates at
  ~1 V); the reset pulls DP/DN to VSS, TAIL follows to the gates' level and the gates lose that
  charge's image: OUTP/OUTN fell with TAIL (TAIL fell to 0.02 V, the outputs to -0.98 V at tt and
  -1.31 V at ff_cold in the latch_kick bench), and the diode loads, off for a negative swing,
  returned them at the cascodes' 5 uA only (~150 ns). A clamp would have taken the charge but not
  the +0.7 V at each evaluation. Fix in sa_latch: a copy of the pair as MOS capacitors on its
  inputs, channel driven in anti-phase (kick neutraliser, doc/blocks/latch-logic.md).

## Sizing (cells/latch_pre.spice)

| device | size | why |
|---|---|---|
| tail XT1, XT2 | 2 x PU 6u/2u at VBP, 10 uA | 5 uA a side: weak inversion, gm/I ~18 |
| pair XM1, XM2 | 168u/2.1u, 8 fingers, well VDDA | 353 um2: dVth 0.34 mV; W/L 80 as 120u/1.5u; L 2.1u for the 3 nm dL term |
| cascodes XC1, XC2 | 10u/0.5u at VC, well VDDA | small overlap to OUTx; D 0.15-0.25 V under S |
| loads XL1a-f, XL2a-f | 6 x 2.2u/22u a side | Vgs ~1.0 V (the StrongARM's input CM); 290 um2: 0.14 mV at the input |
| XCPP, XCPN | 14u x 14u cap_cmim | ~0.3 pF a side, the kick's charge with the loads' gates |
| VC bias XB1, XB2, XCVC | 1.5u/2u PU, 10u/1u diode, 0.5 pF | VC tracks S - D over corners |

Gain 4.07 (12.2 dB) and -3 dB 1.69 MHz into sa_latch in reset at tt (4.12 / 1.81 MHz ff_hot,
4.03 / 1.55 MHz ss_cold): scratch `.op` and `.ac` deck of latch_pre into sa_latch, VBP from
col_bias. The output pole (~95 ns) settles in the 800 ns from a trial bit to the latch clock.
The pair's gate on OUT is ~0.65 pF a side: settling 1.031 us at tt (`signoff sim
signoff/colreadout.toml settle --corner tt`, folder /tmp/cmp/final/settle_tt), loop phase margin
89.2 / 82.5 deg (loop, /tmp/cmp/final/loop_tt), noise 377.0 uV (noise, /tmp/cmp/final/noise_tt).

## Headroom under the kick, every corner

`signoff sim signoff/colreadout.toml latch_kick -j 3` (folder /tmp/cmp/final/kick5) and
`signoff sim crossings/crossings.toml latch_kick --corner C --samples 0` (folders
/tmp/cmp/final/kickx_C); lowest and highest values over three evaluations and their resets, from the
bench's node lines. D1 - OUTP(max) is the cascode's source-drain voltage at the kick's peak.

| corner | S (V) | D1 lowest (V) | VC (V) | OUTP lowest / highest (V) | D1 - OUTP(max) (V) | kick at OUT (mV) |
|---|---|---|---|---|---|---|
| tt | 2.059 | 1.851 | 0.615 | 0.857 / 1.211 | 0.64 | 0.027 |
| ss_hot | 1.994 | 1.812 | 0.618 | 0.907 / 1.209 | 0.60 | 0.016 |
| ss_cold | 2.041 | 1.884 | 0.674 | 0.882 / 1.189 | 0.69 | 0.018 |
| ff_cold | 2.103 | 1.858 | 0.593 | 0.655 / 1.220 | 0.64 | 0.046 |
| ff_hot | 1.912 | 1.657 | 0.540 | 0.872 / 1.164 | 0.49 | 0.019 |
| ss_bcs (crossing) | - | 1.847 | - | 0.974 / 1.311 | 0.54 | 0.027 |
| ff_hot_lv (crossing) | - | 1.657 | - | 0.872 / 1.164 | 0.49 | 0.019 |
| ss_cold_hv (crossing) | - | 2.029 | - | 0.745 / 1.263 | 0.77 | 0.035 |
| ff_wcs (crossing) | - | 1.829 | - | 0.500 / 1.168 | 0.66 | 0.057 |

The landed cells in the same bench (a copy of this revision with cells/latch_pre.spice and
cells/sa_latch.spice of 2c7845c, `signoff sim signoff/colreadout.toml latch_kick -j 3`, folder
/tmp/cmp/landed_kick): kick 0.141 / 0.358 / 0.070 / 0.242 / 1.467 mV (tt / ss_hot / ss_cold /
ff_cold / ff_hot), OUTP up to 1.75-1.80 V, D1 down to 1.64 V at ff_hot.

## The comparator's node extremes (RT-1)

latch_kick prints the lowest and highest voltage of every comparator node that swings (latch_pre's
outputs and inner nodes; sa_latch's DP, DN, TAIL, TS, OUTP, OUTN, SB, RB, QP, QN and the NAND stack
nodes, the clock level shifter and delay nodes, KX, KXB, VBL, NL, CMP) from 50 ns before the first
clock to the end, as `node_min_v` and `node_over_v` (highest less VDDA), and names the node that
sets each. Rows comparator_node_min (>= -0.3 V) and comparator_node_over (<= 0.3 V).

| corner | node_min_v (V), node | node_over_v (V), node | landed cells: node_min_v, node |
|---|---|---|---|
| tt | -0.238, CKT | 0.179, CKT | -0.979, OUTN of latch_pre |
| ss_hot | -0.220, CKT | 0.167, QN | -0.569, OUTP of latch_pre |
| ss_cold | -0.228, CKT | 0.173, QN | -0.628, OUTP of latch_pre |
| ff_cold | -0.248, CKT | 0.191, CKT | -1.315, OUTN of latch_pre |
| ff_hot | -0.218, CKT | 0.177, CKT | -0.856, OUTP of latch_pre |
| ss_bcs | -0.221, CKT | 0.166, QN | - |
| ff_hot_lv | -0.218, CKT | 0.177, CKT | - |
| ss_cold_hv | -0.249, CKT | 0.173, QP | - |
| ff_wcs | -0.250, CKT | 0.191, CKT | - |

Runs as in the table above (/tmp/cmp/final/kick5, /tmp/cmp/final/kickx_C; landed:
/tmp/cmp/landed_kick). In the whole column at tt (the column bench's deck from `signoff sim
signoff/colreadout.toml column --corner tt`, rerun with lat_p, lat_n, DP and CKT saved, folder
/tmp/cmp/colchk; gain 3.992, 111.27 cycles as in the signed run), from 12 us (bias settled) to the
end: lat_p 0.77-1.25 V, lat_n down to 0.45 V (latch_pre unbalanced by the search's early bits, no
kick), DP down to -0.13 V, CKT down to -0.24 V; the review's case read -1.06 / -0.99 V. Besides latch_pre's outputs, the landed cells also took DP/DN to -0.34 V
(tt) and -0.43 V (ff_cold), the SR latch's stack nodes to -0.36 V (ss_cold), the level shifter's
core nodes to -0.35 V (ff_cold) and CMP to -0.35 V (ss_cold); each fix is in
doc/blocks/latch-logic.md. CKT (the tail switch's gate) now sets both extremes: it undershoots as
TS falls through the switch's overlap and overshoots as CKM rises through XD3's gate; 50 mV and
110 mV from the limits at ff_cold.

## Open

- CKT's margins to the node rows: -0.248 V and VDDA + 0.191 V at ff_cold (limits -0.3 / +0.3 V).
- The bank (architecture, "Column bank on one bias"): the neutraliser takes the pair's charge from
  KX (VDDA and VSS), not from VOUT0, so 64 comparators deciding on one edge put little on the shared
  VOUT0 through the StrongARMs; latch_pre's own input kick through the cascodes is what is left
  (kick at OUT 0.016-0.057 mV here). Not simulated with 64 columns.
