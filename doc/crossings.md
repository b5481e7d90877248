# Crossings: the block benches and the column beyond the locked corners

Outside CI: the corners the specification's ranges allow beyond the locked five. The four crossings are `crossings/crossings.toml`:

| corner | MOS | temp | VDDA | VDDD | passives |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 0 C | 3.6 V | 1.08 V | wcs |
| ff_hot_lv | ff | 70 C | 3.0 V | 1.08 V | bcs (the same as the locked ff_hot, which joined the lock from this record) |
| ss_bcs | ss | 70 C | 3.0 V | 1.08 V | bcs |
| ff_wcs | ff | 0 C | 3.6 V | 1.32 V | wcs |

All figures are schematic, with cds_ota and cds_caps from their extracted layout. What was run,
on this revision (`make crossings JOBS=4`, whose lines are):

    signoff sim crossings/crossings.toml pixel startup startup_ramp ota loop settle noise lvl_shift latch_kick latch \
      --corner ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs --samples 0 -j 4 --out build/crossings/blocks
    signoff sim crossings/crossings.toml column --corner ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs -j 4 --out build/crossings/column
    signoff sim crossings/crossings.toml column --corner ff_hot_lv --at t_ramp=1m --out build/crossings/column_ramp

The latch bench ran without mismatch samples, so its offset rows print nothing here. Run folders
are build/crossings/{blocks,column,column_ramp}/spec/BENCH/CORNER (not committed).

## Every row at every crossing

| row (figure) | limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| noise (noise.input_uv), uV | <= 500 | 320.6 | 419.9 | 441.0 | 306.3 |
| settling (settle.time_us), us | <= 1.5 | 1.103 | 0.967 | 0.975 | 1.089 |
| ota_gain, dB | >= 60 | 70.89 | 68.30 | 66.57 | 71.31 |
| cds_phase_margin / reset_phase_margin, deg | >= 60 | 89.3 / 84.1 | 89.1 / 79.7 | 89.0 / 78.0 | 89.3 / 84.3 |
| bias_startup / bias_startup_ramp, us | <= 10 | 0.701 / 0 | 0.618 / 0 | 0.633 / 0 | 0.651 / 0 |
| lvl_shift_crossing (at VDDA 3.6 V, VDDD 1.08 V), ns | <= 10 | 1.46 | 1.16 | 1.60 | 1.01 |
| latch_decision, ns | <= 20 | **20.18 (missed)** | 14.93 | 15.98 | 18.59 |
| latch_kick, mV at OUT | <= 0.4 | 0.035 | 0.019 | 0.027 | 0.057 |
| comparator_node_min, V | >= -0.3 | -0.249 | -0.218 | -0.221 | -0.250 |
| comparator_node_over (above VDDA), V | <= 0.3 | 0.173 | 0.177 | 0.166 | 0.191 |
| pixel_faint_light | 0.97-1.03 | 1.0009 | 1.0032 | 1.0040 | 1.0008 |
| calibration_cycles | <= 160 | 111.27 | 111.27 | 111.27 | 111.27 |
| supply_current, uA | (270 at tt) | 96.3 | 144.7 | 151.3 | 93.3 |
| gain_corners | 3.88-4.12 | 3.9913 | 3.9898 | 3.9894 | 3.9914 |
| column_swing, mV | 250-300 | 274.3 | 274.7 | 274.4 | 274.5 |
| column_drift, mV | +-0.1 | 0.001 | 0.001 | 0.001 | 0.001 |
| sink_margin, V | >= 0 | 1.069 | 0.519 | 0.360 | 1.226 |
| offset_repeat, mV | +-0.2 | 0.0057 | 0.0061 | 0.0060 | 0.0058 |

noise_stretch (300 uV) is missed at all four crossings (306-441 uV), as at the locked corners; it
gates nothing.

## The misses

