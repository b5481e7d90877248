# Design notes: column path (benches pixel, settle, noise; second cut)

## The column (cells/column.spice)

This section tells you how cells/column.spice wires the leaf cells into one pixel column of the
self-calibrating readout. The file is hand-written. It is not a listed cell: the benches include
it, and sign-off supplies the leaves (schematic or drawn and extracted).

| port | role |
|---|---|
| VDDA, VDDD, VSS | 3.0-3.6 V analog supply, 1.08-1.32 V logic supply, ground |
| VREF, VOUT0, VTRIML, VTRIMH | references from outside, decoupled on chip |
| VRST | the pixel's reset drain, VDDA - 0.4 V, decoupled on chip |
| PD | photodiode node (bench element) |
| COL, X, OUT | column line, summing node, CDS output (observation) |
| CMP | comparator decision, at VDDD level |
| S1_L S2_L S3_L D0_L..D5_L H_L TX_L RSTB_L SEL_L LATCH_L | controller outputs, 0..VDDD |

Wiring, in netlist order (the kit draws mismatch per instance in that order, so it stays):

- Bias and column: col_bias makes vbn, vbnc, vbp, vbpc; the pixel drives COL; col_sink loads it.
- CDS core: cds_caps (COL, X, cfb), cds_ota with INP = VREF and INN = X, cds_sw, trim_dac on X.
  A falling column raises OUT: OUT = VOUT0 + 4 (Vreset - Vsignal).
- Trim comparator: latch_pre (a preamplifier of gain ~4) takes (OUT, VOUT0) and takes the
  StrongARM's kickback on its own outputs, off OUT; sa_latch follows. The StrongARM's tail kick
  stays on its own VBP buffer inside sa_latch, off the shared vbp.
- References VREF, VOUT0, VTRIML, VTRIMH come from outside through the bench's source impedance
  and are decoupled on chip by 10 pF of cap_cmim each (81.6 um square, ~82 um): it keeps
  kickback and switching off the references.
- Logic-side inputs (*_L) are 0..VDDD levels from the controller. Each enters through the kit's
  sg13g2_buf_1 on VDDD (the logic's output drive), then a lvl_shift to VDDA for the switches:
  thirteen level shifters, S1 S2 S3 (cds_sw), D0..D5 and H (trim_dac), TX RSTB SEL (pixel). The
  latch clock stays at VDDD (sa_latch takes it at that level) and CMP returns at VDDD.
- The reset drain VRST has 10 pF on chip, as the references, and its wire along the column.
  Those two are last in the cell, so the devices above keep their mismatch draws.

Estimated wire loads are the kit's cparasitic, which follows the cap corner (schematic estimate:
~0.2 fF/um of minimum metal over field):

| net | load | estimate |
|---|---|---|
| OUT | 20 fF | OTA output to cds_sw, latch and the next stage, ~100 um |
| X | 10 fF | summing node between cds_caps, OTA, S1 and trim_dac, ~50 um |
| cfb | 5 fF | |
| vbn, vbnc, vbp, vbpc | 40 fF each | bias lines along the column, ~200 um |
| latch_clk, lat_p, lat_n | 5 fF each | |
| VRST | 40 fF | wire along the column |

| figure | value | run |
|---|---|---|
| calibration cycles (row <= 160) | 111.2676 | run column |
| supply current (row <= 270) | 114.2016 uA | run column |
| gain | 3.990712 V/V | run column |
| column swing (row 250-300) | 274.766 mV | run column |
| column drift | 0.001 mV | run column |
| sink margin | 0.817091 V | run column |

"Run column" is `signoff sim signoff/colreadout.toml column --corner tt --samples 0 -j 1`,
folder /tmp/sty_cells/before/colreadout_column (schematic, this revision).

## The second cut

Schematic figures from `signoff sim signoff/colreadout.toml BENCH --corner C` (no extraction).
They are of the second cut, with RST's drain at VDDA; FD's reset level is now VRST = VDDA - 0.4 V
and the benches' figures with it are in doc/blocks/pixel-bias.md (reset level).

## Results

