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

## Start-up and bias settling (sense-and-inject start-up, latch VBP buffer)

Schematic figures, `signoff sim signoff/colreadout.toml BENCH --corner C` on this revision.

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| bias_startup time_us (worse of forced zero and 1 ms ramp), us | 0.67 | 0.76 | 0.76 | 0.58 | startup |
| ramp: VDDA when the current last crosses 90 % of final, V | 2.09 | 1.81 | 1.98 | 2.40 | startup (tbx x vdd / 1 ms) |
| sink current within 0.1 % of final (sink_us, from forced zero), us | 5.75 | 6.25 | 7.28 | 4.84 | startup |
| col_bias VDDA current, uA | 21.30 | 20.21 | 17.23 | 23.74 | startup |
| kick at OUT during an evaluation (kick_mv), mV; row 0.4 | 0.144 | 0.366 | 0.072 | 0.247 | latch_kick |
| the same with the old 0.5 MOhm / 2 pF RC filter, mV | 0.223 | 0.349 | 0.105 | 0.369 | latch_kick |
| latch decision at 1 mV (decision_ns), ns | 12.0 | 14.3 | 13.5 | 10.4 | latch_kick |

- Margin at ss, 0 C: with VDDA at 2.7 V (10 % below the range) the start-up takes 0.79 us (the
  startup deck of ss_cold with vdd = 2.7, run by hand).
- Whole column at ss_cold (column bench): VBN 0.944889 V at 10 us and 0.944890 V at the end of
  the search (22.15 us); the sink's filtered gate 0.944873 V at 10 us, 0.944890 V from 13 us on.
  The search ends at code 32 (not saturated) in 111.3 cycles.
- Whole column at ss_hot (column bench): VBN 0.952251 V at 10 us and at the end of the search
  (22.15 us), where it moved 1 mV before; the sink's filtered gate 0.952247 -> 0.952251 V; the
  column (pixel at reset) 1.41737 V at 10 us, 1.41733 V at 22 us. Code 32 in 111.3 cycles.
- Whole column at tt and ff_cold (column bench): gain 3.997 / 3.997, code 33 / 34, idd_ua 112.4 /
  123.6 (101.3 / 117.3 before: the StrongARM's VBP buffer draws 10 uA, the start-up's sense ~1 uA,
  and at ff_cold the bias no longer runs ~5 % high through the old chain).
- latch bench at tt: the StrongARM's kick on the shared VBP (vbp_kick_mv) 0.007 mV; idle current
  10.2 uA (the buffer); decision 16.7 ns.
- latch_kick at ss_hot: the 0.366 mV is the first evaluation's kick through latch_pre's signal
  path, not the bias: with latch_pre or the StrongARM on a bias of its own it reads 0.3658 and
  0.3657 mV (decks run by hand).
- Noise at tt with the sink filter kept (0.6 MOhm, 1 pF of MOS gate): input_uv 379.1, of which
  column_uv 329.0 (noise bench).
- The old chain start-up (three pMOS diodes VBP -> VBN) took 16.7 us at ss_cold with these loads
  and still conducted at ff_cold once running (VBN +11.5 mV by .op).
