# Controller: col_seq, col_sar, col_ctrl, col_bank

The controller is synthesisable SystemVerilog in four modules. After reset it calibrates each
column once (auto-zero, then a binary search of the trim code on the StrongARM latch's decisions)
and holds the codes; then it reads one frame, light or dark, for each START.

| module | file | what it is |
|---|---|---|
| col_seq | rtl/col_seq.sv | the sequencer: synchronisers, counters, state machine, switch order, pixel lines, LATCH, VALID, CAL_DONE, BFAST, and the strobes that drive the SARs |
| col_sar | rtl/col_sar.sv | one column's 6-bit trim SAR register: CMP in, D, CODE and CAL_SAT out |
| col_ctrl | rtl/col_ctrl.sv | one column: col_seq and one col_sar (the whole-column benches' controller) |
| col_bank | rtl/col_bank.sv | a bank: one col_seq and NB col_sar on one set of global lines |

rtl/col_ctrl_cosim.sv and rtl/col_bank_cosim.sv wrap col_ctrl and col_bank for ngspice's
d_cosim. flow/run.sh takes col_bank with NB = 64 through the stock OpenROAD flow (doc/flow.md).

## Ports

col_seq:

| port | dir | width | function |
|---|---|---|---|
| CLK | in | 1 | the one clock, 10 MHz (100 ns a cycle) |
| RST_N | in | 1 | asynchronous reset, active low; its release is synchronised (below) |
| START | in | 1 | frame request, asynchronous; taken in idle after CAL_DONE |
| DARK | in | 1 | dark frame when START is taken, asynchronous |
| S1, S2, S3 | out | 1 each | auto-zero switch OUT-X; CFB-VOUT0; CFB-OUT; 1 = closed |
| H | out | 1 | half cells, 1 = VTRIMH |
| TX, RSTB, SEL | out | 1 each | pixel transfer gate; pixel reset, active low; row select (held at 1) |
| LATCH | out | 1 | sa_latch clocks, 1 = evaluate |
| BFAST | out | 1 | bias filter bypass, 1 = closed (fast) |
| CAL_DONE | out | 1 | calibration finished since reset |
| VALID | out | 1 | OUT valid |
| SAR_RST_N | out | 1 | the synchronised reset, to every col_sar |
| SAR_LOAD | out | 1 | the SARs' code takes the mid pattern at the next edge (end of the calibration's settle) |
| SAR_TAKE | out | 6 | bit i takes CMP at the next edge (the decide cycle of bit i) |
| SAR_SET | out | 6 | bit i is set at the next edge: the next trial bit |
| SAR_PLATES | out | 1 | D takes the code at the next edge, else the mid pattern |
| SAR_DONE | out | 1 | CAL_DONE after the next edge (CAL_SAT is registered with it) |

The SAR strobes are decoded from the sequencer's registered state, so they are settled long
before the edge that takes them; the bit decoder is shared by all columns.

col_sar:

| port | dir | width | function |
|---|---|---|---|
| CLK | in | 1 | the clock |
| RST_N | in | 1 | col_seq's SAR_RST_N |
| CMP | in | 1 | this column's sa_latch decision, 1: OUT > VOUT0 |
| LOAD, TAKE, SET, PLATES, DONE | in | 1, 6, 6, 1, 1 | col_seq's SAR_* strobes |
| D | out | 6 | trim plate pattern, 1 = VTRIMH: the code while the plates take it, else 100000 |
| CODE | out | 6 | held trim code (observation) |
| CAL_SAT | out | 1 | final code 0 or 63 |

col_ctrl: the ports of col_seq without the SAR strobes, plus CMP in and D, CODE, CAL_SAT out
(as col_sar's): CLK, RST_N, START, DARK, CMP; S1, S2, S3, D[5:0], H, TX, RSTB, SEL, LATCH, BFAST,
CAL_DONE, CAL_SAT, VALID, CODE[5:0].

col_bank:

| port | dir | width | function |
|---|---|---|---|
| CLK, RST_N, START, DARK | in | 1 each | as col_seq's |
| CMP | in | NB | CMP[k]: column k's decision |
| S1 S2 S3 H TX RSTB SEL LATCH BFAST CAL_DONE VALID | out | 1 each | the global lines, as col_seq's |
| D | out | 6 NB | column k's plates in bits 6k+5..6k |
| CODE | out | 6 NB | column k's held code in bits 6k+5..6k |
| CAL_SAT | out | NB | CAL_SAT[k]: column k's final code 0 or 63 |

| parameter | default | modules | meaning |
|---|---|---|---|
| INT_CYCLES | 20 | col_seq, col_ctrl, col_bank | integration time of a light frame in clock cycles (>= 1) |
| N_WAIT | 20 | col_seq, col_ctrl, col_bank | cycles for the bias and OTA to come up before phase R (DR-5; >= 1) |
| NB | 64 | col_bank, col_bank_cosim | columns (the d_cosim wrapper: 1 to 18) |

## Clock, reset and synchronisers

One clock, CLK. RST_N asserts asynchronously; its release goes through two flops, so every other
flop, each SAR's included (SAR_RST_N), leaves reset on a clock edge. START and DARK come from
outside the clock domain and each goes through a two-flop synchroniser.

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

| step | state | cycles | S1 S2 S3 | D, H | BFAST | other outputs |
|---|---|---|---|---|---|---|
| reset synchroniser | (reset) | 2 | 1 1 0 | MID, 0 | 1 | RSTB 0 (pixel held at reset), SEL 1 |
| bias and OTA up | WAIT | N_WAIT (20) | 1 1 0 | MID, 0 | 1 | |
| phase R, auto-zero | PH_R | 10 | 1 1 0 | MID, 0 | 0 | |
| switch order, cycle 1 | SWITCH | 1 | 0 1 0 | MID, 0 | 0 | S1 opens |
| switch order, cycle 2 | SWITCH | 1 | 0 0 0 | code, 0 | 0 | S2 opens and the plates take the code (DR-7: one cycle after S1) |
| switch order, cycle 3 | SWITCH | 1 | 0 0 1 | code, 0 | 0 | S3 closes |
| phase A settle | SETTLE | 15 | 0 0 1 | MID, 0 | 0 | at mid code |
| SAR, 6 bits MSB first | SAR | 6 x 10 | 0 0 1 | trial code, 0 | 0 | per bit: trial bit set 1, settle 7, LATCH = 1 for 1, decide 1 (CMP read at its closing edge) |
| hold | HOLD | 2 | 0 0 1 | code, 0 | 0 | |
| break before make | BREAK | 1 | 0 0 0 | MID, 0 | 0 | CAL_DONE rises (CAL_SAT with it for code 0 or 63) |
| idle | IDLE | until START | 1 1 0 | MID, 0 | 0 | phase R, pixel held at reset |

From the reset release to CAL_DONE: 2 + 20 + 10 + 3 + 15 + 60 + 2 = 112 clock edges. The column
bench measures 111.27 cycles from RST_N's release to the code held at tt (row
calibration_cycles, limit 160; `signoff sim signoff/colreadout.toml column --corner tt --samples 0
--out /tmp/sty_rtl/before`, folder /tmp/sty_rtl/before/spec/column/tt, with the controller before
the split); the release falls between two clock edges, hence the fraction.

BFAST, the bank bias filter's bypass, is 1 while RST_N is low (asynchronously, with the other
outputs' reset values), through the synchroniser and through WAIT, and falls on the edge that
begins phase R: the 22nd edge after the release (2 + N_WAIT), 2.15 us after a release half a
cycle before an edge. It stays 0 from then on, in idle and in every frame, until the next reset.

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

## The d_cosim wrappers

Each wrapper gives its controller one input vector and one output vector, so the XSPICE instance
lists plain digital nodes, most significant bit first.

col_ctrl_cosim (build/col_ctrl.vvp, build/col_ctrl_settled.vvp):

    din[4:0]   = {CMP, DARK, START, RST_N, CLK}            din[0] = CLK
    dout[23:0] = {BFAST, CODE[5:0], VALID, CAL_SAT, CAL_DONE, LATCH, SEL, RSTB, TX, H, D[5:0], S3, S2, S1}

| dout bit | 0 | 1 | 2 | 3..8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17..22 | 23 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| signal | S1 | S2 | S3 | D0..D5 | H | TX | RSTB | SEL | LATCH | CAL_DONE | CAL_SAT | VALID | CODE0..CODE5 | BFAST |

    a_ctrl [cmp dark start rst_n clk]
    + [bfast code5 code4 code3 code2 code1 code0 valid cal_sat cal_done latch sel rstb tx h
    +  d5 d4 d3 d2 d1 d0 s3 s2 s1] ctrl_model

col_bank_cosim (build/col_bank4.vvp: NB = 4, N_WAIT = 20):

    din[NB+3:0]     = {CMP[NB-1:0], DARK, START, RST_N, CLK}        din[0] = CLK, din[4+k] = CMP[k]
    dout[13NB+10:0] = {CODE[NB-1] .. CODE[0] (6 bits each, CODE5 first), CAL_SAT[NB-1:0],
                       BFAST, VALID, CAL_DONE, LATCH, SEL, RSTB, TX, H, S3, S2, S1,
                       D[NB-1] .. D[0] (6 bits each, D5 first)}

| dout bits | 6k..6k+5 | 6NB | 6NB+1 | 6NB+2 | 6NB+3 | 6NB+4 | 6NB+5 | 6NB+6 | 6NB+7 | 6NB+8 | 6NB+9 | 6NB+10 | 6NB+11+k | 7NB+11+6k..+5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| signal | D of column k | S1 | S2 | S3 | H | TX | RSTB | SEL | LATCH | CAL_DONE | VALID | BFAST | CAL_SAT[k] | CODE of column k |

With NB = 4 that is 8 inputs and 63 outputs (D 0..23, S1 24, BFAST 34, CAL_SAT 35..38, CODE
39..62):

    a_bank [cmp3 cmp2 cmp1 cmp0 dark start rst_n clk]
    + [c3_5 c3_4 c3_3 c3_2 c3_1 c3_0  c2_5 .. c2_0  c1_5 .. c1_0  c0_5 .. c0_0
    +  sat3 sat2 sat1 sat0 bfast valid cal_done latch sel rstb tx h s3 s2 s1
    +  d3_5 .. d3_0  d2_5 .. d2_0  d1_5 .. d1_0  d0_5 .. d0_0] bank_model

ngspice's Icarus bridge (ivlng) carries each Verilog port as one 32-bit word: a wider port
loses its upper bits without an error. col_bank_cosim therefore has dout as eight output ports,
dout7 first, each a run of consecutive bits of the vector above from its MSB down; d_cosim lists
the ports' bits in port order, most significant first, so the instance's node list is the one
vector above. That holds NB to 1..18 (the wrapper stops with $fatal outside it). A node count
that differs from the vector's width draws only a warning ("mismatched XSPICE/co-simulator
output counts") and shifts every bit: the column rig must list 24 outputs now.

## Build

rtl/rtl.mk (included by the top Makefile; it also runs alone: `make -f rtl/rtl.mk
build/col_ctrl.vvp` from the project root) compiles the wrappers with `iverilog -g2012`:
build/col_ctrl.vvp (col_ctrl_cosim), build/col_ctrl_settled.vvp (the same with N_WAIT = 1, for
the benches that start from a settled bias: offset, calsign) and build/col_bank4.vvp
(col_bank_cosim, NB = 4). The d_cosim model names the .vvp in sim_args (Icarus,
simulation="ivlng"); ngspice's ivlng.so / ivlng.vpi run it through libvvp.

## The logic bench and the reset test

`python3 tests/logic/run.py all` (`make logic`; signoff's command bench `logic`) runs both in
Icarus. tests/logic/logic_tb.sv runs col_ctrl around the channel model (doc/model.md lists its
cases) and beside it, on the same CLK, RST_N, START, DARK and light, col_bank with NB = 4 around
four model columns (residuals -20.5, -5.5, +3.5 and +25.5 mV, mid-code; each column its own noise
draws) and both d_cosim wrappers. On top of col_ctrl's own checks:

| check | what it checks |
|---|---|
| NAME_bfast, each calibration (7) | BFAST 1 at the release, falling 2150 ns after it, no rise since |
| NAME_bfast, each single frame (5) | BFAST 0 at the frame's end, no rise since the release |
| NAME_bank, each calibration (10) | each column's code equal to the code for its residual plus its own noise draw, and within +-1 of the code for the residual alone; CAL_SAT by the same rule; CAL_DONE |
| NAME_bank_out, each frame (8) | each column's OUT at VALID within 1 mV of the model's level for its own residual, code and draw |
| bank_ends, bank_ends_exact | columns 0 and 3 at -40 and +40 mV: codes 0 and 63, CAL_SAT 1001 |
| bank_globals | on every clock edge and reset change, sampled 1 ns after: the bank's S1 S2 S3 H TX RSTB SEL LATCH VALID CAL_DONE BFAST equal col_ctrl's |
| bank_columns | on the same samples: column k's D, CODE and CAL_SAT equal those of a col_ctrl driven by column k's CMP |
| cosim_packing | on the same samples: each wrapper's output vector equals its packing (the tables above), built bit by bit in the bench |

tests/logic/reset_tb.sv checks every output bit of col_ctrl (24, BFAST included) and of col_bank
with NB = 4 (63) for X or Z on both clock edges for 400 cycles after the release, the inputs
unknown for the first 2 us of reset.

## Measured

| figure | value | run |
|---|---|---|
| logic.checks, logic.failures (col_ctrl, col_bank with NB = 4 and both wrappers under the channel model, tests/logic/logic_tb.sv) | 122, 0 | `python3 tests/logic/run.py all` (model parameters tests/cases/model/tt.args; build/logic), and `signoff sim signoff/colreadout.toml logic --out /tmp/wl/logic` (12.2 CPU-s for both benches) |
| the same bench at seeds 1-100 | 122, 0 at each | build/logic/logic_tb.vvp with +seed=N ahead of tt.args's plusargs |
| logic.reset_edges, logic.reset_unknown (col_ctrl and col_bank, tests/logic/reset_tb.sv) | 800, 0 | the same run |
| the planted fault sar_keeps_bit_on_low_cmp (tests/faults/, on rtl/col_sar.sv) | logic.failures 34 | `patch -p1` on a copy of the tree (/tmp/wl/fault), then the same command |
| slips tried on copies (not kept as faults) | logic.failures 7 for BFAST falling a cycle late, 5 for BFAST high again in idle, 12 for the bank's CMP[k] wired to column k+1's SAR | the same command on a copy (/tmp/wl/mut) |
| col_ctrl against the col_ctrl of revision c24355c (before the split) | equivalent: every output, 800,178 samples a run, 0 differences in four runs (N_WAIT, INT_CYCLES 20/20, 1/20, 1/1, 3/7; random CMP, START, DARK and resets, 80 calibrations each) and one with 1,195 calibrations (31 saturating); Yosys equiv_make / equiv_simple / equiv_induct (resets made synchronous), 61 of 61 equivalence cells proven | a lockstep bench of the two in Icarus and a Yosys script, in /tmp/wl/eq (not kept in the tree) |
| build/col_bank4.vvp through ngspice d_cosim (the node list above, CMP 1 0 1 0, RST_N released at 1 us) | BFAST falls at 3.15 us, S1 at 4.15, S3 closes at 4.35, first LATCH at 6.75, CAL_DONE at 12.15 us; codes 63, 0, 63, 0, CAL_SAT 1111 | `ngspice -b` on a deck in /tmp/wl/cosim (not kept) |
| cycles from reset release to the code held | 111.27 (limit 160) | the column bench before the split (above) |

The routed figures of col_bank (NB = 64) are in doc/flow.md.
