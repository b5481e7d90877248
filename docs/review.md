# Review table: findings DR-1 to DR-10 of the design review

What was done about each finding, the run that shows it (bench, corner, figure) and its status.
Figures are schematic, from the CI run of this revision (`make test`, i.e. `signoff run
signoff/colreadout.toml`, logs in build/signoff/colreadout/spec/BENCH/CORNER[_sample_N]), unless
another run is named.

| id | what was done | run that shows it | status |
|---|---|---|---|
| DR-1 | Sign chain as in the architecture: sa_latch INP = OUT (through latch_pre), INN = VOUT0; CMP = 1 means OUT > VOUT0; Di = 1 puts plate i at VTRIMH, raising the code lowers OUT; the SAR keeps a trial bit on CMP = 1 (rtl/col_ctrl.sv). | `calsign` (own row calibration_sign, forced residual +-12 mV): tt -10.6 mV -> code 21, ends +0.52 mV; +14.0 mV -> code 46, ends +0.24 mV (`signoff sim ... calsign --corner tt`). At the other corners: ss_hot -10.1 -> code 22, +0.56 mV; +14.6 -> code 47, +0.46 mV; ff_cold -10.4 -> code 21, +0.72 mV; +14.4 -> code 46, +0.39 mV; ss_cold saturates at code 63 both ways (+523 mV before the search: the bias is not up, DR-5). The offset samples' own residuals are all positive (1.7-2.5 mV), so their codes sit at 33-35: the negative side is shown by calsign only. | met at tt, ss_hot, ff_cold; open at ss_cold (pending, cause DR-5) |
| DR-2 | Pixel reset is a pMOS to VDDA (hard reset). | `offset` (own row offset_repeat): second dark frame against the first, drift_mv -0.014 to -0.026 mV over 12 samples at tt, ss_hot, ff_cold. | met at tt, ss_hot, ff_cold; ss_cold -0.28 to -0.73 mV (pending, cause DR-5) |
| DR-3 | Pixel resized (SEL 10u below the SF, SF 0.6u/1.2u; FD at VDDA + 0.045 V after release); light frame sized for 250-300 mV; the column bench prints swing_mv, col_min_v and sink_margin_v; own rows column_swing and sink_margin at every corner. Pixel operating point at ss_cold: FD 3.041 V after release (VDDA + 0.041 V), SF Vgs 1.481 V, SEL Vds 5.6 mV, COL dark 1.554 V, sink compliance 0.365 V (`pixel`, ss_cold). | `column` and `pixel` at every corner: light-frame swing 275 / 251 / 254 / 306 mV (tt / ss_hot / ss_cold / ff_cold), lowest column 1.61 / 1.26 / 1.36 / 1.92 V, sink margin 1.16 / 0.81 / 0.91 / 1.47 V; pixel bench swing 291 / 265 / 268 / 320 mV. | headroom met at every corner; swing over 300 mV at ff_cold (pending) |
| DR-4 | Half cell: held at VTRIML in phase R and through the search, stepped to VTRIMH with the plates in frames only, so the truncating search is rounded (second review, case 1). Latch tail current-limited from VBP; comparator = latch_pre (gain 4.1) then sa_latch, since the StrongARM's kick on OUT was a hundred times the residual (design notes). | `latch` (StrongARM alone, own row latch_offset_sigma, and the comparator as wired, own row comparator_offset_sigma; 12 samples a corner): StrongARM alone 1.32 mV sigma, comparator 1.05 mV sigma, 12 samples at tt (limit 1 mV); decision 16.8 / 18.8 / 18.0 / 14.8 ns. `latch_kick`: kick at OUT 0.22 mV tt with this StrongARM (`signoff sim ... latch_kick --corner tt`). `offset`: trimmed residuals tt -1.15..-0.05 mV, ss_hot -2.63..-1.58, ss_cold -30.1..-29.4 (saturated), ff_cold -1.27..+0.53; residuals on both sides of zero at ff_cold, all negative at tt and ss_hot: the frame reads ~0.35 mV (tt) and ~1.4 mV (ss_hot) below the calibration's own residual less half an LSB, a shift not explained yet. | open: offset_trimmed missed at ss_hot and ss_cold, both offset-sigma rows missed (pending) |
| DR-5 | Controller waits 20 cycles after the synchronised reset release; datasheet asks RST_N >= 10 us after VDDA reaches 90 %; startup bench from a forced zero-current state (uic) and from a 1 ms ramp, with the column's real bias loads; planted fault startup_chain_open (the start-up chain left open) must fail bias_startup. | `startup`: time_us tt 4.33, ss_hot 6.13, ss_cold 16.74, ff_cold 2.66 us (row 10 us); sink within 0.1 % (sink_us) 14.7 / 18.4 / 30.6 / 10.4 us. In the whole column at ss_cold the bias sits in a weak state until ~13 us, so calibration starts before it is up (offset at ss_cold below). | open: start-up too slow at ss_cold with the real loads (pending) |
| DR-6 | Level shifter with wide pull-downs against weak cross-coupled loads; own row lvl_shift_crossing at VDDA 3.6 V, VDDD 1.08 V at every corner. | `lvl_shift` at vdd 3.6, vddd 1.08: 1.25 / 1.64 / 1.46 / 0.99 ns (tt / ss_hot / ss_cold / ff_cold; limit 10 ns). | met |
| DR-7 | Trim plates take the code one cycle after S1 opens, in calibration and frames alike (rtl/col_ctrl.sv: `plates`). | `offset` drift_mv (DR-2 row above). | as DR-2 |
| DR-8 | Noise bench integrates .noise in both phases (phase R referred by C_X/Cin, measured 1.64; phase A by 1/4), adds switch kT/C, the column line (pixel SF and sink, sampled twice) and the references; every term printed; input_uv stated as an estimate. | `noise`: input_uv 378 / 431 / 323 / 355 uV (tt / ss_hot / ss_cold / ff_cold); at ss_hot phase R 161, phase A 74, kT/C 84, column line 383, references 26 uV. | met (row 500 uV); stretch 300 uV missed; on the extracted core: not yet (core not drawn) |
| DR-9 | CI time measured; the table is in README.md. | this CI run: 71 min wall on 8 cores, 1.33 CPU-s a simulated cycle of the tt column bench. | done (over the 30-minute aim; see README) |
| DR-10 | 7 settle cycles a bit (10 cycles a bit), calibration 111 cycles after release. | `column`: cal_cycles 111.3 at every corner. | met |
