# Power-up: supplies, reset and what the switches do meanwhile

Datasheet notes on bringing the column up. Figures are schematic and name their run.

## Sequence you must follow

| step | you do | the column does |
|---|---|---|
| 1 | ramp VDDA (3.0-3.6 V) and VDDD (1.08-1.32 V), in either order, RST_N held low; VRST (VDDA - 0.4 V +- 0.1 V) with VDDA, never above it | col_bias starts by itself (injector, then off); level-shifter outputs are undefined until VDDD passes about 0.5 V |
| 2 | wait until both supplies have stopped rising within their ranges | bias settled: start-up 0.58-0.76 us from zero current, sink current within 0.1 % after 4.8-7.3 us (`startup` bench, four corners) |
| 3 | release RST_N at least 10 us after step 2 ends | the controller synchronises RST_N (2 cycles) and waits 20 cycles |
| 4 | keep CLK running (10 MHz) | phase R, the 6-bit search; CAL_DONE 111 cycles after the release (`column` bench, cal_cycles) |
| 5 | raise START (DARK with it for a dark frame) | frames; START before CAL_DONE is ignored |

VRST is the pixel's reset drain, RST's p+ drain in the VDDA well: held above VDDA it would
forward-bias that junction, so derive it from VDDA (the column rig ramps it with VDDA through
1 kOhm, with 10 pF on chip). With RSTB low FD sits at VRST; the 0.4 V below VDDA keep the RST
pMOS off once released (doc/blocks/pixel-bias.md, reset level: VDDA - 0.3 V at ff_hot and
VDDA - 0.5 V at ss_hot and ss_cold hold the pixel, settle and noise rows).

Count the 10 us from the end of the supply ramp, not from VDDA at 90 %: a 1 ms ramp is still
rising at 90 % (about 3 mV/us), and the column follows it by about 2.4 mV/us, so a search that
ran on it would hold a code that is wrong by tens of millivolts at OUT (review RV-2). The
`crossings` record (doc/crossings.md) holds the column bench with a 1 ms ramp.

## While VDDD ramps

The 13 level shifters take their inputs from kit buffers on VDDD. Until VDDD passes the
shifters' pull-down threshold (about 0.5 V), both pull-downs are off and each shifter's
cross-coupled load keeps whatever state it powered up in: S1, S2, S3, RSTB, TX, SEL, the trim
plates and the latch clock can each sit at 0 or at VDDA, and can pass mid-rail while VDDA itself
ramps. In the first landing's column bench at ss_hot, S1 rose to 1.03 V at 0.45 us and then fell
to 0 (review RL-1). Once VDDD is up, RST_N low holds the controller in its reset state: S1 and S2
closed, S3 open, RSTB low (pixel held at reset), TX off, SEL on, the plates at mid code, the half cell
at VTRIML.

Nothing of this reaches a result: phase R after the release re-charges X, CFB and OUT from
scratch, and no bench takes a sample by counting switch edges from power-up; every sample is
taken from the frame's own events (CAL_DONE, then S1's opening and VALID of that frame).
Don't read OUT before the first VALID after CAL_DONE.
