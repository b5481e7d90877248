# Design notes: pixel and column sink against pixel.ratio and noise.input_uv

Schematic figures from `signoff sim signoff/colreadout.toml BENCH --corner C`
(no extraction). Cells changed: cells/pixel.spice, cells/col_sink.spice (col_bias unchanged).
Benches changed: pixel.sp (TX pulses 0.2 us, as the controller's), noise.sp (FD held at its new
reset level), startup.sp (new reported figure sink_us).

## Results

| bench | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pixel | ratio (limit 0.97..1.03) | 0.992 | 0.990 | 0.994 | 0.990 |
| pixel | gain_faint / gain_full (uV/e-) | 27.05 / 27.26 | 26.28 / 26.55 | 26.74 / 26.89 | 27.51 / 27.80 |
| pixel | faint_mv / swing_mv / dark_mv | 27.9 / 290.9 / 8.1 | 28.0 / 283.5 / 9.7 | 27.3 / 286.7 / 7.7 | 28.0 / 296.8 / 7.0 |
| pixel | col_dark_v / fd_v | 1.800 / 3.345 | 1.455 / 3.046 | 1.556 / 3.043 | 2.112 / 3.646 |
| pixel | vcomp_v (sink compliance, <= 0.45) / sink_margin_v | 0.409 / 1.10 | 0.444 / 0.73 | 0.365 / 0.90 | 0.403 / 1.41 |
| pixel | qcheck_faint_pct | 0.018 | 0.0004 | 0.015 | -0.045 |
| noise | input_uv (row <= 500, stretch 300) | 382.2 | 444.6 | 330.9 | 352.0 |
| noise | column_uv | 327.5 | 393.8 | 275.1 | 294.7 |
| noise | noise_r / noise_a / ktc / ref (unchanged cells) | 158.7 / 78.2 / 82.5 / 27.3 | 166.9 / 83.7 / 83.9 / 27.3 | 148.5 / 74.7 / 74.8 / 24.2 | 154.1 / 74.6 / 83.2 / 28.4 |
| settle | time_us (row <= 1.5) / col_step_mv / out_step_v | 0.929 / 304.1 / 1.215 | - | - | - |
| startup | time_us (row <= 10) | 1.29 | 2.09 | 4.84 | 0.64 |
| startup | sink_us (DR-5: <= 12) | 6.27 | 7.46 | 11.16 | 4.87 |

Before (notes-column-path.md): ratio 0.942 / 0.922 / 0.976 / 0.909; input_uv 535 tt, 638 ss_hot.

## Pixel (ratio)

- SEL 2u -> 10u (l 0.5u): drop 6 mV at the top of the column, 3.5 mV at the bottom (was 27/17 mV);
  alone (with 0.2 us TX) ratio 0.961 -> 0.974 at tt.
- TX 0.5u -> 0.3u, RST 0.5u/0.5u -> 0.3u/0.4u (contacted minimum width, pMOS minimum L): FD
  after RST's release VDDA + 0.045 V (was + 0.075), while TX is high VDDA + 0.10 V (was + 0.175)
  at tt, dark frame. RST's conduction from FD during TX: ~2 pA (was 33 pA) at tt. Ratio 0.99.
- SF 0.5u/1u -> 0.6u/1.2u (same W/L, same Vgs ~1.5 V): its gate brings the conversion gain back
  from ~29 to 27 uV/e- so the light frame stays at 283-297 mV, without touching the FD wire
  estimate (3.5 fF), and lowers its 1/f noise.
- Weighed and dropped: longer RST (0.5u/2u, 0.5u/4u: its channel charge at release lifts FD to
  VDDA + 0.25 V; ratio 0.46 / 0.85); RST as two stacked pMOS (the middle node's own feedthrough
  pumps FD to VDDA + 0.11 V; ratio 0.966); a dummy against the RST or TX edges needs RSTB's or TX's
  complement, which is on no port (a capacitor from a rising port signal can only lift FD).

## Column sink (noise)

- Gate filter inside col_sink: RF rhigh 0.5u x 9 x 20u (~0.6 MOhm tt), CF nMOS gate capacitor
  5 x 10u/5u (250 um^2 gate, ~1.0 pF in inversion at VBN) to VSS. Pole 248 kHz (tau 0.64 us)
  tt; 194 kHz (0.82 us) ss_cold; 229 kHz ss_hot; 297 kHz ff_cold (AC of VBN -> VBNF on a
  col_bias operating point, scratch deck). The CDS samples ~1.7 us apart cancel below ~100 kHz;
  the pole is as low as DR-5 lets it be (below).