| bench | figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| pixel | ratio (project limit 0.97..1.03) | 0.942 | 0.976 | 0.922 | 0.909 |
| pixel | gain_faint / gain_full (uV/e-) | 25.12 / 26.67 | 25.84 / 26.49 | 23.74 / 25.75 | 24.70 / 27.16 |
| pixel | transfer_faint / transfer_full | 0.764 / 0.964 | 0.763 / 0.964 | 0.726 / 0.958 | 0.797 / 0.969 |
| pixel | faint_mv / swing_mv / dark_mv | 28.8 / 286.8 / 10.3 | 27.2 / 282.8 / 8.3 | 29.6 / 278.2 / 13.0 | 29.6 / 293.6 / 10.7 |
| settle | time_us (row <= 1.5) | 0.924 | - | 1.029 | 0.795 |
| settle | col_step_mv / out_step_v | 300.0 / 1.199 | - | 290.9 / 1.162 | 307.0 / 1.227 |
| noise | input_uv (row <= 500) | 535.4 | - | 638.5 | - |
| noise | noise_r / noise_a / ktc | 158.7 / 78.2 / 82.5 | - | 166.9 / 83.7 / 83.9 | - |
| noise | column_uv / ref_uv | 497.8 / 27.3 | - | 604.2 / 27.3 | - |

Known answers of the pixel figure (tt, scratch copies of the deck): the faint photocurrent set
equal to the full one gives ratio = 1 exactly (gain 26.676 both); the faint photocurrent halved
(3.75 pA, 18.4 mV of column) gives 0.935 against 0.942, while the bench photodiode's transfer
efficiency moves from 0.764 to 0.670: the figure no longer follows the bench photodiode's lag
(with IPH x time it would have moved by 12%). The 0.7% left is the pixel's own effect 2 below,
which grows as the signal shrinks. Each run checks its metered charge against C_tot x dV(PD) + IPH x window:
agreement within 0.05% at every corner (qcheck_*_pct).

## Why 0.97..1.03 is the right bound for pixel.ratio

A faint frame of ~25 mV that is 3% low is 0.75 mV low, which is 0.25% of the 300 mV full scale:
the whole INL row (0.25% FS), spent at one point of the transfer curve by the pixel alone (INL is
measured from COL onward, so the pixel's own nonlinearity is not in it). The gain row 3.88-4.12 is
the same +-3% around 4. So +-3% is the widest faint-light error that keeps the pixel's share within
what the column's rows allow; if anything it is loose. Today's 0.94 at tt is a 1.5 mV deficit at
25 mV: twice the INL row.

## What the ratio shows (the review case of the pMOS reset)

Two mechanisms, both in the pixel cell, none in the bench any more:
1. SEL's drop depends on the column level. With its gate at VDDA, SEL (2u/0.5u, triode) has less
   overdrive and more body effect at the top of the column, so COL/FD is 0.794 at the reset level
   (FD 3.38 V, tt) against 0.813 on average over a full swing (DC sweep of FD, tt): -2.3%; ss_cold
   -2.6%. The SF alone (FD to its source) is flat at 0.84. With SEL 6u/0.5u (scratch copy of the
   cell) the slope at the top is 0.819 against 0.828 on average: -1.1%.
2. FD above VDDA. RST's release lifts FD to VDDA + 0.07 V, and TX's rising edge adds ~0.1 V more
   during the transfer (FD at VDDA + 0.17-0.19 V at tt while TX is high). The RST pMOS, whose gate
   and well are at VDDA, then conducts from FD (source above its gate and well): in the dark FD
   loses ~3 mV during the 0.4 us TX pulse at tt. The loss falls steeply as the signal lowers FD, so
   the dark frame, a faint frame and a full frame lose different amounts and the dark subtraction
   does not cancel it; the faint response comes out 3-6% low (direct charge injection into FD after
   TX fell, which avoids the TX-high interval, gives an FD conversion ratio of 0.994-0.998).
   The same conduction makes a noise term (below).
Proposed cell changes (not made in this step; unverified unless stated; doc/blocks/pixel-noise.md made them):
widen SEL to 6u (verified on the DC slope above); keep FD below VDDA at transfer: a half-size
pMOS dummy on FD driven by RSTB's complement to take back the release feedthrough, and an nMOS
dummy on FD driven by TX's complement against TX's rising-edge coupling, or a smaller TX overlap
(TX w 0.5u is near minimum already). Re-run benches/pixel.sp after any of them.

## Column-line noise

column_uv (497.8 uV tt, 604.2 ss_hot) breaks the 60 uV budget and takes input_uv over the 500 uV
row. The spectrum on COL at tt: ~0.18 uV/rtHz flat to the column's pole (~3 MHz): the col_bias's
noise on VBN/VBNC (its pMOS mirror M3/M4, M1, the rppd resistor, the K = 4 device) turned into sink
current noise by the sink's gm and into volts by 1/gm of the SF; 1/f of the small SF (0.5u/1u) and
RST's channel noise on FD (conducting, as above) below ~100 kHz. Scratch check (bench-level, not a
cell): a 1 MOhm / 10 pF low-pass between col_bias and the sink's VBN and VBNC takes the COL rms from
352 to 159 uV (column_uv 224 uV); with FD also held 0.05 V below VDDA (RST off), 127 uV (180 uV).
Proposed: the column's own filtered VBN/VBNC (R of rhigh or a pseudo-resistor and a MIM or MOS cap,
corner below ~10 kHz) in col_sink or col_bias, and the FD fix above. Reference terms are within
their budget (27 uV against 25 uV): VREF 22.6 uV through X (kT/C of 10 pF is 20.4 uV, times
C_X/Cin 1.64, band-limited) and 14.4 uV in phase A, VOUT0 4.9 uV.

