# dobcolreadout: self-calibrating pixel column readout (IHP SG13G2), datasheet

## Description

A bank of 64 pixel columns on one bias for a wearable wound-imaging sensor (a sensor tiles banks).
In each column a 4T pixel with a pMOS hard reset drives a 2 pF column line; a switched-capacitor
correlated double sampling (CDS) amplifier with OTA auto-zero gives `OUT = VOUT0 + 4
(Vcol,reset - Vcol,signal)` into a 1 pF next stage. At start-up the same OTA, its auto-zero
switch open, preamplifies the dark residual for a comparator (latch_pre and a StrongARM latch),
and each column's 6-bit successive-approximation register sets a charge-domain trim DAC on the
summing node that nulls the residual, switch charge injection included; a half cell in the frames
rounds the truncating search to within half an LSB. One sequencer, one bias with a low-noise
filter, one set of reference decouplers and one driver for each global line serve the 64
columns. Analog on sg13_hv MOS at VDDA 3.0-3.6 V, logic on the kit's sg13g2 standard cells at
VDDD 1.08-1.32 V, 0 to 70 C. You get the cells as SPICE subcircuits (cells/: a column, the bank's
shared parts, a bank of one), the drawn and extracted CDS core (layout/), the controller in
synthesisable SystemVerilog (rtl/col_bank.sv: col_seq and 64 col_sar; rtl/col_ctrl.sv for one
column) with its routed flow (flow/), and a real-number model of the channel and of a bank
(model/).

## Block diagram

```
 VDDA 3.0-3.6 V (sg13_hv), VDDC/VSSC: the comparators' supply                 | VDDD 1.08-1.32 V
 column k (x 64):                                                               |
 PD  +-------+ COL (2 pF)  Cin 1 pF     X     +---------+ OUT_k                  |
 ----| pixel |--+----------||-----+-----+---|-|         |--+----> OUT_k (1 pF next stage)
     |  4T   |  |                 |     |    | cds_ota |  |                      |
     +-------+  |       trim_dac -+     +-S1-|+ VREF   |--+                      |
   TX RSTB SEL  |   (6 b + half cell)   |    +---------+  |                      |
      ^    col_sink      ^         +--||--CFB--S3-------+                        |
      |       ^          |   Cf 0.25 pF    +--S2-- VOUT0                         |
      |       |     lvl_shift x6 <- buf x6 <-- D_k <-- col_sar k                 |
      |       |          latch_pre (VDDA/VSSC) + sa_latch (VDDC/VSSC) --> CMP_k -+
      |       |                                                                  |
 bank_shared (x 1): col_bias -> bias_filt --> VBN VBNC VBP VBPC (every column)   |
      |       col_refs: 10 pF on VREF, VOUT0, VTRIML, VTRIMH, VRST               |
      +------ line_drv x 11 <- lvl_shift x 8 <- buf <-- col_seq: S1 S2 S3 H TX   |
              LATCH: sg13g2_buf_4 -> sg13g2_buf_16 (VDDD)    RSTB SEL LATCH BFAST|
```

| block | file | what it does | per |
|---|---|---|---|
| pixel | cells/pixel.spice | 4T pixel: TX, pMOS hard reset, source follower, row select | column |
| col_sink | cells/col_sink.spice | cascoded column current sink, its gate filtered | column |
| cds_ota | cells/cds_ota.spice, layout/core.py | folded-cascode OTA (drawn, extracted) | column |
| cds_caps | cells/cds_caps.spice, layout/core.py | Cin 1 pF / Cf 0.25 pF, common centroid with dummies (drawn, extracted) | column |
| cds_sw | cells/cds_sw.spice | S1 (auto-zero), S2 (CFB to VOUT0), S3 (CFB to OUT) | column |
| trim_dac | cells/trim_dac.spice | 6-bit binary MIM units on X, plates at VTRIML/VTRIMH, half cell | column |
| latch_pre, sa_latch | cells/latch_pre.spice, cells/sa_latch.spice | trim comparator: preamplifier, StrongARM, SR latch (on VDDC and VSSC) | column |
| lvl_shift | cells/lvl_shift.spice | 1.2 V logic to VDDA levels: 6 a column (the code), 8 a bank | column, bank |
| column | cells/column.spice | wires a column's leaves | column |
| col_bias | cells/col_bias.spice | constant-gm bias with a sense-and-inject start-up | bank |
| bias_filt | cells/bias_filt.spice | the bank's line drivers, VBN's 1 kHz filter and its start-up bypass | bank |
| col_refs | cells/col_refs.spice | 10 pF decoupling on each reference | bank |
| line_drv | cells/line_drv.spice | one inverter for a global line's 64 loads | bank |
| bank_shared, bank1 | cells/bank.spice | what a bank holds once; a bank of one column | bank |
| col_seq, col_sar, col_bank | rtl/ | one sequencer, one SAR a column, the bank's controller (col_ctrl: one column) | bank, column |