- DR-5: 0.1% of the sink current is ~0.13 mV on the gate, ~9 tau from a cold start, after the
  bias itself starts (4.8 us ss_cold with this load): sink_us 11.16 us at ss_cold against 12 us.
  This, not the 1.5 us of the first estimate, bounds tau (0.82 us at ss_cold).
- Cascode 2 x 4u/2u -> 2 x 6u/2u: compliance 0.452 V at ss_hot was over the 0.45 V of the plan
  (it was so before the filter too); now 0.444 V.
- Column line noise on COL (rms 10 kHz..1 GHz, before x sqrt(2)), largest terms, tt / ss_hot:
  RF thermal (kT/C of CF through the sink's gm) 105 / 115 uV; col_bias M1 1/f 96 / 110; SF 1/f
  79 / 85; RST conduction from FD at VDDA + 0.045 V 73 / 127; col_bias M3, M4, M1 white ~50-60
  each. Total 232 / 278 uV on COL.

## Design failures met (cause, fix)

- pixel: 0.4 us TX pulses in the bench against the controller's 0.2 us. Fix: pulses 2.5-2.7 and
  23.0-23.2 us in benches/pixel.sp (ratio at tt with the old cell: 0.942 -> 0.961).
- pixel ratio 0.91-0.94: SEL's level-dependent drop and RST's conduction from FD above VDDA
  during TX. Fix: SEL 10u; TX 0.3u and RST 0.3u/0.4u (FD + 0.045 V / + 0.10 V instead of + 0.075 /
  + 0.175 V); SF 0.6u/1.2u to keep 27 uV/e-. Ratio 0.990-0.994 at the four corners.
- pixel: a longer RST (0.5u/2u) to cut its subthreshold leakage lifted FD to VDDA + 0.25 V at
  release (its channel charge), ratio 0.46. Fix: RST at minimum size instead.
- pixel: RST as two stacked pMOS pumped FD up from the middle node (VDDA + 0.11 V). Dropped.
- col_sink: a 2 pF MIM filter capacitor on VBN (through rhigh) kept col_bias's start-up chain
  from starting the core within 20 us at ss_cold (it has to charge the cap with nA) and took the
  ramp case to 52 us. Fix: an nMOS gate capacitor, ~1/3 of its value below Vth, and 1 pF
  instead of 2: bias start 4.8 us ss_cold.
- col_sink: tau 0.93 us (RF 0.94 MOhm, 1 pF) gave sink_us 15.2 us at ss_cold: 0.1% of the
  current needs ~9 tau after the bias starts. Fix: RF 0.6 MOhm (tau 0.82 us ss_cold): 11.16 us.
- col_sink: compliance 0.452 V at ss_hot with a 2 x 4u/2u cascode (pre-existing). Fix: 2 x 6u/2u,
  0.444 V.

## Open, unmet or suspicious

- FD is still above VDDA while RST is off: + 0.045 V after release, + 0.10 V during TX (tt,
  dark). With a pMOS reset to VDDA and gates swinging only 0..VDDA it cannot end below VDDA
  without a signal of the opposite sign on a port; the conduction is 16x smaller, not gone.
  Closed since: RST's drain is its own pin VRST = VDDA - 0.4 V, FD ends VRST + 49-57 mV, RST's
  channel falls below FD's junction leakage, and column_uv reads 269-365 uV at the five corners
  (doc/blocks/pixel-bias.md, reset level).
- noise_stretch (300 uV) is missed at every corner (331-445). What is left is set by DR-5's
  time constant (bias noise in 10 kHz..250 kHz, RF's kT/C on ~1 pF), the SF's 1/f and RST.
- The RST term (73 uV tt, 127 uV ss_hot on COL) is a 1/f^2 spectrum of a pA conduction on FD
  integrated from 10 kHz; over the real 1.7-3 us between the two samples its random walk is a
  few uV. The bench's 10 kHz high-pass is conservative for it; left as is (not our measurement).
- A larger CF would cut RF's term but slows col_bias's start-up chain again; a faster start-up
  in col_bias (not changed here) would let tau and CF grow within DR-5.
- Area: CF 250 um^2 of gate plus RF's serpentine (~15 x 21 um) per column.
- The noise bench holds FD at VRST + 0.055 V (pixel.sp fd_vrst_mv: 48.9-57.3 mV at the five
  corners, /tmp/wtpx/final5); if the pixel changes, that number must follow.