## Design failures met (cause, fix)

- pixel: `meas tran integ i(VQ)` of the photodiode current over the transfer read 75-81% of the
  charge: a post-run trapezoid of a sub-ns current spike at TX's rising edge. Fix: a bench
  integrator (F source copying i(VQ) into 1 fF, .ic 0 V) integrated by the simulator; checked
  against C_tot x dV(PD) + IPH x window within 0.05%.
- pixel: metered charge 25% short at full light even so: the PD port carries the pixel's own
  capacitance (TX's source junction and overlap, 0.30 fF) behind the meter. Fix: C_int measured from
  the integration (TX off) in the same run and its share C_int x dV(PD) added back.
- pixel: dark run started with PD at 2.43 V (floating in the operating point, set by gmin), light
  runs at ~1.6 V: the dark reference's TX channel charge and lag differed, ratio 0.65 at ss_cold.
  Fix: `.ic v(PD)=1.0` in every run; ss_cold 0.976.
- pixel: FD and PD carry tens of aC on a few fF; default chgtol (1e-14 C) let the timestep skip the
  RST and TX edges (release feedthrough differed by 7 mV between runs). Fix: `.option
  chgtol=1e-18 abstol=1e-15` in the pixel deck.
- settle: OUT drifted 4.5 mV/us after the transfer (time_us 3.7) when PD's operating point fell at
  0.03 V by gmin (a 0 V meter in series moved it to 2.43 V and the drift went away). Fix: `.ic
  v(pd)=1.0`: both forms agree, time_us 0.92 at tt.
- pixel ratio 0.91-0.94 at tt, ss_hot, ff_cold (project limit 0.97..1.03): SEL's level-dependent
  drop and FD above VDDA during transfer (above). Open: needs the pixel cell changes listed.
- noise: column line term 498 uV at tt (budget 60): unfiltered bias noise into the sink, plus FD
  above VDDA. Open: needs a filtered sink bias and the FD fix.

## Left out or open

- noise: S2's kT/C on CFB (~0.22 pF: ~140 uV on CFB, roughly 30-35 uV input-referred) and S3's
  channel noise are not in input_uv. The column term and the OTA terms each have their own
  col_bias copy, so the bias noise is counted once in each, as uncorrelated.
- pixel: the bench's TX pulses are 0.4 us (the first cut's choice), the controller's are 0.2 us.
- settle runs without the pixel bench's tight chgtol (OUT agreed within 0.15 mV with it; the
  tight tolerance took 6x the time).
