# col_ctrl through the stock OpenROAD flow

`flow/run.sh` takes the controller, `rtl/col_ctrl.sv` (top `col_ctrl`, `INT_CYCLES` at its
default of 20), through OpenROAD-flow-scripts as installed in `$FLOW_HOME`, platform
`ihp-sg13g2` with `sg13g2_stdcell`, at 10 MHz. It then times the routed design once at the slow
and once at the fast Liberty, each with a 5 % derate, and prints three figures that the locked
rows judge:

| figure (signoff name) | row | limit | what it is |
| --- | --- | --- | --- |
| `flow.violations` | flow_routed | 0 at most | routed DRC left by the detailed router + antenna nets + Liberty slew, capacitance and fanout violators + `check_setup` findings (unconstrained ports, unclocked registers, loops), slow and fast summed |
| `flow.setup_slack_ns` | flow_setup | 0 at least | worst setup slack, the worse of slow and fast |
| `flow.hold_slack_ns` | flow_hold | 0 at least | worst hold slack, the worse of slow and fast |

The script prints them as `violations = N`, `setup_slack_ns = X` and `hold_slack_ns = Y`;
signoff names a command bench's figures after the bench (`flow`), so they are judged as
`flow.violations` and so on. Lines that start `flow:` (area, cells, power, each corner's slack)
carry no `=` and are not judged.

## Running it

You need `FLOW_HOME` (OpenROAD-flow-scripts' `flow/` folder), `openroad`, `yosys` with its
built-in slang front end, and `klayout` (the flow's GDS merge) on the path.

    make flow                                             # work folder build/flow, CPU time in build/flow-time.log
    bash flow/run.sh                                      # the same without the timer
    signoff sim signoff/colreadout.toml flow --out DIR    # as the command bench, in DIR/spec/flow/tt

The work folder is `$SIGNOFF_DIR` when signoff sets it, else `build/flow`; the script clears the
flow's `logs/ objects/ reports/ results/` there first, so every run starts from synthesis. Nothing
of the flow is copied into the sources. The flow runs on 2 threads (`NUM_CORES=2`).

What a run leaves in the work folder: `flow.log` (the whole flow), the flow's own
`results/ihp-sg13g2/col_ctrl/base/6_final.{odb,v,def,gds,spef}`, `reports/.../5_route_drc.rpt`,
`logs/.../5_2_route.log`, and per corner `sta_slow.rpt` / `sta_fast.rpt` (the report that
`flow/report.py` reads), `sta_*.log` and `col_ctrl_*.spef`.

## Files

| file | what it does |
| --- | --- |
| `flow/config.mk` | the design configuration that ORFS reads (`DESIGN_CONFIG`) |
| `flow/col_ctrl.sdc` | clock, port delays, drive and load, derate |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl` | routing tracks on the cells' grid; global-route layer adjustment |
| `flow/sta.tcl` | one corner's timing of the routed design (OpenROAD's OpenSTA), written to one report |
| `flow/report.py` | reads both corners' reports and the router's DRC report and log, prints the figures |
| `flow/run.sh` | the flow, then `sta.tcl` at slow and at fast, then `report.py` |
| `tests/test_flow_report.py`, `tests/cases/flow/` | known answers, both orders of the worse-of, missing, empty and garbled reports (`make unit`) |

## Settings

| setting | value | why |
| --- | --- | --- |
| `CORNERS` | `slow fast` | the flow repairs both corners (`SLOW_LIB_FILES`, `FAST_LIB_FILES` from the platform: 1.08 V 125 C, 1.32 V -40 C) |
| `HOLD_SLACK_MARGIN` | 0.2 ns | hold over-fixed: the extracted, corner-scaled RC and the derate move hold after repair |
| `SETUP_SLACK_MARGIN` | 0.5 ns | cheap at a 100 ns period |
| `CTS_CLUSTER_SIZE` | 8 | Liberty's fanout limit of 8 binds the tree's leaves |
| `CTS_BUF_DISTANCE` | 50 um | buffers in the tree's trunk so that the root drives 8 at most (100 left it 16: attempt 1 below) |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment 0.3, Metal2 to Metal5 | with the tracks above, routing took a third of the time elsewhere |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.60 | a small block: routes clean in four router iterations |
| `SYNTH_HDL_FRONTEND` | slang | the source is SystemVerilog (enum, size casts, `always_ff`) |

The SDC (`flow/col_ctrl.sdc`):

- `CLK` at 100 ns; clock uncertainty 0.2 ns for setup and 0.05 ns for hold.
- Input and output delays of 20 % of the period (20 ns) on every port but `CLK`: the logic on the
  other side of each port (the column's level shifters and latch, the sensor's sequencer) gets
  20 ns of the cycle and the block 80 ns. START, DARK and the release of RST_N are synchronised,
  and CMP is static for at least 180 ns before it is sampled, so the budget is conservative for
  them too.
- Inputs driven by `sg13g2_buf_4`; outputs loaded with 10 fF (a level shifter's input and wire).
- `set_timing_derate -early 0.95` and `-late 1.05`, so the flow repairs against the same derate.

Timing (`flow/sta.tcl`), one corner per `openroad` session: the slow or the fast Liberty alone,
the routed `6_final.odb`, the committed SDC, clocks propagated. Parasitics: the flow's own
extraction (OpenRCX with the platform's `rcx_patterns.rules`, as the flow writes
`6_final.spef`) made again in the session and scaled by `adjust_rc` to R and C x 1.11 at slow
and x 0.89 at fast, since the platform's rules have one corner only. At x 1.00 it gives the
flow's own SPEF's figures (hold 0.1908 ns at fast, run `/tmp/flow1`). Then the 5 % derate.

`flow/report.py` exits with 1 and prints no figure when a report is missing, empty, cut short
(every section up to `== end` must be there), names the other corner's Liberty or RC factor, is
not in ns, has a slack that is not a finite number, or when the router's DRC report and its log
disagree on the count. An empty DRC report counts as zero only when the router's log says
`Number of violations = 0` after `Complete detail routing`.

## Results

All from the final settings above, on this machine (ORFS 26Q2, OpenROAD 26Q2). The flow is
deterministic: R1, R2 and R3 wrote the same routed and filled layout (the flow log's odb hashes
`05590f6c...` after routing, `5da3c7c5...` after fill), and R2 and R3 the same figures.

| figure | slow (1.08 V, 125 C, RC x1.11) | fast (1.32 V, -40 C, RC x0.89) | run |
| --- | --- | --- | --- |
| worst setup slack (5 % derate) | 78.515 ns | 79.297 ns | R2, R3 |
| worst hold slack (5 % derate) | 0.546 ns | 0.188 ns | R2, R3 |
| Liberty slew / cap / fanout violators | 0 | 0 | R2, R3 |
| power (vectorless: OpenSTA's default activity, CLK 10 MHz) | 45.5 uW | 69.5 uW | R2, R3 |

| figure | value | run |
| --- | --- | --- |
| `flow.violations` | 0 (routed DRC 0, antenna nets 0, limits 0, check_setup 0) | R2, R3 |
| `flow.setup_slack_ns` | 78.5151 (slow) | R2, R3 |
| `flow.hold_slack_ns` | 0.1879 (fast) | R2, R3 |
| cell area | 7029 um2 (50 % of the core) | R2, R3 |
| die | 155.78 x 155.78 um | R2, R3 |
| cells | 437 (62 flip-flops; 29 hold buffers, 26 port buffers, 21 clock buffers among them), and 2018 fill cells | R2, R3 |
| CPU time, whole script | 119.4 CPU-s (107.2 user + 12.2 system), 98 s wall | R3 (`make flow`, `/usr/bin/time -v`) |
| CPU time, as the signoff bench | 119.5 CPU-s (107.1 + 12.3), 98 s wall | R2 |

Runs:

- R2: `signoff sim signoff/colreadout.toml flow --out /tmp/flow3` (command bench, no corners),
  under `/usr/bin/time -v`; reports in `/tmp/flow3/spec/flow/tt/`. An earlier run of the same
  settings without the `check_setup` reading, `/tmp/flow2`, gave the same figures.
- R3: `make flow`, work folder `build/flow`, timer in `build/flow-time.log`.

Detailed routing takes most of the time (about 50 s of the 98 s wall); CPU-s are well within the
600 CPU-s aimed at for CI.

Not checked by the script:

- The platform's KLayout deck (`make drc` in the flow, `sg13g2_minimal.lydrc`) on
  `6_final.gds` of `/tmp/flow2` (the same layout) gave 15 markers, every one a density or
  fill-coverage rule of the whole layout (AFil.g/g1, AFil.g2/g3, GFil.g, M1-M5.j/k,
  M1Fil-M5Fil.h/k, TM1.c/d, TM2.c/d); no width, spacing or enclosure marker. Density is judged on the chip after its fill, not on a 156 um
  block; the platform's fill (`fill.json`) covers metals only, not Activ and GatPoly.
- LVS: the flow's `make lvs` fails as installed (tool notes).
- Power is an estimate without the controller's real switching activity.

## Attempts

1. `CTS_BUF_DISTANCE = 100` (run R0: `make` of the flow into `build/flow` with that setting,
   timed by hand with `flow/sta.tcl` on the flow's own SPEF): setup 78.53 ns slow, hold
   0.542 ns slow and 0.197 ns fast, routed DRC 0, but the clock root `clkbuf_0_CLK` drove 16
   leaf buffers against Liberty's fanout limit of 8, at both corners (`flow.violations` would
   read 2). Cause: with 18 um wire units the H-tree put no buffer in its trunk, so the root fed
   all 16 clusters. `CTS_CLUSTER_DIAMETER = 100` alone left it at 16. Fix:
   `CTS_BUF_DISTANCE = 50`: 21 clock buffers, fanout 8 at most (checked after clock-tree
   synthesis, then in R1).
2. R1: `signoff sim signoff/colreadout.toml flow --out /tmp/flow1`, with the flow's SPEF at both
   corners: violations 0, setup 78.5258 ns (slow), hold 0.1908 ns (fast); all three rows met. The
   script then printed `flow.violations = 0`, which signoff does not read as a figure (a dotted
   name); it prints `violations = 0` now, judged as `flow.violations`.
3. `/tmp/flow2`, then R2 and R3: each corner on its own RC (x1.11, x0.89), and `check_setup`
   read into the count; results above. Hold at fast moved from 0.1908 to 0.1879 ns.
