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

@RESULTS@

## Set-up

The machine image carries ngspice 45, Icarus Verilog 13, KLayout (with its Python module), the
IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command this project needs. Then:

    make            # builds the controller for d_cosim and the drawn core's GDS (build/)
    make test       # what CI runs: own tests, rule checks, signoff run on every configuration,
                    # the CI time table, the pending list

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
| RST_N | in | VDDD | active-low reset; release >= 10 us after VDDA and VDDD stop rising (doc/power-up.md) |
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
switch order 3, transfer 2, settle 15, VALID 2; a dark frame keeps the pixel at reset, pulses TX only in the shutter and
skips the integration. Power-up: doc/power-up.md.

## CI time

@CI@

## Layout of the repository

- `cells/` one leaf block a file (SPICE subcircuits), and `column.spice`, which wires them
- `rtl/` the controller and its d_cosim wrapper; `rtl/rtl.mk` builds it
- `layout/` the drawn CDS core (`core.py`), its own rule checks (`rules.py`) and plot script
- `benches/` ngspice decks, one a bench; `benches/rig/` the shared fixtures (`cds_fixture.spi`
  for the CDS benches, `column_rig.spi` for the whole-column benches); `offset_stats.py`
- `signoff/` the sign-off configurations (`colreadout.toml`, `core.toml`), the locked limits (a
  copy, never edited) and `pending`
- `crossings/` the crossing corners beyond the locked four (`make crossings`)
- `doc/` design notes (`design-notes.md`: each failure, its cause and fix), the review table
  (`design_review.rst`), the block records (`blocks/`), bench methods (`benches.md`), the
  drawn core (`layout.md`, `layout.png`), crossings (`crossings.md`), power-up (`power-up.md`),
  the 100-sample offset run (`offset100.md`)
- `tools/ci_time.py` the CI time table; `tests/` the project's own tests (measurement scripts,
  rule checks) and planted faults (`tests/faults/`)
