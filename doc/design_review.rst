Review table
============

Every finding of the reviews, what the design does about it, and the run that covers it. You
find the failing case of each finding in full in the review it comes from: the architecture
review (DR), the second review of the plan (SR, its cases 1 to 3), the review of the first
landing (RL), the review of the revised plan (RV), the review of the plan beyond the
specification (EX), the review of the third landing (RT), the review of the fourth landing (FL)
and the review of the bright-light and power plan (PR). Severity: S serious, M moderate.

Unless a row names another run, figures come from a CI run (``make test``: ``signoff run`` on
signoff/colreadout.toml and signoff/core.toml; each run's deck and log are in
build/signoff/CONFIG/spec/BENCH/CORNER[_sample_N]): the rows up to RT-2 from the CI run of
0a134b8, the single column before the bank; the rows of the bank (FL-3, FL-7, PR-6 and the bank's
part of EX-1 and EX-2) name their runs. The README's Results give every row of this revision's
CI run. Corners are tt / ss_hot / ss_cold / ff_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 16 4 18 22 20 8

   * - id
     - finding
     - sev
     - failing case
     - fix, or the reason for none
     - run that covers it
     - status
   * - DR-1
     - trim sign chain
     - S
     - a SAR written to the old formula walks a positive residual to code 0
     - INP = OUT (through latch_pre), INN = VOUT0; CMP = 1 means OUT > VOUT0; raising the code
       lowers OUT; a trial bit is kept on CMP = 1 (rtl/col_ctrl.sv)
     - ``calsign``, row calibration_sign: a forced -12 and +12 mV residual at every corner
     - met: from -12 / +12 mV the search ends at +0.03 / +0.78 mV (tt), +0.38 / +0.31 (ss_hot), +0.43 / +0.36 (ss_cold), +0.71 / +0.36 (ff_cold), +0.85 / +0.60 (ff_hot), codes 20-21 / 45-46
   * - DR-2
     - held nMOS soft reset creeps during the search
     - S
     - FD rises 20-37 mV between S1 opening and the last decision
     - pixel reset is a pMOS to its reset drain VRST (hard reset)
     - ``column``, row offset_repeat: the second of two dark frames after the light frame against the first, five corners without mismatch (the offset bench stops after one dark frame: signoff/pending, offset_repeat_samples)
     - met: repeat within 0.008 mV at the five corners
   * - DR-3
     - column headroom at ss_cold overstated
     - S
     - a 300 mV signal takes COL to 0.05-0.45 V, the sink out of saturation
     - hard reset; SEL below the follower; light frame sized for 250-300 mV; rows column_swing
       and sink_margin at every corner
     - ``column``: swing_mv, col_min_v, sink_margin_v; ``pixel``
     - met: swing 274.4-275.1 mV, sink margin 0.45-1.18 V, pixel faint/full 1.001-1.003 at the five corners
   * - DR-4
     - offset after trim cannot meet +-2 mV
     - S
     - ss_hot or ff_cold, LSB +30 %, latch at 3 sigma: 2.4-3.1 mV
     - half cell rounds the truncating search (SR-1); latch_pre (gain 4.1) in front of a
       current-limited StrongARM; rows latch_offset_sigma, comparator_offset_sigma
     - ``offset`` (offset_trimmed, 12 samples a corner); ``latch`` (12 samples at tt)
     - met: trimmed -0.56..+0.68 mV over 60 samples (mean -0.22..+0.25, sigma 0.03-0.46 mV a corner); comparator 0.39 mV sigma; StrongARM alone 1.38 mV (own row, pending)
   * - DR-5
     - calibration before the bias is up; a start-up bench passing from .op
     - S
     - RST_N at VDDA 90 %: phase R auto-zeroes an unbiased OTA
     - start-up that injects until the core conducts, then turns off; controller waits 20
       cycles; RST_N at least 10 us after both supplies stop rising; planted fault on the
       start-up
     - ``startup`` from a forced zero-current state (uic) and ``startup_ramp`` on a 1 ms ramp, with the column's
       real bias loads; fault startup_injector_on_vbn on the forced start
     - met: start-up 0.58-0.76 us, 0 us after VDDA's 90 % on the ramp; the fault startup_injector_on_vbn is caught (1000 us at every corner)
   * - DR-6
     - no locked corner reaches the level-shifter crossing
     - S
     - a shifter sized at tt freezes at ss, VDDD 1.08 V, VDDA 3.6 V
     - wide pull-downs against weak cross-coupled loads; row lvl_shift_crossing at VDDA 3.6 V,
       VDDD 1.08 V at every corner
     - ``lvl_shift``; ``make crossings`` (doc/crossings.md)
     - met: 0.99-1.64 ns (limit 10 ns); crossings met (doc/crossings.md)
   * - DR-7
     - trim plates switched on S1's opening edge
     - S
     - level-shifter skew decides whether the trim charge is stored
     - plates take the code one cycle after S1 opens, in calibration and frames alike
     - ``offset``, offset_repeat (as DR-2)
     - met (as DR-2)
   * - DR-8
     - noise budget omits the OTA's noise sampled on X
     - S
     - total 200-250 uV, not 200
     - ``.noise`` in both phases (phase R referred by C_X/Cin, phase A by 1/4), switch kT/C,
       column line, references; every term printed
     - ``noise`` at every corner, on the schematic (colreadout) and with the extracted core
       (core)
     - met: 319-420 uV with the extracted core (limit 500); stretch 300 uV missed
   * - DR-9
     - CI time unbudgeted
     - S
     - 48 offset runs and 4 column runs at 3-5 s a cycle
     - per-bench table measured in every CI run (tools/ci_time.py); see RL-3
     - CI run: ``make citime``
     - met: 1.82 CPU-h (README, CI time)
   * - DR-10
     - SAR settle of 5 cycles leaves 2 % of a step
     - M
     - 0.22 mV at every corner
     - 7 settle cycles a bit (10 a bit), calibration 111 cycles
     - ``column``: cal_cycles
     - met: 111.3 cycles
   * - SR-1
     - the half cell does not centre the trim
     - S
     - 1.3 mV a code, residual +1.29 mV at code 40: 2.2 mV with the other terms
     - half cell at VTRIML in phase R and through the search; to VTRIMH one cycle after S1 opens
       in frames only
     - ``calsign`` (search ends 0..+1 LSB, truncating); ``offset`` dark frames (rounded)
     - fixed: frame - calibration residual -0.37..-0.49 mV (half an LSB) in every sample; trimmed range above
   * - SR-2
     - reset release lifts FD above VDDA
     - S
     - faint light lost in the reset pMOS while every row passes
     - feedthrough budgeted as positive; SEL below the follower; TX and RST at minimum size;
       row pixel_faint_light (faint over full light response, 0.97-1.03)
     - ``pixel`` at every corner
     - fixed: 1.001-1.003 at the five corners, 1.0008-1.0040 at the four crossings (was 0.787 at ff 70 C 3.0 V before VRST; EX-1 below)
   * - SR-3
     - noise and settling not tied to the extracted core
     - S
     - schematic settles in 1.45 us, the extracted core in 1.6 us, and no run sees it
     - cds_ota and cds_caps drawn (layout/core.py); signoff/core.toml runs noise and settle
       with both extracted, at every corner, with the locked limits; colreadout.toml takes the
       two cells from their layout (parasitics c)
     - ``signoff run signoff/core.toml``: noise, settle
     - fixed: noise 319-420 uV, settling 0.91-1.18 us, both on the extracted core at every corner
   * - RL-1
     - frame samples picked by counting S1 edges from t = 0
     - S
     - ss_hot: the second edge is the calibration's; gain reads 2.89
     - samples from the frame's own events; sample times printed
     - ``column`` at every corner: gain, sample times
     - fixed: gain 3.990-3.991 at every corner; dark sample 25.85 us, light 31.65 us (tt)
   * - RL-2
     - the bias settles slowly
     - S
     - ss_cold start-up 16.7 us; ss_hot column falls 2.3 mV during calibration
     - start-up that senses the core's current and injects only while it is off; the StrongARM's VBP filter replaced by a buffer inside the latch; sink gate filter kept (noise)
     - ``startup`` at every corner; ``column``: drift row; ``offset``, ``calsign``
     - fixed: start-up 0.58-0.76 us; column drift over the search 0.000-0.002 mV (row 0.1); offset and calsign met at every corner
   * - RL-3
     - CI costs 9.2 CPU-hours
     - S
     - a 2-core CI machine takes 4.6 h against 120 minutes
     - offset and calsign from a stated state (uic, VDDD then VDDA ramping, clock-free bias settle to 14 us); samples from events; dark frames back to back without integration; xtrtol 7; `save`; latch bench 1 ns largest step; CLK into the controller's bridge, its bench-side kit buffer static (it set the whole column's time step on every clock edge)
     - CI run: ``make citime`` (README, CI time)
     - closed: 1.82 CPU-h with the fifth corner (offset 3,961, calsign 585, column 592 s; the plan's per-bench lines for the bank are over: EX-1)
   * - RL-4
     - a no-light frame is not dark at the column
     - M
     - FD at VDDA + 0.116 V after the frame's reset pulse (ss_hot)
     - the dark level is stated per corner; the model carries a light frame's no-light drop
       (fd_drop_v) from the pixel bench at each corner
     - ``model``: fd_drop_mv 7.3-8.9 mV over the five corners; ``column``:
       no-light level
     - partly: the model carries the pixel bench's drop; the column bench's own light frame
       without light moves 15.7 mV at tt (its bench photodiode is an ideal 2 fF, the pixel
       bench's a cap_cmim), which the model does not take
   * - RL-5
     - loop, settle and noise benches used a 0.4 pF stand-in for latch_pre
     - M
     - rows judged on a stand-in load
     - the benches carry latch_pre (benches/rig/cds_fixture.spi); operating point started by a
       1 TOhm shunt (AC) or by VOUT0 held at 1.5 V in the op (transient) (design notes)
     - ``loop``, ``noise``, ``settle``, ``inl`` at every corner
     - closed
   * - RV-1
     - a 2 CPU-hour CI could not close with the named levers
     - S
     - 48 runs x 195 cycles x 1.59 CPU-s is 3.9 CPU-h
     - ceiling 3 CPU-h, aim 2; mismatch benches from a settled state; per-bench table
     - as RL-3
     - closed: 1.82 CPU-h with the model, logic, flow and four faults at five corners (README, CI time)
   * - RV-2
     - RST_N timed from VDDA at 90 % on a rising supply
     - S
     - 1 ms ramp: the column follows at 2.4 mV/us through the search
     - RST_N at least 10 us after both supplies stop rising (doc/power-up.md)
     - ``make crossings``: column with a 1 ms ramp
     - fixed: RST_N 10.025 us after the ramp ends (doc/power-up.md); 1 ms ramp at ff_hot_lv: 111.3 cycles, gain 3.990, column drift 0.001 mV (``make crossings`` of this revision, doc/crossings.md)
   * - RV-3
     - the model-moving fault would be caught by nothing
     - S
     - a patch to a drawn cell's SPICE changes nothing that runs
     - the slip goes in col_bias, which stays schematic: its VBNC replica's triode device typed
       0.7u for 7u (tests/faults/bias_cascode_starved.patch) starves the OTA's cascodes; caught
       by ota_gain, whose reference is the locked 60 dB, not the model's own runs; the model's
       gain moves with it (3.991 to 3.947 at tt, model bench on a patched copy)
     - fault ``bias_cascode_starved`` (fails = spec:ota_gain) in the CI run: caught: ota_gain 51.1-51.4 dB at the five corners against 60 (faults 3 of 3 caught)
     - closed
   * - RV-4
     - model agreement decided by the noise seed
     - S
     - 39 % of draws fail at ss_hot
     - the agreement ramp runs the model with noise_v = 0 and every other parameter as the block
       runs gave it (benches/model.py); the model's noise is checked apart, its output rms over
       1,000 seeded dark CDS cycles against the gain times the noise bench's input-referred
       estimate (own row model_noise, 0.9-1.1)
     - ``model`` at every corner: model_agreement, model_noise: model_agreement 0.0115-0.0226 % FS, model_noise 0.989 at every corner
     - closed
   * - RV-5
     - no tests of the new measurement code
     - S
     - a flow script reading the last report prints the fast corner's +45 ns slack
     - known-answer, both-order and garbled-input tests for every measurement the project
       writes: tests/test_model_bench.py (the model bench's readings, fits and largest
       difference in both orders), tests/test_flow_report.py (both corners' slack picked in both
       orders, missing, empty and garbled reports), tests/test_logic_run.py (the logic counts),
       tests/test_sweeps.py, tests/test_datasheet.py, tests/test_ci_time.py, test_inl_fit.py,
       test_offset_stats.py
     - ``make unit`` in the CI run: 184 tests passed
     - closed
   * - RV-6
     - the plan still moved the half cell in the search
     - M
     - a model from the plan puts half an LSB into the search
     - plan and controller agree: half cell in frames only
     - ``calsign``
     - closed
   * - RV-7
     - column_swing cannot hold with one photocurrent
     - M
     - 250.5 to 306.1 mV over the corners
     - light level computed by the column bench from a replica pixel read in its power-up wait (swing target 275 mV; 440 pA x 275 mV over the replica's swing), stated in benches/column.sp
     - ``column``: swing_mv, iph_pa
     - fixed: 274.4-275.1 mV at the five corners, 274.3-274.7 mV at the four crossings
   * - RV-8
     - shortening the latch VBP filter could bring the kick back unseen
     - M
     - without the filter OUT moved 8 mV
     - row latch_kick (at most 0.4 mV at OUT) at every corner, before the filter changed
     - ``latch_kick`` at every corner
     - met: 0.016-0.046 mV at the five corners, 0.019-0.057 mV at the four crossings (EX-2)
   * - EX-1
     - the CI budget did not fit its content; binding rows missed inside the specification's ranges at ff, 70 C, 3.0 V
     - S
     - ff_hot on the landed circuit (every bench at ff_hot before any change): noise 949 uV,
       settling 3.754 us, pixel faint/full 0.787 (the RST pMOS conducting from FD, left
       40-60 mV above VDDA), column swing 325.7 mV (light level by VDDA); 2.86 CPU-h planned
     - ff_hot locked on every row in both configurations; the pixel's reset drain VRST 0.4 V
       below VDDA, a pin with 1 kOhm and 10 pF (doc/blocks/pixel-bias.md); the column bench's light
       level from a replica pixel; the offset bench at 129 clocked cycles (a one-cycle wait from
       a settled bias, one dark frame), the start-up fault on the 40 us forced start
     - CI run at ff_hot: ``noise``, ``settle``, ``pixel``, ``column``; ``make citime``
     - fixed for the column: noise 420 uV, settling 0.97 us, pixel 1.003, swing 274.7 mV at
       ff_hot; CI 1.82 CPU-h (limit 2.0) on the host of that run. With the bank built, the CI
       run is over the developers' 7,200 CPU-s on this host (signoff/pending, ci_time)
     - partly
   * - EX-2
     - the latch kick at ff_hot locked without a fix; the bank multiplies it on VOUT0
     - S
     - ff 70 C 3.0 V: 1.47 mV at OUT from latch_pre's cascodes leaving saturation with the bias
       31 % high; 2.31 mV at ss_bcs
     - sa_latch cancels its input pair's channel charge (a neutraliser: copies of the pair as
       MOS capacitors on its inputs, channel node in anti-phase); latch_pre's pair 168u/2.1u,
       loads 2.2u/22u (doc/blocks/latch-pre.md); the cascodes keep >= 0.49 V under the kick
     - ``latch_kick`` at every corner; ``make crossings``
     - fixed for the column: 0.016-0.046 mV at the five corners, 0.019-0.057 mV at the four
       crossings. The bank's shared VOUT0 under 64 kicks, simulated (bank bench, row
       bank_comparator_kick 0.4 mV at OUT - VOUT0): 0.621 / 0.758 mV at ss_hot / ff_hot (CI run
       of d57e9ac),
       0.57-1.04 mV over the five corners (make bank); the StrongARM on VDDC/VSSC and 1 pF on
       VOUT0 at each comparator took it from 40.7 mV; open (signoff/pending)
     - partly
   * - EX-3
     - settling at gains 8 and 1
     - M
     - gain 8: 1.42 us at the budget's time constant (2.13 us with unused Cf units on X)
     - gain modes: not built
     - none yet
     - open
   * - EX-4
     - one calibration serves every gain only if it runs at gain 4
     - M
     - calibration at gain 1: 4.1 mV against the 2 mV row
     - gain modes: not built
     - none yet
     - open
   * - RT-1
     - the comparator's preamplifier outputs swing 1 V below ground
     - S
     - tt, column bench: lat_p, lat_n at -1.06 / -0.99 V on every StrongARM reset edge, ~150 ns
       below 0 V (latch_kick bench on the landed cells: -0.98 V tt, -1.31 V ff_cold)
     - the neutraliser of EX-2 removes the pair's charge swing at its source; DP/DN fed TAIL's
       rise through 24 fF each; the SR latch's stacks reordered; 20 fF on the clock level
       shifter's core, 10 fF on CMP; a 46 nA bleed holds TAIL in reset (design notes, latch)
     - ``latch_kick`` at every corner: rows comparator_node_min (>= -0.3 V) and
       comparator_node_over (<= VDDA + 0.3 V) over 31 nodes
     - closed: every node within -0.25 V and VDDA + 0.19 V at the five corners and the four
       crossings; in the column at tt lat_p 0.77-1.25 V, lat_n >= 0.45 V (doc/blocks/latch-pre.md)
   * - RT-2
     - make targets that plot need a package nothing installs
     - M
     - a clean clone: `make plots` stops with "No module named 'matplotlib'", as do `make ptc`,
       `make fpn` and `make linearity`
     - a `pydeps` prerequisite of every plotting target checks numpy and matplotlib for
       /usr/bin/python3 and installs what is missing (pip, then apt), then checks again; `make
       plots` runs the noise bench itself when no CI run is there; the sweeps print a line a step
     - `make plots` and `make ptc` in a clean clone of the house-style revision, matplotlib
       absent at first
     - closed: "pydeps: matplotlib missing ..., installing it", then both targets rc 0 (make
       linearity too); make fpn not run (it reads make offset100's 100 samples)
   * - FL-3
     - a column's supply current is a train of spikes; stand-ins that draw DC would hide it
     - S
     - ff_hot, column bench: each SAR decision draws a 1.78 mA peak and ~8 pC from VDDA; 64
       columns on one edge 114 mA
     - stand-ins of kit devices with m = n (PR-6) draw the spikes; on the bank bench the 64
       decisions moved the far column's VDDA 70 mV and VSS 46 mV peak to peak and each line
       0.37 mV over the search: the StrongARMs and latch_pre's loads on their own supply pins
       VDDC and VSSC (doc/blocks/bank.md)
     - ``bank`` at ss_hot and ff_hot: rows bank_drift and bank_crosstalk, the VDDA and VSS
       excursions reported; ``make bank`` (five corners, 12 samples at ff_hot); ``make
       standin-check``
     - closed: drift -0.02 to -0.03 mV, crosstalk -0.001 to -0.0023 mV, VDDA 3.1-5.8 mV and VSS
       5.1-9.4 mV peak to peak over the five corners (make bank)
   * - FL-7
     - the shared bias's noise becomes row noise (banding) in a bank
     - S
     - col_bias carries 51-57 % of the column line's noise power: 181 uV at tt and 240 uV at
       ff_hot input-referred with the CDS weighting, 0.7x a column's own
     - bias_filt: VBN through a ~1 kHz rhigh filter whose bypass (BFAST from the sequencer)
       is closed while the bank starts; drivers for VBP, VBNC and VBPC (doc/blocks/bias-bank.md)
     - ``bank_noise`` at every corner: row bank_row_noise (<= 40 uV); ``bank``: bank_startup
     - met: 21.9-29.2 uV at the five corners (CI run of d57e9ac; 74.9-104.1 uV before the
       filter); start-up 2.2-3.2 us with the whole bank's load (make bank)
   * - PR-6
     - stand-ins as copies with m of the project's own subcircuits
     - M
     - m on an own subcircuit is against the house rules (ngspice may drop it); 60 repeated
       comparators add ~10,000 MOS
     - benches/rig/standin.py writes `standin`: one column flat in kit devices, each with m = n,
       the standard cells in their MOS (doc/bank.md, Stand-ins); tests/test_standin.py fails
       when a cell changes and the stand-in is not regenerated
     - ``make standin-check`` (a stand-in of 60 against 60 repeated columns, ff_hot);
       tests/test_standin.py in CI
     - closed: peaks, supply charges and the VOUT0 and VBP kicks within 0.006 % of 60 repeated
       columns (make standin-check on a clean clone of 3bb699c, /tmp/sc; doc/bank.md)
