# Design notes: each failure met, its cause and its fix

One line or two a failure, by block. The block records in `doc/blocks/` hold the measurements
behind them (each figure with the bench and corner that made it). All figures are schematic.

## Whole column (cells/column.spice, benches column, offset, calsign)

- Trim search ran to code 63 (or 55) whatever the residual: CMP read 1 at every bit. Cause: the
  StrongARM's input pair (~0.15-0.23 pF of gate) sat directly on OUT, the OTA output in the
  closed CDS loop (~1.3 pF), while its other input sat on VOUT0 (10 pF): at each evaluation OUT
  jumped +300 mV within 30 ns (-400 mV at the reset edge) against 20 mV on VOUT0 (column bench
  waveform, tt). Fix: latch_pre, a continuous-time preamplifier (gain 4.1, cascoded, diode
  loads, 0.3 pF on each output) between (OUT, VOUT0) and the StrongARM, and the StrongARM's VBP
  through 0.5 MOhm of rhigh and 2 pF of cap_cmim, since its tail gates kicked the shared VBP
  by -57 mV and the OTA's folded sources carried that to OUT (8 mV). Kick at OUT now 0.18 mV
  tt, 0.31 mV ss_hot, 0.24 mV ff_cold (latch_kick bench). The plan had counted on equal input
  capacitance to cancel the kick (DR-4); the kick was a hundred times the residual, so matching
  could not have done it.
- Search from a forced -12 mV residual ended 3.4 mV off, and the residual kept creeping through
  the search (16.4, 9.2, 5.7, 4.0, 3.2 mV at successive bits instead of halving). Cause: the
  offset and calsign benches released RST_N 3 us after the supplies, before the column sink's
  filtered gate (tau 0.64 us tt, settles to 0.1 % in 6-11 us) had settled: the column drifted
  3 mV during the search (DR-5's failing case). Fix: both benches keep the datasheet timing,
  RST_N 10 us after VDDA reaches 90 %: calsign then ends at +0.52 mV (code 21) and +0.24 mV
  (code 46) from -10.6 mV and +14.0 mV (tt).
- loop, settle and noise benches with latch_pre on OUT: the operating point failed (gmin and
  source stepping), ngspice fell back to a transient operating point, and the settle bench read
  a column drifting 1 mV/us (time_us 3.7). Cause: the convergence of the loop benches with the
  preamplifier (latch_pre alone converges). Fix: these three benches load OUT with latch_pre's
  input gate as a 0.4 pF capacitor and say so; the column, offset and calsign benches carry the
  cell itself (they start from a supply ramp, not an operating point).
- Bench measurement slips, each fixed in the deck: `meas ... find v(out,vout0)` is no vector in
  a measure (two finds, then a difference); `{vddd}` is not expanded inside `.control` (fixed
  0.5 V thresholds, below half the lowest VDDD); `print a b c` of scalars can fall into a table
  with the time scale (one print a figure); a figure named like a digital node (`cal_sat`)
  printed that node's event vector (renamed `sat`).

- Column bench gain 2.89 at ss_hot and -7.03 at ss_cold (RL-1): the dark frame's reset sample
  was S1's second falling edge from t = 0, and at ss_hot the level shifters pass 1.0 V during the
  supply ramp, so the second edge was the calibration's. Fix: every sample from the frame's own
  events (S1's first opening and the first VALID after CAL_DONE, then after the dark frame's
  VALID), their times printed. Gain 3.9968 tt, 3.9963 ss_hot, 3.9950 ss_cold, 3.9975 ff_cold
  (column bench, runs /tmp/ci/F_col_CORNER of this work).
- Dark frames read 0.35 mV (tt) and 1.4 mV (ss_hot) off the calibration's own residual less half
  an LSB (doc/design_review.rst, case 1). Cause: the offset bench calibrated on a column still
  settling after power-up. Same sample (tt, sample 1), RST_N 10 us after the supplies: at the
  release VBN still rises 0.17 mV/us, the StrongARM's VBP filter sits 5 mV above VBP and settles
  with ~2 us (not its nominal 1 us), and the column falls 0.4-0.6 mV/us; the search takes that
  drift into the code, the dark frame (1.8 us from S1 to VALID) does not. With a settled column
  the frame reads the calibration's residual less 0.42-0.57 mV at every corner (half an LSB is
  0.5 mV; offset bench, frame_cal_mv, 45 runs at reltol 1e-3, /tmp/ci/F_off_CORNER). The bias
  itself is RL-2's fix (col_bias rework).
- A bench start from preset bias lines (.ic, uic) did not hold: the kit's OSDI devices take their
  charge from zero at uic and drag the presets (VBP_LAT 0.47 V low at 0.5 us at tt; cap_cmim's
  inner plate is its own node), 8 us without clock left the column moving 0.8 mV/us and the
  untrimmed offset read -0.40 mV against 1.33 mV settled, and at ff_cold sample 12 the first time
  point failed (singular matrix in a level shifter), with SPARSE too. rshunt = 1e12 got past it
  but moved that sample's frame against its calibration to -1.18 mV (floating nodes leak). Fix:
  every node from 0 V with the supply ramp, and the clock held low for 40 us (cheap: no
  switching). The whole column has no DC operating point in ngspice (gmin, source stepping and
  the transient operating point fail, also with every switch driven by a DC source).

- Offset bench, ff_cold sample 4: "timestep too small" at 0.29 us, inside the 1 us supply ramp
  of the stated start (uic from 0 V). Fix: a 5 us ramp, clock from 14 us. Still 2 of 100 samples
  at ff_cold (make offset100: samples 14 and 95) stop at 2.1-2.2 us in the 5 us ramp: open
  (signoff/pending, offset_start).
- Offset bench, ss_hot sample 5: the second dark frame's VALID read -inf. Cause: the search for
  the next VALID started at the first VALID's own threshold crossing. Fix: it starts 50 ns later
  (the column bench's light-frame samples likewise).
- CI time table: a planted fault's folder (signoff's run.log, no deck) was read as a run and
  failed the table. Fix: a run folder is one that holds run.sp (tools/ci_time.py, with a test).
- A row met while it still stood in signoff/pending fails signoff ("nothing fails under the
  pending row"): the pending list follows each CI run's figures.

- Light frame's swing 325.7 mV at ff_hot (row 250-300): the photocurrent was chosen by VDDA
  (480 pA at 3.0 V, sized for ss), and ss_hot and ff_hot share VDDA and temperature while the
  pixel's conversion differs by 17 %. Fix: a replica pixel (own supply, column line, sink and
  bias) reads a light frame in the power-up wait; the deck stops, sets IPH for 275 mV from its
  swing and resumes: 274.4-275.2 mV at the five corners and the four crossings.
- Column bench: the operating point at t = 0 fell back to a transient one at tt and ff_cold.
  Fix: every supply ramps from 0 V (VRST with VDDA) and the run starts with uic; no fallback at
  any corner or crossing.

## Pixel, column sink, bias (doc/blocks/pixel-bias.md, pixel-noise.md, column-path.md)

- col_bias core current 3.9 uA against 5 uA: the square law overestimates an NU in moderate
  inversion. Fix: rppd 27.5 um segments: 5.02 uA tt.
- Start-up chain ending on VBNC did not start at ss_cold within 10 us (five thresholds in
  series). Fix: the chain ends on VBN.
