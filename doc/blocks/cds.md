# Design notes: CDS core (cds_ota, cds_caps, cds_sw, trim_dac; benches ota, loop, noise, settle, inl)

This document tells you what the CDS core's cells do and why they have their sizes; the design
failures met follow at the end. "Run B" below means `signoff sim signoff/colreadout.toml B
--corner tt --samples 0 -j 1`, folder /tmp/sty_cells/before/colreadout_B (schematic, this
revision). A figure marked "sizing run" was recorded with the cell when it was sized; that run's
folder was not kept.

## cds_ota (cells/cds_ota.spice)

A single-stage folded-cascode OTA on sg13_hv for VDDA 3.0-3.6 V: an nMOS input pair with an nMOS
tail (VBN), pMOS folded current sources (VBP), pMOS cascodes (VBPC) and a wide-swing nMOS
cascode current-mirror load (cascode gates at VBNC). It has no compensation capacitor: the load
(1 pF next stage plus the feedback network) sets the dominant pole at OUT. The topology follows
"Design methodology for general enhancement of a single-stage self-compensated folded-cascode
OTAs in 65 nm CMOS" (AL-Qaysi et al., 2022), section 2.1; its gain follows that paper's eq.
(15)-(16). INP is the non-inverting input (M1's drain folds into the diode side of the mirror).
The cell has no bias circuit inside: col_bias's contract feeds it.

| port | role |
|---|---|
| INP, INN | inputs (in the column: INP = VREF, INN = X) |
| OUT | output, the CDS amplifier's output |
| VBN, VBNC, VBP, VBPC | bias contract from col_bias |
| VDDA, VSS | 3.0-3.6 V supply, ground |

Currents are in units of the bias contract (5 uA): the tail 30 uA, each folded source 30 uA,
each cascode branch 15 uA. VDDA carries 60 uA, not 90 uA, because the tail's 30 uA is drawn out
of the folded sources.

| device | size | why |
|---|---|---|
| XM0 tail | 12u/2u (6 NU) | 30 uA at VBN; Vds ~0.6 V (tail node = 1.5 V minus the pair's Vgs) |
| XM1, XM2 pair | 20u/1u | moderate inversion at 15 uA (gm/Id ~12-15): gm ~0.2 mS sets GBW ~25 MHz into 1.3 pF and keeps the pair's thermal noise dominant over the loads' |
| XM3, XM4 folded sources | 36u/2u (6 PU) each | 30 uA, 1.0x the tail, so that neither cascode branch starves while slewing with the whole tail on one side |
| XM5, XM6 pMOS cascodes | 12u/1u | l = 1u for a fast folding-node pole (gm/C); w = 12u keeps the current density below the PU's, so the folded sources keep the contract's 0.25 V of abs(Vds) |
| XM9, XM10 mirror cascodes | 6u/2u at VBNC | the NU cascode's current density (3 units at 15 uA): the mirror's bottom Vds is ~0.3 V and OUT reaches ~0.6 V before the load leaves saturation |
| XM7, XM8 mirror bottom | 6u/2u (3 NU) each | 15 uA, gates at the diode node d1 |

Junction areas are for one finger: as = ad = w x 0.34u, ps = pd = 2 (w + 0.34u).

| figure | value | run |
|---|---|---|
| VDDA current | 59.194 uA (58.6 uA in an earlier ota run, folder not kept) | run ota |
| open-loop gain | 70.331 dB | run ota |
| GBW, open-loop phase margin | 23.04 MHz, 78.531 deg | run ota |
| the same, drawn and extracted | 59.194 uA, 70.331 dB, 23.04 MHz, 78.531 deg | `signoff sim signoff/core.toml ota --corner tt --samples 0 -j 1`, folder /tmp/sty_cells/before/core_ota |

## cds_caps (cells/cds_caps.spice)

The CDS input and feedback capacitors, all of one unit on the kit's MIM (cap_cmim). Cin is 8
units from COL to X, Cf is 2 units from X to CFB: the gain Cin/Cf = 4.000 is set by the unit
count (matched units, not area scaling).

| port | role |
|---|---|
| COL | column line (bottom plates of Cin) |
| X | summing node (top plates) |
| CFB | feedback plate, to OUT or VOUT0 through cds_sw |
| VSS | dummies' plates |

The unit is w = l = 9.07 um: 1.5 fF/um^2 x 82.3 um^2 + 40 aF/um x 36.3 um = 124.9 fF, so Cin is
0.999 pF and Cf 0.250 pF. The drawn array is 4x4, common-centroid with the Cf units in the
middle, and its 6 dummies have both plates at VSS; the netlist lists them so that the schematic
matches the layout.

The top plate (PLUS) of every used unit is on X, the high-impedance summing node. The bottom
plate, which carries the larger parasitic to the substrate, sits on the driven nets: COL (the
column line) and CFB (OUT or VOUT0 through a switch). Plate and wiring parasitics come from the
extraction of the drawn array (layout/core.py), which replaces this netlist in sign-off.

| figure | value | run |
|---|---|---|
| Cin, Cf, ratio (row 3.992-4.008), drawn and extracted | 1009.7 fF, 252.66 fF, 3.9963 | `signoff sim signoff/core.toml caps_ratio --corner tt --samples 0 -j 1`, folder /tmp/sty_cells/before/core_caps_ratio |

## cds_sw (cells/cds_sw.spice)

The switches of the CDS amplifier, all sg13_hv. Their gates are driven 0..VDDA by level shifters;
S high means closed, SnB is its complement.

| switch | between | phase | device | why |
|---|---|---|---|---|
| S1 (XS1) | OUT-X | R, auto-zero | nMOS 2u/0.45u | X and OUT sit at VREF ~1.5 V (Vgs >= 1.5 V); Ron ~1.5 kOhm at tt keeps the switch pole (Ron x 0.6 pF series C) above 100 MHz; channel charge ~4 fC, half of it on X |
| S1 dummy (XS1D) | on X | gate S1B | nMOS 1u/0.45u, both ends on X | takes back the X-side half of S1's channel charge and the gate overlap feedthrough when S1 opens (first-order cancellation) |
| S2 (XS2) | CFB-VOUT0 | R | nMOS 1u/0.45u | VOUT0 = 0.9 V; Ron ~2 kOhm, CFB (0.25 pF) settles in a few ns; its charge lands on CFB, never on X (S1 is open) |
| S2 dummy (XS2D) | on CFB | gate S2B | nMOS 0.5u/0.45u | trims the step on CFB when S2 opens |
| S3 (XS3N, XS3P) | CFB-OUT | A | transmission gate, nMOS 2u, pMOS 4u, both 0.45u | CFB follows OUT up to 2.1 V, where an nMOS alone would be off at VDDA 3.0 V; pMOS 2x for hole mobility (~1/2.5); in series with Cf (0.25 pF) in the loop, Ron x Cf < 1 ns, far above the loop's crossover |

CFB carries an estimated wire load of 3 fF as the kit's cparasitic. Junction areas are for one
finger: as = ad = w x 0.34u, ps = pd = 2 (w + 0.34u). The trim DAC is in doc/blocks/trim-dac.md.

| figure | value | run |
|---|---|---|
| phase margin, reset / amplify | 82.55 / 89.17 deg | run loop |
| settling | 1.0335 us | run settle |
| INL, gain | 0.013952 % FS, 3.9913 | run inl |
| input-referred noise | 358.61 uV | run noise |

## Design failures met

Design failures met, each with its cause and fix.

- ota bench read -60 to -100 dB after the first output level: the `.control` loop kept its worst
  gain in a shell variable named `gmin`, and `set gmin = 1000` sets ngspice's gmin option (1000 S),
  so every later operating point fell into source stepping and ended near zero supply. Fix: the
  variables are `gworst`, `ugfworst`, `pmworst`; never name a control variable after an option
  (gmin, temp, reltol, ...).
- noise bench: "no such variable" for values computed before a later analysis: each analysis
  opens a new plot, and `let` vectors stay in the plot where they were made. Fix: values that must
  outlive an analysis go into shell variables (`set x = $&vec`).
- ota bench gain read 45 dB with a 1 MOhm DC-feedback resistor from OUT to INN: the resistor
  loaded the ~1e8 Ohm output. Fix: a 1 TH inductor (6e12 Ohm at 1 Hz, noiseless) with X held by
  1 F; the same inductor sets X's DC level in phase A in the loop and noise benches.
- inl bench read 48% FS: `linearize` resamples on the transient's step (5 ns), not on the 10 ns the
  index window assumed. Fix: tran step 10 ns, so samples 230..2200 are 2.3..22 us.
- OTA current is 60 uA at tt, not the 90 uA first estimated: in a folded cascode the tail's 30 uA
  comes out of the two 30 uA folded sources, so VDDA carries only 2 x 30 uA. Kept: every target
  is met with it, and it leaves 40 uA of the 100 uA budget.
