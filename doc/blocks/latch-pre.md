# Design notes: kickback-isolating preamplifier latch_pre

Design failures met, cause and fix, one line each.

- latch_pre, first cut (pair and cascodes with n-well on their sources, outputs 1.03 V): the
  StrongARM's kick lifted OUTP/OUTN by +0.53 V, past the cascode source D (1.42 V); the cascodes
  conducted backwards, D and the pair's source S followed, and OUT moved 17 mV (tt). Fix: pair and
  cascode n-wells on VDDA (body effect lifts S to 2.06 V and D to 1.85 V: 0.7 V of headroom).
- latch_pre without output capacitance: kick 1.8 mV at OUT (0.36 mV with 10u x 10u MIM). Fix: 14u x
  14u cap_cmim (~0.3 pF) a side: 0.1 mV with the StrongARM on its own VBP.
- latch_pre with a cross-coupled nMOS load (gain 6-8): offset sigma 0.9-1.07 mV (16 seeds). The load's
  referred mismatch depends only on its total area and gm(load)/gm(pair), not on the split; the
  positive feedback added gain the StrongARM does not need. Fix: diode loads only (gain 4.1), pair
  120u/1.5u (W/L 80, weak inversion): 0.70 mV over 40 seeds.
- latch_kick, the StrongARM's tail on the shared VBP: its 12 PU gates (144 um2) go from triode to
  saturation at every evaluation, kicking VBP -57 mV and VBN +40 mV through col_bias; the OTA moved
  OUT by 8 mV (tt) with the preamplifier in place. Fix (proposed for cells/column.spice): the
  StrongARM's VBP through 0.5 MOhm of rhigh with 2 pF of cap_cmim to VDDA: 0.18 mV.
- latch_kick bench, DC level of the floating summing node X: a 1 TH inductor (as in benches/loop.sp)
  stalled the transient at its first step at random ("timestep too small" at 2 fs); 1 TOhm left X's
  operating point to the solver's current tolerance and OUT drifted 0.4 mV/us. Fix: 1 GOhm (time
  constant 1.6 ms with X's 1.6 pF; drift < 1 uV over the run).
- latch_kick bench, the SR latch's operating point is the balanced, metastable one and the first
  step failed with it. Fix: .ic on the SR latch (CMP = 0 at the start, every decision a flip).

Open:
- ss_hot kick 0.31 mV against 0.4 mV: 22% margin (tt 0.18, ff_cold 0.23).
- Output pole ~30 ns (0.3 pF MIM + loads + StrongARM inputs at ~22 uS): the preamplifier adds a
  ~30 ns lag to the SAR settle (7 cycles a bit); not yet checked in the column run.
- latch_pre's input (~0.4 pF per side, pair 120u/1.5u) replaces the StrongARM's ~0.15-0.23 pF on OUT;
  benches/loop.sp and settle.sp do not load OUT with the comparator at all.
