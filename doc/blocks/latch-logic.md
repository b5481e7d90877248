# Design notes: latch, level shifter, controller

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
- lvl_shift bench sizing deck: a subcircuit parameter named `ln` is ngspice's log function
  (Formula() error). Renamed.
- col_ctrl on Icarus 13: `inside` not supported and an enum-typed ?: needs a cast. Rewritten as
  explicit comparisons and if/else.

Open:
- sa_latch offset sigma ~1.35 mV over 8 tt seeds (stand-alone deck, same circuit): pair 0.64 mV,
  nMOS latch pair 8u/1u ~1.1 mV (sensitivity 5 mV -> 1.7 mV), pMOS latch pair ~0.32 mV. The
  1 mV row (12 samples, sigma) is not met yet. One seed (6) gives -2.9 mV in every variant tried,
  so a device not yet looked at may dominate it.
