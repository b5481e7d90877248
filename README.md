# dobcolreadout: self-calibrating pixel column readout on IHP SG13G2

One pixel column for a wearable wound-imaging sensor: a 4T pixel (pMOS hard reset) drives a 2 pF
column line; a switched-capacitor correlated double sampling (CDS) amplifier with OTA auto-zero
gives `OUT = VOUT0 + 4 (Vcol,reset - Vcol,signal)` into a 1 pF next stage. At start-up the same
OTA, with its auto-zero switch open, preamplifies the dark residual for a StrongARM latch, and a
SystemVerilog successive-approximation search sets a 6-bit charge-domain trim DAC (plus a half
cell) that nulls it, switch charge injection included. Analog on sg13_hv MOS at VDDA 3.0-3.6 V,
logic on the kit's sg13g2 standard cells at VDDD 1.08-1.32 V, 0 to 70 C.

Every circuit is a hand-written SPICE subcircuit of kit devices (cells/), simulated in ngspice;
the controller (rtl/col_ctrl.sv) runs beside the transistors through ngspice's d_cosim (Icarus).

```
 VDDA 3.0-3.6 V domain (sg13_hv)                                            | VDDD 1.08-1.32 V
 PD (bench: C + Iph)                                                        |
   |  +-------+ COL (2 pF line)  Cin 1 pF    X     +---------+ OUT          |
   +--| pixel |--+--------------||-----+-----+---|-|         |--+-------> OUT (1 pF next stage)
      |  4T   |  |                     |     |    | cds_ota |  |          |
      +-------+  |           trim_dac -+     +-S1-|+ VREF   |--+          |
   RSTB TX SEL   |   (6 b + half cell,  |          +---------+  |          |
       ^    col_sink  VTRIML/H)      +--||--CFB--S3----------+            |
       |       ^            Cf 0.25 pF       +--S2-- VOUT0               |
       |    col_bias --> VBN VBNC VBP VBPC   latch_pre + sa_latch(OUT, VOUT0) --> CMP
       |                                                                   |  |
       +---- lvl_shift x13 <----- kit sg13g2_buf_1 <---- col_ctrl (SV; d_cosim in benches)
```

## Results

All figures are schematic (no cell is drawn yet), from the CI run of this revision (`make test`,
which runs `signoff run signoff/colreadout.toml`; each run's log is
build/signoff/colreadout/spec/BENCH/CORNER), except the start-up row, from `signoff sim
signoff/colreadout.toml startup --corner C` with the bench of this revision. Worst corner
first; "met" or "missed" against the locked limit.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| noise at the column input (estimate: .noise + kT/C), uV rms | <= 500 (stretch 300) | 378 | 431 | 323 | 355 | met (stretch missed) |
| offset after trim, mV, 12 samples a corner | +-2 (stretch +-1) | -1.15..-0.05 | -2.63..-1.58 | -30.1..-29.4 | -1.27..+0.53 | missed at ss_hot, ss_cold |
| offset before trim (reported), mV | - | 1.66..2.03 | 2.11..2.52 | 88..523 | 2.00..2.42 | ss_cold: bias not up |
| CDS settling to 0.1 % of 1.2 V, us | <= 1.5 | 0.98 | 1.08 | 1.04 | 0.85 | met |
| OTA open-loop gain (worst over OUT 0.9-2.1 V), dB | >= 60 | 72.1 | 71.3 | 72.0 | 72.8 | met |
| CDS-loop phase margin, amplify / reset phase, deg | >= 60 | 89.1 / 82.6 | 89.0 / 80.3 | 89.1 / 82.1 | 89.1 / 83.0 | met |
| INL over a 300 mV swing, % FS | <= 0.25 | 0.0068 | 0.0076 | 0.0070 | 0.0063 | met |
| calibration, cycles from reset release | <= 160 | 111.3 | 111.3 | 111.3 | 111.3 | met |
| VDDA current, whole column, uA | <= 270 (tt) | 101.3 | 97.6 | 60.2 | 117.3 | met |
| CDS gain, light against dark frame, V/V | 3.94-4.06 tt, 3.88-4.12 | 3.997 | 2.89 | -7.03 | 3.998 | tt met; ss_hot, ss_cold missed |
| bias start-up from zero current, us | <= 10 | 4.33 | 6.13 | 16.74 | 2.66 | missed at ss_cold |
| model, logic, flow rows | - | not built | | | | pending |

Project rows of its own (same runs): level shifter at VDDA 3.6 V / VDDD 1.08 V flips in 1.25 /
1.64 / 1.46 / 0.99 ns (limit 10); latch decision 16.8 / 18.8 / 18.0 / 14.8 ns (limit 20); pixel
faint-to-full light response 0.992 / 0.991 / 0.995 / 0.988 (0.97-1.03); light-frame column swing
275 / 251 / 254 / 306 mV (250-300: missed at ff_cold); sink margin 1.16 / 0.81 / 0.91 / 1.47 V;
calibration from a forced -12 / +12 mV residual ends at +0.52 / +0.24 mV tt, +0.56 / +0.46 ss_hot,
+0.72 / +0.39 ff_cold, saturated at ss_cold; offset repeat between two dark frames -0.02 mV
(tt, ss_hot, ff_cold), -0.28..-0.73 mV at ss_cold; StrongARM offset sigma 1.32 mV and comparator
(latch_pre + StrongARM) 1.05 mV over 12 samples at tt (limit 1 mV: missed). The misses, their
figures and causes as far as found are in `signoff/pending`.

