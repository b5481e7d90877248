# Bank

## Stand-ins

The bank bench holds four real columns and stands in for the other 60 with a few `standin`
instances, each lumped at its segment of the bus (for example 3 of n = 20, or 2 of 30). A stand-in
is one column written out flat in kit devices, every device with m = {n}: it draws the
time-shaped supply current of n columns (each SAR decision's spike, FL-3) and kicks the shared
lines (VOUT0, VREF, VTRIML/H, the bias lines, the global switch lines) as n columns would, its sinks
on a COL node of their own (PR-2). No m sits on a subcircuit of the project's own (PR-6).

| item | what it is |
|---|---|
| subcircuit | `standin` in benches/rig/bank_standin.spi, generated (`make standin`: benches/rig/standin.py from cells/column.spice, the cells it calls and the kit's sg13g2_stdcell.spice); tests/test_standin.py fails when a cell changes and the file is not regenerated |
| ports | those of `column`, in its order: VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST PD COL X OUT CMP VBN VBNC VBP VBPC S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L |
| parameter | n, the columns it stands for (default 1: one column) |
| contents | one column's 240 MOS and 143 passive kit devices: pixel, col_sink, cds_caps, cds_ota, cds_sw, trim_dac, latch_pre, sa_latch (its sg13g2_inv_1 in its two MOS), the 6 sg13g2_buf_1 and 6 lvl_shift of the code (their inverters in their MOS) and the column's wire estimates; the cells' comments kept |
| names | a node inside a cell is INSTANCE_NODE (the pixel's FD: pix_FD), a device XINSTANCE_DEVICE (Xlat_CI_N0: sa_latch's clock inverter's nMOS) |
| netlist | the schematic of every cell: where signoff simulates the drawn cds_ota and cds_caps extracted in the real columns, the stand-ins keep their schematic |

### How n columns are scaled

Every kit device carries m = {n} (m = {k*n} where a cell gives m = k; the kit's standard cells
give m = 1). Currents and charges scale by n; every node's capacitance and conductance scale
together, so its time constant stays.

| device | scaled by | honoured (part a of the check) |
|---|---|---|
| sg13_hv_nmos/pmos, sg13_lv_nmos/pmos | m, the kit's own parameter (the PSP model's mult) | one device with m = 60 against 60 instances (sg13_hv_nmos 2u/2u, sg13_lv_pmos 1.12u/0.13u): drain current and gate capacitance equal (ratio 1 within 2e-15) |
| rhigh (col_sink's R_F) | m, the kit's own parameter: R_F / n | current equal (ratio 1) |
| cap_cmim (cds_caps, trim_dac, comparator), cparasitic (wire estimates, C_F's wires) | m on the call: the kit's subcircuits declare no m, and ngspice 45 multiplies the call's m into their R and C | capacitance equal (ratio 1), also inside a parameterised subcircuit with m = {n} (scratch runs /tmp/ws/mtest, m.sp and m2.sp at tt: 60.000x) |
| C_F (col_sink's filter, five MOS gate capacitors) | m on the MOS: C_F x n | as the MOS |
| the bench's loads on PD, COL, OUT | the bench: photodiode C and photocurrent x n, the 2 pF line x n, the 1 pF next stage x n | - |

Under mismatch (the kit's `_mismatch` libraries) each stand-in device draws once, with the kit's
sigma / sqrt(m w l): a stand-in is the mean of n columns, not one column's offset.

### The check: 60 repeated columns against one stand-in of 60

`make standin-check` runs benches/standin_check.sp (plain ngspice with the kit's .spiceinit, at
ff_hot: ff, 70 C, VDDA 3.0 V, VDDD 1.08 V, bcs passives; gear, reltol 1e-4, KLU) and prints its
comparison; a log without `standin_check: PASS`, or with a figure not read, fails the target.
Side a is `standin n=60` with its loads x 60; side b is 60 instances of `column`, each with its
own 2 fF photodiode, 2 pF line and 1 pF next stage (the whole column is repeated rather than
only its comparator, shifters and sinks, so that both sides carry the same loads: the shifters
drive the trim DAC's gates, the comparator sits on the OTA's OUT). Both sides take the same
global lines (ideal sources, 2 ns edges at VDDA; LATCH and D0_L..D5_L at VDDD, 0.5 and 0.2 ns),
their own ideal supplies and references (VOUT0 at 1.5 V in the operating point, 0.9 V from
150 ns), and copies of one col_bias's four lines through voltage-controlled sources; each line's
current is read in its source. Sequence: phase R (pixel at reset, selected, code 32); S1 opens at
300 ns, S2 at 350 ns, S3 closes at 400 ns; LATCH high 600-700 ns (decision 1); the code goes to
16 at 800 ns (D5 falls, D4 rises); LATCH high 1100-1200 ns (decision 2); stop at 1.3 us.

Figures of the run `make standin-check STANDIN_OUT=/tmp/ws/standin_check_60` on this revision's
cells (log /tmp/ws/standin_check_60/check.log): 4,715 CPU-s of user time (1.31 CPU-h, this host),
3,259 timepoints. Windows: decision 1 595-795 ns, code change 795-1095 ns, decision 2
1095-1295 ns. A charge from a supply is its charge over the window less the current of the 45 ns
before it times the window; a line's kick is the largest excursion of its charge from the
window's start (positive: into the circuits).

| figure (60 columns) | window | stand-in n = 60 | 60 columns | difference | a column |
|---|---|---|---|---|---|
| VDDA peak current | decision 1 | 105.215 mA | 105.215 mA | 0 % | 1.754 mA |
| VDDA peak current | code change | 30.944 mA | 30.944 mA | 0 % | 0.516 mA |
| VDDA peak current | decision 2 | 105.205 mA | 105.205 mA | 0 % | 1.753 mA |
| VDDA charge | decision 1 | 469.770 pC | 469.769 pC | 0.00004 % | 7.83 pC |
| VDDA charge | code change | 34.501 pC | 34.499 pC | 0.0058 % | 0.575 pC |
| VDDA charge | decision 2 | 456.965 pC | 456.964 pC | 0.0002 % | 7.62 pC |
| VDDD peak current | decision 1 / code / decision 2 | 5.538 / 15.366 / 5.549 mA | the same | 0 % | 0.092 / 0.256 / 0.092 mA |
| VDDD charge | decision 1 / code / decision 2 | 1.6527 / 3.9234 / 1.6533 pC | the same | < 0.0001 % | 27.5 / 65.4 / 27.6 fC |
| VOUT0 kick | decision 1 | +251.43 fC | +251.41 fC | 0.008 % | +4.19 fC |
| VOUT0 kick | code change | -696.74 fC | -696.75 fC | 0.001 % | -11.6 fC |
| VOUT0 kick | decision 2 | -6.62 fC | -6.63 fC | 0.16 % | -0.11 fC |
| VBP kick | decision 1 / code / decision 2 | -0.888 / +2.401 / -0.055 fC | -0.887 / +2.401 / -0.055 fC | 0.012 / 0.002 / 0.004 % | -0.015 / +0.040 / -0.001 fC |
| VREF kick (reported) | decision 1 / code / decision 2 | 3.02 / 17.00 / -0.11 fC | the same | 0.0004 / 0 / 0.03 % | 0.05 / 0.28 / 0.00 fC |
| VTRIML kick (reported) | code change | -2,092.9 fC | -2,092.9 fC | 0 % | -34.9 fC |
| VTRIMH kick (reported) | code change | +1,267.1 fC | +1,267.1 fC | 0 % | +21.1 fC |
| VBN kick (reported) | decision 1 / code | -0.240 / -1.331 fC | the same | 0.0001 / 0 % | - |
| part a (kit devices, m = 60 against 60) | op, ac at 1 MHz | ratio 1 for every device | | 1.6e-13 % at most | - |

Every comparator decided alike (CMP high after each window on the stand-in, on the first and on
the 60th column). The judged figures (peaks, supply charges, VOUT0 and VBP kicks) agree within
0.006 % (limit 1 %, or 1 uA / 1 fC apart); the worst of the reported ones is VTRIMH in decision
2, 0.26 % of 0.32 fC. The differences are the solver's: both sides share the run's time points.
At ff_hot a column's decision draws 1.75 mA peak and 7.6-7.8 pC from VDDA, FL-3's 1.78 mA and
~8 pC; 60 on one edge draw 105 mA.

The check holds every line on an ideal source, so these are charges, not the lines' movement:
how fast each flows, and so what it does on col_refs' 1 kOhm and 10 pF, is for the bank bench to
show (60 columns draw +251 fC from VOUT0 over a decision's window, -697 fC over a code change of
16 LSB, -2.1 / +1.3 pC from VTRIML / VTRIMH at that code change). VBP barely moves: the
StrongARM's tail sits on its buffered VBL.

Also run, not committed: the same deck with side a `standin n=1` against one column
(/tmp/ws/chk1, a scratch copy): every figure equal (difference 0), 66 CPU-s; and a signoff sim of
a scratch deck with `standin n=20` beside a column in phase R under a configuration of /tmp
(/tmp/ws/sotest: tt, COL and OUT equal to 0 uV; two mismatch samples ran).

### CPU: a stand-in against a column

`make standin-cost` runs benches/standin_cost.sp three times (`ngspice -D dut=0`, 20, 60): one
real column or one stand-in, with its loads x n, on one col_bias, references through 1 kOhm and
10 pF (col_refs), supplies through 1 Ohm, at ff_hot with the column bench's options (gear, reltol
1e-4, step 10 ns, no KLU), through the switch order and 6 SAR bits of 1 us each (LATCH 100 ns a
bit; the code walks 32, 16, 24, 20, 22, 21): 6.6 us. Run `make standin-cost
STANDIN_OUT=/tmp/ws/standin_cost` (logs cost_0.log, cost_20.log, cost_60.log there), one run at a
time while other ngspice runs shared the 8 cores (this host: ~2.5x the README's CPU figures).

| device under test | CPU-s (user) | timepoints | ms a timepoint | VDDA mean, uA (col_bias included) |
|---|---|---|---|---|
| one real column | 50.5 | 4,293 | 11.8 | 149.2 |
| standin n = 20 | 82.6 | 7,297 | 11.3 | 2,479.8 |
| standin n = 60 | 96.3 | 8,567 | 11.2 | 7,395.9 |

A stand-in costs about what a column costs at each Newton iteration, but it takes more
timepoints and iterations: ngspice's absolute tolerances (abstol 1 pA, chgtol 1e-14 C) do not
scale with m, so a stand-in of n integrates like a column at n times tighter tolerances. Scratch
copies of benches/standin_cost.sp (not committed; one change each, named) show it:

| run (folder) | change | device under test | CPU-s | timepoints | iterations |
|---|---|---|---|---|---|
| /tmp/ws/cost_stiff | lines stiff: supplies and references through 1 mOhm, bias lines from voltage-controlled copies | one column | 45.6 | 4,323 | 14,744 |
| /tmp/ws/cost_stiff | the same | standin n = 60 | 148.2 | 9,248 | 57,168 |
| /tmp/ws/cost_stiff | the same, and abstol = 60 pA, chgtol = 6e-13 C (x 60) | standin n = 60 | 33.9 | 4,353 | 14,942 |
| /tmp/ws/cost_tol | abstol = 20 pA, chgtol = 2e-13 C (x 20) | one column | 19.0 | 2,046 | 7,241 |
| /tmp/ws/cost_tol | the same | standin n = 20 | 35.1 | 4,293 | 14,738 |
| /tmp/ws/standin_cost | none (the table above) | one column / n = 20 / n = 60 | 50.5 / 82.6 / 96.3 | 4,293 / 7,297 / 8,567 | 14,551 / 24,695 / 32,749 |

With its tolerances x 60 the stand-in of 60 takes a column's timepoints and iterations; the
shared lines are not the cause (stiff lines leave it at 9,248). A bank bench's time grid follows
its strictest member, so stand-ins at the default tolerances roughly double the timepoints of 4
real columns alone. Setting abstol and chgtol to n times their defaults in benches/bank.sp gives
the stand-ins a column's time step, but loosens the real columns' too (one column alone then
takes 2,046 timepoints instead of 4,293): adopt it only with every bank figure compared before
and after, as with reltol (not done here).

For the bank bench (an estimate from these runs, not a bank run): each stand-in adds about one
column's cost a timepoint, so 4 real columns and 3 stand-ins cost about 7 columns a timepoint, at
the stand-ins' timepoint density (1,100-1,300 a simulated us here): about 7 x 11.5 ms x 1,300 ~
100 CPU-s a simulated us on this host, ~40 on the README's. 2 stand-ins of 30 instead of 3 of 20
take one column's share off (~14 %). A reduced stand-in (comparator, shifters, buffers, sinks
and followers, gate loads in place of the CDS stage and trim DAC) would keep 195 of the 240 MOS
(the OTA's 11, the switches' 6 and the trim DAC's 28 out): ~20 % off a stand-in's cost a
timepoint, ~8 % off the bench's, and the kicks on VREF and VTRIML/H that the bank must see lost.
It would not change the timepoints, which the tolerances set. The full column is kept.

### Using it in benches/bank.sp

| what | how |
|---|---|
| include | `.include rig/bank_standin.spi` (kit devices only: no cell file needed for it) |
| instance | `xs1 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST PD COL X OUT CMP VBN VBNC VBP VBPC S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L standin n=20`, its supplies, VSS and lines at its segment of the bus |
| n | always set: without it a stand-in is one column |
| PD | the photodiode x n: C = n x 2 fF (`{n*cpd}`), photocurrent n x Iph (an overexposed segment: n x the bright current) |
| COL | the line x n: n x 2 pF |
| OUT | the next stage x n: `cap_cmim w=25.8u l=25.8u m={n}` |
| X, CMP | internal nodes: leave them to the stand-in (CMP is its own comparator's decision, driven by its output inverter) |
| D0_L..D5_L | a code at VDDD: for example a real column's code lines (its bridge's outputs), so that the stand-in's shifters and trim DAC switch as that column's; the load is n kit buffers' inputs |
| global and bias lines | from bank_shared, as a column's |

### What was run and what was not

Run: `make standin-check` (parts a and b, one run at ff_hot, 60 columns), `make standin-cost`
(three runs), the scratch runs named above (/tmp/ws/mtest, /tmp/ws/chk1, /tmp/ws/sotest,
/tmp/ws/cost_stiff, /tmp/ws/cost_tol), tests/test_standin.py. Not run: the check at other
corners (the stand-in and the repeated columns share every model, so the corner does not bear on
their agreement), a stand-in under mismatch against 60 columns' mismatch samples, a stand-in from
power-up, the stand-in inside a bank bench (benches/bank.sp is not built), a stand-in of the
extracted core.