## Pins

A bank's pins; the per-column pins repeat for k = 0..63.

| pin | dir | level | function |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | analog: pixel, column, CDS, latch_pre's tail, level shifters and line drivers |
| VDDC, VSSC | supply | VDDA's level, 0 | the comparators' StrongARMs (and latch_pre's loads): their decision spikes kept off VDDA and VSS |
| VDDD | supply | 1.08-1.32 V | logic, kit buffers, LATCH driver, latch output inverters |
| VSS | supply | 0 | ground |
| VREF | in | 1.5 V | OTA input common mode; from outside through 1 kOhm, 10 pF on chip |
| VOUT0 | in | 0.9 V | output dark level and comparator reference; 1 kOhm, 10 pF on chip |
| VTRIML, VTRIMH | in | 1.5 V, 1.7 V | trim DAC plate levels; 1 kOhm, 10 pF on chip each |
| VRST | in | VDDA - 0.4 V (+- 0.1 V), never above VDDA | the pixel's reset drain (FD's reset level); 1 kOhm, 10 pF on chip; ramps with VDDA (doc/power-up.md) |
| CLK | in | VDDD | 10 MHz controller clock |
| RST_N | in | VDDD | active-low reset; release >= 10 us after VDDA, VDDC and VDDD stop rising |
| START | in | VDDD | frame request, taken after CAL_DONE |
| DARK | in | VDDD | with START: a dark frame (pixels held at reset, no transfer) |
| OUT_k | out | 0.9-2.1 V | column k's CDS output into a 1 pF next stage; valid while VALID = 1. Keep the 1 pF next stage on OUT from the transfer on; a sampling capacitor connected only while VALID is high is not settled within VALID. |
| CAL_DONE | out | VDDD | calibration of every column finished |
| CAL_SAT_k | out | VDDD | column k's code saturated at 0 or 63 |
| CODE_k[5:0] | out | VDDD | column k's held trim code (observation) |
| VALID | out | VDDD | OUT valid (2 cycles) |
| PD_k | - | - | column k's photodiode node (a bench element in every bench) |

## Trim and calibration timing

One cycle is 100 ns at 10 MHz. Counts from the clock edge that sees RST_N's release.

| step | cycles | what happens |
|---|---|---|
| synchroniser | 2 | RST_N's release passes two flops |
| wait | 20 | bias and OTA settle (pixel held at hard reset, SEL on) |
| phase R | 10 | S1 and S2 closed: the OTA auto-zeroes on X, CFB at VOUT0 |
| switch order | 3 | S1 opens; S2 opens and the plates take the code; S3 closes |
| phase A settle | 15 | at mid code 32, half cell at VTRIML |
| SAR, 6 bits | 6 x 10 | trial bit 1, settle 7, latch clock 1, decide 1 (keep the bit when CMP = 1: OUT above VOUT0) |
| hold | 2 | CAL_DONE rises (CAL_SAT with it when the code is 0 or 63) |
| total | 111 | CAL_DONE 111.3 cycles after the release (`column` bench, every corner, CI run of d57e9ac) |

| trim | value |
|---|---|
| step | 1 mV a code input-referred (4 mV at OUT) by design, +-30 %; 0.983-0.990 mV measured (model bench, five corners, CI run of d57e9ac) |
| range | codes 0-63, mid code 32: -32..+31 mV input-referred around the untrimmed residual |
| half cell | 0.5 LSB, stepped to VTRIMH in frames only: the search truncates (0..+1 LSB), the frame rounds (+-0.5 LSB) |
| sign | raising the code lowers OUT |

