# Design notes: pixel, col_sink, col_bias

This document tells you what the pixel, the column sink and the column bias do and why they have
their sizes; the design failures met follow, then the measurements behind the later changes.
"Run B" means `signoff sim signoff/colreadout.toml B --corner tt --samples 0 -j 1`, folder
/tmp/sty_cells/before/colreadout_B (schematic, this revision). A figure marked "sizing run" was
recorded with the cell when it was sized; that run's folder was not kept.

## pixel (cells/pixel.spice)

A 4T pixel with a hard (pMOS) reset to its own reset drain VRST. TX (nMOS) moves the
photodiode's charge to FD; RST is a pMOS from FD to VRST (well at VDDA) with its gate RSTB active
low, so FD is pinned at VRST while reset is held (no soft-reset creep, DR-2). SF is the source
follower (drain VDDA, gate FD); SEL (nMOS, gate at VDDA when on) sits between the SF's source and
COL. PD is a port: the photodiode is a bench element.

| port | role |
|---|---|
| VDDA, VSS | supply (SF drain, RST well), ground |
| VRST | reset drain, VDDA - 0.4 V |
| PD | photodiode node (bench element) |
| TX, RSTB, SEL | transfer (high on), reset (low on), select (high on), 0..VDDA |
| COL | column line |

FD is ~5 fF: the junctions of TX and RST, the SF's gate and the 3.5 fF wire estimate. TX and RST
are the narrowest contacted devices, for the least feedthrough onto FD.

