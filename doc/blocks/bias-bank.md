# Design notes: the bank's bias (col_bias, bias_filt; benches bank_noise, bank_bias, bank_kick)

This document tells you how a bank of 64 columns is biased, why bias_filt has its sizes, and
what the bank's three bias benches show. "Run R" means `signoff sim signoff/colreadout.toml
BENCH --corner C` into the folder /tmp/wb/R (this revision's schematics, cds_ota and cds_caps
extracted); "before" means the same bench with col_bias wired straight to the lines (bias_filt
replaced by four 1 mOhm wires in a scratch copy of the cell, not committed).

## What bias_filt does

col_bias (doc/blocks/pixel-bias.md) makes the bias contract from one beta-multiplier core. In a
bank its four outputs would each carry 64 columns' gates: about 70 pF on VBN (the 64 sink
filters, 64 pF behind 9.4 kOhm, and the OTA tails), 35 pF on VBP, 10 pF on VBNC and 7 pF on VBPC.
The core's nodes are ~100 kOhm (1/gm of a 5 uA unit raised by the core's own loop), so they
cannot settle that load in 10 us, and the core's noise on VBN reaches every sink at once: noise
common to a row (FL-7).

bias_filt sits between col_bias and the bank's lines (cells/bank.spice, bank_shared):

- **VBN**: a driver (6 NU diodes fed by 6 PU from col_bias's VBP, 30 uA, 5.5 kOhm at tt) feeds
  the line through a 1.9 MOhm rhigh resistor. The line holds the bank's gate load plus 19 pF of
  its own: a pole near 1 kHz in a bank (~4 kHz in a bank of one), below the band the CDS passes.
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

Cost per bank: 60 uA of VDDA (bias_filt) beside col_bias's 21 uA, about 1 % of the bank's
7.2 mA; in the single-column benches (a bank of one) the column bench's supply_current reads
179.7 uA at tt against 114.2 before (run col_after; row limit 270 uA). Area: 4,800 um2 of MOS
gate (XCN), a ~15 x 30 um rhigh serpentine and ~300 um2 of driver gates, once per bank.

Systematic levels at tt (bank_noise operating point): the VBN line sits 80 uV below the driver
(leakage through 1.9 MOhm), VBP 8.5 mV below col_bias's VBP (the driver's NU feeds at
Vds = VBP, col_bias's M1 at Vds = VBN: channel-length modulation, PU current ~+3 %), VBNC and
VBPC equal to col_bias's.

## Noise common to the bank's columns (bench bank_noise)

Row noise by the noise row's method (row limit 40 uV rms at every corner); own = one column's
total by the same method; ratio = row / own.

| figure, uV rms | tt | ss_hot | ss_cold | ff_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| row_noise_uv before | 87.4 | 92.8 | 74.9 | 85.4 | 104.1 | bn_before |
| row_noise_uv after | 25.1 | 24.5 | 21.9 | 26.4 | 29.2 | bn_after |
| row_noise_cds_uv before | 34.0 | 33.9 | 28.8 | 35.4 | 40.9 | bn_before |
| row_noise_cds_uv after | 25.1 | 24.5 | 21.9 | 26.4 | 29.2 | bn_after |
| own_noise_uv before / after | 295.4 / 283.4 | 312.5 / 299.4 | 268.9 / 259.2 | 286.7 / 275.2 | 331.0 / 315.6 | bn_before, bn_after |
| row_ratio before / after | 0.30 / 0.089 | 0.30 / 0.082 | 0.28 / 0.085 | 0.30 / 0.096 | 0.31 / 0.093 | bn_before, bn_after |

Before, the column line's common part was 72-100 uV (row_col_uv); after, the two columns' lines
are anti-correlated rather than correlated (each sink's RF noise leaves through the shared line;
the signed common part is printed) and the row noise is the references': VREF on X in phase R
(19-26 uV) and at OUT in phase A (11-14 uV), VOUT0 on CFB (1.2-1.8 uV). The references' 1 kOhm
and 10 pF (col_refs) are left as they are: the row meets its limit with them.

## The noise row (bench noise), col_bias with bias_filt, bypass open

| figure, uV rms | tt | ss_hot | ss_cold | ff_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| input_uv before | 358.6 | 387.2 | 318.6 | 345.7 | 419.9 | noise_before |
| input_uv after | 283.5 | 299.4 | 259.1 | 275.7 | 316.8 | noise_after |
| column_uv before / after | 307.3 / 213.7 | 336.0 / 228.3 | 268.9 / 193.6 | 294.0 / 205.9 | 365.1 / 238.4 | noise_before, noise_after |

The noise row (limit 500) is met as before; its stretch (300) is now met at four corners and
missed at ff_hot (316.8).

## Start-up with the bank's load and the bypass's release (bench bank_bias)

The supplies ramp from 0 (0.1-1.1 us); BFAST is high until 13.2 us (RST_N at ~11 us plus 22
cycles). The lines carry 64 columns' gates (one real column and 63 stand-ins, below) behind the
bus estimate. Figures from the end of the ramp; a line "within 0.1 %" of its level just before
the column's switches move (11.7 us).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| lines within 0.1 % (worst of four), us | 6.46 | 7.31 | 7.44 | 5.58 | 5.82 | bb_final |
| the far sink's filtered gate within 0.1 %, us | 7.34 | 8.18 | 8.49 | 6.32 | 6.41 | bb_final |
| largest move of VBN after BF falls (6 us), mV | 0.051 | 0.061 | 0.052 | 0.058 | 0.052 | bb_final |
| column in phase A, OUT / 4, largest move over the 6 us, mV (limit 0.05) | 0.016 | 0.017 | 0.032 | 0.025 | 0.015 | bb_final |

Before (col_bias straight to the lines, tt, run bb_before_tt and that deck run to 40 us): the
injector and the 70 pF on the core's VBN took VBN to 1.11 V at 2 us; at 13 us it was 46 mV above
its final 0.921 V, which it reached only after ~35 us, and the column's OUT fell 0.3 V over the
following 26 us.

## Kicks from the other 63 columns (bench bank_kick)

A victim column (dark) beside an aggressor whose 62 stand-ins follow it. Input-referred move of
the victim between its two samples (1.0 and 3.0 us), less that of a quiet read.

| figure, mV | tt | ss_hot | ss_cold | ff_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| light frame next door (COL -280 mV, OUT +1.1 V), before | -0.084 | - | - | - | - | bk_before_tt |
| light frame next door, after | -0.003 | -0.002 | -0.003 | -0.004 | -0.005 | bk_after_tt, bk_after_4 |
| 64 comparators deciding (5 ns clock edge), after | 0.0004 | -0.002 | -0.003 | -0.008 | -0.002 | bk_after_tt, bk_after_4 |

Line moves at tt after (frame): VBNC 38 mV and VBPC 17 mV peak to peak, back within 0.1 mV and
2.5 mV of a quiet read at the second sample; VBN 0.29 mV, VBP 0.43 mV peak to peak.

## What was run and what was not

Run: bank_noise, noise and bank_bias at the five corners; bank_kick at the five corners (after)
and tt (before); column at tt and ff_hot; calsign at tt and ff_hot; offset at tt and ff_hot with
two mismatch samples (figures in doc/design-notes.md, bank bias). Not run: ota, loop, settle,
inl, startup, startup_ramp, latch, latch_kick, pixel and the model bench, whose netlists hold
col_bias alone and did not change; offset with 12 samples; the crossings; any mismatch in the
bank benches (the bypass's step and the drivers' offsets under mismatch are not simulated).
