# Design notes: CDS core (cds_ota, cds_caps, cds_sw, trim_dac; benches ota, loop, noise, settle, inl)

Design failures met, each with its cause and fix.

- ota bench read -60 to -100 dB after the first output level: the `.control` loop kept its worst
  gain in a shell variable named `gmin`, and `set gmin = 1000` sets ngspice's gmin option (1000 S),
  so every later operating point fell into source stepping and ended near zero supply. Fix: the
  variables are `gworst`, `ugfworst`, `pmworst`; never name a control variable after an option
  (gmin, temp, reltol, ...).
- noise bench: "no such variable" for values computed before a later analysis: each analysis
  opens a new plot, and `let` vectors stay in the plot where they were made. Fix: values that must
  outlive an analysis go into shell variables (`set x = $&vec`).
- ota bench gain read 45 dB with a 1 MOhm DC-feedback resistor from OUT to INN: the resistor
  loaded the ~1e8 Ohm output. Fix: a 1 TH inductor (6e12 Ohm at 1 Hz, noiseless) with X held by
  1 F; the same inductor sets X's DC level in phase A in the loop and noise benches.
- inl bench read 48% FS: `linearize` resamples on the transient's step (5 ns), not on the 10 ns the
  index window assumed. Fix: tran step 10 ns, so samples 230..2200 are 2.3..22 us.
- OTA current is 60 uA at tt, not the 90 uA first estimated: in a folded cascode the tail's 30 uA
  comes out of the two 30 uA folded sources, so VDDA carries only 2 x 30 uA. Kept: every target
  is met with it, and it leaves 40 uA of the 100 uA budget.
