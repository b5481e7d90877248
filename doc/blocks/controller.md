# Controller: col_ctrl (sequencer and 6-bit trim SAR)

rtl/col_ctrl.sv is the column's sequencer and the successive-approximation register of its 6-bit
trim DAC, in synthesisable SystemVerilog. After reset it calibrates the column once (auto-zero,
then a binary search of the trim code on the StrongARM latch's decisions) and holds the code; then
it reads one frame, light or dark, for each START. rtl/col_ctrl_cosim.sv wraps it for ngspice's
d_cosim, so every bench of the whole column runs this controller beside the transistors;
flow/run.sh takes rtl/col_ctrl.sv through the stock OpenROAD flow (doc/flow.md).

## Ports

| port | dir | width | function |
|---|---|---|---|
| CLK | in | 1 | the one clock, 10 MHz (100 ns a cycle) |
| RST_N | in | 1 | asynchronous reset, active low; its release is synchronised (below) |
| START | in | 1 | frame request, asynchronous; taken in idle after CAL_DONE |
| DARK | in | 1 | dark frame when START is taken, asynchronous |
| CMP | in | 1 | sa_latch decision, 1: OUT > VOUT0 |
| S1 | out | 1 | auto-zero switch OUT-X, 1 = closed |
| S2 | out | 1 | CFB-VOUT0, 1 = closed |
| S3 | out | 1 | CFB-OUT, 1 = closed |
| D | out | 6 | trim plate pattern, 1 = VTRIMH |
| H | out | 1 | half cell, 1 = VTRIMH |
| TX | out | 1 | pixel transfer gate |
| RSTB | out | 1 | pixel reset, active low |
| SEL | out | 1 | pixel row select (held at 1) |
| LATCH | out | 1 | sa_latch clock, 1 = evaluate |
| CAL_DONE | out | 1 | calibration finished since reset |
| CAL_SAT | out | 1 | final code 0 or 63 |
| VALID | out | 1 | OUT valid |
| CODE | out | 6 | held trim code (observation) |

| parameter | default | meaning |
|---|---|---|
| INT_CYCLES | 20 | integration time of a light frame in clock cycles (>= 1) |
| N_WAIT | 20 | cycles for the bias and OTA to come up before phase R (DR-5; >= 1) |

## Clock, reset and synchronisers

One clock, CLK. RST_N asserts asynchronously; its release goes through two flops, so every other
flop leaves reset on a clock edge. START and DARK come from outside the clock domain and each goes
through a two-flop synchroniser.

CMP has no synchroniser chain, and needs none: it is read only at the edge that closes the decide
cycle of a bit, and the latch was clocked (LATCH = 1) for the whole cycle before that one. The
StrongARM decides within ~20 ns of its clock edge and its SR latch holds the decision through the
reset phase, so CMP has been static for at least 180 ns when the flop that takes it (the code bit
itself) samples it. There is no transition near the sampling edge, hence no metastability window
to resolve, and one flop is enough.

Every output is registered, decoded from the next state, so the analog switches see no decode
glitches: an output changes at the clock edge on which its state begins.

## Sign chain

(Architecture, DR-1.) CMP = 1 means OUT > VOUT0; raising the code lowers OUT, so a trial bit is
kept when CMP = 1. The SAR truncates: the residual after the search is in [0, 1) LSB above VOUT0.
The half cell H, stepped to VTRIMH with the plates in frames only, removes half an LSB (DR-4).

## Calibration after reset release

| step | state | cycles | S1 S2 S3 | D, H | other outputs |
|---|---|---|---|---|---|
| reset synchroniser | (reset) | 2 | 1 1 0 | MID, 0 | RSTB 0 (pixel held at reset), SEL 1 |
| bias and OTA up | WAIT | N_WAIT (20) | 1 1 0 | MID, 0 | |
| phase R, auto-zero | PH_R | 10 | 1 1 0 | MID, 0 | |
| switch order, cycle 1 | SWITCH | 1 | 0 1 0 | MID, 0 | S1 opens |
| switch order, cycle 2 | SWITCH | 1 | 0 0 0 | code, 0 | S2 opens and the plates take the code (DR-7: one cycle after S1) |
| switch order, cycle 3 | SWITCH | 1 | 0 0 1 | code, 0 | S3 closes |
| phase A settle | SETTLE | 15 | 0 0 1 | MID, 0 | at mid code |
| SAR, 6 bits MSB first | SAR | 6 x 10 | 0 0 1 | trial code, 0 | per bit: trial bit set 1, settle 7, LATCH = 1 for 1, decide 1 (CMP read at its closing edge) |
| hold | HOLD | 2 | 0 0 1 | code, 0 | |
| break before make | BREAK | 1 | 0 0 0 | MID, 0 | CAL_DONE rises (CAL_SAT with it for code 0 or 63) |
| idle | IDLE | until START | 1 1 0 | MID, 0 | phase R, pixel held at reset |

From the reset release to CAL_DONE: 2 + 20 + 10 + 3 + 15 + 60 + 2 = 112 clock edges. The column
bench measures 111.27 cycles from RST_N's release to the code held at tt (row
calibration_cycles, limit 160; `signoff sim signoff/colreadout.toml column --corner tt --samples 0
--out /tmp/sty_rtl/before`, folder /tmp/sty_rtl/before/spec/column/tt); the release falls between
two clock edges, hence the fraction.

