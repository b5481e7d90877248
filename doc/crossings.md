# Crossings: the block benches beyond the locked corners

Outside CI: the corners the specification's ranges allow beyond the locked four. The four crossings are `crossings/crossings.toml`:

| corner | MOS | temp | VDDA | VDDD | passives |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 0 C | 3.6 V | 1.08 V | wcs |
| ff_hot_lv | ff | 70 C | 3.0 V | 1.08 V | bcs |
| ss_bcs | ss | 70 C | 3.0 V | 1.08 V | bcs |
| ff_wcs | ff | 0 C | 3.6 V | 1.32 V | wcs |

All figures are schematic. What was run, on this revision:

    signoff sim crossings/crossings.toml pixel startup ota loop settle noise lvl_shift latch_kick latch \
      --corner ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs --samples 0 -j 2 --out /tmp/xing/final/blocks
    signoff sim crossings/crossings.toml column --corner ff_hot_lv --out /tmp/xing/final/column

You can rerun them with `make crossings`, which writes build/crossings/ (with the column at
`WORST`, ff_hot_lv by default: by these figures the worst crossing). The latch
bench ran without mismatch samples, so its offset rows print nothing here. Run folders below are
relative to /tmp/xing/final/ (not committed).

## Every row at every crossing

| bench | corner | row (figure) | value | limit | status | run |
|---|---|---|---|---|---|---|
| noise | ss_cold_hv | noise | 323.7 uV | <= 500 | met | blocks/spec/noise/ss_cold_hv |
| noise | ff_hot_lv | noise | 949.1 uV | <= 500 | missed | blocks/spec/noise/ff_hot_lv |
| noise | ss_bcs | noise | 491.5 uV | <= 500 | met | blocks/spec/noise/ss_bcs |
| noise | ff_wcs | noise | 329.8 uV | <= 500 | met | blocks/spec/noise/ff_wcs |
| noise | ss_cold_hv | noise_stretch | 323.7 uV | <= 300 (stretch) | missed (stretch, gates nothing) | blocks/spec/noise/ss_cold_hv |
| noise | ff_hot_lv | noise_stretch | 949.1 uV | <= 300 (stretch) | missed (stretch, gates nothing) | blocks/spec/noise/ff_hot_lv |
| noise | ss_bcs | noise_stretch | 491.5 uV | <= 300 (stretch) | missed (stretch, gates nothing) | blocks/spec/noise/ss_bcs |
| noise | ff_wcs | noise_stretch | 329.8 uV | <= 300 (stretch) | missed (stretch, gates nothing) | blocks/spec/noise/ff_wcs |
| settle | ss_cold_hv | settling | 1.074 us | <= 1.5 | met | blocks/spec/settle/ss_cold_hv |
| settle | ff_hot_lv | settling | 3.754 us | <= 1.5 | missed | blocks/spec/settle/ff_hot_lv |
| settle | ss_bcs | settling | 0.9234 us | <= 1.5 | met | blocks/spec/settle/ss_bcs |
| settle | ff_wcs | settling | 1.049 us | <= 1.5 | met | blocks/spec/settle/ff_wcs |
| ota | ss_cold_hv | ota_gain | 70.89 dB | >= 60 | met | blocks/spec/ota/ss_cold_hv |
| ota | ff_hot_lv | ota_gain | 68.3 dB | >= 60 | met | blocks/spec/ota/ff_hot_lv |
| ota | ss_bcs | ota_gain | 66.57 dB | >= 60 | met | blocks/spec/ota/ss_bcs |
| ota | ff_wcs | ota_gain | 71.31 dB | >= 60 | met | blocks/spec/ota/ff_wcs |
| loop | ss_cold_hv | cds_phase_margin | 89.2 deg | >= 60 | met | blocks/spec/loop/ss_cold_hv |
| loop | ff_hot_lv | cds_phase_margin | 88.89 deg | >= 60 | met | blocks/spec/loop/ff_hot_lv |
| loop | ss_bcs | cds_phase_margin | 88.84 deg | >= 60 | met | blocks/spec/loop/ss_bcs |
| loop | ff_wcs | cds_phase_margin | 89.23 deg | >= 60 | met | blocks/spec/loop/ff_wcs |
| loop | ss_cold_hv | reset_phase_margin | 83.97 deg | >= 60 | met | blocks/spec/loop/ss_cold_hv |
| loop | ff_hot_lv | reset_phase_margin | 79.57 deg | >= 60 | met | blocks/spec/loop/ff_hot_lv |
| loop | ss_bcs | reset_phase_margin | 77.96 deg | >= 60 | met | blocks/spec/loop/ss_bcs |
| loop | ff_wcs | reset_phase_margin | 84.14 deg | >= 60 | met | blocks/spec/loop/ff_wcs |
| startup | ss_cold_hv | bias_startup | 0.7009 us | <= 10 | met | blocks/spec/startup/ss_cold_hv |
| startup | ff_hot_lv | bias_startup | 0.6183 us | <= 10 | met | blocks/spec/startup/ff_hot_lv |
| startup | ss_bcs | bias_startup | 0.633 us | <= 10 | met | blocks/spec/startup/ss_bcs |
| startup | ff_wcs | bias_startup | 0.6514 us | <= 10 | met | blocks/spec/startup/ff_wcs |
| lvl_shift | ss_cold_hv | lvl_shift_crossing | 1.46 ns | <= 10 | met | blocks/spec/lvl_shift/ss_cold_hv_vdd_3.6_vddd_1.08 |
| lvl_shift | ff_hot_lv | lvl_shift_crossing | 1.156 ns | <= 10 | met | blocks/spec/lvl_shift/ff_hot_lv_vdd_3.6_vddd_1.08 |
| lvl_shift | ss_bcs | lvl_shift_crossing | 1.604 ns | <= 10 | met | blocks/spec/lvl_shift/ss_bcs_vdd_3.6_vddd_1.08 |
| lvl_shift | ff_wcs | lvl_shift_crossing | 1.01 ns | <= 10 | met | blocks/spec/lvl_shift/ff_wcs_vdd_3.6_vddd_1.08 |
| latch | ss_cold_hv | latch_decision | 19.43 ns | <= 20 | met | blocks/spec/latch/ss_cold_hv |
| latch | ff_hot_lv | latch_decision | 15.22 ns | <= 20 | met | blocks/spec/latch/ff_hot_lv |
| latch | ss_bcs | latch_decision | 16.31 ns | <= 20 | met | blocks/spec/latch/ss_bcs |
| latch | ff_wcs | latch_decision | 17.9 ns | <= 20 | met | blocks/spec/latch/ff_wcs |
| latch_kick | ss_cold_hv | latch_kick | 0.07441 mV | <= 0.4 | met | blocks/spec/latch_kick/ss_cold_hv |
| latch_kick | ff_hot_lv | latch_kick | 1.467 mV | <= 0.4 | missed | blocks/spec/latch_kick/ff_hot_lv |
| latch_kick | ss_bcs | latch_kick | 2.312 mV | <= 0.4 | missed | blocks/spec/latch_kick/ss_bcs |
| latch_kick | ff_wcs | latch_kick | 0.0821 mV | <= 0.4 | met | blocks/spec/latch_kick/ff_wcs |
| pixel | ss_cold_hv | pixel_faint_light | 0.9941 | 0.97 .. 1.03 | met | blocks/spec/pixel/ss_cold_hv |
| pixel | ff_hot_lv | pixel_faint_light | 0.7872 | 0.97 .. 1.03 | missed | blocks/spec/pixel/ff_hot_lv |
| pixel | ss_bcs | pixel_faint_light | 0.9888 | 0.97 .. 1.03 | met | blocks/spec/pixel/ss_bcs |
| pixel | ff_wcs | pixel_faint_light | 0.9903 | 0.97 .. 1.03 | met | blocks/spec/pixel/ff_wcs |
| column | ff_hot_lv | calibration_cycles | 111.3 cycles | <= 160 | met | column/spec/column/ff_hot_lv |
| column | ff_hot_lv | supply_current | 143.7 uA | <= 270 | met | column/spec/column/ff_hot_lv |
| column | ff_hot_lv | gain_typical | 3.9938 | 3.94 .. 4.06 | met | column/spec/column/ff_hot_lv |
| column | ff_hot_lv | gain_corners | 3.9938 | 3.88 .. 4.12 | met | column/spec/column/ff_hot_lv |
| column | ff_hot_lv | column_swing | 300.003 mV | 250 .. 300 | missed | column/spec/column/ff_hot_lv |
| column | ff_hot_lv | sink_margin | 0.789 V | >= 0 | met | column/spec/column/ff_hot_lv |

