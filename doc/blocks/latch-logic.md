# Design notes: latch, level shifter, controller

## lvl_shift (cells/lvl_shift.spice)

This section tells you what the 1.2 V -> 3.3 V level shifter does and why it has its sizes. One
shifter serves one switch control line; a column has 13 of them (doc/blocks/column-path.md).

| port | role |
|---|---|
| IN | 0..VDDD logic level, from a kit sg13g2_buf_1 |
| OUT, OUTB | IN at VDDA level, and its complement |
| VDDD, VDDA, VSS | logic supply, analog supply, ground |

The kit's sg13g2_inv_1 on VDDD makes IN's complement INB. A cross-coupled sg13_hv core on VDDA
(nMOS pull-downs driven by IN and INB, cross-coupled weak pMOS loads) turns the pair into full
VDDA levels, and VDDA inverters buffer each side. No static current flows in either state.

The crossing that sizes it (DR-6): at ss, 0 C, VDDD 1.08 V, VDDA 3.6 V a pull-down has only ~0.3 V
of overdrive against a pMOS load fully on (abs(Vgs) = VDDA). So the pull-downs are wide and the
loads narrow and long: the nMOS out-drives the pMOS ~4x there (at fs, 0 C the core still flips
with the pull-downs cut to 2u), and the flip is set by the weak pMOS pull-up (~1.4 ns at ss 0 C
3.6 V into the output inverter; sizing run, its folder not kept).

| device | size | why |
|---|---|---|
| XI0 | kit sg13g2_inv_1 on VDDD | complement of IN |
| XN1, XN2 | nMOS 8u/0.45u (minimum L) | current at ~0.3 V overdrive (ss 0 C, VDDD 1.08 V) |
| XP1, XP2 | pMOS 0.5u/1u, cross-coupled | weak (W/L 0.5) so the pull-downs win; their current sets the flip time |
| XN3/XP3, XN4/XP4 | nMOS 1u, pMOS 2u, 0.45u | output inverters: a switch gate of up to ~20 fF plus wire each, < 1 ns edges; pMOS 2x nMOS |
| XCA, XCB, XCINB | cparasitic 3 fF, 3 fF, 2 fF | estimated wire loads of the internal nodes |

Junction areas are for one finger: as = ad = w x 0.34u, ps = pd = 2 (w + 0.34u).

| figure | value | run |
|---|---|---|
| flip time at the crossing (row <= 10 ns), tt, VDDA 3.6 V, VDDD 1.08 V | 1.2474 ns | lvl_shift |
| rise time, same | 0.39366 ns | lvl_shift |
| static VDDA current | 0.0020744 nA | lvl_shift |

The run is `signoff sim signoff/colreadout.toml lvl_shift --corner tt --samples 0 -j 1`, folder
/tmp/sty_cells/before/colreadout_lvl_shift (schematic, this revision).

## Design failures met

Design failures met, cause and fix, one line each.

- sa_latch, tail switch clocked from VDDD: a pMOS tail switch on VDDA cannot be turned off by a
  1.08-1.32 V clock. Fix: the cell has its own lvl_shift core making CKR at VDDA level.
- sa_latch, 20 uA tail (4 PU): decision 25 ns at 1 mV (tt). Fix: 12 PU units (60 uA, only while
  CLK is high), pair in 4 fingers: 14.8 ns tt, 16.2 ns ss_hot.
- sa_latch, reset switches released while the tail was already on: 5 mV on one reset switch (sigma
  ~15 mV for 1u/0.45u) moved the trip 0.34 mV. Fix: tail switch on CKT (CKR delayed by two
  inverters) and DP-DN / OUTP-OUTN equalisers on CKT: sensitivity now < 0.01 mV.
- sa_latch, SR latch (NOR) on the StrongARM outputs: its state-dependent (Miller) load gave the
  comparator a memory of its last decision; the binary search ended on alternating decisions at
  values like 2/3 mV, 1/6 mV for unrelated seeds. Fix: equal inverters between the outputs and a
  NAND SR latch; the nominal trip is now 0.004 mV.
- sa_latch, long low-gm cross-coupled devices (pMOS 6u/4u, nMOS 8u/4u) to cut their referred
  mismatch: worse (5 mV on M3 -> 5.4 mV at the input, decision 32 ns); the latch's own threshold
  sets when each side starts. Reverted to 16u/2u pMOS, 8u/1u nMOS.
- sa_latch, wider pair (80u/1.25u, same area) for gm/I: M3's referred share grew (ratio 3.5 -> 1.5)
  with the heavier DP/DN. Reverted to 40u/2.5u.
- sa_latch, kick onto its inputs (RT-1; doc/blocks/latch-pre.md): the input pair's channel charge
  (~1 pF of gate a side) left latch_pre's outputs at -0.98 V (tt) and -1.31 V (ff_cold) after each
  reset edge and lifted them +0.7 V at each evaluation. Fix: a kick neutraliser, XK1/XK2, copies
  of XM1/XM2 (80u/2.5u, 8 fingers) as MOS capacitors on INP/INN with source and drain on KX and
  the well on VDDA; KX is at VDDA in reset and at VSS while evaluating, so the copies' channel forms
  when the pair's vanishes and vanishes when it forms. Same size: the pair's charge at the end of
  an evaluation, Cox W L (VDDA - Vg - |Vt|) with TAIL at VDDA and no body effect, equals the
  copies' with KX at VDDA. Kick at OUT 1.467 -> 0.019 mV at ff_hot, latch_pre's outputs within
  0.50-1.31 V at every corner and crossing (latch_kick runs in doc/blocks/latch-pre.md).
