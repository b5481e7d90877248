# Design notes: pixel, col_sink, col_bias (cause and fix)

- col_bias core current 3.9 uA with 4 x rppd 1u/32u (R ~34 kOhm from the square-law estimate
  gm = 1/R): NU at 5 uA is in moderate inversion (gm/Id ~6), so the square law overestimates I.
  Fix: 4 x rppd 1u/27.5u, 5.02 uA at tt.
- Start-up chain of three pMOS diodes from VBP to VBNC (to cut the on-state leakage) did not
  start the core within 10 us at ss_cold: in the zero state the chain also has to forward the
  two-device VBNC replica, five thresholds in all. Fix: chain ends on VBN.
- Start-up chain VBP -> 3 pMOS diodes -> VBN: its current in the zero state and its leakage once
  running are set by the same VBP - VBN window (VDDA - VSGp - VGSn once running), so start-up
  time and leakage trade 1:1 with device size. Chosen 4u/1u: 0.86 us tt, 3.44 us ss_cold
  (budget 2 us, row 10 us), 0.39 us ff_cold; leakage 3.6 nA tt, 85 nA ff_cold (into VBN, the
  core rebalances; not a supply path of its own). Open: no zero-current start-up found that is
  both fast at ss_cold and leak-free at ff_cold across 3.0-3.6 V.
- Bias contract: "bottom Vds 0.25-0.35 V and >= Vdsat + 0.1 V" cannot both hold: the NU at 5 uA
  has Vdsat (PSP vdss) 0.24-0.29 V. VBNC/VBPC replicas set 0.27-0.34 V (triode 2u/7u, 6u/7u);
  the sink meets its compliance by a wider cascode instead.
- Sink compliance 0.46 V at ss_hot with an NU-density replica at 0.31 V and a 4u/2u cascode.
  Fix: cascode 2 x 4u/2u and replica triode L 8u -> 7u: 0.415 V tt, 0.371 V ss_cold,
  0.409 V ff_cold.
- Pixel dark frame lost 40 mV: the TX rising edge (+0.13 V through TX overlap on a 3.4 fF FD)
  on top of the RST release feedthrough (+0.09 V) lifted FD to VDDA + 0.22 V, where the RST
  pMOS's p+ drain in the VDDA well conducts (~35 mV/us). Fix: FD wire estimate 2 -> 3.5 fF (FD
  ~5 fF, as planned) and TX pulses 1 us -> 0.4 us; dark loss 3.0 mV tt.
- Pixel faint/full ratio set by the bench photodiode, not the pixel: a capacitor PD is reset and
  refilled through TX's subthreshold barrier (non-pinned), so the charge moved depends on the
  PD's deficit (lag, ~nVt C_PD). At tt ratio 1.006 (C_PD 2 fF), ss_cold 0.52, ff_cold 0.96;
  at tt the ratio moves 0.99-1.7 with C_PD 1-5 fF. Open: needs a pinned-PD bucket model (charge
  C*V below Vpin, none above) before a ratio limit means anything; a B-source ddt() attempt
  ran away and was dropped.
