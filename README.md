# dobcolreadout: self-calibrating pixel column readout on IHP SG13G2

A bank of 64 pixel columns on one bias for a wearable wound-imaging sensor. In each column a 4T
pixel (pMOS hard reset) drives a 2 pF column line; a switched-capacitor correlated double
sampling (CDS) amplifier with OTA auto-zero gives `OUT = VOUT0 + 4 (Vcol,reset - Vcol,signal)`
into a 1 pF next stage. At start-up the same OTA, with its auto-zero switch open, preamplifies the
dark residual for a comparator (latch_pre and a StrongARM latch), and a SystemVerilog
successive-approximation search sets a 6-bit charge-domain trim DAC (plus a half cell) that nulls
it, switch charge injection included. One bias with a low-noise filter, one set of reference
decouplers, one sequencer and one driver for each global line serve the 64 columns
(doc/blocks/bank.md). Analog on sg13_hv MOS at VDDA 3.0-3.6 V, logic on the kit's sg13g2
standard cells at VDDD 1.08-1.32 V, 0 to 70 C.

Every circuit is a hand-written SPICE subcircuit of kit devices (cells/), simulated in ngspice;
cells/bank.spice holds what a bank holds once and a bank of one column, through which the
single column's benches run. The controller (rtl/col_bank.sv: the sequencer col_seq and a SAR
col_sar a column; rtl/col_ctrl.sv for one column) runs beside the transistors through ngspice's
d_cosim (Icarus).

```
 VDDA 3.0-3.6 V (sg13_hv), VDDC/VSSC: the comparators' supply                 | VDDD 1.08-1.32 V
 column k (x 64):                                                               |
 PD  +-------+ COL (2 pF)  Cin 1 pF     X     +---------+ OUT_k                  |
 ----| pixel |--+----------||-----+-----+---|-|         |--+----> OUT_k (1 pF next stage)
     |  4T   |  |                 |     |    | cds_ota |  |                      |
     +-------+  |       trim_dac -+     +-S1-|+ VREF   |--+                      |
   TX RSTB SEL  |   (6 b + half cell)   |    +---------+  |                      |
      ^    col_sink      ^         +--||--CFB--S3-------+                        |
      |       ^          |   Cf 0.25 pF    +--S2-- VOUT0                         |
      |       |     lvl_shift x6 <- buf x6 <-- D_k <-- col_sar k                 |
      |       |          latch_pre (VDDA/VSSC) + sa_latch (VDDC/VSSC) --> CMP_k -+
      |       |                                                                  |
 bank_shared (x 1): col_bias -> bias_filt --> VBN VBNC VBP VBPC (every column)   |
      |       col_refs: 10 pF on VREF, VOUT0, VTRIML, VTRIMH, VRST               |
      +------ line_drv x 11 <- lvl_shift x 8 <- buf <-- col_seq: S1 S2 S3 H TX   |
              LATCH: sg13g2_buf_4 -> sg13g2_buf_16 (VDDD)    RSTB SEL LATCH BFAST|
```

## Results