Figures are from the schematic (no cell is drawn yet): every leaf is simulated as its
hand-written netlist with junction areas and estimated wire loads (the kit's cparasitic or a
stated capacitor). The run that made each figure is named beside it; `make sim BENCH=x
CORNER=c` repeats one. Rows not met and parts not built stand in `signoff/pending`, which CI
prints.

## Set-up

The machine image carries ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`
and `signoff`, the sign-off command this project needs. Then:

    make            # builds the controller for d_cosim (build/col_ctrl.vvp)
    make test       # what CI runs: own tests, signoff run on every configuration, pending list

Only `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failing item is
listed in `signoff/pending`, and no release is cut while one is. `make column` runs the main job
(the whole column at tt from power-up, printing the frame's figures); `make sim BENCH=x CORNER=c`
runs one bench at one corner.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | analog: pixel, column, CDS, latch core, level shifters |
| VDDD | supply | 1.08-1.32 V | logic, kit buffers, latch output inverter |
| VSS | supply | 0 | ground |
| VREF | in | 1.5 V | OTA input common mode; from outside through 1 kOhm, 10 pF on chip |
| VOUT0 | in | 0.9 V | output dark level and latch reference; 1 kOhm, 10 pF on chip |
| VTRIML, VTRIMH | in | 1.5 V, 1.7 V | trim DAC plate levels; 1 kOhm, 10 pF on chip each |
| CLK | in | VDDD | 10 MHz controller clock |
| RST_N | in | VDDD | active-low reset; release >= 10 us after VDDA reaches 90 % (start-up) |
| START | in | VDDD | frame request, taken after CAL_DONE |
| DARK | in | VDDD | with START: a dark frame (pixel held at reset, no transfer) |
| OUT | out | 0.9-2.1 V | CDS output into a 1 pF next stage; valid while VALID = 1 |
| CAL_DONE, CAL_SAT | out | VDDD | calibration finished; code saturated at 0 or 63 |
| VALID | out | VDDD | OUT valid (2 cycles) |
| PD | - | - | the photodiode's node (a bench element in every bench) |

## Trim and calibration timing (10 MHz, 100 ns a cycle)

Calibration after RST_N's release (pixel held at hard reset, SEL on): synchroniser 2, wait 20,
phase R (auto-zero) 10, switch order 3 (S1 opens; S2 opens and the plates take the code; S3
closes), phase-A settle 15 at mid code, then 6 bits of 10 cycles (trial bit, settle 7, latch
clock, decide), hold 2: CAL_DONE 111 cycles after release. A trial bit is kept when CMP = 1
(OUT above VOUT0), since raising the code lowers OUT. The half cell stays at VTRIML through
phase R and the whole search, so the search truncates (residual 0 to +1 LSB); in frames and dark
frames it steps to VTRIMH with the plates, taking half an LSB off: the residual is rounded to
within +-0.5 LSB. Frame: shutter 2, integrate 20 (module parameter), reset pulse 2, phase R 10,
switch order 3, transfer 2, settle 15, VALID 2.

## CI time

CI runs `make test` on 8 cores: the own tests (seconds), then `signoff run` on
signoff/colreadout.toml, whose benches run in parallel. The CI run of this revision took 71 min
wall (4,269 s in the spec check) and ~9.2 CPU-hours of ngspice, against a 30-minute aim; later
work should cut the offset bench first. The tt column bench simulates 350 clock cycles (35 us) in
466 s: 1.33 CPU-s a simulated clock cycle (DR-9 budgeted 0.5).

| bench | runs | CPU s, all runs | longest run, s |
|---|---|---|---|
| offset (12 samples x 4 corners, 35 us of whole column each) | 48 | 26,608 | 688 |
| calsign (2 residuals x 4 corners, 22.7 us each) | 8 | 2,829 | 425 |
| column (4 corners, 35 us each) | 4 | 1,999 | 602 |
| latch (12 samples at tt, nominal at 4 corners) | 16 | 1,588 | 112 |
| pixel, noise, startup, settle, inl, loop, ota, lvl_shift | 4 each | 175 in all | 11 |
| planted fault (startup at 4 corners) | 4 | 14 s wall | |

(Times from the run folders' file times of that CI run; the start-up bench has since gained the
column's real bias loads and takes 1-3 minutes a corner.)

## Layout of the repository

- `cells/` one leaf block a file (SPICE subcircuits), and `column.spice`, which wires them
- `rtl/` the controller and its d_cosim wrapper; `rtl/rtl.mk` builds it
- `benches/` ngspice decks, one a bench; `benches/rig/` the whole-column rig they share
- `signoff/` the sign-off configuration, the locked limits (a copy, never edited) and `pending`
- `doc/` design notes (each failure, its cause and fix), the review table (DR-1..DR-10)
- `doc/design_review.rst` the cases of the second review of the plan
- `tests/` the project's own tests of its measurement code