Whole column at ff_hot_lv: trim code 33, not saturated. column_swing is missed by 3 uV: the
column bench's light level (440 pA) at this corner, a stimulus choice of that deck, not changed
here. The dark frame swings 40.6 mV on the column (dark_swing_mv): the same RST leakage as below.

Other figures of these runs: the col_bias start-up injector is off once running (SN 9-23 mV at
all eight corners, by .op on the pixel bench's loads); the sink carries 7.68 uA (ff_wcs),
7.99 (ss_cold_hv), 12.47 (ff_hot_lv) and 13.10 uA (ss_bcs), against 7.76-10.57 uA over the
locked corners: the constant-gm bias follows 1/(mobility x R^2), and the crossings pair bcs rppd
(-10 %) with 70 C. The sink's compliance (pixel vcomp_v) is 0.508 V at ss_bcs and 0.478 V at
ff_hot_lv at that current, with 0.54 V and 0.71 V of margin to the column's lowest level.
startup sink_us (sink within 0.1 % of final) 4.0-7.7 us at the four crossings.

## The misses: cause, and what was done

**pixel_faint_light at ss_cold_hv, first run 2.73: the bench (fixed).** The deck released RST at
t = 0, so FD floated in the operating point. The op failed, ngspice fell back to a transient op
that dropped `.ic v(PD)`, and the transient then carried a ~1 pS leak on the floating nodes: PD
fell 1.9 mV/us and the charge meter drifted in the dark, so C_int read -0.08 fF and the charge
check -89.8 %. benches/pixel.sp now holds RST on from t = 0: 0.994, check 0.018 %
(pixel/ss_cold_hv above). At the locked corners the ratio does not move (tt 0.99233, ss_hot
0.9908, ss_cold 0.99453, ff_cold 0.98767; `signoff sim signoff/colreadout.toml pixel --corner
tt,ss_hot,ss_cold,ff_cold`, run /tmp/xing/runs/px_locked; tt and ff_cold read the same on the
previous deck, /tmp/xing/runs/px_base).

**pixel_faint_light 0.787, settling 3.75 us and noise 949 uV at ff_hot_lv: the RST pMOS's
leakage (open).** At ff, 70 C the 0.3u/0.4u RST leaks 6.6 pA at Vgs = 0 (0.16 pA at ss, 70 C;
DC sweep of the device) and conducts 17.6 pA from FD at VDDA + 0.04 V, where its release leaves
FD (fd_v 3.039 V). Near VDDA that is 0.2-0.4 nS on FD's 5 fF:
- pixel: a faint signal relaxes toward VDDA between the two samples 3.1 us apart, while a full
  frame loses a fixed ~4 mV; the dark frame itself swings 17.0 mV (8 mV elsewhere);
- settle: after the transfer FD, 0.36 V below VDDA, creeps up at 6.6 pA / 5 fF, OUT drifts
  4.4 mV/us, and the bench's 0.1 % band is crossed for the last time at 5.75 us;
- noise: the conduction's shot noise on FD gives column_uv 925 uV (442 uV at ss_bcs).

Four attempts on the cell alone, at ff_hot_lv (scratch copies of the crossing run's pixel deck
with the fixed RST start, run by hand): RST 0.3u/0.6u 0.805; 0.3u/1u 0.650; 0.3u/1u with FD at 13.5 fF 0.872; and 0.3u/2u 0.54 to
0.61 at all six corners it ran (/tmp/xing/runs/trial3_l, trial3_x). A longer RST leaks less (1u:
0.68 pA, 2u: 0.23 pA) but with the decks' 2 ns release edge (the column's level shifter is no slower) its channel
charge lifts FD further above VDDA (+0.13 V with 1u), where the conduction grows exponentially.
The release edge decides it: with RST 0.3u/2u and a 100 ns RSTB release (in the pixel and settle
decks' sources; noise with FD at VDDA + 0.056 V, the level the pixel bench then reads), scratch
copy /tmp/xing/trial2:

| bench | tt | ss_hot | ss_cold | ff_cold | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| pixel ratio | 0.9948 | 0.9948 | 0.9943 | 0.9937 | 0.9939 | 0.9791 | 0.9944 | 0.9938 |
| settle time_us | 1.006 | 1.143 | 1.070 | 0.890 | 1.074 | 0.903 | 0.947 | 1.058 |
| noise input_uv | 364.5 | 404.4 | 321.8 | 349.8 | 323.6 | 519.8 | 461.5 | 309.6 |

(runs /tmp/xing/runs/trial2_l, trial2_x3, trial2_x and trial2_n). The edge is the RSTB level
shifter's (cells/lvl_shift.spice, cells/column.spice), outside this change, so the cell is left
at 0.3u/0.4u: RST 0.3u/2u with the present 2 ns edge would break every corner. What stays at
ff_hot_lv with the proposed fix is noise (519.8 uV): RST's shot noise at FD = VDDA + 0.056 V is
still the largest term on the column (192 uV of 335 uV on COL, from the noise bench's device
list). A slower release (FD nearer VDDA) or a reset drain below VDDA (a port of its own) would
take it further; neither was run.

**latch_kick 2.31 mV at ss_bcs and 1.47 mV at ff_hot_lv (open, not in this change).**
latch_pre's cascodes leave saturation under the StrongARM's kick: at ss_bcs the first evaluation
lifts OUTP/OUTN to 1.90 V against D1/D2 at 1.85 V (the later two reach 1.72 V and kick 0.19 mV);
at ff_hot_lv D sits at 1.66 V and the outputs reach 1.75 / 1.67 V in every evaluation
(0.70-0.75 mV in the later two). D and S then follow (S +6 mV at ss_bcs) and OUT moves through
the pair. The bias running 31 % high at these corners raises the diode loads' Vgs and with it the
idle outputs (1.15 V at ss_bcs, 1.05 V at ss_cold_hv, where the kick is 0.074 mV). Operating
points from the crossing run's latch_kick decks with added measures, run by hand. Open:
latch_pre's headroom is not changed here.

**noise_stretch (300 uV)** is missed at all four crossings (323.7-949.1 uV), as at the locked
corners; it gates nothing.

Everything else holds at the four crossings.

## The column with a 1 ms supply ramp (RV-2)

The column bench at ff_hot_lv with VDDA and VDDD ramping over 1 ms, RST_N released 10.025 us
after both stop rising, as the datasheet asks (doc/power-up.md):

    signoff sim crossings/crossings.toml column --corner ff_hot_lv --at t_ramp=1m --out build/crossings/column_ramp

| row (figure) | value | limit | status |
|---|---|---|---|
| calibration_cycles | 111.27 cycles | <= 160 | met |
| supply_current | 143.8 uA | <= 270 | met |
| gain_corners | 3.9932 | 3.88 .. 4.12 | met |
| column_drift | 0.001 mV | +-0.1 | met |
| column_swing | 326.4 mV | 250 .. 300 | missed |
| sink_margin | 0.763 V | >= 0 | met |

Trim code 33, not saturated; the search ran on a settled column (drift 0.001 mV), so a 1 ms ramp
costs nothing once RST_N waits for its end. column_swing is missed because the bench picks its
light level by VDDA (480 pA at 3.0 V, meant for ss devices) and ff devices at 3.0 V swing more:
a stimulus choice of the bench at a corner it was not set for, not a circuit fault; the dark
frame's 41.3 mV column swing is the RST leakage above. Run folder
build/crossings/column_ramp/spec/column/ff_hot_lv_t_ramp_1m (not committed).