A frame (START taken in idle after CAL_DONE, DARK with it): shutter 2, integrate 20 (module
parameter INT_CYCLES), reset pulse 2, phase R 10, switch order 3 (the half cell steps one cycle
after S1 opens), transfer 2, settle 15, VALID 2, break 1: 57 cycles. A dark frame keeps the
pixel at reset, pulses TX only in the shutter and skips the integration: 37 cycles. Read OUT
while VALID is high. Keep the 1 pF next stage on OUT from the transfer on; a sampling capacitor
connected only while VALID is high is not settled within VALID. The column has no anti-eclipse
clamp. A pixel lit far above full scale, whose photodiode the light drives below ground during
phase R, discharges FD through TX before the reset sample, so OUT reads dark instead of clipping.

## Power-up sequence

| step | you do | the bank does |
|---|---|---|
| 1 | ramp VDDA with VDDC and VDDD in either order, VRST (VDDA - 0.4 V) with VDDA, RST_N held low | col_bias starts by itself; while RST_N is low the controller holds BFAST high, so bias_filt's bypass is closed and the bank's lines charge at the drivers' speed; level-shifter outputs are undefined until VDDD passes ~0.5 V |
| 2 | wait until the supplies have stopped rising | the bias core starts within 10 us of current flowing (`startup`: col_bias alone from a forced zero-current state; `bank`: the bank's supply currents at 90 % with the whole bank's line load: the figures in the bank section) |
| 3 | release RST_N at least 10 us after step 2 ends | the controller synchronises RST_N and waits 20 cycles with BFAST high, then opens the bypass (VBN's 1 kHz filter) before phase R |
| 4 | keep CLK running | phase R, the search; CAL_DONE 111 cycles after the release |
| 5 | raise START (DARK with it for a dark frame) | frames; START before CAL_DONE is ignored |

Count the 10 us from the end of the supply ramp, not from a level on a rising supply: details
and the reasons in doc/power-up.md. RST_N low at any time restarts the calibration.

## Main figures

Typical is tt, 27 C, VDDA 3.3 V, VDDD 1.2 V; the range is over the five locked corners (tt;
ss 70 C and ss 0 C at 3.0 V / 1.08 V with wcs passives; ff 0 C at 3.6 V / 1.32 V and ff 70 C at
3.0 V / 1.08 V with bcs passives). The full table below gives every figure at every corner with its source.

<!-- summary: generated by tools/datasheet.py -->
From the CI run of d57e9ac; sources and every corner in the full table below.

| figure | limit | typical (tt) | over the corners | unit | source |
|---|---|---|---|---|---|
| CDS gain, light against dark frame | >= 3.880, <= 4.120 | 3.988 | 3.988..3.989 | V/V | transistors, core extracted |
| temporal noise at the column input (estimate) | <= 500.0 | 283.5 | 259.1..316.8 | uV rms | transistors, core extracted |
| offset after trim, on a dark frame (pixel held at reset), 12 mismatch samples a corner | >= -2.000, <= 2.000 | -0.1823..0.0816 | -0.2075..0.1570 | mV | transistors, core extracted |
| OUT settling to 0.1 % of a 1.2 V step | <= 1.500 | 1.033 | 0.9135..1.179 | us | transistors, core extracted |
| INL over a 300 mV swing | <= 0.2500 | 0.0140 | 0.0108..0.0153 | % FS | transistors, core extracted |
| calibration, cycles from reset release | <= 160.0 | 111.3 | 111.3..111.3 | cycles | transistors, core extracted |
| VDDA and VDDC current, a bank of one column | <= 270.0 | 180.4 | 180.4 | uA | transistors, core extracted |
| OTA open-loop gain | >= 60.00 | 70.33 | 68.30..70.70 | dB | transistors, core extracted |
| CDS loop phase margin, amplify phase | >= 60.00 | 89.17 | 89.07..89.20 | deg | transistors, core extracted |
| CDS loop phase margin, reset phase | >= 60.00 | 82.55 | 79.72..82.93 | deg | transistors, core extracted |
| bias start-up from zero current | <= 10.00 | 0.6697 | 0.5825..0.7626 | us | transistors, core extracted |
| light frame's column swing (stated light level) | >= 250.0, <= 300.0 | 273.7 | 273.4..273.8 | mV | transistors, core extracted |
| model against transistors, slow ramp | <= 0.5000 | 0.0130 | 0.0115..0.0226 | % FS | model against transistors (core extracted) |
| noise common to a bank's columns (row noise, estimate) | <= 40.00 | 25.09 | 21.94..29.23 | uV rms | transistors, core extracted |
| bank: a dark column under lit neighbours (ss_hot, ff_hot) | >= -0.1000, <= 0.1000 | - | -0.0022..-0.0018 | mV | transistors, core extracted |
<!-- end of summary -->

A normal frame with no light reads higher by the pixel's no-light drop (fd_drop_mv in the model
table), which the calibration does not remove.

