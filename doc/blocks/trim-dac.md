# Trim DAC (cells/trim_dac.spice)

This document tells you what the 6-bit trim DAC does and why it has its sizes. "Run B" means
`signoff sim signoff/colreadout.toml B --corner tt --samples 0 -j 1`, folder
/tmp/sty_cells/before/colreadout_B (schematic, this revision).

## What it does

A 6-bit binary, charge-domain offset trim on the summing node X, plus a half-unit cell. Each bit
is a group of MIM units (cap_cmim) with the top plate (PLUS) on X and a shared bottom plate that
two transmission gates switch between VTRIML and VTRIMH. Di = 1 puts plate i at VTRIMH. Sign
chain: raising the code lowers OUT by Cu (VTRIMH - VTRIML) / Cf a code. The controller's SAR
(rtl/col_ctrl.sv) sets the code at start-up.

| port | role |
|---|---|
| X | summing node of the CDS amplifier (top plates) |
| VTRIML, VTRIMH | trim references, 0.2 V apart |
| D0..D5, D0B..D5B | bit controls and complements, 0..VDDA from level shifters |
| H, HB | half-unit cell control and complement |
| VDDA, VSS | pMOS wells, nMOS bodies |

## Sizing

| element | size | why |
|---|---|---|
| unit Cu | w = l = 1.77 um | 1.5 fF/um^2 x 3.13 um^2 + 40 aF/um x 7.08 um = 4.98 fF, within the MIM minimum (>= 1.14 um wide, >= 1.3 um^2) |
| bits 0..5 | 1, 2, 4, 8, 16, 32 repeated units on plates p0..p5 | binary weights by unit count |
| half cell | w = l = 1.24 um on plate ph | 1.5 x 1.54 + 0.04 x 4.96 = 2.50 fF (1.54 um^2, 1.24 um wide, also within the minimum); a series pair of units would leave a floating middle node instead |
| switches | nMOS and pMOS 0.5u/0.45u, two transmission gates a bit | Ron ~10-20 kOhm at 1.5-1.7 V, times <= 160 fF (bit 5): a few ns, small against the 700 ns settle of a SAR step; their charge lands on the driven plates, never on X |

Cu/Cf = 4.98/249.7 = 0.020: with VTRIMH - VTRIML = 0.2 V that is 4.0 mV a code at OUT, 1.0 mV
input-referred. On X the DAC puts 63.5 units = 316 fF (the plan allows <= 0.35 pF).

Estimated wire loads are the kit's cparasitic: X routing over the array ~5 fF; each plate net
~1 fF plus its bottom-plate parasitic (~1 % of its units): p0, p1 and ph 1 fF, p2 1.5 fF, p3
2 fF, p4 3 fF, p5 5 fF. Junction areas are for one finger: as = ad = w x 0.34u,
ps = pd = 2 (w + 0.34u).

## Figures

| figure | value | run |
|---|---|---|
| mean code step, code 0 to 63, input-referred (step_mv) | 0.9861 mV | model (measured on the circuit) |
| half-unit step, input-referred (half_mv) | 0.4973 mV | model (measured on the circuit) |
| code found, offset before / after trim | 33; 1.4072 mV / -0.06405 mV | offset |
| calibration residue, bench parameter resid = -0.012 / +0.012 (row -2..2 mV) | 0.028375 / 0.7839 mV, codes 21 / 45 | calsign |
| calibration cycles (row <= 160) | 111.2676 | column |