Figures from the CI run of revision d57e9ac (a clean clone, `bash .ci/run`: `make test`, which
runs `signoff run` on signoff/colreadout.toml and signoff/core.toml; each run's deck and log are
in build/signoff/CONFIG/spec/BENCH/CORNER, or CORNER_sample_N); the CI run of 2efe755, with an
empty HOME, gave the same values.csv line for line. The
datasheet (doc/datasheet.md) gives every figure at every corner with its source, the pins and the
timing. "core extracted": the bench simulates cds_ota and cds_caps from their drawn, C-extracted
layout (layout/core.py) and every other cell from its schematic; "schematic": the bench holds no
core cell. The single-column rows run a bank of one (cells/bank.spice: one column with the
bank's bias, references and line drivers). "met" or "missed" against the locked limit at every
corner. `signoff/core.toml` ends SIGNOFF PASS; `signoff/colreadout.toml` ends SIGNOFF OPEN, every
open item being in `signoff/pending`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| noise at the column input (estimate: .noise + kT/C), uV rms | <= 500 (stretch 300) | 284 | 299 | 259 | 276 | 317 | core extracted | met (stretch missed at ff_hot) |
| offset after trim, on a dark frame (pixel held at reset), mV, 12 samples a corner: range | +-2 (stretch +-1) | -0.18..+0.08 | -0.21..+0.03 | -0.21..+0.06 | -0.15..+0.16 | -0.19..+0.07 | core extracted | met (stretch met) |
| offset after trim, on a dark frame: mean / sigma, mV | - | -0.11 / 0.08 | -0.14 / 0.07 | -0.13 / 0.08 | -0.05 / 0.09 | -0.11 / 0.07 | core extracted | reported |
| offset before trim, mV (reported) | - | 0.29..0.55 | 0.27..0.50 | 0.27..0.53 | 0.33..0.64 | 0.30..0.56 | core extracted | reported |
| CDS settling to 0.1 % of 1.2 V, us | <= 1.5 | 1.03 | 1.18 | 1.10 | 0.91 | 0.97 | core extracted | met |
| OTA open-loop gain (worst over OUT 0.9-2.1 V), dB | >= 60 | 70.3 | 69.3 | 70.7 | 70.7 | 68.3 | core extracted | met |
| CDS-loop phase margin, amplify / reset phase, deg | >= 60 | 89.2 / 82.6 | 89.2 / 80.3 | 89.2 / 82.0 | 89.2 / 82.9 | 89.1 / 79.7 | core extracted | met |
| INL over a 300 mV swing, % FS | <= 0.25 | 0.014 | 0.012 | 0.015 | 0.015 | 0.011 | core extracted | met |
| calibration, cycles from reset release | <= 160 | 111.3 | 111.3 | 111.3 | 111.3 | 111.3 | core extracted | met |
| VDDA and VDDC current, a bank of one column (its own bias, bias_filt and drivers included), uA | <= 270 (tt) | 180.4 | - | - | - | - | core extracted | met |
| CDS gain, light against dark frame, V/V | 3.94-4.06 tt, 3.88-4.12 | 3.988 | 3.989 | 3.989 | 3.988 | 3.988 | core extracted | met |
| bias start-up from zero current / a 1 ms ramp, us | <= 10 | 0.67 / 0 | 0.76 / 0 | 0.76 / 0 | 0.58 / 0 | 0.62 / 0 | schematic | met |
| model against transistors, slow ramp, % FS | <= 0.5 | 0.013 | 0.012 | 0.013 | 0.023 | 0.019 | model vs core extracted | met |
| logic bench failures / outputs unknown after reset (Icarus) | 0 / 0 | 0 / 0 | - | - | - | - | logic | met |
| routed flow of col_bank (64 columns): violations; worst setup / hold slack, ns (slow and fast, 5 % derate) | 0; >= 0 | 0; 78.2 / 0.19 | - | - | - | - | OpenROAD | met |

A normal frame with no light reads higher than the offset rows by the pixel's no-light drop
(fd_drop_mv in the datasheet's model table), which the calibration does not remove.

The bank's rows (the project's own; the bank bench at ss_hot / ff_hot in CI, four real columns and
a stand-in for 60 from power-up; `make bank` runs the five corners and 12 samples, doc/bank.md):
every column's calibration 111.3 cycles (limit 160); trimmed dark offset, worst of four columns,
-0.189 / -0.177 mV (+-2); a dark column under lit neighbours -0.0018 / -0.0023 mV (+-0.1); the
bank's bias start-up with the whole line load 3.06 / 2.41 us (10); a column's drift over its
search -0.03 / -0.02 mV (+-0.1); the far column's gain 3.990 / 3.989 (3.88-4.12); VDDA and VDDC a
column 89.4 / 117.2 uA (180.8, a single column's figure + 5 %); OUT - VOUT0 at a comparator after
the 64 decisions 0.62 / 0.76 mV (limit 0.4: missed, pending). Noise common to the bank's columns
(row noise, bank_noise) 25.1 / 24.5 / 21.9 / 26.4 / 29.2 uV at the five corners (limit 40).

The project's own rows of the column (same runs, tt / ss_hot / ss_cold / ff_cold / ff_hot): level
shifter at VDDA 3.6 V / VDDD 1.08 V flips in 1.25 / 1.64 / 1.46 / 0.99 / 1.16 ns (limit 10); latch
decision 16.8 / 18.8 / 18.5 / 15.4 / 14.9 ns (limit 20); the StrongARM's kick at OUT 0.027 / 0.016
/ 0.018 / 0.046 / 0.019 mV (limit 0.4); every comparator node between -0.25 V and VDDA + 0.19 V
(rows -0.3 V and VDDA + 0.3 V); pixel faint-to-full light response 1.002 / 1.003 / 1.002 / 1.001 /
1.003 (0.97-1.03); light-frame column swing 273.7 / 273.4 / 273.6 / 273.8 / 273.6 mV (250-300, the
light level computed by the bench from a replica pixel); the column's drift over the search at
most 0.014 mV (limit 0.1); sink margin 0.80 / 0.44 / 0.54 / 1.15 / 0.50 V; calibration from a
forced -12 / +12 mV residual ends at +0.98 / +0.68 mV tt, +0.90 / +0.64 ss_hot, +0.90 / +0.64
ss_cold, +0.04 / +0.73 ff_cold, -0.005 / +0.68 ff_hot (limit +-2); a later dark frame repeats the
first within 0.006 mV (limit 0.2; column bench, no mismatch: `signoff/pending`,
offset_repeat_samples); comparator (latch_pre + StrongARM) offset sigma 0.39 mV over 12 samples
at tt (limit 1); StrongARM alone 1.38 mV (limit 1: missed, pending). The drawn core alone
(signoff/core.toml, extracted): OTA gain 70.3 / 69.3 / 70.7 / 70.7 / 68.3 dB, Cin/Cf 3.9963 /
3.9966 / 3.9966 / 3.9959 / 3.9959 (4 +- 0.2 %); DRC clean, LVS matched; area 5,137 um2
(doc/layout.md).

Beyond the locked corners: doc/crossings.md (`make crossings`: ss 0 C 3.6 V, ff 70 C 3.0 V, ss
with bcs passives, ff with wcs passives). One miss there (latch_decision 20.18 ns at ss 0 C
3.6 V) stands in `signoff/pending`.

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

| target | what it does |
|---|---|
| `make` | builds everything built from source: the controllers for d_cosim (rtl/rtl.mk: col_ctrl, col_ctrl settled, a bank of 4, the bank bench's bank of 4 with a 2-cycle integration), the channel model's harnesses, the drawn core's GDS |
| `make layout` | the drawn CDS core: build/layout/cds_ota.gds, cds_caps.gds (layout/core.py) |
| `make rules` | own rule checks on it (LU.b, wide-metal spacing: layout/rules.py) |
| `make layout-png` | doc/layout.png from the drawn core (layout/plot.py) |
| `make column` | the main job: the whole column at tt, printing the frame's figures |
| `make sim BENCH=x CORNER=tt` | one bench at one corner (signoff sim) |
| `make crossings` | block benches and the column at the crossings, then the column at WORST with a 1 ms supply ramp (outside CI; a missed row is recorded, the tables printed; a run that gives no table fails) |
| `make offset100` | 100 mismatch samples of the offset bench at ff_cold (outside CI) |
| `make model` | the channel model's harnesses (Icarus), the bank harness of 64 columns among them |
| `make logic` | the controller's own bench and reset test (tests/logic/; doc/blocks/controller.md) |
| `make flow` | col_bank (64 columns) through the stock OpenROAD flow (flow/run.sh; build/flow), with its CPU time (build/flow-time.log; outside signoff) |
| `make modelrun MCORNER=tt` | the model bench at one corner (build/modelrun): the channel model's parameters from block runs on transistors |
| `make ptc`, `make fpn`, `make linearity` | sweeps of the model (outside CI; records in doc/ptc.md, fpn.md, linearity.md); fpn at ff_cold, the corner of the offset runs it reads (`make offset100`) |
| `make bank` | the bank bench at the five corners and with 12 mismatch samples at ff_hot, and its tables (outside CI; record in doc/bank.md) |
| `make bankdesign` | the bank bias's design benches bank_bias and bank_kick at the five corners (outside CI; doc/blocks/bias-bank.md) |
| `make standin`, `make standin-check`, `make standin-cost` | the bank bench's stand-in netlist regenerated from the cells; its check against 60 repeated columns; its CPU against a column (outside CI; doc/bank.md) |
| `make fpn-bank` | the bank harness (64 model columns under col_bank, a common row noise): fixed pattern and banding over dark reads (sweeps/bank.py; outside CI; doc/model.md) |
| `make plots`, `make datasheet` | doc/ plots from recorded runs, and doc/datasheet.md's table from a CI run's values |
| `make pydeps` | the Python packages that the plots and sweeps import, installed when missing |
| `make test` | what CI runs: own tests, then signoff run on every configuration, then the pending list |

The plots and the model's sweeps (`make plots`, `make ptc`, `make fpn`, `make linearity`) import
matplotlib and numpy, which the machine image need not carry. Each of these targets runs `make
pydeps` first: it checks `/usr/bin/python3 -c "import NAME"` for each package and, when one is
missing, installs it with `/usr/bin/python3 -m pip install -q --break-system-packages NAME` (apt's
`python3-NAME` when pip cannot), then checks again; a package that still does not import stops
the target. `make plots` reads the noise logs of a CI run (`make test`) when there is one, else
runs the noise bench at the five corners first (build/noiserun). A row that those transistor
runs miss (the pixel check of `make ptc` drives 150-300 pA at 8 and 5 MHz, outside column_swing's
250-300 mV by design) is recorded in build/pixelcheck.log or build/noiserun.log and the target reads
on; a run that prints no row, or a row neither met nor missed, stops it. The scripts print a line
per step as they run.

## Pins

A bank's pins; the per-column pins repeat for k = 0..63.

| pin | dir | level | function |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | analog: pixel, column, CDS, latch_pre's tail, level shifters and line drivers |
| VDDC, VSSC | supply | VDDA's level, 0 | the comparators' StrongARMs (and latch_pre's loads): their decision spikes kept off VDDA and VSS |
| VDDD | supply | 1.08-1.32 V | logic, kit buffers, LATCH driver, latch output inverters |
| VSS | supply | 0 | ground |
| VREF | in | 1.5 V | OTA input common mode; from outside through 1 kOhm, 10 pF on chip |
| VOUT0 | in | 0.9 V | output dark level and comparator reference; 1 kOhm, 10 pF on chip |
| VTRIML, VTRIMH | in | 1.5 V, 1.7 V | trim DAC plate levels; 1 kOhm, 10 pF on chip each |
| VRST | in | VDDA - 0.4 V (+- 0.1 V), never above VDDA | the pixel's reset drain (FD's reset level); 1 kOhm, 10 pF on chip; ramps with VDDA (doc/power-up.md) |
| CLK | in | VDDD | 10 MHz controller clock |
| RST_N | in | VDDD | active-low reset; release >= 10 us after VDDA, VDDC and VDDD stop rising |
| START | in | VDDD | frame request, taken after CAL_DONE |
| DARK | in | VDDD | with START: a dark frame (pixels held at reset, no transfer) |
| OUT_k | out | 0.9-2.1 V | column k's CDS output into a 1 pF next stage; valid while VALID = 1. Keep the 1 pF next stage on OUT from the transfer on; a sampling capacitor connected only while VALID is high is not settled within VALID. |
| CAL_DONE | out | VDDD | calibration of every column finished |
| CAL_SAT_k | out | VDDD | column k's code saturated at 0 or 63 |
| CODE_k[5:0] | out | VDDD | column k's held trim code (observation) |
| VALID | out | VDDD | OUT valid (2 cycles) |
| PD_k | - | - | column k's photodiode node (a bench element in every bench) |

## Trim and calibration timing (10 MHz, 100 ns a cycle)

Calibration after RST_N's release (pixel held at hard reset, SEL on): synchroniser 2, wait 20,
phase R (auto-zero) 10, switch order 3 (S1 opens; S2 opens and the plates take the code; S3
closes), phase-A settle 15 at mid code, then 6 bits of 10 cycles (trial bit, settle 7, latch
clock, decide), hold 2: CAL_DONE 111 cycles after release. A trial bit is kept when CMP = 1
(OUT above VOUT0), since raising the code lowers OUT. The half cell stays at VTRIML through
phase R and the whole search, so the search truncates (residual 0 to +1 LSB); in frames and dark
frames it steps to VTRIMH with the plates, taking half an LSB off: the residual is rounded to
within +-0.5 LSB. Frame: shutter 2, integrate 20 (module parameter), reset pulse 2, phase R 10,
switch order 3, transfer 2, settle 15, VALID 2; a dark frame keeps the pixel at reset, pulses
TX only in the shutter and skips the integration. The column has no anti-eclipse clamp. A pixel
lit far above full scale, whose photodiode the light drives below ground during phase R,
discharges FD through TX before the reset sample, so OUT reads dark instead of clipping.
Power-up: doc/power-up.md.

## CI time

CI (`.ci/run`) runs `make test`: the own tests and rule checks (seconds), then `signoff run` on
signoff/colreadout.toml and signoff/core.toml, whose runs go in parallel on the machine's cores,
then `make citime` (tools/ci_time.py: seconds per bench, from each run's folder), then
the pending list. `/usr/bin/time` around `make test` gives the whole CPU time.

The CI run of revision b933862 (a clean clone, `bash .ci/run` with an empty HOME, nothing else
running), on this 8-core host: 1,822 s (30 min) wall, 9,417 (+81 of system) CPU-s of user time
(2.6 CPU-hours), against the developers' 2.0 and CI's ceiling of 3: over the 2.0
(signoff/pending, ci_time). Its figures are those of the CI run of d57e9ac (tools/datasheet.py
on its values rewrites doc/datasheet.md unchanged), which took 20,821 + 122 CPU-s on the host
of that session: hosts of this kind differ by about 2.2x between sessions. Against the plan's
budget (architecture, "CI with the fifth corner and the bank"; `make citime` of the run of
b933862):

| bench | runs | seconds, all runs | budget (at the plan's host's rates) |
|---|---|---|---|
| offset (12 samples x 5 corners, 129 clocked cycles each) | 60 | 4,425 | <= 3,000 |
| column (5 corners, from power-up, a bank of one) | 5 | 807 | |
| latch (12 samples at tt, nominal at 5 corners) | 17 | 633 | |
| calsign (2 residuals x 5 corners) | 10 | 595 | |
| latch_kick (5 corners) | 5 | 262 | |
| column, calsign, latch, latch_kick together | 37 | 2,297 | <= 1,900 |
| startup, startup_ramp and the planted start-up fault (5 corners each) | 15 | 233 | <= 500 |
| noise, bank_noise, settle, pixel, inl, loop, ota, lvl_shift (5 corners each); core.toml's ota and caps_ratio | 50 | 373 | <= 300 |
| model (5 corners) | 5 | 306 | |
| flow (col_bank, 64 columns, through OpenROAD; 2 threads; wall) | 1 | 263 | |
| logic, and the planted cascode and SAR faults | 7 | 20 | |
| model, logic, flow and their faults together | 13 | 589 | <= 400 |
| bank (from power-up, ss_hot and ff_hot) | 2 | 1,556 | <= 1,100 |
| all runs | 177 | 9,472 | <= 7,200 |

Seconds per run are its wall time with one ngspice thread a run and no more runs than cores (the
flow runs on two threads: its CPU time was 785-865 CPU-s for 7.8-8.5 min of wall in doc/flow.md's runs). What cut
the whole-column benches by more than half was CLK's bench-side kit buffer: its edges set the
time step of the whole column on every clock edge; CLK now goes into the controller's bridge
through 50 Ohm, the buffer stays in the netlist, static, so that every mismatch sample keeps its
draw (doc/design-notes.md, CI cost). The offset bench's 129 clocked cycles (189 before) come from
a calibration with a one-cycle wait (the controller's N_WAIT; the bench starts from a settled
bias) and one dark frame; the start-up fault reruns only the 40 us forced start (doc/design-notes.md,
Fifth corner and 130 clocked cycles). Long sweeps are make targets outside CI: `make crossings`
(doc/crossings.md), `make offset100` (doc/offset100.md), `make ptc`, `make fpn`,
`make linearity` (doc/ptc.md, fpn.md, linearity.md).

## Layout of the repository

- `cells/` one leaf block a file (SPICE subcircuits), and `column.spice`, which wires them
- `rtl/` the controller: sequencer, SAR, one column, a bank, and the d_cosim wrappers
  (doc/blocks/controller.md); `rtl/rtl.mk` builds the wrappers
- `model/` the real-number model of the channel (`col_model.sv`) and its harnesses (doc/model.md)
- `flow/` the bank controller (64 columns) through the stock OpenROAD flow (`run.sh`, doc/flow.md)
- `layout/` the drawn CDS core (`core.py`), its own rule checks (`rules.py`) and plot script
- `benches/` ngspice decks, one a bench; `benches/rig/` the shared fixtures (`cds_fixture.spi`
  for the CDS benches, `column_rig.spi` for the whole-column benches); `benches/model.py` and
  `benches/model/` the model bench (block runs for the model's parameters, the agreement ramp);
  `offset_stats.py`, `inl_fit.py`
- `sweeps/` the model's sweeps outside CI (`make ptc`, `make fpn`, `make linearity`)
- `signoff/` the sign-off configurations (`colreadout.toml`, `core.toml`), the locked limits (a
  copy, never edited) and `pending`
- `crossings/` the crossing corners beyond the locked five (`make crossings`)
- `doc/` the datasheet (`datasheet.md` and its plots), design notes (`design-notes.md`: each
  failure, its cause and fix), the review table (`design_review.rst`), the block records
  (`blocks/`: each cell's sizing and figures), bench methods (`benches.md`), the model (`model.md`), the flow (`flow.md`), the
  drawn core (`layout.md`, `layout.png`), crossings (`crossings.md`), power-up (`power-up.md`),
  the 100-sample offset run (`offset100.md`), the model's records (`ptc.md`, `fpn.md`,
  `linearity.md`)
- `tools/` the CI time table (`ci_time.py`), the datasheet's table and plots (`datasheet.py`,
  `plots.py`); `tests/` the project's own tests (measurement scripts, rule checks), the logic
  benches (`tests/logic/`), own inputs (`tests/cases/`) and planted faults (`tests/faults/`)