VRST = VDDA - 0.4 V: RST's release and TX's rising edge couple FD up (+0.05 / +0.06 V). With FD
left above VDDA (RSTB's off level) the RST pMOS conducted from FD (17.6 pA at ff, 70 C, 3.0 V);
0.4 V below the off level it conducts < 0.01 pA there, below FD's junction leakage, and the
column keeps its headroom at ss, 3.0 V (section "Reset level" below).

| device | size | why |
|---|---|---|
| XTX | 0.3u (contacted minimum) / 0.5u | least overlap and channel charge onto FD at its rising edge (+0.06 V); still moves a full frame (~10k e-) within the 0.2 us TX pulse |
| XRST | 0.3u / 0.4u (pMOS minimum L), drain on VRST, well at VDDA | least release feedthrough (overlap and channel charge); a longer RST leaks less but its channel charge lifts FD more (0.5u/2u: FD + 0.25 V, ratio 0.46) |
| XSF | 0.6u / 1.2u | narrow and long for a high Vgs (~1.5 V at 10 uA with body effect): puts the column's dark level ~1.5 V at tt (FD at VRST) and gives SEL, gate at VDDA, the overdrive to stay in triode; W/L as 0.5/1 with 1.44x the area: less 1/f noise, and its gate brings FD back to ~27 uV/e- at COL (250-300 mV for a full frame) after the smaller TX and RST |
| XSEL | 10u / 0.5u | deep in triode: its drop (~3.4 mV at the reset level) changes little with the column level, so the faint-light gain matches the full swing's (2u gave -2.3 % at the top) |
| XCFD, XCSFS | cparasitic 3.5 fF, 1 fF | estimated wire loads on FD and on the SF's source |

| figure | value | run |
|---|---|---|
| faint/full ratio (row 0.97..1.03) | 1.0018 | run pixel |
| gain_faint / gain_full | 27.329 / 27.281 uV/e- | run pixel |
| column dark level, full swing | 1.4745 V, 291.13 mV | run pixel |

## col_sink (cells/col_sink.spice)

A cascoded nMOS column current sink of 10 uA: two NU units (sg13_hv_nmos 2u/2u, the bias
contract's 5 uA unit) at VBN under a cascode at VBNC. The bottom pair's gate takes VBN through a
low-pass inside the cell.

| port | role |
|---|---|
| COL | column line (sink output) |
| VBN, VBNC | bias contract from col_bias |
| VSS | ground |

| device | size | why |
|---|---|---|
| XRF | rhigh 0.5u x 20u, 9 segments (b = 8 bends), body to VSS | 1360 Ohm/sq, ~0.6 MOhm tt: no DC current, so no IR drop and no 1/f |
| XCF1-5 | nMOS gate capacitors 5 x 10u/5u (gate VBNF, channel and well at VSS) | ~1.0 pF at VBN (moderate inversion, ~4 fF/um^2), ~0.33 pF below Vth during start-up |
| XMB1, XMB2 | 2 x NU 2u/2u at VBNF | 10 uA; VBNF = VBN at DC |
| XMC1, XMC2 | 2 x 6u/2u at VBNC | three times the NU width per unit of current: less Vgs and a lower Vdsat, for the compliance at ss_hot |
| XCMID, XCVBNF | cparasitic 3 fF, 2 fF | estimated wire loads on the internal nodes |

Compliance (1 % current loss): 0.41 V tt, 0.44 V ss_hot, 0.37 V ss_cold, 0.40 V ff_cold; a
2 x 4u/2u cascode read 0.452 V at ss_hot, over the 0.45 V of the voltage plan (the pixel bench's
vcomp_v at four corners in doc/blocks/pixel-noise.md, Results). VBNC is not filtered: its noise
reaches the drain current only through the bottom pair's output resistance, negligible in
.noise.

Why the gate filter: col_bias's noise on VBN (its mirror, diode and resistor, flat to MHz) would
reach COL as sink current noise times 1/gm of the SF (~500 uV of column_uv at tt, sizing run).
RF and CF put a pole at 250 kHz tt (tau 0.64 us; 194 kHz / 0.82 us ss_cold, 229 kHz ss_hot,
297 kHz ff_cold; sizing run). The pole is as low as DR-5 allows: the sink current must be within
0.1 % of final 12 us after VDDA reaches 90 %, that is the bias start-up (0.6-0.8 us) plus ~9 tau
(0.1 % of the current is ~0.13 mV on the gate). The startup bench's sink_us reads 5.75 us tt,
6.25 ss_hot, 7.28 ss_cold, 4.84 ff_cold (table in "Start-up and bias settling" below; 5.7531 us
in run startup). The CDS, whose samples are ~1.7 us apart, cancels noise below ~100 kHz, so the
bias noise left is the band ~100-250 kHz instead of the column's own ~3 MHz.

CF is a MOS capacitor, not MIM: in depletion (gate below Vth, while the bias is still starting)
it is ~1/3 of its inversion value, so it loads col_bias's start-up less (a 2 pF MIM kept the old
diode-chain start-up from starting within 20 us at ss_cold). Area: CF 5 x 10u x 5u = 250 um^2 of
gate (~1.0 pF in inversion at VBN); RF 0.5u wide, 9 segments of 20u (180 um, ~0.6 MOhm tt,
~0.8 MOhm ss_cold wcs), a serpentine of ~15 x 21 um.

## col_bias (cells/col_bias.spice)

A constant-gm (beta-multiplier) bias reference for the column. It makes the shared bias
contract:

| port | contract |
|---|---|
| VBN | NU = nMOS 2u/2u carries 5 uA |
| VBNC | nMOS cascode gate: leaves an NU source ~0.3 V of Vds |
| VBP | PU = pMOS 6u/2u carries 5 uA |
| VBPC | pMOS cascode gate: leaves a PU source ~0.3 V of abs(Vds) |
| VDDA, VSS | supply, ground |

Core: M1 (NU diode) and M2 (4 x NU, source on R) under a PU mirror M3/M4. K = 4 sets
gm1 = 2 (1 - 1/sqrt(K)) / R = 1/R, so I = 5 uA at tt with R ~34 kOhm of rppd (4 x 1u/27.5u; 1u
wide against edge spread). Any core current regenerates to the operating point (K = 4), so the
start-up only has to start it.

| device | size | why |
|---|---|---|
| XM1 | NU 2u/2u diode | the VBN reference, carries the core current (5 uA at tt) |
| XM2A-D | 4 x NU, source on R | K = 4 |
| XM3 | PU 6u/2u | feeds M1, 1:1 mirror of M4 |
| XM4 | PU 6u/2u diode | the VBP reference, carries the core current |
| XR1-4 | rppd 1u x 27.5u in series | R ~34 kOhm |
| XMC1-3 (VBNC) | PU source into an NU cascode replica (diode) on a triode nMOS 2u/7u, gate VBNC | the triode device drops ~0.28 V at 5 uA, so the replica's source sits where an NU source under an NU cascode sits |
| XMC4-6 (VBPC) | NU sink under a PU cascode replica (diode) on a triode pMOS 6u/7u, gate VBPC | the same for a PU source |
| XSU1 | pMOS 0.5u/40u, gate at VSS | start-up pull-up on SN: 0.75-1.6 uA over the corners (sizing run); the only static cost |
| XSU2, XSU3 | 2 x NU at VBN | sense: 10 uA once running, 6x the pull-up at ff_cold, SN < 0.1 V |
| XSU4 | nMOS 2u/1u, gate SN | injector: pulls VBP (and the PU loads' gates) down while SN is high, ~0.1 mA at Vgs 3 V |

Start-up is a sense-and-inject loop. SN is pulled up by the weak long pMOS (~1 uA) and pulled
down by two NU copies at VBN (10 uA once the core runs). With no core current SN sits at VDDA
and the injector pulls VBP down hard; once the core carries ~10-30 % of its current SN falls to a
few tens of mV and the injector is off (no leakage into the core).

Branches: core 2 x 5 uA, VBNC replica 5 uA, VBPC replica 5 uA, start-up sense ~1 uA.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| VDDA current (idd_ua), uA | 21.30 | 20.2 | 17.2 | 23.7 | startup; tt 21.304 in run startup, the rest in "Start-up and bias settling" below |
| start-up time (time_us), us | 0.67 | 0.76 | 0.76 | 0.58 | the same; tt 0.66967 in run startup |

## Design failures met

- col_bias core current 3.9 uA with 4 x rppd 1u/32u (R ~34 kOhm from the square-law estimate
  gm = 1/R): NU at 5 uA is in moderate inversion (gm/Id ~6), so the square law overestimates I.
  Fix: 4 x rppd 1u/27.5u, 5.02 uA at tt.
- Start-up chain of three pMOS diodes from VBP to VBNC (to cut the on-state leakage) did not
  start the core within 10 us at ss_cold: in the zero state the chain also has to forward the
  two-device VBNC replica, five thresholds in all. Fix: chain ends on VBN.
- Start-up chain VBP -> 3 pMOS diodes -> VBN: its current in the zero state and its leakage once
  running are set by the same VBP - VBN window (VDDA - VSGp - VGSn once running), so start-up
  time and leakage trade 1:1 with device size. Chosen 4u/1u: 0.86 us tt, 3.44 us ss_cold
  (budget 2 us, row 10 us), 0.39 us ff_cold; leakage 3.6 nA tt, 85 nA ff_cold (into VBN, the
  core rebalances; not a supply path of its own). Open: no zero-current start-up found that is
  both fast at ss_cold and leak-free at ff_cold across 3.0-3.6 V.
- Bias contract: "bottom Vds 0.25-0.35 V and >= Vdsat + 0.1 V" cannot both hold: the NU at 5 uA
  has Vdsat (PSP vdss) 0.24-0.29 V. VBNC/VBPC replicas set 0.27-0.34 V (triode 2u/7u, 6u/7u);
  the sink meets its compliance by a wider cascode instead.
- Sink compliance 0.46 V at ss_hot with an NU-density replica at 0.31 V and a 4u/2u cascode.
  Fix: cascode 2 x 4u/2u and replica triode L 8u -> 7u: 0.415 V tt, 0.371 V ss_cold,
  0.409 V ff_cold.
- Pixel dark frame lost 40 mV: the TX rising edge (+0.13 V through TX overlap on a 3.4 fF FD)
  on top of the RST release feedthrough (+0.09 V) lifted FD to VDDA + 0.22 V, where the RST
  pMOS's p+ drain in the VDDA well conducts (~35 mV/us). Fix: FD wire estimate 2 -> 3.5 fF (FD
  ~5 fF, as planned) and TX pulses 1 us -> 0.4 us; dark loss 3.0 mV tt.
- Pixel faint/full ratio set by the bench photodiode, not the pixel: a capacitor PD is reset and
  refilled through TX's subthreshold barrier (non-pinned), so the charge moved depends on the
  PD's deficit (lag, ~nVt C_PD). At tt ratio 1.006 (C_PD 2 fF), ss_cold 0.52, ff_cold 0.96;
  at tt the ratio moves 0.99-1.7 with C_PD 1-5 fF. Open: needs a pinned-PD bucket model (charge
  C*V below Vpin, none above) before a ratio limit means anything; a B-source ddt() attempt
  ran away and was dropped.

## Start-up and bias settling (sense-and-inject start-up, latch VBP buffer)

Schematic figures, `signoff sim signoff/colreadout.toml BENCH --corner C` on this revision.

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| bias_startup time_us (worse of forced zero and 1 ms ramp), us | 0.67 | 0.76 | 0.76 | 0.58 | startup |
| ramp: VDDA when the current last crosses 90 % of final, V | 2.09 | 1.81 | 1.98 | 2.40 | startup (tbx x vdd / 1 ms) |
| sink current within 0.1 % of final (sink_us, from forced zero), us | 5.75 | 6.25 | 7.28 | 4.84 | startup |
| col_bias VDDA current, uA | 21.30 | 20.21 | 17.23 | 23.74 | startup |
| kick at OUT during an evaluation (kick_mv), mV; row 0.4 | 0.144 | 0.366 | 0.072 | 0.247 | latch_kick |
| the same with the old 0.5 MOhm / 2 pF RC filter, mV | 0.223 | 0.349 | 0.105 | 0.369 | latch_kick |
| latch decision at 1 mV (decision_ns), ns | 12.0 | 14.3 | 13.5 | 10.4 | latch_kick |

- Margin at ss, 0 C: with VDDA at 2.7 V (10 % below the range) the start-up takes 0.79 us (the
  startup deck of ss_cold with vdd = 2.7, run by hand).
- Whole column at ss_cold (column bench): VBN 0.944889 V at 10 us and 0.944890 V at the end of
  the search (22.15 us); the sink's filtered gate 0.944873 V at 10 us, 0.944890 V from 13 us on.
  The search ends at code 32 (not saturated) in 111.3 cycles.
- Whole column at ss_hot (column bench): VBN 0.952251 V at 10 us and at the end of the search
  (22.15 us), where it moved 1 mV before; the sink's filtered gate 0.952247 -> 0.952251 V; the
  column (pixel at reset) 1.41737 V at 10 us, 1.41733 V at 22 us. Code 32 in 111.3 cycles.
- Whole column at tt and ff_cold (column bench): gain 3.997 / 3.997, code 33 / 34, idd_ua 112.4 /
  123.6 (101.3 / 117.3 before: the StrongARM's VBP buffer draws 10 uA, the start-up's sense ~1 uA,
  and at ff_cold the bias no longer runs ~5 % high through the old chain).
- latch bench at tt: the StrongARM's kick on the shared VBP (vbp_kick_mv) 0.007 mV; idle current
  10.2 uA (the buffer); decision 16.7 ns.
- latch_kick at ss_hot: the 0.366 mV is the first evaluation's kick through latch_pre's signal
  path, not the bias: with latch_pre or the StrongARM on a bias of its own it reads 0.3658 and
  0.3657 mV (decks run by hand).
- Noise at tt with the sink filter kept (0.6 MOhm, 1 pF of MOS gate): input_uv 379.1, of which
  column_uv 329.0 (noise bench).
- The old chain start-up (three pMOS diodes VBP -> VBN) took 16.7 us at ss_cold with these loads
  and still conducted at ff_cold once running (VBN +11.5 mV by .op).

## Reset level: the reset drain VRST (fifth corner ff_hot)

Cause. RST is a pMOS whose gate swings 0..VDDA and whose drain was VDDA: its release and TX's
rising edge lift FD 40-60 mV above VDDA, where the device (gate and well at VDDA, FD now its
source) conducts. At ff, 70 C, 3.0 V that was 17.6 pA: noise 949 uV, settling 3.754 us,
pixel_faint_light 0.787 at ff_hot (run of every bench at ff_hot before this change,
/tmp/runs/before_ffhot/spec/BENCH/ff_hot). No edge rate turns it off: the fault is FD's level
against the gate's off level, not the release.

Fix. RST's drain is a pixel port VRST (cells/pixel.spice: `pixel VDDA VRST PD TX RSTB SEL COL
VSS`; the well stays at VDDA), a column pin (cells/column.spice) fed from outside through
1 kOhm and decoupled by 10 pF of cap_cmim on chip, as VREF, VOUT0 and the trim levels.
VRST = VDDA - 0.4 V. In every bench it is a bench source `vrst_drain = {vdd-0.4}` through
1 kOhm and 10 pF (the column rig ramps it with VDDA, so it never stands above VDDA, where RST's
p+ drain would forward-bias its well). FD then ends 48.9-57.3 mV above VRST after the release
(pixel bench fd_vrst_mv, five corners), 0.34-0.35 V below RST's off level.

### Sizing: RST's leakage against the column's headroom

RST alone (0.3u/0.4u, gate and well at VDDA, drain at VDDA - d, FD at VRST + x), ff, 70 C,
VDDA 3.0 V, current out of FD in fA (negative: into FD, the junction leakage of FD's p+ in the
VDDA well, which the channel no longer outweighs). Scratch deck of the device at `op`
(/tmp/wtpx/scratch/leak2.sp, kit mos_ff); x = 0.055 V is FD after the release, 0.115 V with TX
high (its edge adds ~0.06 V).

| d = VDDA - VRST | 0 | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V |
|---|---|---|---|---|---|---|
| FD after release (x = 0.055 V) | 33,072 | 1,130 | 36.6 | -1.8 | -4.1 | -5.0 |
| FD with TX high (x = 0.115 V) | 291,469 | 10,006 | 341 | 9.3 | -3.1 | -4.4 |

The channel falls ~30x per 100 mV of d. At 0.3 V it is at the junctions' level after the
release but still outweighs them under TX; at 0.4 V it is below them in both, with 0.1 V in hand
for the device's threshold spread. Over the 3.1 us between the two samples 4 fA is 0.08 e-.

The cost is headroom: the column's dark level falls by ~0.8 x d (pixel bench col_dark_v at tt
1.800 -> 1.475 V, ss_hot 1.453 -> 1.133 V, ff_hot 1.495 -> 1.177 V), and a full frame takes FD
down toward PD's level after the transfer (TX's barrier), below which the transfer would share
charge. The margins at d = 0.4 V (the runs below): column bench sink_margin >= 0.448 V (ss_hot),
0.360 V at the crossing ss_bcs; FD above PD after a full frame (fd_over_pd_v) >= 0.171 V
(ff_hot; ff puts PD's reset level highest). Range shown: d = 0.3 V at ff_hot (ratio 1.0021,
noise 423.4 uV, settling 0.939 us; fd_over_pd_v 0.265 V) and d = 0.5 V at ss_hot and ss_cold
(ratio 1.0038 / 1.0031, settling 1.136 / 1.060 us, noise 388.4 / 320.0 uV; the pixel bench's
vmin - vcomp 0.346 / 0.519 V, fd_over_pd_v 0.227 / 0.290 V): `signoff sim
signoff/colreadout.toml pixel settle noise --corner ff_hot --at vrst_drain=2.7` (folder
/tmp/wtpx/tol03) and `--corner ss_hot,ss_cold --at vrst_drain=2.5` (/tmp/wtpx/tol05). At
ff_hot a drop of 0.5 V would bring fd_over_pd_v to ~0.08 V (extrapolated), so 0.4 V is the middle of the window
that both ends allow: VRST = VDDA - 0.4 V +- 0.1 V.

### Results at the five corners (schematic, core extracted)

`signoff sim signoff/colreadout.toml pixel settle noise column --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out /tmp/wtpx/final5` (runs in
/tmp/wtpx/final5/spec/BENCH/CORNER):

| bench | figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pixel | ratio (0.97-1.03) | 1.0018 | 1.0030 | 1.0022 | 1.0009 | 1.0032 |
| pixel | gain_full, uV/e- | 27.28 | 24.76 | 25.08 | 30.06 | 29.05 |
| pixel | swing_mv / faint_mv / dark_mv | 291.1 / 28.1 / 8.0 | 264.3 / 26.2 / 8.9 | 267.7 / 25.7 / 7.3 | 320.7 / 30.6 / 7.6 | 309.9 / 30.1 / 8.9 |
| pixel | col_dark_v / fd_v | 1.475 / 2.954 | 1.133 / 2.652 | 1.231 / 2.649 | 1.801 / 3.257 | 1.177 / 2.656 |
| pixel | fd_vrst_mv / fd_over_pd_v | 54.0 / 0.333 | 51.8 / 0.323 | 48.9 / 0.386 | 57.3 / 0.325 | 56.2 / 0.171 |
| pixel | vcomp_v / vmin - vcomp (sink_margin_v) | 0.406 / 0.777 | 0.443 / 0.426 | 0.364 / 0.599 | 0.392 / 1.088 | 0.477 / 0.390 |
| settle | time_us (<= 1.5) / col_step_mv | 1.000 / 304.1 | 1.139 / 276.1 | 1.062 / 279.7 | 0.886 / 335.1 | 0.936 / 323.5 |
| noise | input_uv (<= 500) / column_uv | 360.8 / 307.3 | 389.3 / 336.0 | 320.6 / 268.9 | 348.1 / 294.0 | 422.6 / 365.1 |
| column | gain / swing_mv | 3.9908 / 274.84 | 3.9908 / 274.50 | 3.9910 / 274.44 | 3.9905 / 275.15 | 3.9898 / 274.72 |
| column | sink_margin_v / dark_swing_mv | 0.817 / 7.17 | 0.448 / 7.30 | 0.548 / 5.99 | 1.177 / 7.44 | 0.519 / 8.79 |
| column | idd_ua / cal_cycles / col_drift_mv | 113.2 / 111.27 / 0.001 | 108.9 / 111.27 / 0.001 | 91.5 / 111.27 / 0.002 | 124.6 / 111.27 / 0.000 | 143.8 / 111.27 / 0.001 |

Before (same commands on the revision before VRST, /tmp/wtpx/base_small and /tmp/wtpx/base_col):
ff_hot noise 949.1 uV, settling 3.754 us, ratio 0.787, column swing 325.7 mV; pixel ratio
0.988-0.995 and noise 322-430 uV at the other four. The model bench (`signoff sim
signoff/colreadout.toml model --corner tt,ff_hot`, /tmp/wtpx/model): model_agreement 0.0062 /
0.0198 % FS, model_noise 0.9893 / 0.9893, vcol_rst_v 1.4745 / 1.1768 V.

### Crossings

`signoff sim crossings/crossings.toml pixel settle noise --corner
ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs --samples 0 -j 3 --out /tmp/wtpx/xsm` and the same with
`column` (/tmp/wtpx/xcol):

| bench | figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| pixel | ratio / fd_over_pd_v | 1.0009 / 0.477 | 1.0032 / 0.171 | 1.0040 / 0.300 | 1.0008 / 0.342 |
| pixel | vcomp_v / vmin - vcomp | 0.368 / 1.094 | 0.477 / 0.390 | 0.507 / 0.226 | 0.349 / 1.237 |
| settle | time_us | 1.068 | 0.936 | 0.945 | 1.054 |
| noise | input_uv / column_uv | 322.5 / 272.3 | 422.6 / 365.1 | 443.6 / 387.7 | 308.2 / 257.0 |
| column | swing_mv / gain | 274.37 / 3.9913 | 274.72 / 3.9898 | 274.40 / 3.9894 | 274.52 / 3.9914 |
| column | sink_margin_v / idd_ua | 1.069 / 95.1 | 0.519 / 143.8 | 0.360 / 150.6 | 1.226 / 92.0 |

Before: ff_hot_lv noise 949.1 uV, settling 3.754 us, ratio 0.787, swing 326 mV; ss_bcs noise
491.5 uV (doc/crossings.md).

The sink's own compliance (vcomp_v) is above the 0.45 V that the column bench's sink_margin
takes as its budget at ff_hot (0.477 V) and ss_bcs (0.507 V), where the bias runs high (bcs
resistors, 70 C); against the measured compliance the column's lowest light-frame level keeps
0.49 V (ff_hot) and 0.30 V (ss_bcs).

## The light frame's stimulus: a replica pixel in the column bench

One photocurrent for every corner cannot hold the light frame within 250-300 mV: the pixel's
conversion moves by 24.8-30.1 uV/e- over the corners (pixel bench gain_full), and the choice by
VDDA (440 / 480 / 395 pA) put ff_hot, which shares VDDA and temperature with ss_hot, at
325.7 mV. benches/column.sp now measures the conversion in the same run: a replica pixel with
its own supply (same ramp), column line (2 pF and 1 pF for the CDS input), col_sink and
col_bias copy, isolated from the column under test, reads one light frame of iph_r = 440 pA at
the controller's frame timing (pre-shutter, shutter, 2 us integration, RST pulse, reset sample
1.0 us after its release, TX pulse, signal sample 1.5 us after it) between the end of the supply
ramp and the clock's start. The deck stops at 9.85 us, sets IPH = iph_r x 275 mV / (replica's
swing) with `alter @iph[pwl]`, and resumes. A dark-frame share of ~7 mV in both swings is left
in: it moves the result by at most 7 mV x (1 - 275 / replica swing), under 1 mV here.

| figure (column bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| rep_swing_mv at 440 pA | 275.15 | 249.79 | 253.61 | 303.03 | 292.40 | 258.63 | 292.40 | 285.78 | 263.55 |
| iph_pa chosen | 439.8 | 484.4 | 477.1 | 399.3 | 413.8 | 467.8 | 413.8 | 423.4 | 459.1 |
| swing_mv of the light frame | 274.84 | 274.50 | 274.44 | 275.15 | 274.72 | 274.37 | 274.72 | 274.40 | 274.52 |

Runs: /tmp/wtpx/final5/spec/column/CORNER and /tmp/wtpx/xcol/spec/column/CORNER (commands
above). A photocurrent given to the bench (`--at iph=...`, make ptc) is used as given. Cost: the
column bench at tt took 112.3 s of analysis against 112.7 s on the revision before, the two run
side by side (`signoff sim signoff/colreadout.toml column --corner tt`, /tmp/wtpx/cost_new and
/tmp/wtpx/cost_base): the replica's devices cost what the start without an operating point saves.

## Stated starts of the pixel and column benches (column_op)

Before: the pixel bench's dc sweep of the sink's compliance fell back to a transient operating
point at every corner (the charge meter's node QI has no DC path; PD floats), and the column
bench's operating point at t = 0 at tt and ff_cold (/tmp/wtpx/base_small, /tmp/wtpx/base_col:
"Transient op started" in run.log). Now both start from every supply ramped from 0 V with
`uic` (every node at 0 V, PD and the meter at their .ic), and the pixel bench takes the sink's
compliance from the same transient (below). No run of either bench at the five corners or the
four crossings prints a transient-op, gmin- or source-stepping message (/tmp/wtpx/final5,
/tmp/wtpx/xsm, /tmp/wtpx/xcol). Settle and noise keep their operating points (dynamic gmin
stepping completes at every corner, no fallback).

The compliance: the second sink's column held at 1.0 V, then ramped to 0.2 V and back at
0.1 V/us; vcomp is the mean of the falling and the rising crossing of 99 % of its current at
1.0 V. Each crossing is ~12 mV off by the sink's lag; the mean agrees with the former dc sweep
within 1.6 mV at tt (0.4064 / 0.4080 V) and 1.0 mV at ff_hot (0.4768 / 0.4778 V). One ramp
down at 0.5 V/us read 0.450 V at tt, at 0.05 V/us 0.413 V.