## The bank

The bank bench (benches/bank.sp: four real columns at bus positions 0, 21, 42 and 63 and a
stand-in for the other 60, from power-up; doc/bank.md) at the five corners without mismatch, from
`make bank` on revision 9957c71 (CI judges ss_hot and ff_hot in every run: the CI run of d57e9ac
read the same figures there); row noise from the
bank's noise bench (the CI run of d57e9ac, every corner). Transistors, every cell from its schematic.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|---|
| calibration, every column, cycles from reset release | <= 160 | 111.3 | 111.3 | 111.3 | 111.3 | 111.3 | cycles |
| trimmed dark offset, worst of the four columns | +-2 | -0.194 | -0.189 | -0.191 | -0.202 | -0.177 | mV |
| the same over 12 mismatch samples at ff_hot | +-2 | | | | | -0.287..+0.739 | mV |
| crosstalk: a dark column, its neighbours lit against dark | +-0.1 | -0.0015 | -0.0018 | -0.0010 | -0.0015 | -0.0023 | mV |
| bias start-up with the whole bank's line load | <= 10 | 2.64 | 3.06 | 3.23 | 2.22 | 2.41 | us |
| a column's drift over its search | +-0.1 | -0.02 | -0.03 | -0.03 | -0.03 | -0.02 | mV |
| CDS gain of the far column | 3.88-4.12 | 3.989 | 3.990 | 3.990 | 3.988 | 3.989 | V/V |
| VDDA and VDDC current a column (the bank's over 64) | <= 180.8 | 93.2 | 89.4 | 75.1 | 102.8 | 117.2 | uA |
| OUT - VOUT0 at a comparator after the 64 decisions | <= 0.4 (missed) | 0.740 | 0.621 | 0.568 | 1.037 | 0.758 | mV |
| far column's VDDA / VSS over a decision, peak to peak | reported | 4.5 / 7.3 | 3.1 / 5.1 | 3.8 / 5.7 | 5.8 / 9.4 | 3.7 / 6.2 | mV |
| noise common to the bank's columns (row noise), input-referred | <= 40 | 25.1 | 24.5 | 21.9 | 26.4 | 29.2 | uV rms |

Per column the bank draws 75-117 uA over calibration and frames, against 172-227 uA for a column
alone with its own bias (a bank of one: the column bench, 180.4 uA at tt). The comparator's kick
row is open (signoff/pending, bank_comparator_kick).

## Every figure at every corner

<!-- figures: generated by tools/datasheet.py -->
Figures from the CI run of d57e9ac. Columns are the locked corners; a cell holds one value, or the least..greatest over its mismatch samples or stimulus points; `sigma` rows hold the sigma over the samples. Runs: build/signoff/CONFIG/spec/BENCH/CORNER[_sample_N].

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|---|---|
| noise | noise.input_uv | <= 500.0 | uV rms | 283.5 | 299.4 | 259.1 | 275.7 | 316.8 | transistors, core extracted |
| noise_stretch | noise.input_uv | <= 300.0 (stretch) | uV rms | 283.5 | 299.4 | 259.1 | 275.7 | 316.8 | transistors, core extracted |
| offset_trimmed | offset.trimmed_mv | >= -2.000, <= 2.000 | mV | -0.1823..0.0816 | -0.2057..0.0301 | -0.2075..0.0587 | -0.1450..0.1570 | -0.1895..0.0750 | transistors, core extracted |
| offset_trimmed_stretch | offset.trimmed_mv | >= -1.000, <= 1.000 (stretch) | mV | -0.1823..0.0816 | -0.2057..0.0301 | -0.2075..0.0587 | -0.1450..0.1570 | -0.1895..0.0750 | transistors, core extracted |
| offset_untrimmed | offset.untrimmed_mv | reported | mV | 0.2877..0.5543 | 0.2681..0.5018 | 0.2650..0.5308 | 0.3306..0.6350 | 0.2990..0.5612 | transistors, core extracted |
| settling | settle.time_us | <= 1.500 | us | 1.033 | 1.179 | 1.102 | 0.9135 | 0.9667 | transistors, core extracted |
| ota_gain | ota.gain_db | >= 60.00 | dB | 70.33 | 69.28 | 70.70 | 70.70 | 68.30 | transistors, core extracted |
| cds_phase_margin | loop.pm_amplify_deg | >= 60.00 | deg | 89.17 | 89.16 | 89.17 | 89.20 | 89.07 | transistors, core extracted |
| inl | inl.inl_pct | <= 0.2500 | % FS | 0.0140 | 0.0119 | 0.0153 | 0.0153 | 0.0108 | transistors, core extracted |
| calibration_cycles | column.cal_cycles | <= 160.0 | cycles | 111.3 | 111.3 | 111.3 | 111.3 | 111.3 | transistors, core extracted |
| supply_current | column.idd_ua | <= 270.0 | uA | 180.4 | - | - | - | - | transistors, core extracted |
| gain_typical | column.gain | >= 3.940, <= 4.060 | V/V | 3.988 | - | - | - | - | transistors, core extracted |
| gain_corners | column.gain | >= 3.880, <= 4.120 | V/V | 3.988 | 3.989 | 3.989 | 3.988 | 3.988 | transistors, core extracted |
| reset_phase_margin | loop.pm_reset_deg | >= 60.00 | deg | 82.55 | 80.26 | 81.97 | 82.93 | 79.72 | transistors, core extracted |
| bias_startup | startup.time_us | <= 10.00 | us | 0.6697 | 0.7598 | 0.7626 | 0.5825 | 0.6179 | transistors, core extracted |
| model_agreement | model.ramp_error_pct | <= 0.5000 | % FS | 0.0130 | 0.0115 | 0.0128 | 0.0226 | 0.0193 | model against transistors (core extracted) |
| logic_bench | logic.failures | <= 0 |  | 0 | - | - | - | - | logic (Icarus) |
| logic_reset | logic.reset_unknown | <= 0 |  | 0 | - | - | - | - | logic (Icarus) |
| flow_routed | flow.violations | <= 0 |  | 0 | - | - | - | - | routed flow (OpenROAD) |
| flow_setup | flow.setup_slack_ns | >= 0 |  | 78.22 | - | - | - | - | routed flow (OpenROAD) |
| flow_hold | flow.hold_slack_ns | >= 0 |  | 0.1927 | - | - | - | - | routed flow (OpenROAD) |
| model_noise | model.noise_ratio | >= 0.9000, <= 1.100 | ratio | 0.9893 | 0.9893 | 0.9893 | 0.9893 | 0.9893 | model |
| bias_startup_ramp | startup_ramp.time_us | <= 10.00 | us | 0 | 0 | 0 | 0 | 0 | transistors, core extracted |
| lvl_shift_crossing | lvl_shift.flip_ns | <= 10.00 | ns | 1.247 | 1.644 | 1.460 | 0.9867 | 1.156 | transistors, schematic |
| latch_offset_sigma | latch.offset_mv | <= 1.000 (sigma) | mV | 1.380 |  |  |  |  | transistors, schematic |
| comparator_offset_sigma | latch.comp_offset_mv | <= 1.000 (sigma) | mV | 0.3871 |  |  |  |  | transistors, schematic |
| latch_decision | latch.decision_ns | <= 20.00 | ns | 16.81 | 18.82 | 18.52 | 15.42 | 14.93 | transistors, schematic |
| latch_kick | latch_kick.kick_mv | <= 0.4000 | mV | 0.0271 | 0.0156 | 0.0181 | 0.0460 | 0.0194 | transistors, core extracted |
| comparator_node_min | latch_kick.node_min_v | >= -0.3000 | V | -0.2381 | -0.2201 | -0.2277 | -0.2479 | -0.2176 | transistors, core extracted |
| comparator_node_over | latch_kick.node_over_v | <= 0.3000 | V | 0.1788 | 0.1673 | 0.1732 | 0.1912 | 0.1765 | transistors, core extracted |
| pixel_faint_light | pixel.ratio | >= 0.9700, <= 1.030 | ratio | 1.002 | 1.003 | 1.002 | 1.001 | 1.003 | transistors, schematic |
| column_swing | column.swing_mv | >= 250.0, <= 300.0 | mV | 273.7 | 273.4 | 273.5 | 273.8 | 273.6 | transistors, core extracted |
| column_drift | column.col_drift_mv | >= -0.1000, <= 0.1000 | mV | -0.0080 | -0.0050 | -0.0040 | -0.0140 | -0.0100 | transistors, core extracted |
| sink_margin | column.sink_margin_v | >= 0 | V | 0.8004 | 0.4399 | 0.5411 | 1.148 | 0.5014 | transistors, core extracted |
| calibration_sign | calsign.resid_mv | >= -2.000, <= 2.000 | mV | 0.6804..0.9761 | 0.6431..0.9047 | 0.6433..0.9023 | 0.0443..0.7266 | -0.0048..0.6780 | transistors, core extracted |
| offset_repeat | column.repeat_mv | >= -0.2000, <= 0.2000 | mV | 0.0048 | 0.0059 | 0.0052 | 0.0035 | 0.0032 | transistors, core extracted |
| bank_cal_cycles | bank.cal_cycles_max | <= 160.0 | cycles | - | 111.3 | - | - | 111.3 | transistors, core extracted |
| bank_offset | bank.offset_max_mv | >= -2.000, <= 2.000 | mV | - | -0.1890 | - | - | -0.1770 | transistors, core extracted |
| bank_crosstalk | bank.crosstalk_mv | >= -0.1000, <= 0.1000 | mV | - | -0.0018 | - | - | -0.0022 | transistors, core extracted |
| bank_startup | bank.startup_us | <= 10.00 | us | - | 3.058 | - | - | 2.415 | transistors, core extracted |
| bank_drift | bank.drift_mv | >= -0.1000, <= 0.1000 | mV | - | -0.0300 | - | - | -0.0200 | transistors, core extracted |
| bank_gain_far | bank.gain_far | >= 3.880, <= 4.120 | V/V | - | 3.990 | - | - | 3.989 | transistors, core extracted |
| bank_comparator_kick | bank.kick_mv | <= 0.4000 | mV | - | 0.6212 | - | - | 0.7584 | transistors, core extracted |
| bank_idd_per_column | bank.idd_ua_per_column | <= 180.8 | uA | - | 89.42 | - | - | 117.2 | transistors, core extracted |
| bank_vout0_kick | bank.vout0_kick_mv | reported | mV | - | 2.676 | - | - | 3.137 | transistors, core extracted |
| bank_vdda_excursion | bank.vdda_pp_mv | reported | mV | - | 3.130 | - | - | 3.740 | transistors, core extracted |
| bank_vss_excursion | bank.vss_pp_mv | reported | mV | - | 5.057 | - | - | 6.229 | transistors, core extracted |
| bank_row_noise | bank_noise.row_noise_uv | <= 40.00 | uV rms | 25.09 | 24.50 | 21.94 | 26.42 | 29.23 | transistors, core extracted |
| bank_row_noise_cds | bank_noise.row_noise_cds_uv | reported | uV rms | 25.09 | 24.50 | 21.94 | 26.42 | 29.23 | transistors, core extracted |
| bank_own_noise | bank_noise.own_noise_uv | reported | uV rms | 283.4 | 299.4 | 259.2 | 275.2 | 315.6 | transistors, core extracted |
| ota_gain | ota.gain_db | >= 60.00 | dB | 70.33 | 69.28 | 70.70 | 70.70 | 68.30 | extracted layout (core alone) |
| caps_ratio | caps_ratio.ratio | >= 3.992, <= 4.008 | ratio | 3.996 | 3.997 | 3.997 | 3.996 | 3.996 | extracted layout (core alone) |
<!-- end of figures -->

The logic and flow rows stand in the tt column: the logic runs in Icarus, where no analog corner
bears on it, and each flow figure is the worse of the flow's own slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. "transistors, core extracted": cds_ota and
cds_caps from their drawn, C-extracted layout, every other cell from its schematic with
estimated wire loads; "extracted layout (core alone)": signoff/core.toml on the drawn cells.

## The model

model/col_model.sv is a real-number model of one channel (doc/model.md): pixel conversion, CDS
gain, untrimmed residual, trim step and half cell, input-referred noise (seeded) and settling
(time constant and slew). The `model` bench takes its parameters from block simulations at each
corner in the CI run (benches/model.py) and compares it with the transistors on a slow ramp.

<!-- model: generated by tools/datasheet.py -->
The model bench's figures at each corner (CI run of d57e9ac; runs build/signoff/colreadout/spec/model/CORNER): the parameters from block runs on transistors, then the agreement and the noise check.

| figure | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain | V/V | 3.991 | 3.991 | 3.991 | 3.991 | 3.990 |
| res_mv | mV | 0.2722 | 0.2726 | 0.2639 | 0.3014 | 0.2890 |
| step_mv | mV | 0.9861 | 0.9829 | 0.9832 | 0.9899 | 0.9895 |
| half_mv | mV | 0.4973 | 0.4950 | 0.4937 | 0.4966 | 0.5028 |
| noise_in_uv | uV rms | 283.5 | 299.4 | 259.1 | 275.7 | 316.8 |
| tau_ns | ns | 66.15 | 79.82 | 78.19 | 53.81 | 57.90 |
| slew_v_per_us | V/us | 13.59 | 11.56 | 10.80 | 16.48 | 16.53 |
| cg_uv_per_e | uV/e- | 27.28 | 24.77 | 25.08 | 30.06 | 29.05 |
| vcol_rst_v | V | 1.474 | 1.133 | 1.231 | 1.801 | 1.177 |
| transfer | - | 0.9654 | 0.9596 | 0.9658 | 0.9692 | 0.9637 |
| fd_drop_mv | mV | 8.041 | 8.877 | 7.290 | 7.552 | 8.873 |
| ramp_error_pct | % FS | 0.0130 | 0.0115 | 0.0128 | 0.0226 | 0.0193 |
| noise_ratio | - | 0.9893 | 0.9893 | 0.9893 | 0.9893 | 0.9893 |
<!-- end of model -->

Records made with the model (outside CI; each page names its run):

| record | make target | page |
|---|---|---|
| photon transfer: conversion gain, read noise | `make ptc` | doc/ptc.md |
| column fixed pattern after calibration | `make fpn` | doc/fpn.md |
| full linearity sweep, transfer curve | `make linearity` | doc/linearity.md |

## The controller's flow

col_bank, the bank's controller (the sequencer col_seq and 64 SARs col_sar), goes through the
kit's stock OpenROAD flow (sg13g2_stdcell) at 10 MHz by one script, flow/run.sh, and is timed
routed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate (doc/flow.md,
run R there; the CI run's `flow` bench repeats it: its rows are in the table above).

| figure | value |
|---|---|
| routed DRC, antenna, slew/cap/fanout and constraint violations | 0 |
| worst setup slack (slow / fast) | 78.2 / 79.1 ns |
| worst hold slack (slow / fast) | 0.54 / 0.19 ns |
| cells | 4,258 (882 flip-flops: 13 a SAR, 50 in the sequencer), 84,228 um2 of cells, die 411.1 x 411.1 um |
| power at 10 MHz (vectorless estimate, slow / fast) | 753 / 1,164 uW, 11.8 / 18.2 uW a column |

## Plots

| plot | what | made by |
|---|---|---|
| doc/transfer.png | CDS transfer curve (model, tt) | `make linearity` |
| doc/settle.png | OUT after a 300 mV column step (transistors, core extracted, tt) | `make plots` (model bench's stage run) |
| doc/noise.png | input-referred noise terms at each corner | `make plots` (CI run's noise bench logs) |
| doc/fpn.png | trimmed offset: model columns against the offset bench's samples (ff_cold) | `make fpn` |
| doc/ptc.png | photon transfer (model, tt) | `make ptc` |
| doc/layout.png | the drawn CDS core | `make layout-png` |

![transfer](transfer.png) ![settle](settle.png)

![noise](noise.png) ![fpn](fpn.png)

![ptc](ptc.png)

![layout](layout.png)