## Frame

START is taken in idle once CAL_DONE is high, two cycles after it rises (its synchroniser); DARK
is taken with it. START is a level: while it stays high, frames follow one another with one idle
cycle between them.

| step | state | light frame, cycles | dark frame, cycles | S1 S2 S3 | D, H | TX | RSTB (light) |
|---|---|---|---|---|---|---|---|
| shutter | SHUTTER | 2 | 2 | 1 1 0 | MID, 0 | 1 | 0 |
| integrate | INTEG | INT_CYCLES (20) | skipped | 1 1 0 | MID, 0 | 0 | 1 |
| pixel reset pulse | RSTP | 2 | 2 | 1 1 0 | MID, 0 | 0 | 0 |
| phase R, auto-zero | PH_R | 10 | 10 | 1 1 0 | MID, 0 | 0 | 1 |
| switch order | SWITCH | 3 | 3 | as in calibration | held code; H = 1 one cycle after S1 opens | 0 | 1 |
| transfer pulse | TX | 2 | 2 | 0 0 1 | held code, 1 | 1 (0 in a dark frame) | 1 |
| settle | SETTLE | 15 | 15 | 0 0 1 | held code, 1 | 0 | 1 |
| output valid | VALID | 2 | 2 | 0 0 1 | held code, 1 | 0 | 1 |
| break before make | BREAK | 1 | 1 | 0 0 0 | MID, 0 | 0 | 0 |
| total to idle | | 57 | 37 | | | | |

A dark frame keeps RSTB = 0 throughout, pulses TX only in the shutter (the pixel is held at reset)
and skips the integration, since a pixel held at reset integrates nothing: 20 cycles shorter.
VALID is high for the two cycles in which OUT is read.

## The d_cosim wrapper

rtl/col_ctrl_cosim.sv gives the controller one input vector and one output vector, so the XSPICE
instance lists plain digital nodes:

    din[4:0]   = {CMP, DARK, START, RST_N, CLK}            din[0] = CLK
    dout[22:0] = {CODE[5:0], VALID, CAL_SAT, CAL_DONE, LATCH, SEL, RSTB, TX, H, D[5:0], S3, S2, S1}

| dout bit | 0 | 1 | 2 | 3..8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17..22 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| signal | S1 | S2 | S3 | D0..D5 | H | TX | RSTB | SEL | LATCH | CAL_DONE | CAL_SAT | VALID | CODE0..CODE5 |

In the ngspice instance each vector is listed most significant bit first:

    a_ctrl [cmp dark start rst_n clk]
    + [code5 code4 code3 code2 code1 code0 valid cal_sat cal_done latch sel rstb tx h
    +  d5 d4 d3 d2 d1 d0 s3 s2 s1] ctrl_model

## Build

rtl/rtl.mk (included by the top Makefile; it also runs alone: `make -f rtl/rtl.mk
build/col_ctrl.vvp` from the project root) compiles the wrapper with `iverilog -g2012`, top
col_ctrl_cosim, into build/col_ctrl.vvp: the .vvp that the d_cosim model names in sim_args
(Icarus, simulation="ivlng"). ngspice's ivlng.so / ivlng.vpi, installed with ngspice, run it
through libvvp; plain iverilog output is all they need.

The benches that start from a stated, settled bias (offset, calsign) use build/col_ctrl_settled.vvp:
the same controller with N_WAIT = 1, a one-cycle wait before phase R, since their bias is up
before their clock starts.

## Measured

| figure | value | run |
|---|---|---|
| logic.checks, logic.failures (the controller under the channel model, tests/logic/logic_tb.sv) | 82, 0 | `python3 tests/logic/run.py all` (model parameters tests/cases/model/tt.args; build/logic) |
| logic.reset_edges, logic.reset_unknown (tests/logic/reset_tb.sv) | 800, 0 | the same run |
| routed DRC, antenna nets, slew/cap/fanout violators | 0, 0, 0 slow, 0 fast | `bash flow/run.sh` (build/flow) |
| setup slack | 78.5151 ns slow, 79.2971 ns fast | the same run (5 % derate; RC x1.11 slow, x0.89 fast) |
| hold slack | 0.5457 ns slow, 0.1879 ns fast | the same run |
| cell area; die | 7029 um2 (50 % of the core), 437 cells without 2018 fill; 155.78 x 155.78 um | the same run |
| power | 45.48 uW slow, 69.51 uW fast (10 MHz, OpenSTA's default activity) | the same run |
| cycles from reset release to the code held | 111.27 (limit 160) | `signoff sim signoff/colreadout.toml column --corner tt --samples 0 --out /tmp/sty_rtl/before` (/tmp/sty_rtl/before/spec/column/tt) |