- Start-up time and running leakage trade 1:1 through the same VBP - VBN window; chosen 4u/1u
  diodes: leak 3.6 nA tt, 85 nA ff_cold (into VBN; no path of its own to the supply).
- bias_startup 16.7 us at ss_cold with the column's real loads (row 10 us): the three-diode chain
  passes little current at 3.0 V, 0 C, and stops conducting as soon as VBP - VBN falls below three
  thresholds, long before the core carries its current; the latch VBP filter's 2 pF had to be
  charged through 0.5 MOhm on top. Fix: a sense-and-inject start-up (weak pull-up on SN, two NU
  at VBN pull it down, an nMOS injector on VBP while SN is high): 0.58-0.76 us at every corner
  from the forced zero state; in the 1 ms ramp the core runs before VDDA reaches 2.0 V.
- VBN still moving through the search at ss_hot (0.9513, 0.9521, 0.9523 V at 14, 18, 22 us).
  Cause: the latch VBP filter (0.5 MOhm, 2 pF) draws its charge from VBP, and the core's loop
  turns that current into a VBN error: the whole bias followed a 2.5 us tail (VBN 3.9 mV low at
  10 us; 25 uV with the filter's resistor at 1 kOhm). A shorter RC trades 1:1 against the kick
  reaching VBP. Fix: no RC on the shared VBP; sa_latch has its own two-mirror VBP buffer (10 uA,
  1 pF on its local VBL): the kick stays on VBL, and latch_kick reads 0.07-0.37 mV at OUT.
- The diode chain still conducted once running at ff_cold, 3.6 V: VBN 11.5 mV high and VBP
  10 mV low against the bias without it (.op), so every PU copy ran ~5 % high (latch_pre 13.10
  against 12.38 uA, latch_kick at ff_cold). The injector's gate sits at 11-19 mV once running:
  the bias with and without the injector agrees to 1 uV on VBN at every corner (.op).
- Sink compliance 0.46 V at ss_hot, then 0.452 V: cascode widened twice (now 2 x 6u/2u):
  0.444 V.
- Pixel dark frame lost 40 mV: TX's edge and RST's release lifted FD to VDDA + 0.22 V, where
  RST conducts. Fix: FD ~5 fF, shorter TX pulses; then the resizing below.
- Pixel faint/full ratio 0.91-0.94 (row 0.97..1.03): SEL's level-dependent drop (2u in triode)
  and RST conducting from FD above VDDA during the transfer. Fix: SEL 10u/0.5u, TX 0.3u/0.5u,
  RST 0.3u/0.4u (FD + 0.045 V after release, + 0.10 V under TX; RST's conduction 2 pA, was
  33 pA), SF 0.6u/1.2u to keep 27 uV/e-: 0.990-0.994 at the four corners.
- A longer RST (0.5u/2u) lifted FD to VDDA + 0.25 V by its own channel charge (ratio 0.46);
  two stacked RST pMOS pumped FD from their middle node. Both dropped.
- Column-line noise 498 uV tt (budget 60 uV, row 500 uV in all): col_bias's noise on VBN
  turned into sink current. Fix: an RC on the sink's gate inside col_sink (rhigh ~0.6 MOhm,
  1 pF of nMOS gate): input_uv 382 tt, 445 ss_hot, 331 ss_cold, 352 ff_cold.
- A 2 pF MIM filter cap stopped col_bias's start-up chain (52 us in the ramp case at ss_cold);
  tau 0.93 us left the sink 15 us from settled at ss_cold. Fix: 1 pF of MOS gate (1/3 of it
  below Vth helps the start), 0.6 MOhm: start-up 4.8 us, sink within 0.1 % in 11.2 us.
