# Design notes: the bank's bias (col_bias, bias_filt; benches bank_noise, bank_bias, bank_kick)

This document tells you how a bank of 64 columns is biased, why bias_filt has its sizes, and
what the bank's three bias benches show. "Run R" means `signoff sim signoff/colreadout.toml
BENCH --corner C` into the folder /tmp/wb/R on the development host (cds_ota and cds_caps
extracted, the other cells schematic). "Before" is the parent revision 2207a65 (noise_before in
the work tree before the change; offset_before and calsign_before in an export of 2207a65); for
the bank benches, which it did not have, the same bench with bias_filt replaced by four 1 mOhm
wires in a scratch copy of the cell (not committed).

## What bias_filt does

col_bias (doc/blocks/pixel-bias.md) makes the bias contract from one beta-multiplier core. In a
bank its outputs would carry 64 columns' gates: 77 pF on VBN (the 64 sink filters, 64 pF behind
9.4 kOhm, and the OTA tails), 42 pF on VBP, 12 pF on VBNC and 8 pF on VBPC (AC at 10 kHz on
bank_noise's lines, run bn_final2's deck). The core's VBN node is 82 kOhm at tt (1/gm of its
5 uA diode, 34 kOhm, raised by the core's own loop; scratch deck /tmp/wb/t1/cb.sp), so it cannot
settle that load in 10 us, and the core's noise on VBN reaches every sink at once: noise common
to a row (FL-7).

bias_filt sits between col_bias and the bank's lines (cells/bank.spice, bank_shared):

- **VBN**: a driver (6 NU diodes fed by 6 PU from col_bias's VBP, 30 uA, 5.5 kOhm at tt) feeds
  the line through a 1.9 MOhm rhigh resistor. The line holds the bank's gate load plus 19 pF of
  its own, 96 pF: a pole at 0.86 kHz in a bank (~4 kHz in a bank of one), below the band the CDS
  passes.
  An nMOS switch shorts the resistor while BF is high (reset and the controller's 20-cycle wait),
  so the line settles at the driver's speed, and opens after it.
- **VBP**: a driver (2 PU diodes fed by 2 NU from col_bias's VBN, 10 uA, 17 kOhm). Not filtered:
  VBP's noise is common mode in each OTA (row_r_uv and row_a_uv carry only the references).
- **VBNC, VBPC**: two more cascode replicas each (10 uA a line) in parallel with col_bias's own
  (22-25 kOhm with them): the 64 OTAs' OUT steps kick these lines at every switch of a read.

| port | role |
|---|---|
| VBNI, VBPI | col_bias's VBN and VBP (mirror gates only) |
| VBN, VBP | the bank's lines, driven here |
| VBNC, VBPC | col_bias's cascode outputs and the bank's lines (driven by both) |
| BF, BFB | the level-shifted BFAST line: BF = VDDA, BFB = 0 while the bypass is closed |
| VDDA, VSS | supply, ground |

| device | size | why |
|---|---|---|
| XDN1, XDN2 | 6 PU 6u/2u (m=6) into 6 NU 2u/2u diodes (m=6) | VBN at the contract's density, 1/gm 5.5 kOhm: with the bypass closed the 64 sink filters (64 pF behind 9.4 kOhm) settle to 0.1 % in 5.6-7.4 us |
| XRN | rhigh 0.5u, 29 x 20u (b = 28), 1.9 MOhm at tt | no DC current (gates only): no drop; with ~90 pF a 1 kHz pole, its own kT/C mostly below 10 kHz |
| XSN | nMOS 2u/0.45u, gate BF | bypass; 4u/0.45u put 13 fC on the line when BF fell (design notes) |
| XSND | nMOS 1u/0.45u, both ends on VBN, gate BFB | takes back the half of XSN's channel charge that lands on the line |
| XCN | 24 nMOS gates 20u/10u (m=24), ~19 pF at VBN | filters a bank of one (noise row) at ~4 kHz; holds the bypass's residual charge |
| XDP1, XDP2 | 2 NU 2u/2u into 2 PU 6u/2u diodes | VBP for ~35 pF of PU gates, settled in 3.6-5.1 us |
| XDC1-3 | 2 x (PU at VBP, NU cascode diode 2u/2u on triode 2u/7u) | col_bias's VBNC replica twice more: the line recovers from the 64 OTAs' switch kicks within the read |
| XDD1-3 | 2 x (NU at VBN, PU cascode diode 6u/2u on triode 6u/7u) | the same for VBPC |

Cost per bank: 60.8 uA of VDDA (bias_filt) beside col_bias's 21.3 uA (tt, cb.sp), about 1 % of
the bank's 7.2 mA; in the single-column benches (a bank of one) the column bench's supply_current
reads 179.7 uA at tt against 114.2 before (run col_after; row limit 270 uA). Area: 4,800 um2 of
MOS gate (XCN), a ~15 x 30 um rhigh serpentine and ~300 um2 of driver gates, once per bank.

Systematic levels at tt (bank_noise operating point): the VBN line sits 80 uV below the driver
(leakage through 1.9 MOhm), VBP 8.5 mV below col_bias's VBP (the driver's NU feeds at
Vds = VBP, col_bias's M1 at Vds = VBN: channel-length modulation, PU current ~+3 %), VBNC and
VBPC equal to col_bias's.

## Noise common to the bank's columns (bench bank_noise)

Row noise by the noise row's method (row bank_row_noise, at most 40 uV rms at every corner); own
= one column's total by the same method; ratio = row / own. Runs bn_before (col_bias straight to
the lines) and bn_final2 (this revision).

| figure, uV rms | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| row_noise_uv, before | 87.4 | 92.8 | 74.9 | 85.4 | 104.1 |
| row_noise_uv, after | 25.1 | 24.5 | 21.9 | 26.4 | 29.2 |
| row_noise_cds_uv, before | 34.0 | 33.9 | 28.8 | 35.4 | 40.9 |
| row_noise_cds_uv, after | 25.1 | 24.5 | 21.9 | 26.4 | 29.2 |
| own_noise_uv, before | 295.4 | 312.5 | 268.9 | 286.7 | 331.0 |
| own_noise_uv, after | 283.4 | 299.4 | 259.2 | 275.2 | 315.6 |
| row_ratio, before | 0.296 | 0.297 | 0.278 | 0.298 | 0.315 |
| row_ratio, after | 0.089 | 0.082 | 0.085 | 0.096 | 0.093 |

Before, the column lines' common part was 72-100 uV (row_col_uv). After, the two column lines
are anti-correlated (signed common part -12.8 to -14.8 uV: each sink's RF noise leaves through
the shared line and moves the other sink the other way), that term counts as zero, and the row
noise is the references': VREF on X in phase R (19-26 uV) and at OUT in phase A (11-14 uV), VOUT0
on CFB (1.2-1.8 uV). The references' 1 kOhm and 10 pF (col_refs) are left as they are.

## The noise row (bench noise), col_bias with bias_filt, bypass open

Runs noise_before (this revision's parent) and noise_final.

| figure, uV rms | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input_uv, before | 358.6 | 387.2 | 318.6 | 345.7 | 419.9 |
| input_uv, after | 283.5 | 299.4 | 259.1 | 275.7 | 316.8 |
| column_uv, before | 307.3 | 336.0 | 268.9 | 294.0 | 365.1 |
| column_uv, after | 213.7 | 228.3 | 193.6 | 205.9 | 238.4 |

The row (500) is met as before; the stretch (300) is now met at four corners and missed at ff_hot
(316.8). The column's own term is left (RF's kT/C, the SF's 1/f): bank_noise's own_col_uv is the
same with the bank's 1 kHz pole as with a bank of one's 4 kHz.

## Start-up with the bank's load and the bypass's release (bench bank_bias)

The supplies ramp from 0 (0.1-1.1 us); BFAST is high until 13.2 us. The lines carry 64 columns'
gates (one real column and 63 stand-ins) behind the bus estimate. Times from the end of the
ramp; "within 0.1 %" of the level just before the column's switches move (11.7 us). Run bb_final.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_us: the four lines within 0.1 % (worst), us (goal 10) | 6.46 | 7.31 | 7.44 | 5.58 | 5.82 |
| sink_us: the far sink's filtered gate within 0.1 %, us | 7.34 | 8.18 | 8.49 | 6.32 | 6.41 |
| bf_vbn_mv: VBN's largest move in the 6 us after BF falls, mV | 0.051 | 0.061 | 0.051 | 0.058 | 0.052 |
| bf_vbp_mv / bf_vbnc_mv / bf_vbpc_mv, mV | 0.28 / 0.019 / 0.13 | 0.15 / 0.019 / 0.066 | 0.16 / 0.015 / 0.073 | 0.48 / 0.027 / 0.22 | 0.24 / 0.019 / 0.12 |
| bf_col_mv: the column's largest move, OUT / 4, mV (goal 0.05) | 0.016 | 0.017 | 0.032 | 0.025 | 0.015 |

bf_col_mv holds the column's own settling after its switches at 11.7-11.9 us too, so it bounds
the bypass's share. Before (col_bias straight to the lines, tt, run bb_before_tt and its deck
run to 40 us, dbg.sp there): the start-up injector and the 70 pF on the core's VBN took VBN to
1.11 V at 2 us; at 13 us it was 49 mV above its operating point (0.9186 V) and at 39 us still
2.5 mV above; the column's OUT fell 0.31 V from 13 to 39 us.

The bypass's charge stays on the line and leaves through 1.9 MOhm (180 us on the bank's ~93 pF,
40 us on a bank of one's ~21 pF): after calibration a column's reads move by the step's share
as it decays, about 0.05 mV in a bank and ~0.2 mV in a bank of one. Measured in a bank of one
(offset bench, tt and ff_hot, mismatch samples 1 and 2; runs offset_before in the parent
revision, offset_after): trimmed offset 0.152..0.153 -> 0.219..0.290 mV at tt, -0.004..0.002 ->
0.059..0.122 mV at ff_hot; untrimmed 1.616..1.630 -> 1.670..1.743 and 1.466..1.486 ->
1.529..1.593 mV; col_drift 0.001 -> -0.009 and 0 -> -0.011 mV; code 33 in all. calsign (runs
calsign_before, calsign_after): +0.256 / -0.040 -> +0.341 / +0.044 mV at tt, +0.149 / +0.830 ->
+0.232 / +0.913 mV at ff_hot (from -12 / +12 mV), the same codes.

## Kicks from the other 63 columns (bench bank_kick)

A dark victim column beside an aggressor whose 62 stand-ins follow it. Input-referred move of
the victim between its two samples (1.0 and 3.0 us), less that of a quiet read. Runs
bk_before_tt (tt, col_bias straight to the lines; the comparison from that folder's dbgL.sp,
the same deck with the 5 ns clock edge), bk_after_tt and bk_after_4.

| figure, mV | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| kick_frame_mv (COL -280 mV, OUT +1.1 V next door), before | -0.084 | - | - | - | - |
| kick_frame_mv, after | -0.003 | -0.002 | -0.003 | -0.004 | -0.005 |
| kick_latch_mv (64 comparators on one edge), before | -0.006 | - | - | - | - |
| kick_latch_mv, after | 0.0004 | -0.002 | -0.003 | -0.008 | -0.002 |

Before, the victim moved through its sink: VBN's kick (0.67 mV peak to peak) reached its
filtered gate (0.05 mV) and its line (0.078 mV). After, at tt: VBNC 38 mV and VBPC 17 mV peak to
peak during the aggressors' step, back within 0.1 and 2.5 mV of a quiet read at the second
sample; VBN 0.29 mV, VBP 0.43 mV peak to peak; the victim's line 0.002 mV.

## The column bench (a bank of one, BFAST from the rig)

Every row of the bench is met at the four corners run. Runs col_before_tt (2207a65), col_after
and col_after_ss.

| figure | tt before | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| supply_current, uA | 115.1 | 179.7 | 171.7 | 144.7 | 226.7 |
| gain (V/V) | 3.9908 | 3.9888 | 3.9892 | 3.9870 | 3.9883 |
| column_drift, mV | 0.001 | -0.008 | -0.005 | -0.004 | -0.010 |
| calibration, cycles | 111.27 | 111.27 | 111.27 | 111.27 | 111.27 |
| column_swing, mV | 274.48 | 274.50 | 274.32 | 274.42 | 274.50 |
| sink_margin, V | 0.818 | 0.818 | 0.452 | 0.552 | 0.520 |
| offset_repeat, mV | 0.0058 | 0.0046 | 0.0061 | 0.0048 | 0.0047 |

The supply current rises by bias_filt's 61 uA and the VBP driver's ~3 % more PU current; the gain
falls 0.05 % (the OTA sees VBP 8.5 mV lower; the two causes were not separated).

## Cost

CPU-s a run on the development host (8 cores shared; single-threaded runs): bank_noise 15-17
alone, 21-42 with two others beside it; bank_bias 17-25; bank_kick 27-63 (three transients).
The noise bench's operating points (one per analysis) now need gmin stepping: 68 s at tt against
29 s for its parent side by side; `.option noopiter` (straight to gmin stepping, every figure
identical at the five corners) brings it to 50 s.

## What was run and what was not

Run: bank_noise and noise at the five corners (before and after); bank_bias at the five corners
(after) and at tt (before); bank_kick at the five corners (after) and at tt (before); column at
tt and ff_hot; calsign at tt and ff_hot; offset at tt and ff_hot with mismatch samples 1 and 2
(before and after); column also at ss_hot and ss_cold, and at tt on 2207a65. Not run: ota, loop,
settle, inl, startup, startup_ramp, latch, latch_kick, pixel and the model bench, whose netlists
hold col_bias alone and did not change (the OTA in a bank sees VBP 8.5 mV lower than there);
offset with 12 samples; column at ff_cold; calsign at ss_hot, ss_cold, ff_cold; the crossings;
any mismatch in the bank benches (the bypass's step and the drivers' offsets under mismatch).
