# col_bank through the stock OpenROAD flow

`flow/run.sh` takes the bank controller, `rtl/col_bank.sv` with `rtl/col_seq.sv` and
`rtl/col_sar.sv` (top `col_bank`, NB = 64 columns, `INT_CYCLES` and `N_WAIT` at their defaults of
20), through OpenROAD-flow-scripts as installed in `$FLOW_HOME`, platform `ihp-sg13g2` with
`sg13g2_stdcell`, at 10 MHz. It then times the routed design once at the slow and once at the
fast Liberty, each with a 5 % derate, and prints three figures that the locked rows judge:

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
`results/ihp-sg13g2/col_bank/base/6_final.{odb,v,def,gds,spef}`, `reports/.../5_route_drc.rpt`,
`logs/.../5_2_route.log`, and per corner `sta_slow.rpt` / `sta_fast.rpt` (the report that
`flow/report.py` reads), `sta_*.log` and `col_bank_*.spef`.

## Files

| file | what it does |
| --- | --- |
| `flow/config.mk` | the design configuration that ORFS reads (`DESIGN_CONFIG`) |
| `flow/col_bank.sdc` | clock, port delays, drive and load, derate |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl` | routing tracks on the cells' grid; global-route layer adjustments |
| `flow/sta.tcl` | one corner's timing of the routed design (OpenROAD's OpenSTA), written to one report |
| `flow/report.py` | reads both corners' reports and the router's DRC report and log, prints the figures |
| `flow/run.sh` | the flow, then `sta.tcl` at slow and at fast, then `report.py` |
| `tests/test_flow_report.py`, `tests/cases/flow/` | known answers, both orders of the worse-of, missing, empty and garbled reports, a report of another design (`make unit`) |

## Settings

| setting | value | why |
| --- | --- | --- |
| `CORNERS` | `slow fast` | the flow repairs both corners (`SLOW_LIB_FILES`, `FAST_LIB_FILES` from the platform: 1.08 V 125 C, 1.32 V -40 C) |
| `HOLD_SLACK_MARGIN` | 0.2 ns | hold over-fixed: the extracted, corner-scaled RC and the derate move hold after repair |
| `SETUP_SLACK_MARGIN` | 0.5 ns | cheap at a 100 ns period |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50 %, 0.65 | a 411 um die; at 40 % the die is 456 um and the run no faster (runs G, F below) |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `_DETAIL_PLACEMENT` | 1, 1 | a free site beside every cell: pin access took 14 s of wall instead of 78-124 s, and the router starts from fewer Metal2 conflicts |
| `GPL_TIMING_DRIVEN`, `GPL_ROUTABILITY_DRIVEN` | 0, 0 | wirelength-driven placement; 78 ns of setup slack needs no timing-driven pass |
| `DONT_BUFFER_PORTS` | 1 | the 911 ports go straight to their flops and gates: 907 port buffers fewer (10 fF loads, 20 ns of I/O budget a side) |
| `SKIP_LAST_GASP` | 1 | no setup violation to repair at 100 ns |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid: with them pin access found 1179 unique instance patterns instead of 79 (run B) |
| `FASTROUTE_TCL` | capacity adjustment Metal2 0.6, Metal3 0.4, Metal4 and Metal5 0.3 | Metal2 and Metal3 left to pin access; with 0.3 on every layer the global router put 95 % of the wire on Metal2 and Metal3 (run 0) |
| `CTS_CLUSTER_SIZE` | 8 | Liberty's fanout limit of 8 binds the tree's leaves |
| `CTS_BUF_DISTANCE` | 50 um | buffers in the tree's trunk, so that the root drives 8 at most (at 100 um col_ctrl's root drove 16) |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |
| `SYNTH_HDL_FRONTEND` | slang | the source is SystemVerilog (enum, size casts, `always_ff`) |

The SDC (`flow/col_bank.sdc`):

- `CLK` at 100 ns; clock uncertainty 0.2 ns for setup and 0.05 ns for hold.
- Input and output delays of 20 % of the period (20 ns) on every port but `CLK`: the logic on the
  other side of each port (the columns' level shifters and latches, the sensor's sequencer) gets
  20 ns of the cycle and the block 80 ns. START, DARK and the release of RST_N are synchronised,
  and each CMP is static for at least 180 ns before it is sampled, so the budget is conservative
  for them too.
- Inputs driven by `sg13g2_buf_4`; outputs loaded with 10 fF (a level shifter's input and wire).
- `set_timing_derate -early 0.95` and `-late 1.05`, so the flow repairs against the same derate.

Timing (`flow/sta.tcl`), one corner per `openroad` session: the slow or the fast Liberty alone,
the routed `6_final.odb`, the committed SDC, clocks propagated. Parasitics: the flow's own
extraction (OpenRCX with the platform's `rcx_patterns.rules`, as the flow writes
`6_final.spef`) made again in the session and scaled by `adjust_rc` to R and C x 1.11 at slow
and x 0.89 at fast, since the platform's rules have one corner only. Then the 5 % derate.

`flow/report.py` exits with 1 and prints no figure when a report is missing, empty, cut short
(every section up to `== end` must be there), is of another design, names the other corner's
Liberty or RC factor, is not in ns, has a slack that is not a finite number, or when the router's
DRC report and its log disagree on the count. An empty DRC report counts as zero only when the
router's log says `Number of violations = 0` after `Complete detail routing`.

## Results

Run R: `signoff sim signoff/colreadout.toml flow --out /tmp/wl/flow` after `make`, under
`/usr/bin/time -v` (ORFS 26Q2, OpenROAD 26Q2; reports in `/tmp/wl/flow/spec/flow/tt/`). Run G,
the same settings by hand before they were committed, wrote the same routed and filled layout
(the flow log's odb hashes `03c6a314...` after routing, `15d11710...` after fill) and the same
figures.

| figure | slow (1.08 V, 125 C, RC x1.11) | fast (1.32 V, -40 C, RC x0.89) |
| --- | --- | --- |
| worst setup slack (5 % derate) | 78.2196 ns | 79.1448 ns |
| worst hold slack (5 % derate) | 0.5396 ns | 0.1927 ns |
| Liberty slew / cap / fanout violators | 0 | 0 |
| power (vectorless: OpenSTA's default activity, CLK 10 MHz) | 752.7 uW | 1163.9 uW |

| figure | value |
| --- | --- |
| `flow.violations` | 0 (routed DRC 0, antenna nets 0, limits 0, check_setup 0) |
| `flow.setup_slack_ns` | 78.2196 (slow) |
| `flow.hold_slack_ns` | 0.1927 (fast) |
| cell area | 84,228 um2 (60 % of the core) |
| die | 411.12 x 411.12 um |
| cells | 4,258 without 16,209 fill: 882 flip-flops (64 x 13 in the SARs, 50 in the sequencer), 1,867 gates and 418 inverters, 431 buffers from synthesis and 367 from repair (342 for Liberty's fanout limit of 8: the SAR strobes and the synchronised reset reach 64 to 880 pins; 25 for hold), 293 clock-tree cells |
| detailed routing | 4 iterations: 995, 130, 101, 0 violations |
| CPU time, whole script | 864.8 CPU-s (828.4 user + 36.4 system), 8 min 32 s wall; run G 785.0 (744.3 + 40.7), 7 min 46 s |
| CPU time by step (run R) | detailed routing 623, report and extraction 34, global routing 57 (pin access 14 s wall), clock tree 26, placement 37, synthesis 14, the rest (floorplan, fill, GDS merge) 14; the two STA sessions, report.py and make about 63 |

The CPU time moved by 10 % between R and G for the same layout: other jobs shared the 8 cores.
The 64-column flow takes 6.5 to 7 times the CPU of col_ctrl's (119.4 CPU-s, 437 cells), nearly
all of it in detailed routing; against the CI budget of about 400 CPU-s for model, logic, flow
and faults together, it is over by itself.

Not checked by the script:

- The platform's KLayout deck (`make drc` in the flow) was not run on this layout; on col_ctrl's
  it gave only density and fill-coverage markers of the whole layout, judged on the chip.
- LVS: the flow's `make lvs` fails as installed (tool notes).
- Power is an estimate without the controller's real switching activity.

## Attempts

Every attempt ran the whole flow from synthesis (work folders in /tmp/wl; overrides on the make
command line of a copy of run.sh).

| run | settings (against the committed ones) | outcome |
| --- | --- | --- |
| 0 | col_ctrl's settings: 40 %, 0.60, port buffers, timing- and routability-driven placement, adjustment 0.3 on every layer | stopped in detailed routing after 13 min: 320 CPU-s before it (global routing 212, of which pin access 153), iteration 0 alone 482 CPU-s leaving 1730 violations (Metal2 shorts and spacing) |
| A | 60 %, 0.72, wirelength-driven placement, no incremental repair | stopped: global routing 228 CPU-s (pin access 184), the detailed router's own pin access 196 more, iteration 0 743 CPU-s leaving 2055 violations |
| B | A with the platform's tracks | stopped: 1179 unique instance patterns in pin access |
| C | 40 %, 0.60, adjustment per layer as committed, port buffers, the detailed router reusing the global router's access points (`-no_pin_access`) | routed clean in 1182 CPU-s, 11 min 37 s; one fanout violator at each corner (violations 2), the incremental repair being off |
| D | C with the I/O pins on Metal4 / Metal5 | the same figures, 1232 CPU-s |
| E | C without port buffers, density 0.50, incremental repair on | failed: the antenna repair after routing added a diode and the second `detailed_route -no_pin_access` stopped on it (DRT-0218); `-no_pin_access` dropped |
| F | 40 %, 0.60, padding 1, no port buffers, `-no_pin_access` | violations 0, setup 78.19, hold 0.186 ns; 759 CPU-s, 8 min 57 s |
| G | as committed (50 %, 0.65, padding 1, pin access in both routers) | violations 0, setup 78.22, hold 0.193 ns; 785 CPU-s, 7 min 46 s |
| H | G at 40 %, 0.60 with padding 2 | violations 2 (a fanout violator at each corner), 798 CPU-s |
