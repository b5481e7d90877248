# Design notes: the bank (cells/bank.spice, column, line_drv, col_refs)

This document tells you how 64 columns share one bias, one set of references and one driver for
each global line, and why the shared parts have their sizes. The bias (col_bias and bias_filt)
has its own document, doc/blocks/bias-bank.md; the bank bench and its record are doc/bank.md.

## What is shared and what is not

| part | per | cell | contents |
|---|---|---|---|
| bias | bank | col_bias, bias_filt | the beta-multiplier core; the VBN driver with its 1 kHz filter and start-up bypass; VBP, VBNC, VBPC drivers |
| references | bank | col_refs | 10 pF MIM on each of VREF, VOUT0, VTRIML, VTRIMH and VRST (the pins' 1 kOhm source outside) |
| global lines | bank | bank_shared: kit sg13g2_buf_1, lvl_shift, line_drv | S1, S1B, S2, S2B, S3, S3B, H, HB, TX, RSTB, SEL at VDDA; LATCH at VDDD (sg13g2_buf_4, then sg13g2_buf_16); BFAST to bias_filt's bypass (BF, BFB) |
| column | column | column | pixel, col_sink, cds_caps, cds_ota, cds_sw, trim_dac, latch_pre, sa_latch, 1 pF on VOUT0 at the comparator, and the code path: 6 kit sg13g2_buf_1 and 6 lvl_shift for D0..D5 |
| controller | bank | col_bank (rtl/) | col_seq (one sequencer) and one col_sar a column (doc/blocks/controller.md) |

`bank_shared` holds everything a bank has once; `bank1` is a bank of one column (bank_shared and
one `column`), which the single-column benches (column, offset, calsign) place. A bank of NB
columns is bank_shared and NB columns on the buses; the bank bench (benches/bank.sp) places four
real columns and a stand-in for the other 60 on a bus with its resistance per segment
(benches/rig/bank_rig.py).

## The column's ports

| port | level | from |
|---|---|---|
| VDDA, VDDD, VSS | supplies | the bank's buses |
| VDDC, VSSC | the comparators' supply and ground | their own buses (below) |
| VREF, VOUT0, VTRIML, VTRIMH, VRST | references | col_refs, along the bank |
| VBN, VBNC, VBP, VBPC | bias | bias_filt, along the bank |
| S1, S1B, S2, S2B, S3, S3B, H, HB, TX, RSTB, SEL | 0..VDDA | the bank's line drivers |
| LATCH | 0..VDDD | the bank's LATCH driver; sa_latch shifts it to VDDA inside, as before |
| D0_L..D5_L | 0..VDDD | the column's SAR (col_sar) |
| PD, COL, X, OUT, CMP | | the photodiode (bench), the column line, the summing node, the CDS output, the comparator's decision |

H is global: the half cell steps with the plates in frames, the same in every column. The code
lines D0..D5 are a column's own; each keeps its kit buffer and level shifter in the column.

## line_drv: one inverter for 64 loads

A global line carries 64 columns' gates and ~3.8 mm of wire. Per column (gate area from the
cells, ~4.6 fF/um2 of thick oxide plus overlap; 12 fF of wire a 60 um pitch): S1 ~17 fF, S1B,
S2, S2B, H, HB ~15 fF, TX and RSTB ~13 fF, S3B ~22 fF, SEL ~35 fF; so 0.8-2.2 pF a line, with
~340 ohm of Metal3 (1 um) along it.

| device | size | why |
|---|---|---|
| XN1 | nMOS 16u/0.45u, 4 fingers | 16x the shifter's output nMOS: a 2.2 pF line in ~2 ns at ss, 3.0 V |
| XP1 | pMOS 32u/0.45u, 8 fingers | twice the nMOS for the pMOS's mobility |

It is one inverting stage driven by the shifter's complementary output (OUTB drives the line
that OUT would), so each line costs one shifter and two devices. A first cut with two stages
(4u/8u, then 16u/32u) took 35 % more CPU in the column bench (158 against 117 CPU-s over its
first 19 us, /tmp/prof V0 against B; 22,613 against 19,798 Newton iterations) for an edge
the single stage also meets; the one-stage driver took 154 CPU-s and 21,792 iterations (V4).

LATCH stays at VDDD because sa_latch shifts its clock inside with the fast side's timing
(doc/blocks/latch-logic.md); a kit sg13g2_buf_4 then sg13g2_buf_16 drive the 64 sa_latch clock
inputs (an sg13g2_inv_1 and an 8u/0.45u nMOS gate each, ~25 fF, plus the wire).

## col_refs

The five reference decouplers that each column held (five 10 pF MIM squares of 82 um, six times
the drawn core's area) are held once per bank. Their 1 kOhm source resistance and 10 pF set the
references' noise, which is common to the bank's columns: bank_noise's row noise is now the
references' (doc/blocks/bias-bank.md), 21.9-29.2 uV against the 40 uV row.

## The comparators on their own supply: VDDC and VSSC

The 64 comparators decide on one LATCH edge. Each StrongARM draws a 1.75 mA peak and 7.6-7.8 pC
a decision at ff_hot (doc/bank.md, Stand-ins), 105 mA and ~490 pC a bank. On the shared VDDA and
VSS that moved the far column's VDDA by 70 mV and VSS by 46 mV peak to peak, and each column's
line by 0.37 mV over the search (doc/design-notes.md, Bank of columns). So sa_latch sits on VDDC
and VSSC, and latch_pre's loads and kick-neutralising capacitors on VSSC, each pair on its own
buses to its own pins; latch_pre's tail current stays on VDDA. Tie VDDC to VDDA's level and
VSSC to VSS off chip, or at the pads, never along the bank.

## VOUT0 at each comparator

OUT and VOUT0 are the comparator's two inputs. OUT carries the 1 pF next stage; VOUT0 is shared
by 64 comparators through the reference bus and col_refs' 10 pF. Each column puts 1 pF of MIM
from VOUT0 to VSS beside its comparator, the twin of OUT's load, so that the decisions' kick
moves both inputs alike: OUT - VOUT0 at a comparator moved 0.76 mV after a decision at ff_hot,
VOUT0 itself 3.1 mV (bank run /tmp/bk10; without the 1 pF 1.68 mV, /tmp/bk9). The row
bank_comparator_kick asks 0.4 mV: it stands in signoff/pending.