**latch_decision 20.18 ns at ss_cold_hv (open, signoff/pending crossing_latch_decision).** The
landed cells read 19.43 ns there; the comparator's changes of this revision (kick neutraliser,
reset clock, node fixes: doc/blocks/latch-pre.md) made it 0.75 ns slower. At the locked corners
the row holds (16.8 ns at tt, 18.8 ns at ss_hot, 18.5 ns at ss_cold). The cause at ss_cold_hv was
not analysed and nothing was changed for it.

## Closed in this revision

- **pixel_faint_light 0.787, settling 3.754 us and noise 949 uV at ff_hot_lv** (the RST pMOS's
  conduction from FD, which its release left 40-60 mV above VDDA): the pixel's reset drain VRST
  at VDDA - 0.4 V keeps FD ~0.35 V below RST's off level (doc/blocks/pixel-bias.md, reset
  level). Now 1.0032, 0.967 us and 419.9 uV; ss_bcs noise 441.0 uV (491.5 before).
- **latch_kick 2.31 mV at ss_bcs and 1.47 mV at ff_hot_lv** (latch_pre's cascodes left saturation
  under the StrongARM's kick with the bias 31 % high): sa_latch cancels its input pair's channel
  charge with a neutraliser (doc/blocks/latch-pre.md). Now 0.027 and 0.019 mV; the cascodes keep
  0.49 V or more of margin under the kick.
- **column_swing 326 mV at ff_hot_lv** (a light level chosen by VDDA): the column bench sets its
  photocurrent from a replica pixel read in its power-up wait. Now 274.3-274.7 mV at all four.

## The column with a 1 ms supply ramp (RV-2)

The column bench at ff_hot_lv with VDDA and VDDD ramping over 1 ms, RST_N released 10.025 us
after both stop rising, as the datasheet asks (doc/power-up.md); the third line of `make
crossings` above (run folder build/crossings/column_ramp/spec/column/ff_hot_lv_t_ramp_1m):

| row (figure) | value | limit | status |
|---|---|---|---|
| calibration_cycles | 111.27 cycles | <= 160 | met |
| supply_current | 144.7 uA | <= 270 | met |
| gain_corners | 3.9898 | 3.88 .. 4.12 | met |
| column_drift | 0.001 mV | +-0.1 | met |
| column_swing | 275.5 mV | 250 .. 300 | met |
| sink_margin | 0.519 V | >= 0 | met |
| offset_repeat | 0.0061 mV | +-0.2 | met |

The search runs on a settled column (drift 0.001 mV), so a 1 ms ramp costs nothing once RST_N
waits for its end.

## Before this revision

The record of the landed cells (the reset drain at VDDA, latch_pre with a 120u/1.5u pair, no
kick neutraliser, a light level chosen by VDDA) read at ff_hot_lv: pixel_faint_light 0.787,
settling 3.754 us, noise 949.1 uV, latch_kick 1.467 mV, column swing 300.0 mV (column run) and 326.4 mV
(1 ms ramp run), with the light level chosen by VDDA; at ss_bcs latch_kick 2.312 mV and noise 491.5 uV; latch_decision 19.43 / 15.22 / 16.31 /
17.9 ns at ss_cold_hv / ff_hot_lv / ss_bcs / ff_wcs; every other row met. The causes, as found
then: at ff 70 C the 0.3u/0.4u RST pMOS leaked 6.6 pA at Vgs = 0 and 17.6 pA from FD at
VDDA + 0.04 V, where its release left FD, a conductance of 0.2-0.4 nS on FD's 5 fF (a faint
signal relaxed toward VDDA between the two samples; FD crept up after a transfer; its shot noise
gave column_uv 925 uV); a longer RST leaked less but its channel charge lifted FD further at a
2 ns release, and RST 0.3u/2u with a 100 ns release still read 520 uV at ff_hot_lv. The kick
lifted latch_pre's outputs past its cascodes' sources (1.90 V against D at 1.85 V at ss_bcs)
with the bias 31 % high there. The fixes of this revision are above; the design notes
(doc/design-notes.md, Crossings) keep each attempt.
