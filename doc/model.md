# The real-number model of the channel

`model/col_model.sv` is one column channel in SystemVerilog reals (Icarus, `-g2012`,
`timescale 1ns/1ps`): the pixel, the column, the CDS amplifier with its auto-zero, the trim
plates with the half cell, and the comparator. col_ctrl drives it pin for pin as it drives the
transistors, so the controller runs against it unchanged. You use it where a transistor run is too
long: the logic bench, photon-transfer and fixed-pattern records, and the agreement ramp of the
model bench.

## Equations

Pixel (charge in coulombs, q the electron charge):

    dQpd/dt = IPH                          at all times, Qpd <= fw_e q
    RSTB = 0:            Qfd = 0;  with TX = 1 also Qpd = 0      (hard reset, shutter)
    RSTB = 1, TX rises:  Qfd += transfer Qpd (Poisson in electrons when +shot=1);
                         the rest stays on PD (lag) until the next shutter

Column:

    VCOL -> vcol_rst_v - cg_vpc Qfd - fd_drop_v x    SEL = 1 (held at SEL = 0); VCOL_EXT when COL_EXT = 1

The pixel-driven column moves toward its level with col_tau_s and the slew col_slew_vps as OUT
does below (0 switches either off); a forced column (COL_EXT) follows VCOL_EXT at once.

x is 1 from a transfer (TX = 1 with RSTB = 1) to the next reset: a light frame with no light
still moves the column by fd_drop_v (FD relaxing after its reset pulse and TX's feedthrough,
RL-4: 13 mV at tt, 34 mV at ss_hot in the column bench of the first landing); a dark frame,
its pixel held at reset, does not.

CDS amplifier, by switch state:

    S1 closed (phase R)   OUT -> vx_v;  vcol_r follows VCOL
    S1 opens              vcol_r = VCOL;  n = noise_v N(0, 1), one draw a CDS cycle
    S3 closed (phase A)   OUT -> vout0_v + gain (vcol_r - VCOL + res_v + VOS
                                                  - step_v (code - 32) - half_v H + n)
    S1 and S3 open        OUT holds

with code = D read as a binary number (the plates follow D at once). OUT moves toward its target
in fixed steps dt_s (1 ns): each step moves it by e (1 - exp(-dt_s / tau_s)), e the distance to
the target, clipped to slew_vps dt_s. The exponential part is exact for any step; the slew limit
is exact to one step.

Comparator: on LATCH's rising edge, CMP = (OUT > vout0_v + cmp_os_v), shown t_cmp_s later and held
until the next rising edge (the SR latch holds through the reset phase). CMP starts at 0.

Sign chain (DR-1): raising the code lowers OUT, so the SAR keeps a trial bit when CMP = 1. With
a residual r = res_v + VOS the search ends at the largest code c with
r - step_v (c - 32) > cmp_os_v / gain (truncation); a frame's half cell then takes half a step
off, which rounds.

## Parameters