- Neutraliser's drive, first cut: KX = NOT CKD, one inverter after the level shifter. KX fell
  before the tail switch closed, the copies' charge left INP/INN ~5 ns before the pair's came:
  INP/INN dipped to 0.15 V, DP/DN to -0.75 V and the decision in latch_kick took 18.4 ns against
  12.0 (tt). Fix: KX = CKR through two inverters (the same delay as CKT), a strong pull-up (the
  pair's channel vanishes in ~2 ns at the reset edge) and a weak 1u/2u pull-down (it forms over
  the 10-20 ns of TAIL's rise): INP/INN 0.86-1.21 V at tt.
- With the kick neutralised, the pair's gates no longer rise with TAIL at each evaluation, so TAIL
  charges the pair's Cgs itself: the decision in latch_kick went from 12.0 to 15.4 ns (tt), as the
  StrongARM alone (driven through 1 kOhm) always had. In the latch bench (the row) the StrongARM
  alone, with this and the fixes below, read 20.0 ns at ss_hot (row 20). Cause of most of the
  delay: CKR came from CKB, which rises through the level shifter's weak 0.5u pMOS (1.9 ns after
  CLK). Fix: CKR from CKA, which falls through the 8u pull-down (0.5 ns), through two inverters
  (CKD, CKR), with the former CKR inverter left on CKB as its load dummy: 18.35 ns at ss_hot
  (scratch latch bench; timeline CLK -> CKR 0.87 ns, CKT 2.57, TAIL at 2 V 8.75, OUTP at 1 V
  16.0, CMP 18.35 ns).
- DP/DN at -0.52 V (ff_cold) at each evaluation's start: as TAIL jumps (TS's charge) the pair's
  forming channel draws part of its charge from its drains in the kit's quasi-static model
  (~10 fC, measured through 0 V sources on every device at DP), and XE1's release adds ~3 fC, onto
  ~20 fF; the reset switches' n+ drains clamp it near -0.5 V. Tried: DP/DN reset switches on CKT
  (-0.47 V), a slower CKT fall (no change), a 4u tail switch (no change), 45 fF on DP/DN (-0.25 V
  but 1.3 ns of decision). Fix: 4u x 4u of cap_cmim from TAIL to DP and to DN (TAIL's rise feeds
  them the same charge) and half-width dummies of XE1 on CKM: -0.23 V at ff_cold, about 0.1 ns
  of decision.
- SR latch stack nodes QP_M/QN_M at -0.36 V (ss_cold): the set input (SB) was on top of the stack,
  so the stack node floated low once SB had fallen and was pulled below ground as the fed-back
  input (QN) fell after it. Fix: set/reset input at the bottom,
  fed-back input on top: the node follows QP (QN) up instead; -0.01 V at every corner.
- Level shifter core nodes CKA/CKB at -0.35 V (ff_cold): as the 8u pull-down turns off, its channel
  charge and overlap push its node, held then by a 0.5u pMOS only, below ground. Half-width
  charge dummies on the other clock phase fixed it (-0.13 V) but the column bench's power-up then
  stopped at tt (timestep too small at 0.58 us while this core flipped with VDDA at 1.6 V; the
  same netlist with the dummies removed, or with any of six small perturbations, ran). Fix: 3.6u x
  3.6u of cap_cmim (~20 fF) on CKA and on CKB: -0.20 V, 0.1 ns of decision; the column's power-up
  runs at all five corners (scratch copies of the column bench to 3 us).
- CMP at -0.35 V (tt): QN falls in 0.2 ns; between XO1's release and XO2's turn-on CMP floats and
  XO2's forming channel pulls it down. Fix: 2.6u x 2.6u of cap_cmim (~10 fF) on CMP: -0.20 V at
  ff_cold, 0.3 ns of decision at ss_hot (20 fF: -0.14 V at tt, 0.55 ns).
- TAIL floated in reset, set by pA leakages: its level at the next evaluation depended on the
  decisions before (1.02, 1.47 V over three in latch_kick, tt), and once the TAIL-DP caps were in,
  the operating point failed (gmin and source stepping; the transient fallback left the CDS loop
  at the rail) at ss_cold. Fix: a 0.5u/20u bleed from VDDA to TAIL at VBL (~46 nA, through the
  pair into the reset switches): TAIL idles at 1.36-1.60 V over the corners, settled within each
  reset; every operating point converges.
- lvl_shift bench sizing deck: a subcircuit parameter named `ln` is ngspice's log function
  (Formula() error). Renamed.
- col_ctrl on Icarus 13: `inside` not supported and an enum-typed ?: needs a cast. Rewritten as
  explicit comparisons and if/else.

Open:
- sa_latch offset sigma: 1.38 mV over the row's 12 samples at tt (row 1 mV), doc/blocks/latch-offset.md.
- CKT, the tail switch's gate, sets both node extremes now: -0.25 V and VDDA + 0.19 V at ff_cold.