- Pixel bench: the photocharge taken as IPH x time followed the bench photodiode's image lag
  (a capacitor photodiode refilled through TX's subthreshold barrier), not the pixel: ratio 0.52
  at ss_cold. Fix: the charge that reaches FD is metered in the bench (an integrator on a 0 V
  source, the pixel's own PD-port capacitance added back, checked against C dV within 0.05 %).
- Pixel bench: chgtol 1e-14 C is coarse for a 5 fF node (feedthrough differed by 7 mV between
  runs). Fix: chgtol=1e-18 in that deck. PD floating in the operating point (0.03 V or 2.4 V by
  gmin) changed the dark reference. Fix: `.ic v(pd)=1.0`.

- FD's reset level above RST's off level: with its drain at VDDA, RST's release and TX's edge
  leave FD 40-60 mV above VDDA, where the pMOS (gate and well at VDDA) conducts from FD: 17.6 pA
  at ff, 70 C, 3.0 V (noise 949 uV, settling 3.75 us, ratio 0.787 at ff_hot); a slower edge
  only lowered it. Fix: RST's drain on its own pin VRST = VDDA - 0.4 V (1 kOhm, 10 pF on chip):
  FD ends 0.34-0.35 V below the off level, RST's channel below FD's junction leakage; ratio
  1.0009-1.0032, noise 321-423 uV, settling 0.89-1.14 us at the five corners, the column's
  sink margin >= 0.45 V (doc/blocks/pixel-bias.md, reset level).
- Pixel bench: the sink's dc sweep fell back to a transient operating point at every corner (the
  charge meter's QI has no DC path); with VRST every point of it fell back (PD floating) and the
  transients at tt too. Fix: supplies ramped from 0 V and uic; the compliance from a ramp in the
  transient, down and back at 0.1 V/us, the mean of the two crossings (each ~12 mV off by the
  sink's lag; one ramp at 0.5 V/us read 42 mV high): within 1.6 mV of the dc sweep.
- Pixel bench: the reset drain's node named VRST was overwritten by the measure `vrst` (the
  column's reset level): a measure's vector replaces a node's of the same name, and the find on
  it failed. Fix: node VRSTD.

## Bank bias (cells/bias_filt.spice, benches bank_noise, bank_bias, bank_kick; doc/blocks/bias-bank.md)

- Row noise 75-104 uV with col_bias on the bank's lines (limit 40): its noise on VBN reaches all
  64 sinks at once. Fix: VBN through 1.9 MOhm of rhigh onto the bank's ~90 pF (a 1 kHz pole);
  row noise 22-29 uV, the references' share.
- With the bank's 70 pF on its VBN node col_bias overshot to 1.11 V and had not settled 35 us
  after the ramp (~100 kOhm nodes). Fix: line drivers in bias_filt (VBN 6 units, 5.5 kOhm; VBP 2
  units), the filter bypassed while BFAST is high: lines within 0.1 % in 5.6-7.4 us.
- The bypass switch 4u/0.45u put 13 fC on VBN when BF fell: the column moved 0.19 mV over the
  next 6 us at tt (limit 0.05). Fix: 2u/0.45u with a half-size dummy on BFB: 0.016 mV.
- col_bias's own cascode replicas (~90 kOhm) recovered slowly from the 64 OTAs' kicks at each
  switch of a read: VBNC and VBPC still moved 0.57 and 0.81 mV over the 6 us after BF fell at
  ss_cold, the column 0.053 mV. Fix: two more replicas each in bias_filt: 0.005 / 0.009 mV, the
  column 0.032 mV.
- bank_kick's operating point failed (NaN) with the victim's PD floating; with PD on a 1 TH
  inductor the comparison's transient stopped at the clock edge (timestep too small). Fix:
  rshunt on every node and PD held by 1 GOhm.

## Bank of columns (cells/bank.spice, column.spice, line_drv; benches/bank.sp; doc/blocks/bank.md, doc/bank.md)

- Global line drivers in a bank of one: the first cut of line_drv (two inverters, 4u/8u then
  16u/32u) made the single-column benches 35 % slower (column bench at tt, its first 19 us: 158
  against 117 CPU-s, 22,613 against 19,798 Newton iterations; /tmp/prof V0 and B on this host).
  Cause: 44 more MOS evaluated at every iteration and more iterations at their edges. Fix: one
  inverting stage fed by the shifter's complement (V4: 154 CPU-s, 21,792 iterations), and KLU
  with reltol 3e-4 on the whole-column benches (below).
- KLU and reltol 3e-4 on the column, offset, calsign and bank benches: the offset bench at
  ff_hot, samples 1 and 2, 339 against 238-242 CPU-s a run (/tmp/ab2/off_a, off_c; two runs
  each, a loaded host), trimmed -0.1505 / -0.1872 against -0.14988 / -0.18708 mV, untrimmed
  0.34875 / 0.3036 against 0.34965 / 0.30353 mV, codes 32 both; the column bench at tt 638
  against 520 CPU-s (/tmp/ab2/col_a, col_c), gain 3.99074 against 3.99035, light swing 273.850
  against 273.666 mV, dark offset -0.2151 against -0.2133 mV, repeat 0.0060 against 0.0060 mV,
  code 32 both. Compared on these runs only, not on every sample of every corner.
- The bank's crosstalk first read 0.91 mV at ff_hot (row 0.1 mV; /tmp/bk5): the dark column's
  no-light read fell from frame to frame (5.15, 2.72, 1.82 mV input-referred in frames b, c, d)
  while every shared line held within microvolts between its samples. Cause: the dark pixel's
  history, not its neighbours. The bench's photodiode started at 0 V; the shutter resets it
  through TX only to TX's subthreshold tail (~2.3 V at tt), so each transfer draws charge from
  FD that shrinks over many frames (a pixel alone, /tmp/lag: 4.36, 2.35, 1.61, 1.23, 0.99 mV of
  no-light swing in five frames; 0.016 mV and then -0.004 mV in every frame with PD starting at
  the reset drain's level). Fix: the bank bench starts every photodiode at VRST (a dark pixel
  then keeps no history) and compares the dark column in frames c (neighbours lit) and d (not),
  both after a no-light frame. With it: -0.0045 mV at ff_hot (/tmp/bk6). The lag of a pixel whose
  photodiode starts low or was exposed stays a property of the pixel as drawn (bright light).
- 64 comparators deciding on one edge (FL-3): with the StrongARM on VDDA and VSS, the far
  column's VDDA tap swung 70 mV and VSS 46 mV peak to peak over a decision at ff_hot, OUT - VOUT0
  at a comparator moved 40.7 mV in the 100 ns after LATCH, and each column's line drifted
  0.37-0.38 mV over the search, read at or 20 ns before the LATCH edge (/tmp/bk4, /tmp/bk6; rows
  0.4 and 0.1 mV). Cause: each StrongARM draws ~7.7 pC and a 1.75 mA peak a decision (its 400 um2
  input pair and the neutraliser's copies of it swing their channels with the tail and KX;
  doc/bank.md, Stand-ins), 490 pC and ~105 mA a bank, through the shared buses. Fix: the StrongARM
  on its own supply pins VDDC and VSSC, with their own buses: drift 0 mV, VDDA 6.7 mV and VSS
  21 mV peak to peak, the comparator's pins 6.3 mV (/tmp/bk7).
- With VDDC and VSSC the comparator's pins still moved 6.3 mV after a decision (row
  bank_comparator_kick 0.4 mV, OUT - VOUT0 in the 100 ns after LATCH; /tmp/bk7, ff_hot). Three
  more attempts, each a whole bank run at ff_hot:
  a local copy of VOUT0 at each comparator (a cell cmp_ref: an S2-sized nMOS and a half-size
  dummy sample VOUT0 in phase R onto 1.1 pF, OUT's load less latch_pre's; the issue's first
  option): the pins' kick 2.64 mV, but the trimmed offset -4.10 mV against the row's 2 mV, the
  copy holding the switch's charge and VOUT0's state at S2's edge (/tmp/bk8): not kept.
  latch_pre's loads and kick-neutralising capacitors on VSSC with the StrongARM: 1.68 mV, VSS
  6.6 mV peak to peak (/tmp/bk9): kept. 1 pF of MIM from VOUT0 to VSS beside each comparator,
  the twin of OUT's next stage, so that 64 decisions move VOUT0 and OUT alike: 0.758 mV, VOUT0
  alone 3.1 mV (/tmp/bk10): kept. The row stays unmet with 0.758 mV (signoff/pending); the
  line's drift over the search, which is what the decisions see, is 0.02 mV (row 0.1 mV).
- The bank at ss_hot read crosstalk 0.4555 mV and the far column's gain 3.697 (rows 0.1 mV and
  3.88-4.12; the CI run of 181bc5b, ff_hot 0.003 mV and 3.989). Cause: the fix above also started
  the replica pixel's and the lit pixels' photodiodes at VRST, above the level that TX (at VDDA)
  can reach: light first discharges a dead zone before any charge transfers. The replica then read
  117.7 mV for 900 pA at ss_hot (187.8 at ff_hot) where a full photodiode reads 264.1 mV, and the
  light scaled from it was 2.2x too high: the lit lines swung past full scale and OUT clipped.
  (Replica alone at ss_hot, /tmp/rep: 65.8 / 133.0 / 264.1 mV for 225 / 450 / 900 pA from 0 V;
  1.3 / 1.5 / 117.7 mV from VRST.) Fix: the replica and the lit photodiodes start full at 0 V,
  as in the column bench, and the shutter of frame a empties them; only the dark column's starts
  at VRST.
- The bank's runs at ff_cold stopped at signoff's 30-minute time-out on a loaded host (1,739
  CPU-s in 30 min, /tmp/b_ff_cold), and the first `make bank` reached no table: its helper
  (Makefile, sim_keep) took the reported rows' "measured" lines for unreadable ones, and
  tools/bank_table.py looked for the figures in run.log, where signoff writes the post's output to
  post.log. Fix: a 90-minute time-out on the bank bench (24-38 min a run here), sim_keep accepts
  "measured", bank_table reads post.log and fails on a run without one (tests/test_bank_table.py).

## Crossings (doc/crossings.md)

- Pixel bench at ss, 0 C, VDDA 3.6 V: ratio 2.73, its own charge check off by -89.8 % and
  C_int -0.08 fF. Cause: the deck released RST at t = 0, so FD floated in the operating point;
  the op failed (gmin and source stepping), ngspice's transient-op fallback dropped `.ic v(PD)`
  (PD at 0.005 V) and the transient ran with a ~1 pS leak on the floating nodes (PD -1.9 mV/us,
  FD -1.5 mV/us, the charge meter +8 fC/ms in the dark; gone with gmin 1e-15). Fix, in the
  bench: RST held on from t = 0 (FD tied to VDDA in the op): 0.994, check 0.018 %. tt and
  ff_cold read 0.99233 and 0.98767 before and after.
- Pixel, settle and noise at ff, 70 C, VDDA 3.0 V (ratio 0.787, 3.75 us, 949 uV): the RST pMOS
  (0.3u/0.4u) leaks 6.6 pA at Vgs = 0 there (0.16 pA at ss 70 C), and 17.6 pA from FD at
  VDDA + 0.04 V, where the release leaves FD. Near VDDA it is a conductance of ~0.2-0.4 nS on
  5 fF (tau ~10-25 us): a faint signal relaxes toward VDDA between the two samples (3.1 us), a
  full one loses a fixed ~4 mV, so the faint frame reads 21 % low; after a transfer FD creeps up ~1.3 mV/us (OUT 4.4 mV/us, so settle
  reads the drift); and its shot noise on FD is ~0.7 mV at 70 C (column_uv 925). A longer RST
  leaks less (L 1u: 0.68 pA, 2u: 0.23 pA) but its channel charge lifts FD further at a 2 ns
  release: ratio 0.805 (L 0.6u), 0.650 (L 1u), 0.872 (1u with FD 13.5 fF), 0.54-0.61 at every
  corner with 2u. Proposed fix, not made (it needs the RSTB level shifter slowed, outside this change): RST 0.3u/2u and
  a ~100 ns RSTB release edge: ratio 0.979-0.995 and settling 0.89-1.14 us at all eight
  corners, noise 310-462 uV except ff_hot_lv 520 uV (scratch runs, doc/crossings.md). Open.
- latch_kick at ss_bcs (2.31 mV) and ff_hot_lv (1.47 mV), row 0.4: latch_pre's cascodes leave
  saturation. The StrongARM's kick lifts OUTP/OUTN to 1.90 V against D1/D2 at 1.85 V (ss_bcs,
  first evaluation) and to 1.75/1.67 V against 1.66 V (ff_hot_lv, every evaluation), so D and S
  follow (S +6 mV) and OUT moves. The bias runs 31 % high there (sink 13.1 uA: rppd bcs -10 %
  and 70 C mobility in a constant-gm reference), which raises the loads' Vgs and so the idle
  outputs (1.15 V, against 1.05 V at ss_cold_hv). Open: latch_pre's headroom, not changed here.