Each is a plusarg in SI units, read once at time 0; the model prints every value it uses as
`model: NAME = VALUE`. The default is the tt value. In CI the model bench (benches/model.py)
takes gain, res_v, step_v, half_v, noise_v, tau_s, slew_vps, vx_v, vout0_v, cg_vpc,
vcol_rst_v, transfer and fd_drop_v from block simulations of the transistors at the same corner (benches/model/stage.sp,
benches/noise.sp, benches/pixel.sp) and passes them as plusargs; the others keep their defaults; `tests/cases/model/tt.args` holds the tt values that the logic bench uses, each with its
source (the CI run's table in the README, or the design value of the cell).

| plusarg | unit | meaning | default | tt.args and its source |
|---|---|---|---|---|
| gain | V/V | CDS gain | 3.992 | 3.992: CDS gain row, tt |
| res_v | V | untrimmed dark residual at code 32, H = 0, input-referred | 1.4e-3 | 1.4e-3: offset before trim, tt (1.34..1.47 mV) |
| step_v | V | trim step a code, input-referred; raising the code lowers OUT | 1.0e-3 | 1.0e-3: cells/trim_dac.spice (Cu/Cf 0.2 V / 4) |
| half_v | V | half cell step (H = 1 lowers OUT), input-referred | 0.5e-3 | 0.5e-3: cells/trim_dac.spice |
| noise_v | V rms | input-referred temporal noise, one draw a CDS cycle; 0: none | 3.79e-4 | 3.79e-4: noise row, tt (an estimate from .noise) |
| tau_s | s | OUT settling time constant (the CDS loop) | 0.06e-6 | 0.06e-6: OUT's lag on the inl ramp, tt (below) |
| slew_vps | V/s | OUT slew limit | 5e6 | 5e6: OUT's first 100 ns in phase A on the same run |
| vx_v | V | OUT in phase R (OUT tied to the OTA input, VREF) | 1.5 | VREF pin |
| vout0_v | V | VOUT0 | 0.9 | VOUT0 pin |
| cg_vpc | V/C | column volts per coulomb on FD (~26 uV/e-) | 1.6e14 | design estimate |
| vcol_rst_v | V | column level with FD at reset | 1.7 | benches/inl.sp's dark level |
| fw_e | e- | full well (clip) | 1e9 | default |
| fd_drop_v | V | no-light column drop of a light frame | 0 | default (not in tt.args) |
| transfer | - | share of the photodiode's charge that a transfer moves; the rest stays on PD (lag) until the shutter | 1 | default (not in tt.args) |
| col_tau_s | s | column line time constant (pixel SF on 2 pF); 0: none | 0.135e-6 | 0.135e-6: with tau_s, the settling row at tt (below) |
| col_slew_vps | V/s | column slew (sink current / line capacitance); 0: none | 5e6 | 5e6: 10 uA into 2 pF |
| shot | 0/1 | Poisson transfer (normal above a mean of 30 e-) | 0 | 0 |
| cmp_os_v | V | comparator offset at OUT | 0 | 0 |
| t_cmp_s | s | decision delay after LATCH rises | 16.4e-9 | 16.4e-9: latch decision, tt |
| dt_s | s | internal step | 1e-9 | default |
| seed | - | seed of every draw (column ID adds 7919 ID) | 1 | 1 |
| res_sd_v | V | column mismatch: res_v + res_sd_v N(0, 1), drawn once from the column's seed | 0 | 0 (not in tt.args) |
| step_sd | - | column mismatch: step_v and half_v x (1 + step_sd N(0, 1)), one trim unit | 0 | 0 (not in tt.args) |
| cmp_sd_v | V | column mismatch: cmp_os_v + cmp_sd_v N(0, 1) at OUT | 0 | 0 (not in tt.args) |

The three mismatch draws are made at time 0, in that order, each only when its spread is above
0, so a run without them draws exactly as before. Each column's draws come from its own seed
(seed + 7919 ID), so the columns of a bank differ and a rerun repeats them.

The transistors are silent in transient, so an agreement ramp runs the model with `+noise_v=0`
and every other parameter unchanged (RV-4); the noise is checked apart (noise harness below).

Which time constant the ramp needs: on a forced column ramp OUT lags its target by tau_s times
its slope, which a fit of OUT against the column takes as an offset. The settle row's 1.00 us to
0.1 % (tt) holds the column's own settling through the pixel's follower as well; taken alone as
tau_s (1.00 us / ln 1000 = 0.145 us) it puts OUT 8.7 mV behind on inl.sp's 60 mV/us ramp. The
transistors lag 59.6 ns (3.6 mV): run `signoff sim signoff/colreadout.toml inl --corner tt`
(core extracted; its inl_data.txt): the dark level before the ramp 0.89915 V at 2.0 us, the line
through OUT over 5..21 us 59.87 mV/us and 0.89558 V at 2.0 us. The model run on that run's own
column (ramp.vvp, +pwl from inl_data.txt, gain 3.9911, noise off, res_v 0.287 mV from the same
dark level) differs from OUT over 2.3..22 us by at most 0.32 mV (0.026 % of 1.2 V) with
tau_s = 60 ns, and by 5.4 mV (0.45 %) with 0.145 us, nearly the whole 0.5 % of
model_agreement. So take tau_s from the CDS loop alone (the ramp's lag), res_v from the dark
level of the same rig (here 0.29 mV, against 1.3-1.5 mV for the whole column's untrimmed offset),
and put the rest of the settle row into col_tau_s and col_slew_vps: with tau_s 60 ns and 5 V/us
for both slews, col_tau_s = 0.135 us gives frame.vvp's settle_us 1.004 us against the row's
1.00 us. tests/cases/model/tt.args holds those values.

## What the model leaves out

OUT is not clipped to the OTA's swing (keep frames inside 0.9-2.1 V: a 1 nA photocurrent with the
default integration gives 3.26 V); switch charge injection and the comparator's own offset stand
only as the fixed res_v and cmp_os_v; the trim charge stored as S1 opens (DR-7) and the
StrongARM's kick at OUT are not modelled; the noise is one white draw a CDS cycle; the pixel has
no lag and no leakage beyond fd_drop_v.

## Harnesses

Build them with `make model` (build/model/; the same iverilog as rtl/rtl.mk), then run with vvp:

- `model/ramp_tb.sv` (build/model/ramp.vvp): one CDS cycle in benches/inl.sp's order (S1 opens
  at 1.0 us, S2 and the half cell at 1.1 us, S3 closes at 1.2 us), then the column forced along a
  PWL: `+pwl=FILE` (lines `t v`, seconds and volts; default inl.sp's 1.7 V to 1.4 V over
  2..22 us), `+t_s1_s +t_s2_s +t_h_s +t_s3_s +code +t_end_s +dt_out_s`. With `+out=FILE` it
  writes lines `t vcol vout`; without, it prints `model t=... vcol=... vout=...`. An unreadable
  or garbled PWL file stops it with a non-zero exit.

      vvp -n build/model/ramp.vvp +noise_v=0 +gain=3.992 +out=ramp.txt

- `model/noise_tb.sv` (build/model/noise.vvp): `+cycles` (1000) dark CDS cycles on a flat column,
  OUT sampled at the end of each phase A; prints `model.noise_out_uv` (rms about the mean, at
  OUT) and `model.noise_expect_uv` (gain x noise_v). With 1000 cycles the rms itself is known to
  about 2.2 % (1/sqrt(2N)); with the defaults it reads 1497 uV against 1513 expected (-1.1 %,
  seed 1) in 6 s.
- `model/bank_tb.sv` (build/model/bank.vvp, NB = 64): NB models under one col_bank, one
  bias and one set of references (every plusarg shared), each with its own draws (ID 0..NB-1;
  `+res_sd_v`, `+step_sd`, `+cmp_sd_v` above), and a row noise, one draw a read (each falling
  edge of S1: the calibration's and every frame's), rms `+row_noise_v`, added to every column's
  input through VOS. After the calibration it reads `+reads` (16) dark frames back to back and
  prints each column's code, CAL_SAT and draws, each read's row draw and the NB outputs at VALID,
  then `bank.fpn_uv` (rms over columns of each column's mean dark output over the reads,
  input-referred), `bank.banding_uv` (rms over reads of the row mean, input-referred) and
  `bank.mean_uv`. The calibration's own row draw is in every column's code alike: it moves the
  mean dark level, neither the fixed pattern nor the banding. sweeps/bank.py (`make fpn-bank`,
  outside CI) runs it with a model bench run's model.args and the spreads given, reads every line,
  works both figures out again from the outputs and stops if they differ from the harness's;
  tests/test_bank.py checks the reading and, on a 3-column build, that a row noise lands wholly
  in the banding and a column mismatch in the fixed pattern. 64 columns and 16 reads take 56 s.

  | figure (one run, 64 columns, 16 dark reads) | value |
  |---|---|
  | codes; CAL_SAT | 32 to 34; 0 |
  | fixed pattern, rms over columns, input-referred | 633.0 uV (the read noise left in a 16-read mean: 94.8 uV) |
  | banding, rms over reads of the row mean | 138.5 uV (row noise 100 uV with the columns' own noise averaged: 110.7 uV expected; 16 reads know an rms to about 18 %) |
  | mean dark level; farthest column | -42.0 uV; column 38 at +1197.3 uV |

  Run: `python3 sweeps/bank.py --args A --reads 16 --res-sd-mv 0.039 --step-sd-pct 1
  --cmp-sd-mv 0.80 --row-noise-uv 100` (seed 1), A being tests/cases/model/tt.args without its
  comments; the spreads are make fpn-bank's defaults (the Makefile names their sources; the trim
  step's spread and the row noise are assumed).

  `make fpn-bank MCORNER=tt` on a clean clone of revision 3bb699c (/tmp/fb2: the model bench at
  tt, then the harness with the row noise of bank_noise at tt, 25.1 uV; 153 CPU-s):

  | figure (64 columns, 16 dark reads, seed 1) | value |
  |---|---|
  | codes; CAL_SAT | 31 to 33; 0 |
  | fixed pattern, rms over columns, input-referred | 511.3 uV (the read noise left in a 16-read mean: 70.9 uV) |
  | banding, rms over reads of the row mean | 53.8 uV (row noise 25.1 uV with the columns' own noise averaged: 43.4 uV expected) |
  | mean dark level; farthest column | +10.2 uV; column 50 at -1327.0 uV |

  The banding left by the bank's row noise is about a tenth of the fixed pattern; the fixed
  pattern is the comparators' offset (0.80 mV sigma) through the search's rounding. Against the
  bank bench at tt (doc/bank.md, make bank): see there.
- `model/col_channel.sv` wires col_ctrl to the model; `model/frame_tb.sv` (build/model/frame.vvp)
  runs it from reset: calibration, then `+frames` frames at `+iph_a` (every `+dark_every`-th
  dark), printing the held code, OUT at each VALID and settle_us, the time from the transfer's
  start until OUT stays within 1.2 mV of that level (settle.sp's measure; 1.004 us with the
  defaults). A calibration and two frames take 0.1 s.

## The logic bench and the reset test

`make logic` (or `python3 tests/logic/run.py all`) builds and runs both in Icarus:

- `tests/logic/logic_tb.sv`: col_ctrl around the model with `tests/cases/model/tt.args`, and
  beside it, on the same inputs, col_bank (NB = 4) around four models with residuals -20.5,
  -5.5, +3.5 and +25.5 mV and both d_cosim wrappers (doc/blocks/controller.md lists the bank's
  checks).
  Calibration from +5.5, -7.5 and 0 mV and next to both ends (-30.5, +30.5 mV: codes 1 and 62,
  CAL_SAT = 0), ending at code 0 and 63 (-40, +40 mV: CAL_SAT = 1), each against the expected code
  +-1 for the residual alone and exactly for the residual plus that search's noise draw (read
  from the model), CAL_SAT from the latter, CAL_DONE 111 cycles after the release and six LATCH pulses on their cycles; RST_N
  asserted mid-search (outputs at their reset values, CAL_DONE low, the search restarts and ends
  on the code that the same rule gives for its own draw); RST_N after CAL_DONE
  clears it; START and DARK before CAL_DONE (no TX, no VALID, not remembered); a light, a dark, a
  light and a dark frame under light (VALID 56 / 36 cycles after START's first edge, 2 cycles
  wide; the switch order, S2, the plates and H one cycle after S1 opens and S3 one more; TX and
  RSTB pulses; OUT within 1 mV of the model's expected level); three frames back to back (58
  cycles apart, then none); BFAST 1 in reset and falling 21 cycles after the first edge after
  the release, 0 in every frame. 122 checks; all pass with tt.args (seed 1) and with each of
  seeds 1-100 (the noise on: every expectation that the noise can move uses the model's draw;
  logic_tb.vvp run with +seed=N ahead of tt.args).
  One line a check, then `logic.failures`. A check that fails stays in and is listed in the
  bench's header.
- `tests/logic/reset_tb.sv`: col_ctrl and col_bank (NB = 4), RST_N low from t = 0 with START,
  DARK and CMP unknown, then known; from two cycles after the release, every output bit (BFAST
  included) on every clock edge for 400 cycles
  (calibration, a light and a dark frame, frames back to back); prints `logic.reset_unknown`.

signoff runs both as the command bench `logic` (signoff/colreadout.toml): its rows read
logic.failures and logic.reset_unknown, figures of one bench, so one command prints both, as
`failures = N` and `reset_unknown = N`. The runner exits non-zero when Icarus fails to compile or
run, or when a count line is missing, repeated or garbled (tests/test_logic_run.py). The planted
fault `sar_keeps_bit_on_low_cmp` (tests/faults/, on rtl/col_sar.sv) keeps each trial bit on
CMP = 0; the bench counts 34 failures under it (23 before the bank's checks).

Other slips of col_ctrl tried on copies before its split into col_seq and col_sar (not kept as
faults), failures counted by the 82-check bench of then: the half cell stepping in the search 3;
CAL_SAT at 63 only 1; TX in a dark frame's transfer 2; RSTB released in a dark frame 2; the plates
stepping as S1 opens (DR-7) 4; S3 closing a cycle early 4; LATCH in the decide cycle 7; VALID 3
cycles 5; settle 14 cycles 21; integration one cycle short 8; the next trial bit not set 11. Not
seen, and equivalent at the outputs: START taken in idle without the CAL_DONE flag (idle is reached
only after calibration), and the DARK flag left out of the reset (set whenever a frame is taken).

## Failures met (cause and fix)

- The bench's rows read nothing at first: lines `logic.failures = N` are not figures to signoff,
  which names a command bench's figures BENCH.NAME from lines `NAME = N`. Fix: the runner prints
  `failures = N` and `reset_unknown = N` once it has read the benches' own lines; both rows name
  the bench `logic`, so the reset test runs in the same command, with no bench of its own.
- First run of the logic bench, 2 of 56 checks failed on the bench's own slips: a code compared
  with `expected - 1` as an unsigned 6-bit value (code 0 against -1 read as false), and the restart
  check expecting S3 open for 50 cycles after the release (S3 closes at ~34). Fixed in the bench;
  col_ctrl unchanged.
- A first cut of the model stepped through automatic tasks and functions: 3.6 us of CPU a 1 ns
  step in vvp. With the step written in one always block and its constants computed once: about
  2.1 us a step (a calibration and two frames in 0.1 s; 1000 noise cycles in 6 s).
- tau_s first taken from the settling row (1.00 us to 0.1 % = 6.9 tau: 0.145 us) left the model
  5.4 mV (0.45 % FS) off the transistors' tt ramp: that row holds the column's settling through
  the pixel's follower, which a forced ramp does not have, and the CDS loop alone lags 60 ns.
  Fix: tau_s from the ramp's lag, and a column pole (col_tau_s, col_slew_vps) for the rest.
- Run over seeds 2-40, the bench failed 1-3 checks in most: a restarted search compared with the
  clean one's code, and CAL_SAT next to the ends, while the noise (379 uV, 0.38 of a code) moves
  the code of a residual 0.5 mV from a step in ~19 % of draws. Seed 1 passed by its draw. Fix:
  each check that the noise can move compares with the code for the residual plus that search's
  own draw, read from the model; the +-1 check on the residual alone stays (off by two needs
  4 sigma). Seeds 1-100 pass.