- Both closed in the next revision (doc/crossings.md): the pixel's reset drain VRST 0.4 V below
  VDDA (pixel 1.0032, settling 0.967 us, noise 419.9 uV at ff_hot_lv) and sa_latch's kick
  neutraliser (latch_kick 0.019-0.057 mV at the four crossings). New there: latch_decision
  20.18 ns at ss_cold_hv (19.43 ns before), open (signoff/pending, crossing_latch_decision).
- INL rose from 0.0039 to 0.0140 % FS at tt (limit 0.25) with latch_pre's larger input pair on OUT
  (`signoff sim ... inl --corner tt` on each branch before the merge: 0.00387 with the pixel's
  changes alone, 0.01395 with the comparator's); cause not analysed, well inside the row.

## CDS core (doc/blocks/cds.md, trim-dac.md)

- A control variable named `gmin` set ngspice's gmin option (1000 S). Renamed.
- `let` vectors vanish when a later analysis opens a new plot. Kept in shell variables.
- A 1 MOhm DC-feedback resistor loaded OUT (45 dB read). A 1 TH inductor with 1 F instead.
- `linearize` resampled on the tran step, not the assumed grid: INL read 48 %. The fit now
  takes the time window from the data (benches/inl_fit.py).
- OTA current is 60 uA, not 90: the tail's 30 uA comes out of the folded sources. Kept.
- RL-5, latch_pre on OUT in the loop, noise, settle and inl benches: the operating point failed
  (gmin and source stepping, then a transient op) and the benches had carried a 0.4 pF stand-in.
  Cause: in phase R OUT sits at VREF (1.5 V) against VOUT0 (0.9 V), so latch_pre is fully
  unbalanced and one output sits near 0.16 V on a diode carrying almost no current; in phase A
  X floats behind a 1 TH inductor as well. Fix, in benches/rig/cds_fixture.spi and its users:
  the AC benches (loop, noise) put 1 TOhm on every node (`.option rshunt=1e12`, 100x the
  impedance of X's ~1.3 pF at 1 Hz); the transient benches (settle, inl) hold VOUT0 at 1.5 V in
  the operating point and step it to 0.9 V at 50-150 ns, inside phase R (S2 closed, CFB
  follows in ~10 ns). Figures at tt with the cell against the stand-in: phase margin 89.0 / 82.6
  deg (was 89.1 / 82.6), noise 378.9 uV (378), settling 0.965 us (0.98), INL 0.0054 % FS.
- Hazard met on the way: after the failed operating point, the settle bench's floating pixel
  nodes (PD, FD) leaked ~2 mV/us through the transient and OUT drifted +4.5 mV/us (settling
  read 3.73 us); the same deck with a converged operating point reads 0.965 us. A rshunt on every
  node does the same to floating nodes, so it stays out of the transient decks.

## Latch, level shifter, controller (doc/blocks/latch-logic.md, latch-offset.md, latch-pre.md)

- A pMOS tail switch on VDDA cannot be turned off by a 1.2 V clock: the latch has its own
  level-shift stage making the reset clock at VDDA.
- 20 uA tail: 25 ns decision. Now 100 uA during evaluation only: 16.6 ns tt, 18.5 ns ss_hot.
- Reset switches released with the tail on moved the trip by 0.34 mV per 5 mV of their Vth:
  the tail now turns on after them (delayed clock) under equalisers.
- A NOR SR latch on the StrongARM outputs gave the comparator a memory of its last decision:
  equal inverters and a NAND SR latch.
- Offset budget counted Vth mismatch only; the kit also draws a ~3 nm L and W mismatch per
  device that no area removes (0.64 mV on the pair, 0.53 mV on the pMOS latch pair). Not fixed:
  the StrongARM alone reads 1.34 mV sigma at tt over 12 samples (row 1 mV, pending); behind
  latch_pre its share at the comparator's input is divided by 4.1.
- Switch between the tail units and TAIL dumps the units' drain charge into TAIL at turn-on: the
  pair starts at high overdrive, little gain before the latch pairs engage. A switch on the VDDA
  side cut the latch terms 3x but took 28-33 ns and kicked VBP 127-161 mV: reverted, kept a
  slower turn-on.
- latch_pre with its wells on the sources: the kick drove the outputs past the cascodes, which
  conducted backwards (17 mV at OUT). Wells on VDDA give 0.7 V of headroom. Without output
  capacitance the kick at OUT was 1.8 mV: 0.3 pF of MIM a side. A cross-coupled load (gain 6-8)
  gave 0.9-1.07 mV of offset: diode loads (gain 4.1), 0.70 mV.
- `ln` as a subcircuit parameter is ngspice's log function; Icarus 13 has no `inside` and wants
  a cast on an enum `?:`.
- comparator_offset_sigma read 1.05 mV at tt with two samples at +1.996 mV. Cause, mostly the
  latch bench (benches/latch.sp), not the cell: (A) comparator (2) gets 100 ns of reset and 50 ns
  from an input step to the next clock, against 900 ns and 800 ns in the column, and the
  StrongARM's reset edge leaves latch_pre's outputs at -0.25 V when the next clock comes, so each
  decision depends on the ones before; (B) comparator (1), the StrongARM alone, kicks the shared
  VBP by 70 mV on the edge where (2) decides; (C) the first decision comes 100 ns after the
  operating point. A copy of the deck with the column's timing and without comparator (1) reads
  0.72 mV for the landed latch_pre (12 samples, tt). Attempts on latch_pre, run on a branch and
  not in this revision: pair 168u/2.1u with loads 1.1u/22u (gain 5.6): the outputs sat at 1.21 V
  and the kick lifted them past the cascodes (latch_kick 1.47 mV at tt, fails); pair 168u/2.1u
  with loads 2.2u/22u (gain 4.1, 0.65 pF on OUT): 0.56 mV at the column's timing, latch_kick
  0.21 / 0.17 / 0.12 / 0.28 mV, settling 1.03 / 1.16 us (tt / ss_hot), column and offset benches
  met at tt. Done: the latch bench runs at the column's timing with comparator (1) on its own
  col_bias (landed cells there: StrongARM alone 1.11 mV, comparator 0.73 mV, 12 samples at tt);
  latch_pre carries the 168u/2.1u pair and 2.2u/22u loads.
- latch_kick 1.47 mV at ff_hot and 2.31 mV at ss_bcs (row 0.4), and RT-1, latch_pre's outputs
  1 V below ground at each StrongARM reset edge (-0.98 V tt, -1.31 V ff_cold in latch_kick). One
  cause for both: the StrongARM's input pair forms ~1 pF of channel a side at each evaluation
  (outputs +0.7 V, past the cascodes when the bias runs 31 % high) and loses it at each reset edge
  (outputs down with TAIL; the diode loads, off, return them at 5 uA). Fix in sa_latch: a kick
  neutraliser, copies of the pair as MOS capacitors on its inputs with their channel node KX
  driven in anti-phase: kick at OUT 0.016-0.046 mV at the five corners, 0.019-0.057 mV at the
  four crossings; latch_pre's outputs 0.50-1.31 V (doc/blocks/latch-pre.md).
- The neutraliser driven one inverter after the level shifter: KX fell before TAIL rose, the
  inputs dipped to 0.15 V and the decision took 6 ns longer. Fix: KX = CKR through two inverters
  with a strong pull-up and a weak pull-down, timed like TAIL's moves.
- With the kick gone, TAIL charges the pair's gates itself: the StrongARM alone read 20.0 ns at
  ss_hot (row 20) with the fixes below. Fix: CKR taken from CKA (the level shifter's fast side,
  through two inverters) instead of CKB (its weak pMOS side): 18.82 ns at ss_hot.
- Nodes past -0.3 V besides latch_pre's outputs: DP/DN -0.52 V (the forming channel draws charge
  from the pair's drains; fix: 24 fF of MIM from TAIL to DP and DN, XE1 dummies), the SR latch's
  stack nodes -0.36 V (stack order; fix: set/reset input at the bottom), the level shifter's core
  -0.35 V (pull-down release; fix: 20 fF of MIM on CKA and CKB; half-width charge dummies did it
  too but stopped the column's power-up at tt, timestep too small), CMP -0.35 V (fix: 10 fF of
  MIM). Every comparator node now within -0.25 V and VDDA + 0.19 V at the five corners and the
  four crossings (rows comparator_node_min, comparator_node_over).
- TAIL floated in reset: its level depended on the decisions before, and the latch_kick
  operating point failed at ss_cold once the TAIL-DP caps were in. Fix: a ~46 nA bleed into TAIL.
- StrongARM alone offset: 1.38 mV sigma over 12 samples at tt (row 1 mV, missed). 24 fF and 54 fF
  on DP/DN: 1.24 and 1.08 mV by sensitivities, for 0.8 and 1.8 ns of decision (54 fF: 20.2 ns at
  ss_hot, over the row); not kept (doc/blocks/latch-offset.md). The comparator as wired reads
  0.39 mV.

## Model, its bench and sweeps (doc/model.md, benches/model.py, sweeps/)

- The model bench's figures were not read at first: it printed `model.ramp_error_pct = X`, and
  signoff names a command bench's figures BENCH.NAME from lines `NAME = X`, so the row stood
  "not measured". Fix: the bench prints `ramp_error_pct = X` (judged as model.ramp_error_pct).
- The agreement ramp needs the CDS loop's own lag, not the settle row: on a forced 40 mV/us OUT
  ramp the transistors lag by one time constant of the loop (58 ns at tt, the first moment of a
  10 mV column step in benches/model/stage.sp), while the settle row also holds the column's
  settling through the pixel's follower. The bench takes tau_s from that first moment (any
  pole set lags a ramp by its step response's first moment), and the largest difference is
  0.006 % FS at tt (model bench, tt). doc/model.md has the run that showed 0.45 % FS with the
  settle row's time constant.
- The first photon-transfer sweep read a negative signal at its faintest level (-1.8 mV at OUT):
  each level's dark level came from another run, whose calibration had ended one code away (the
  search decides on noisy residuals). Fix: each level's light and dark frames alternate after
  one calibration, and a light frame without light is taken off too (it moves the column by
  fd_drop_v, 13 mV at tt). Conversion gain 26.4 uV/e- from the sweep against 27.3 from the
  pixel bench (doc/ptc.md).
- The first fixed-pattern record compared a noisy model with silent transistors: with the read
  noise on in the calibration's decisions the model's columns spread over -1.38..+1.74 mV
  against the offset bench's -0.51..+0.65 mV. Both are right: a part's calibration decides on
  noisy residuals. Fix: two passes over the same columns, read noise off (0.487 mV, against the
  transistors' 0.486 mV) and on (0.528 mV) (doc/fpn.md).
- The model bench failed at every corner in the CI run on record of 181bc5b ("unknown subckt
  ... bias_filt" in m_noise.sp): the noise deck's fixture now holds bias_filt, but the model
  bench's own cell list in signoff/colreadout.toml did not. Fix: bias_filt in that list; at tt
  agreement 0.013 % and noise ratio 0.989 (`signoff sim ... model --corner tt`, /tmp/s1).

## Controller: its flow and its own benches (doc/flow.md, doc/model.md)

- The clock-tree root drove 16 leaf buffers against the Liberty fanout limit of 8 at both
  corners, with routed DRC at 0: with CTS_BUF_DISTANCE = 100 the tree put no buffer in its trunk.
  Fix: CTS_BUF_DISTANCE = 50 (21 clock buffers, fanout 8 at most; doc/flow.md, attempt 1).
- The flow's and the logic bench's figures printed as `flow.violations = N` and
  `logic.failures = N` were not read (signoff prefixes the bench's name). Fix: `violations = N`,
  `failures = N`, `reset_unknown = N`; both logic rows read one command bench, `logic`.
- The logic bench passed with seed 1 and failed 1-3 checks with most of seeds 2-40: checks next to
  a code boundary compared with the noiseless code, while the model's read noise (0.38 of a
  code) moves it. Fix: those checks take the code for the residual plus that search's own noise
  draw, read from the model; seeds 1-100 pass (doc/model.md).

## CI cost (RL-3): measured rates and the levers

CPU seconds are user time of one ngspice thread on this machine (`/usr/bin/time`, with
`signoff sim` around the benches), so they read ~20 % below the CI machine's (the landed tt column
bench: 379.5 s here, 466 s in the CI run).

The tt column bench as landed (35 us, 350 clock cycles), one lever added at a time:

| options | CPU s | CPU s a cycle | code | gain | light swing, mV | no-light swing, mV |
|---|---|---|---|---|---|---|
| as landed (gear, reltol 1e-4) | 379.5 | 1.08 | 33 | 3.99682 | 275.37 | 13.211 |
| + xtrtol 7 | 253.6 | 0.72 | 33 | 3.99683 | 275.54 | 13.184 |
| + KLU | 228.2 | 0.65 | 34 | 3.99681 | 278.92 | 15.746 |
| + `save` of the measured nodes | 226.7 | 0.65 | 34 | 3.99681 | 278.92 | 15.746 |

KLU's own solutions agree with SPARSE's (below), but in the column bench its operating point at
t = 0 (supplies at 0, references on) needs gmin stepping and leaves the floating nodes elsewhere:
the code and the no-light level move. The column bench keeps SPARSE.

The offset bench (187 clock cycles after 20 us without clock; the version that preset the bias
lines), tt, samples 1 and 2, figures in mV; the last row is the bench as committed but at reltol
1e-3, whose 48 runs give the results below:

| options | CPU s a run | untrimmed | calibration residual | trimmed | repeat | frame - calibration |
|---|---|---|---|---|---|---|
| none (XSPICE trtol 1, SPARSE, reltol 1e-4) | 213.2 / 218.1 | 1.3247 / 1.3491 | 0.3849 / 0.4021 | -0.1300 / -0.1090 | -0.0267 / 0.0000 | -0.515 / -0.511 |
| xtrtol 7, SPARSE, reltol 1e-4 | 137.5 / 138.6 | 1.3251 / 1.3501 | 0.3862 / 0.4035 | -0.1298 / -0.1093 | -0.0264 / -0.0257 | -0.516 / -0.513 |
| + KLU | 131.2 / 148.4 | 1.3254 / 1.3500 | 0.3870 / 0.4034 | -0.1297 / -0.1096 | -0.0264 / -0.0256 | -0.517 / -0.513 |
| + reltol 1e-3 | 64.2 / 68.0 | 1.3510 / 1.3830 | 0.4140 / 0.4483 | -0.1185 / -0.1073 | -0.0118 / +0.0040 | -0.533 / -0.556 |
| xtrtol 7, SPARSE, reltol 1e-3, 40 us start (the runs of the results) | - | 1.3522 / 1.3848 | 0.4182 / 0.4491 | -0.1192 / -0.1064 | -0.0112 / 0.0035 | -0.537 / -0.555 |

xtrtol 7 moves no figure by more than 0.0013 mV and saves a third (kept in the three benches);
KLU moves none by more than 0.0008 mV and saves ~5 % (dropped: see the column bench above, and
below). reltol 1e-3 halves the time and moves the trimmed offset by 0.002-0.011 mV, the
untrimmed one and the calibration's residual by 0.026-0.045 mV and the repeat by 0.015-0.030 mV,
the code not at all; but it is not robust: the StrongARM's regeneration stopped 4 runs of ~100
mid-search with "timestep too small" (ss_cold sample 6 with KLU; tt sample 8, ff_cold samples 7
and 8 with SPARSE; ~10 us after RST_N's release), where reltol 1e-4 and 3e-4 ran (ss_cold sample
6: 142 s and 104 s). So the
benches keep reltol 1e-4 (a failed run fails CI), and the offset bench stays above its target;
reltol 3e-4 over all 48 runs is the next thing to try. calsign at tt (from -12 and +12 mV, KLU):
reltol 1e-3 moved the end residual by +0.042 mV both ways (0.971 / 0.782 to 1.013 / 0.824 mV), the
codes (20, 45) not at all.

The latch bench's `tran 0.1n 3.3u` held every step to 0.1 ns (ngspice's largest step defaults to
the print step): a 1 ns largest step took 77 s to 32 s a run (tt nominal, samples 1 and 2); the
offsets stayed within one search step (7.8 uV; 0.5742 / 0.5742 and 0.3320 / 0.3398 mV), the
decision times read 0.23-0.27 ns shorter (16.80 / 16.56, 16.52 / 16.29, 17.05 / 16.78 ns); KLU on
top: 29 s, the same figures.

What else was tried for the whole-column benches: the clock held low while nothing needs it (the
column bench's power-up wait until 1 us before RST_N's release; the offset and calsign benches'
settling time) costs ~0.3 CPU-s a simulated us against 2.5-7 with the clock running; the dark frame
without its integration (20 cycles); frames back to back (START held).

CPU seconds a bench, sum over its runs (before: the CI run of the landed revision, from the
README; after: this work's runs, named):

| bench | runs | before: CI run (README) | before: this machine | after: this machine |
|---|---|---|---|---|
| offset | 48 | 26,608 | ~15,500 (322.6 a run: tt sample 1, landed deck and controller) | ~6,900 as committed (reltol 1e-4: ~144 a run); with reltol 1e-3 3,314 (tt 806, ss_hot 839, ss_cold 882, ff_cold 787) |
| column | 4 | 1,999 | ~1,520 (379.5 a run at tt) | 787 (tt 178, ss_hot 165, ss_cold 242, ff_cold 202) |
| calsign | 8 | 2,829 | ~1,740 (217.5 a run: tt, -12 mV) | ~810 as committed (reltol 1e-4: ~101 a run); with reltol 1e-3 436 (tt 102, ss_hot 105, ss_cold 114, ff_cold 115) |
| latch | 16 (12 samples at tt, nominal at 4 corners) | 1,588 | ~1,230 (77 a run) | ~440 (27.7 a run: 360.7 for the 13 runs at tt) |

Runs: /tmp/ci/F_off_CORNER, F_col_CORNER, F_cs_CORNER, F_lat_CORNER (`signoff sim`, one thread a
run). The CI machine ran the landed column bench 1.23 times slower than this one (466 against
379.5 s), so there the column bench is ~970 s against its 800, the offset bench ~8,500 against
its 4,400 and the calsign bench ~1,000 against its 500: the whole-column rate at reltol 1e-4,
~0.7 CPU-s a clocked cycle, is still above the table's 0.5. The latch bench meets its target.

Where it ended (the CI run of the revision that closes RL-3, README): offset and calsign from a
stated state (uic, a 5 us supply ramp, clock-free until 14 us) and the fast bias; all ngspice
runs 10,662 s, the whole `make test` 10,627 CPU-s of user time (2.96 CPU-hours): offset 7,590
(158 s a run), calsign 920, column 847, latch 472. Under the 3 CPU-hour ceiling, over the 2-hour
aim and the offset bench's 4,400 target. The next revision found where the time went (below).

### Where the whole-column benches' time went: CLK's kit buffer

The offset bench as committed, ff_cold sample 1, one run stopped at the stretch ends (`stop when
time eq ...`, CPU-s read from the process; old: CLK through its kit buffer; new: CLK straight
into its bridge):

| stretch | cycles | old CPU-s (a cycle) | new CPU-s (a cycle) |
|---|---|---|---|
| supply ramp, 0-5.1 us | - | 7.3 | 7.8 |
| clock-free settle, 5.1-14 us | - | 3.2 (0.36 a us) | 3.2 |
| CLK starts, RST_N released, 14-14.225 us | 2 | 1.2 | 0.3 |
| synchroniser and WAIT (no output changes) | 22 | 14.0 (0.63) | 3.1 (0.14) |
| phase R, switch order, settle | 28 | 19.1 (0.69) | 5.7 (0.21) |
| SAR (6 decisions) and hold | 62 | 59.6 (0.96) | 31.2 (0.50) |
| first dark frame | 36 | 25.9 (0.72) | 9.1 (0.25) |
| second dark frame | 39 | 28.2 (0.72) | 9.9 (0.25) |
| whole run, 32.9 us | 189 | 158.5 | 70.3 |

A cycle in which no controller output changes cost 0.63 CPU-s: ~65 timepoints a cycle, ~30 on
each CLK edge, against ~10 a cycle with CLK held (the kit buffer's output edge sets the step for
the whole column, which then regrows from ~20 ps). With RST_N held low from 14 to 32.9 us, the clock held low cost 6.8 CPU-s
(0.36 a simulated us, the 10 ns print step capping the step) and the clock running 112.5
(5.95 a us). The controller's own share is small: 20 cycles at ff_cold (RST_N low) took 11.6
CPU-s with CLK into the controller, 10.8 with the same analog CLK into its buffer but not into
the controller, 2.3 with CLK straight into the bridge and no buffer (23 timepoints a cycle, the
PULSE's four corners). So two thirds of every whole-column run went into one bench-side buffer
whose only load is an adc_bridge. The column rig now takes CLK, a 0..VDDD PULSE, straight into
the controller's bridge; the SAR's latch decisions are now the largest share (0.50 CPU-s a
cycle, 44 % of the run).

- Removing CLK's kit buffer moved ff_cold sample 3's untrimmed offset by -0.089 mV (2.1190 to
  2.0301 mV) and its code from 33 to 34, samples 1 and 2 by -0.02 mV. Cause: not the buffer's
  load or edges (powered from an ideal VDDD, or left in with CLK going round it, it read
  2.1189 and 2.1195 mV; a stand-in RC with fast edges and no kit devices left 2.0300), and not
  the time step (reltol 1e-5: 2.0293; a 2 ns largest step: 2.0318; the old rig at reltol 3e-5:
  2.1174): the kit draws its mismatch per device instance in netlist order, so taking out the
  buffer's four devices re-drew every device after it, a different sample. Fix: the buffer
  stays in the rig, input at 0, static (sample 3: 2.1191 mV, code 33). Any device added to or
  removed from a whole-column deck ahead of the column re-draws its samples.
- A digital clock (an XSPICE d_osc on the 100 ns grid, gated on by a d_and at t_clk) in place of
  the PULSE: 53 CPU-s a run, but ff_cold sample 1 stopped at 21.05 us (timestep too small on the
  latch's output) after "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI".
  Cause: d_osc's events do not fall on analog timepoints, so d_cosim, which cannot back up, ran
  the controller ahead of an analog step that was then cut. Fix: CLK stays an analog PULSE into
  its adc_bridge, whose events come from accepted timepoints.
- The stated start stopped ~1 run in 50 at ff_cold (offset_start: samples 14 and 95 of make
  offset100 at 2.18 and 2.08 us; with CLK into its bridge, the same draws, 14 and 95 ran and
  samples 8 and 35 of 100 stopped at 2.06 and 2.08 us: which runs stop is numerical chance):
  "timestep too small, cause unrecorded", in the three looked at (14, 95, 8) with one level
  shifter's internal node falling as it flipped (xlh, xltx and xls1, xlsel), VDDA 1.41-1.50 V
  and VDDD 0.52-0.55 V on the 5 us ramp of both supplies. Cause, as read from those runs: with
  VDDD near 0.5 V the shifters' inputs are not yet logic levels while their VDDA cores come up;
  a core latches either way and flips once VDDD brings its pull-down into conduction, a flip
  that ngspice does not always follow. Fix: the offset and calsign benches ramp VDDD first
  (0.1-1.1 us) and then VDDA (1.1-5.1 us), so every shifter comes up with its input defined:
  0 of 100 seeds stopped at ff_cold (both supplies together, same seeds: 2), 0 of 50 at tt,
  ss_hot and ss_cold each (first 6 us of the run; rig option `pwr_seq = 1`). The column bench keeps both supplies ramping together: it judges the power-up
  path.

Levers on the new rig, offset bench at ff_cold, samples 1 / 2 / 3, figures in mV (the first row
is the committed bench; CPU-s a run read with up to 3 runs at once on a shared machine, so
+-10 %):

| options | CPU-s a run | untrimmed | calibration residual | trimmed | frame - calibration | code |
|---|---|---|---|---|---|---|
| committed (CLK through its buffer, supplies together over 5 us) | 157.7 / 161.0 / 157.2 | 2.0469 / 2.0102 / 2.1190 | 0.0337 / 0.0071 / 1.1357 | -0.4276 / -0.4587 / 0.6464 | -0.4613 / -0.4658 / -0.4892 | 34 / 34 / 33 |
| CLK's buffer removed (other draws) | 66.6 / 66.5 / 65.4 | 2.0271 / 1.9951 / 2.0301 | 0.0379 / -0.0192 / 0.0328 | -0.4336 / -0.4828 / -0.4276 | -0.4715 / -0.4636 / -0.4604 | 34 / 34 / 34 |
| CLK into its bridge, buffer static | 73.2 / 73.1 / 72.1 | 2.0471 / 2.0081 / 2.1191 | 0.0354 / 0.0044 / 1.1356 | -0.4283 / -0.4588 / 0.6450 | -0.4637 / -0.4632 / -0.4906 | 34 / 34 / 33 |
| + VDDD before VDDA (chosen) | 68.5 / 69.3 / 66.7 | 2.0471 / 2.0080 / 2.1190 | 0.0353 / 0.0043 / 1.1357 | -0.4281 / -0.4588 / 0.6450 | -0.4634 / -0.4632 / -0.4906 | 34 / 34 / 33 |
| chosen + KLU | 63.4 / 65.1 / 64.0 | 2.0465 / 2.0080 / 2.1195 | 0.0338 / 0.0042 / 1.1370 | -0.4287 / -0.4587 / 0.6453 | -0.4625 / -0.4628 / -0.4917 | 34 / 34 / 33 |
| chosen + reltol 3e-4 | 58.7 / 57.4 / 58.3 | 2.0493 / 2.0093 / 2.1207 | 0.0375 / 0.0055 / 1.1373 | -0.4240 / -0.4572 / 0.6483 | -0.4615 / -0.4627 / -0.4890 | 34 / 34 / 33 |

The chosen set moves no figure of the three samples by more than 0.003 mV and no code. KLU
(<= 0.0015 mV) and reltol 3e-4 (<= 0.004 mV) would save another ~7 % and ~15 %; neither is
taken, since the chosen set meets the targets with the solver settings that ran every CI run
(reltol 1e-3 stopped 4 runs in ~100 mid-search, and KLU with it one of them), and neither has
been run over many samples. The deck's `.option` comes after signoff's header in run.sp and wins
(ngspice's `option` listing shows the later reltol).

The chosen set on all 12 samples at ff_cold (`signoff sim ... offset --corner ff_cold --samples
12 -j 3`; the committed bench's samples 4-12 from its own deck with the seed set), and on the
calsign and column benches at one corner each:

| bench, corner, runs | committed: CPU-s a run | chosen: CPU-s a run | largest change of a figure | codes |
|---|---|---|---|---|
| offset, ff_cold, samples 1-12 | 162.8 (1,953 in all) | 68.9 (827 in all) | untrimmed 0.0022, calibration residual 0.0028, trimmed 0.0014, second frame 0.0015, repeat 0.0002, frame - calibration 0.0026 mV | all 12 the same (33 or 34) |
| calsign, ff_cold, -12 / +12 mV | 105.5 / 105.0 | 48.7 / 47.9 | pre 0.0013, resid 0.0032 mV (0.6728 to 0.6760, 0.3375 to 0.3401) | 21 / 46, the same |
| column, tt (from power-up) | 190.5 | 81.2 | gain 3.9917 to 3.9918, light swing 278.117 to 278.092 mV, no-light swing 15.706 to 15.651 mV, no-light OUT 60.70 to 60.49 mV, cal_cycles 111.264 to 111.268 | 34, the same |

trimmed at ff_cold, chosen set: -0.503 to +0.645 mV over the 12 samples (row +-2 mV, stretch
+-1 mV); samples 14 and 95, which stopped in make offset100, now run: +0.532 and +0.483 mV
(code 33 both, 65 CPU-s each). The column bench's no-light level moves by 0.05 mV
input-referred; it has no row at that resolution, but the datasheet's dark level should be read
from a run of this rig.

The start, first 6 us of the offset bench with the seed set (the supply ramps and the settle,
~5.6 CPU-s a run), rig as now:

| start | ff_cold | tt | ss_hot | ss_cold |
|---|---|---|---|---|
| both supplies over 5 us (committed) | 2 of 100 stopped (seeds 8, 35) | - | - | - |
| VDDD 0.1-1.1 us, then VDDA 1.1-5.1 us (chosen) | 0 of 100 | 0 of 50 | 0 of 50 | 0 of 50 |

The chosen set: CLK straight into its bridge with its kit buffer held static (rig), VDDD before
VDDA (`pwr_seq = 1`, offset and calsign), reltol 1e-4, SPARSE, xtrtol 7, as committed
otherwise. At ss_cold too, with the chosen set: offset, 12 samples, 68.8 CPU-s a run, trimmed
-0.579 to +0.526 mV, codes 32-33, none stopped; calsign 49.5 / 48.6 CPU-s, ending at +0.443 /
+0.350 mV (codes 20 / 45); column 110.2 CPU-s (gain 3.9911, swing 275.4 mV, code 32).
Per bench on this machine, which ran the committed offset bench at the CI run's rate (162.8
against 158 CPU-s a run): offset ~3,300 CPU-s for its 48 runs (68.9 a run at ff_cold, 68.8 at
ss_cold; 69-72 at tt and ss_hot, 2 samples each, before the start changed), calsign ~390 for 8
runs, column ~380 for 4 (81 at tt, 110 at ss_cold), against 7,590, 920 and 847 in the last CI
run and targets of 4,400, 500 and 800. Not run here: the whole CI; the offset bench's 12
samples at tt and ss_hot; calsign at tt and ss_hot; column at ss_hot and ff_cold.
Runs: /tmp/cost/F_off_ffc12, F_off_ssc12, F_cs_ffc, F_cs_ssc, F_col_tt, F_col_ssc, F_ffc_s14,
F_ffc_s95 (chosen); base_ffc,
old_ffc_s4..12, O_cs_ffc, O_col_tt (committed); sweep/ (starts); prof_ffc1, prof_new1
(profiles).

### Fifth corner and 130 clocked cycles

- The offset bench ran 189 clocked cycles a run: CLK from 14.05 us, RST_N released 0.175 us
  later, the product's 20-cycle wait, the calibration and two dark frames (74.3 CPU-s a run at
  ff_hot). Fix: the controller's wait is a parameter (N_WAIT, 20 in the product); the offset and
  calsign benches, which start from a settled bias, run build/col_ctrl_settled.vvp with N_WAIT =
  1, release RST_N 25 ns before the first edge and stop 0.1 us after the first dark frame's
  VALID: 129 clocked cycles, 55.7 CPU-s a run. The 12 samples at ff_hot moved by at most
  0.0011 mV trimmed and 0.0009 mV untrimmed (`signoff sim signoff/colreadout.toml offset
  --corner ff_hot`, before and after); calsign at tt and ff_hot by at most 0.001 mV.
- With one dark frame the offset bench no longer gives the repeat (offset.drift_mv): the row
  offset_repeat read "no value" in all 12 runs. Fix: the column bench reads two dark frames after
  its light frame (light off) and prints repeat_mv; the row is judged there, at the five corners
  without mismatch (signoff/pending, offset_repeat_samples).
- The column bench's first cut stopped at t_rel + 30.1 us, 27 ns before the second dark frame's
  VALID (3.8 us after the first's): the measure failed and every row of the bench read no value.
  Fix: t_stop at t_rel + 30.25 us.
- The start-up fault reran the whole start-up bench (two copies of col_bias, a 40 us run and a
  1.05 ms run, ~66 s a corner) at every corner. Fix: the forced zero-current start
  (benches/startup.sp, 13 s) and the 1 ms ramp (benches/startup_ramp.sp, 17 s, own row
  bias_startup_ramp) are two decks; the fault reruns the first only and still reads 1000 us at
  tt, ss_cold and ff_hot. Figures unchanged (tt 0.66991 us, ff_hot 0.61826 us).
- `make crossings` stopped at the first crossing miss (make ends on signoff's non-zero exit), so
  the column runs did not run. Fix: its runs are recorded whatever they read; a run that leaves no
  table still fails the target.

### With the bank: the host and one more lever

- The CI run on record of 181bc5b (the bank's first landing attempt) took 18,599 + 100 CPU-s
  against the developers' 7,200, on a host like this one: the landed revision c24355c's column
  bench at tt takes 281 CPU-s here (`signoff sim ... column --corner tt`, /tmp/basecl, with two
  other runs beside it) against 119 s in the fourth landing's review run, 2.4x. At that rate the
  plan's 7,200 would be ~17,000 here.
- method=trap in place of gear on the offset bench, ff_hot samples 1 and 2 (/tmp/lev_gear,
  /tmp/lev_trap, 14 runs on 8 cores): 6,787 / 6,772 timepoints against 7,700 / 7,685, 232 / 227
  against 262 / 254 s; trimmed -0.1724 / -0.0647 against -0.1721 / -0.0663 mV, untrimmed 0.3151 /
  0.4264 against 0.3162 / 0.4248 mV. 11 % less CPU for up to 0.0016 mV: not adopted, since
  adopting it asks every figure of every bench before and after (a CI run each).

### House-style pass

- The first clean-clone CI of the house-style revision (35200ac) ended SIGNOFF FAIL: the planted
  faults bias_cascode_starved and startup_injector_on_vbn did not apply ("1 out of 1 hunk
  FAILED"), since their patches carried col_bias's old comment lines as context. Fix: both
  patches made again against the restyled cell, with the same one-line slip each (l=7u typed
  0.7u; the injector's drain typed VBN); every patch in tests/faults/ checked with `patch
  --dry-run` before the next CI. The same run's colreadout values.csv is identical to that of the
  CI run of 0a134b8 (315 lines), so no figure moved with the comments.
- The same run took 7,084 + 47 CPU-s without its faults and core.toml (the CI run of 0a134b8:
  6,512 + 47 with them), every bench 2-20 % slower on identical netlists: the host's speed moves
  between runs on this machine too (README, CI time).
