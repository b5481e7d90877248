# Benches

Every bench is a plain ngspice deck in benches/ that `signoff sim signoff/colreadout.toml BENCH
--corner C` runs at a corner (ota and caps_ratio also on the drawn core through
signoff/core.toml). A deck's first line is its title; this page keeps what the deck's lines do
not say: what each bench does, how it drives the circuit (source impedances, edges, loads), its
sequence, and the figures it prints. The project's rows read these figures by name.

Common to all: no ideal switch or amplifier sits between the blocks. References and controls
come from bench sources through real source impedances (1 kOhm with 10 pF of cap_cmim on chip
for a reference, 1 kOhm and 2 ns edges for a switch control, as from the level shifters, or a
kit sg13g2_buf_1 on VDDD for a logic input), and each block drives its next stage. Every deck
sets one ngspice thread (`set num_threads=1`).

## Rig: cds_fixture

benches/rig/cds_fixture.spi holds the CDS stage and its references and switch controls, shared
by the ota, loop, noise, settle and inl benches and by the model bench's stage and ramp decks.
It is hand-written. The decks that include it also .include the cells it uses (col_bias,
cds_ota, cds_sw, cds_caps, trim_dac, latch_pre). Every bench resistor in it is noiseless
(noisy=0) except the reference resistors of cds_refs with rnz=1 (the noise bench's reference
term).

| Subcircuit | What it does |
|---|---|
| cds_refs | VREF 1.5 V, VOUT0 0.9 V, VTRIML 1.5 V, VTRIMH 1.7 V, each from a bench source through 1 kOhm with 10 pF of cap_cmim on chip (as in cells/column.spice). Parameters: rnz=1 makes the VREF and VOUT0 resistors noisy (a noisy and a noiseless part, 1 kOhm in all); vac is the AC amplitude on VREF (ota bench); v0op is VOUT0 in the operating point, stepped to 0.9 V at 50-150 ns (the transient benches set 1.5 V, which keeps latch_pre balanced for the operating point; doc/design-notes.md, RL-5). |
| cds_ctl_dc | The switches held: levels 0..VDDA through 1 kOhm (level-shifter outputs), set by s1v, s2v, s3v; trim code 100000 (dhi, dlo). The half cell takes h, hb from the caller. |
| cds_ctl_seq | The switches in a frame's order, 2 ns edges through 1 kOhm: phase R to 1.0 us; S1 opens at 1.0, S2 at 1.1, S3 closes at 1.2 us; half cell to VTRIMH at 1.1 us (one cycle after S1, DR-7). |
| cds_stage | The CDS stage as the column wires it (cds_ota, cds_sw, cds_caps, trim_dac at code 100000), with OUT's loads: the next stage (1 pF cap_cmim) and the wire estimates of cells/column.spice (OUT 20 fF, X 10 fF, CFB 5 fF); the trim comparator's preamplifier latch_pre on OUT and VOUT0 (the cell itself, RL-5), and its next stage, the StrongARM's input pair (80u/2.5u, ~0.6 pF of gate), as two 0.6 pF capacitors. INN is the OTA's inverting input: tied to X, or apart from it for the loop bench's injection. |

## Rig: column_rig

benches/rig/column_rig.spi is the whole column with its controller through d_cosim, as the
column, offset and calsign benches drive it. It is hand-written; the including deck sets the
.params it declares and names the controller build (`.model ctrl_model d_cosim ...`).

- Supplies: pwr0 = 0 ramps them from 0.1 us over t_ramp (1 us: 90 % at 1.0 us) through 1 Ohm,
  a power-up; pwr0 = 1 holds them at their value from t = 0, for a deck that starts from a
  stated state (.ic, uic); pwr_seq = 1 ramps VDDD first (0.1 to 1.1 us), then VDDA from 1.1 us
  over t_ramp, so the level shifters' inputs are logic levels before their VDDA side comes up.
- Control inputs: RST_N, START and DARK are 0..VDDD bench sources with 1 ns edges through 50 Ohm
  into the kit's sg13g2_buf_1 input buffers. START is high from t_start1 for t_startw, then from
  t_start2 for t_startw2 (300 ns); DARK is dark1 until 1 us before t_start2, then dark2.
- CLK (period tclk, 100 ns: 10 MHz; 1 ns edges; first rising edge at t_clk + 50 ns) is a
  0..VDDD source through 50 Ohm straight into the controller's bridge. Through the kit buffer
  its analog edges took ~60 timepoints a cycle, ~0.6 CPU-s a cycle, two thirds of the
  whole-column benches' time. CLK's own kit buffer stays in the netlist, held static (input at
  0), so that every mismatch sample keeps its draw (the kit draws per device instance, in
  netlist order).
- Controller: XSPICE adc_bridges (0.1 ns delay, threshold VDDD/2) take the levels into the
  controller (rtl/col_ctrl.sv, compiled by make into build/col_ctrl.vvp; din = {CMP, DARK,
  START, RST_N, CLK}, dout = {BFAST, CODE[5:0], VALID, CAL_SAT, CAL_DONE, LATCH, SEL, RSTB, TX,
  H, D[5:0], S3, S2, S1}), and dac_bridges (0.2 ns edges) bring its outputs out at VDDD levels into
  the column's kit buffers. CMP comes back from the latch's VDDD inverter through an adc_bridge.
  The flags and the held code also leave through dac_bridges for observation only (*_a nodes).
- BFAST (bank_shared's bypass of the VBN filter): a 0..VDDD source through 50 Ohm, high from
  VDDD's ramp until t_rel + (2 + n_wait) cycles (the synchroniser and the controller's wait;
  n_wait = 20, 1 for the settled-start controller), the timing the controller is to give it.
- References: VREF 1.5 V, VOUT0 0.9 V, VTRIML 1.5 V, VTRIMH 1.7 V from the bench through 1 kOhm
  each (their 10 pF on chip sit in col_refs, in the bank of one); the pixel's reset drain VRST, VDDA - 0.4 V
  (vrst_drain), likewise, ramping with VDDA (a level derived from VDDA stays below it).
- Loads: the column line is 2 pF; OUT drives the next stage, a 1 pF cap_cmim. The photodiode
  is a bench element: CPD (cpd, 2 fF) with a photocurrent IPH (iph) on from t_light, PD
  starting at pd0 (stated: TX is off until the first shutter, so PD floats at t = 0).

## ota

Open-loop AC of cds_ota with its CDS load. The OTA drives the 1 pF next stage, the OUT wire
(20 fF estimate) and the feedback network as in phase A (S3 closed, S1 and S2 open, Cf to X),
with X = INN held at AC ground: the heaviest load the feedback network can put on OUT. The
column side of Cin is a bench source through 1 kOhm onto the 2 pF line; the references and the
held switches come from cds_fixture (AC on VREF). A 0 V ammeter meters the OTA's own VDDA
current. The bias is the project's col_bias (VBN, VBNC, VBP, VBPC).

DC operating point: a 1 TH / 1 F loop from OUT to INN (bench elements: 6e12 Ohm at 1 Hz against
an OTA output resistance ~1e8 Ohm) with a level shift Vsh that places OUT at VREF + Vsh, so the
output level is swept 0.9..2.1 V in 0.1 V steps at an input common mode of 1.5 V (VREF). The
sweep steps out from the centre so that each operating point starts near the last.

| Figure | Meaning |
|---|---|
| idd_ua | the OTA's VDDA current at the operating point (uA) |
| gain_db | DC gain, the worst over the OUT sweep (dB) |
| gbw_mhz | unity-gain frequency, the worst over the sweep (MHz) |
| pm_open_deg | open-loop phase margin at unity gain, the worst over the sweep (deg) |

## loop

Loop gain of the CDS loop in both phases, with real switches in their states and the real caps.
Middlebrook's double injection at the OTA's inverting input: the summing node X feeds INN
through a series voltage source (+ at INN), and a shunt current source injects into INN. Two AC
runs (100 Hz..1 GHz, 40 points a decade), then T = (Tv Ti - 1) / (Tv + Ti + 2), with
Tv = -v(X)/v(INN) from the voltage run and Ti = i(X side)/i(INN side) from the current run
(i(V) flows from INN (+) through the source into the X side); exact for a loop of any impedance
on either side. Four copies of the loop, each with its own bias, references and column, so no
alter is needed:

- r: phase R (S1, S2 closed, S3 open): the OTA in unity feedback through S1, OUT = X = VREF + Vos;
- a09, a15, a21: phase A (S3 closed, S1, S2 open): Cf closes the loop. The DC level of X, which
  floats in phase A, is set by a 1 TH inductor OUT - Vsh -> X (open above ~1 Hz), placing OUT
  at 0.9, 1.5 and 2.1 V (the ends and middle of the output range); the worst is printed.

The trim DAC is at mid code (100000), the half cell at VTRIML; the column side is a bench source
through 1 kOhm (noiseless) onto 2 pF; OUT is loaded as in the column (cds_stage). A 1 TOhm shunt
on every node (rshunt) gives the floating X an operating point (RL-5).

| Figure | Meaning |
|---|---|
| pm_reset_deg | phase margin in phase R (deg) |
| ugf_reset_mhz | unity-gain frequency in phase R (MHz) |
| pm_amplify_deg | phase margin in phase A, the worst of OUT 0.9, 1.5, 2.1 V (deg) |
| ugf_amplify_mhz | unity-gain frequency in phase A at OUT 1.5 V (MHz) |

It also prints the OUT levels, the loop gain at 100 Hz and each phase-A level's margin and
unity-gain frequency.

## noise

Input-referred temporal noise of the column readout, an ESTIMATE from .noise plus sampled kT/C
(ngspice has no periodic noise analysis; its devices are silent in transient). Each term is
referred to the column input:

| Figure | Meaning |
|---|---|
| noise_r_uv | phase R (S1, S2 closed): noise on X integrated 10 kHz..1 GHz, sampled when S1 opens, times C_X/Cin (a charge error q = vx C_X reaches OUT as q/Cf = 4 vx C_X/Cin). It holds the OTA, its bias (col_bias) and S1's channel noise inside the loop. |
| noise_a_uv | phase A (S3 closed): noise at OUT, 10 kHz..1 GHz, divided by the gain 4. |
| ktc_uv | switch kT/C on X: sqrt(k T / C_X) * C_X/Cin at the corner's temperature. S1's share is also inside noise_r_uv, so the sum counts it twice: conservative. |
| column_uv | the column line (see below): its rms on COL over 10 kHz..1 GHz, times sqrt(2). |
| vref_r_uv, vref_a_uv, vout0_uv | the references' parts of ref_uv: VREF on X in phase R (times C_X/Cin), VREF at OUT in phase A (/4), VOUT0 on CFB when S2 opens (it reaches OUT 1:1, so /4). |
| ref_uv | RSS of the three reference parts. |
| ref_ktc_uv | kT/C of a reference's 10 pF, for comparison (~20 uV). |
| input_uv | RSS of noise_r, noise_a, ktc, column and ref: the row's figure. |

Bias: every copy takes the product's bias, col_bias with bias_filt (doc/blocks/bias-bank.md),
bypass open (BF at 0 V, BFB at VDDA), a bank of one column's load on the lines. Each analysis's
operating point needs gmin stepping; `.option noopiter` goes to it at once (the figures are
identical to the default's at the five corners, 26 % less CPU at tt).

The column term: the pixel's source follower and SEL, the col_sink and its bias, on the 2 pF
line with the CDS input capacitors (cds_caps, X and CFB held through 1 kOhm), FD held at its
reset level (VRST + ~0.055 V after the RST release: benches/pixel.sp fd_vrst_mv) by a noiseless
1 TH inductor, PD held below the TX barrier the same way, RST and TX off, SEL on. The band is set
by the column's own pole, gm_SF / ~3 pF, ~3 MHz. The factor sqrt(2): the column is sampled
twice, at S1 opening (phase R) and at the end of phase A, microseconds apart, so for white noise
the two samples are independent. The pixel's reset drain (VDDA - 0.4 V through 1 kOhm with 10 pF
on chip) is noiseless: RST is off, and with it noisy column_uv at ff_hot is the same to 1 nV.

The reference term: VREF and VOUT0 each come from the bench through 1 kOhm with 10 pF of
cap_cmim on chip (their kT/C, ~20 uV each). The 1 kOhm resistors are made noisy in a second copy
of each phase, and each reference part is the difference of the two copies' noise powers
(clipped at zero).

The lower limit of 10 kHz stands for the CDS high-pass (reset and signal ~2-4 us apart): below
it the two samples' noise cancels. Left out: S2's kT/C on CFB and S3's channel noise; the
bench's own source and control resistors are noiseless (noisy=0) except where a term names
them. C_X and Cin are measured by AC at 1 MHz on copies of the same cells (X driven by 1 A with
S1 open, S2 closed, S3 open: the instant S1 opens; Cin with COL driven and X, CFB held). In phase
A the DC level of X is set by a noiseless 1 TH inductor from OUT - Vsh (OUT at VOUT0 = 0.9 V, the
dark level). Temperature: a 1 Ohm bench resistor with tc1 = 1/300.15 K reads T/300.15 K (TNOM
27 C). The deck also prints the measured C_X, Cin, their ratio, T, the COL level and the raw
rms values; each analysis makes its own plot, so results are carried between them in shell
variables.

## bank_noise

Noise common to the columns of one bank (FL-7), an ESTIMATE from .noise like the noise bench's.
Two real columns share the bank's bias (col_bias and bias_filt, bypass open: BF = 0, BFB =
VDDA) and references (bench sources through 1 kOhm, the VREF and VOUT0 resistors noisy, with
col_refs on chip); the other 62 columns are their bias-gate load (rig/bank_load.spi). The bias
lines run over a bus estimate of 3.84 mm of 1 um Metal2 (~0.1 Ohm/sq, 380 Ohm a line) as two
190 Ohm segments, 31 stand-in columns at the middle and 31 with the two real ones at the far end.

Each real column is built as the noise bench builds its terms: a CDS stage (cds_fixture's
cds_stage, latch_pre included) on a line held at 1.7 V through 1 kOhm with 2 pF, and apart from
it the column line (pixel with FD and PD held by 1 TH inductors, col_sink, 2 pF, cds_caps with X
and CFB held through 1 kOhm). One circuit serves every analysis: the switch controls (bench
sources through 1 kOhm, shared by the two stages) and the phase-A level shift are altered between
analyses. Each figure comes from the sum and the difference of the two columns' nodes (E sources
of gain -1 and 1 carry column 2): common power = (P_sum - P_diff)/4, one column's own power =
(P_sum + P_diff)/4.

| analysis (100 Hz..1 GHz, 20 points a decade) | node |
|---|---|
| C_X | AC at 1 MHz into column 1's X, S1 open, S2 closed; Cin on a copy of cds_caps |
| phase R | X of each stage (S1, S2 closed) |
| VOUT0 | CFB of each stage in phase R |
| column line | COL of each column line |
| phase A | OUT of each stage (S3 closed, X's DC set through 1 TH from OUT + 0.6 V) |

The spectra are integrated in the deck (trapezoids in log f; within 0.03 % of ngspice's own
integration on a test RC) over 10 kHz..1 GHz as in the noise bench, and referred to the input by
its method: phase R times C_X/Cin, phase A / 4, the column line x sqrt(2), VOUT0 / 4. A term
whose common power comes out negative (the columns anti-correlated) counts as zero.

| Figure | Meaning |
|---|---|
| row_r_uv, row_a_uv, row_col_uv, row_vout0_uv | the common terms (phase R with VREF, phase A with VREF, column line, VOUT0) |
| row_noise_uv | RSS of the common terms: the row's figure (judged: bank_row_noise, at most 40 uV) |
| row_col_cds_uv | the column line's common spectrum weighted by the CDS's transfer 4 sin^2(pi f dt), dt = 2 us, over 100 Hz..1 GHz, in place of 10 kHz..1 GHz x sqrt(2) |
| row_noise_cds_uv | row_noise_uv with row_col_cds_uv for the column term (reported) |
| own_r_uv, own_a_uv, own_col_uv, ktc_uv | one column's terms by the same method (ktc as the noise bench's) |
| own_noise_uv | one column's total (reported; compare noise.input_uv) |
| row_ratio | row_noise_uv / own_noise_uv |

The stand-ins (rig/bank_load.spi, n columns, hand-written): col_sink's devices with m (RF as
one rhigh with m = n: RF / n and n times its noise, CF x 5n, the bottom pair and the cascode
x 2n), the OTA's tail, folded sources, cascodes and mirror cascodes x n, latch_pre's tail pair
x 2n and its cascode-gate source x n, sa_latch's VBP buffer gate and column.spice's 40 fF of
wire per line x nw (nw counts the real columns too). Their drains and sources sit at column 1's
levels through noiseless E copies, 1 TH inductors and 1 uF (DC only), so they load the lines as
gates and add no noise of their own but RF's. Left out: the 62 columns' own noise coupled onto
the shared lines and references (through their devices' Cgd and the S2 switches onto VOUT0).
Cost: 15-17 CPU-s a corner on the development host alone, 21-42 with two other runs beside it.

## bank_bias

The bank's lines from power-up, with the whole bank's gate load, and at the bypass's release.
col_bias and bias_filt drive the lines over the same bus estimate as bank_noise to 63
stand-in columns (31 mid-way, 32 at the far end) and one real column at the far end: pixel at
reset (RSTB low, SEL high), 2 pF line, col_sink, CDS stage (cds_fixture, latch_pre included).
The stand-ins' other terminals follow the real column's nodes through E sources. The supplies
ramp from 0 V (0.1-1.1 us, through 1 Ohm, uic); BFAST comes from a 0..VDDD source through 50 Ohm,
a kit sg13g2_buf_1 and a lvl_shift as in bank_shared, high until 13.2 us (RST_N at ~11 us plus
22 cycles). The column's switches: phase R, then S1 opens at 11.7 us, S2 at 11.8, S3 closes at
11.9 us, so that OUT / 4 reads the column's input-referred move across BF's fall. Transient of
19.5 us, 5 ns steps.

| Figure | Meaning |
|---|---|
| settle_vbn_us, settle_vbnc_us, settle_vbp_us, settle_vbpc_us | from the end of the ramp (1.1 us) to the last time the far column's line is 0.1 % off its level at 11.695 us |
| settle_us | the worst of the four |
| sink_us | the same for the far sink's filtered gate (VBNF) |
| bf_vbn_mv .. bf_vbpc_mv | each line's largest move from its level at BF's fall over the next 6 us |
| bf_col_mv | the column's largest move over those 6 us, OUT / 4 (input-referred) |

Cost: 17-25 CPU-s a corner. No row reads it yet.

## bank_kick

The other 63 columns' kicks on the bank's lines. As bank_bias's bank, from an operating point
(BF = 0): an aggressor column (its line driven through 1 kOhm with 2 pF; col_sink, CDS stage,
and a StrongARM on its latch_pre) whose 62 stand-ins follow its nodes through E sources, so that
they kick the lines as 62 copies of it would; and a victim (pixel at reset, 2 pF line, col_sink,
CDS stage). Both run a frame's switch order (cds_ctl_seq: S1 opens at 1.0 us, the reset sample).
Three reads: quiet; a light frame next door (the aggressor's line falls 280 mV at 1.6-1.7 us,
its OUT rises 1.1 V); a comparison next door (the aggressor's line 1 mV low from 1.3 us, its
StrongARM clocked at 1.6 us with 5 ns edges). PD is held by 1 GOhm (a 1 TH inductor stalled the
comparison's transient).

| Figure | Meaning |
|---|---|
| kick_frame_mv | the victim's OUT / 4 move from 1.5 to 3.0 us (its second sample), light frame less quiet read |
| kick_latch_mv | the same, comparison less quiet read |
| col_frame_mv | the victim's line move over the same window, light frame less quiet read |

Cost: 27-63 CPU-s a corner (three transients of 3.2 us). No row reads it yet.

## settle

CDS output settling after a ~300 mV column step made by a pixel transfer, in phase A (OUT moves
~1.2 V into 1 pF). The column is the real one: cells/pixel.spice on a 2 pF line with its
col_sink, biased by the same col_bias as the OTA; the reset drain is VDDA - 0.4 V through 1 kOhm
with 10 pF on chip (as cells/column.spice); the pixel controls are 0..VDDA with 2 ns edges
through 1 kOhm (level-shifter outputs); the CDS stage is cds_stage with OUT's loads and the
switches in a frame's order (cds_ctl_seq).

The step is a charge transfer: a bench photodiode (a kit MIM cap, ~2.2 fF, on PD) holds a
photocharge of 1.8 fC (~280-300 mV of column swing) from a light flash, and TX moves it to FD at
2.0 us, as in a frame. Chosen over a charge step through a small capacitor onto PD with TX held
on: the transfer carries TX's own edges onto FD (+~0.1 V at its rise, back at its fall) and the
10 uA sink slewing the 2 pF line, which is what a frame's OUT has to settle from. PD floats in
the operating point (TX off), where gmin alone set it (0.03 V or 2.4 V by the matrix, and a slow
drift of OUT afterwards): the deck starts it at 1.0 V (.ic), below the TX barrier, as after a
frame.

Sequence (us): RST on (RSTB low) 0-0.6 with a shutter TX pulse 0.1-0.3 (PD set to the TX
barrier); flash 0.4-1.4 (1.8 nA); phase R (S1, S2 closed) to 1.0; S1 opens at 1.0, S2 at 1.1,
S3 closes at 1.2 (one 100 ns cycle apart); the half cell moves to VTRIMH at 1.1 us as in a
frame; TX pulse 2.0-2.2 (two cycles, as the controller's). Transient to 6 us, 1 ns steps.

| Figure | Meaning |
|---|---|
| time_us | from the start of the transfer (2.0 us) until OUT stays within 1.2 mV (0.1 % of 1.2 V) of its value at 6 us |
| col_step_mv | column step, level at 1.99 us minus level at 6 us (mV) |
| out_step_v | OUT's swing, final minus at 1.99 us (V) |
| gain_step | out_step_v over the column step |

## inl

Integral nonlinearity of the CDS amplifier, column input to OUT, over a 300 mV swing. A CDS
cycle as in settle (phase R to 1.0 us; S1 opens at 1.0, S2 at 1.1, S3 closes at 1.2 us; half
cell to VTRIMH at 1.1 us), then in phase A the column ramps slowly from 1.7 V down to 1.4 V over
20 us (2..22 us), driven by a bench source through 1 kOhm onto the 2 pF line, so OUT rises from
0.9 V to 2.1 V. OUT is resampled every 10 ns (linearize) and the whole record is written to
inl_data.txt; benches/inl_fit.py, the bench's post script, fits OUT against the column node by
least squares over 2.3..22 us (its --from and --to): the ramp less its first 1.5 %, where the
loop's constant lag of ~50 ns builds up.

| Figure | Meaning |
|---|---|
| inl_pct | largest deviation from the fitted line / 1.2 V * 100 (printed by inl_fit.py) |
| gain | minus the fitted slope (printed by inl_fit.py) |

The deck itself prints OUT's span in the record.

## pixel

The pixel's FD-to-column response per unit of transferred charge, faint against full light.
The pixel drives a 2 pF column line loaded by the col_sink (biased by col_bias) and the CDS
input capacitor (1 pF to a 1.5 V node through 1 kOhm). TX, RSTB and SEL come from 0..VDDA
sources with 2 ns edges through 1 kOhm; the reset drain VRST (VDDA - 0.4 V, doc/blocks/
pixel-bias.md, reset level) from a bench source through 1 kOhm with 10 pF of cap_cmim, as the
column's references. The bias lines carry estimated gate wiring for the rest of the column's
loads (0.8 pF on VBN and VBP, 0.2 pF on VBNC and VBPC).

Photodiode (bench element on PD): a kit MIM capacitor (cap_cmim, 1.16 um square, 1.35 um^2:
~2.2 fF with fringe, near the smallest the kit draws) plus a constant photocurrent IPH out of
its node, joined to the pixel's PD port through a 0 V source VQ that meters the charge. A kit
MIM rather than a plain C: a linear capacitor like the specification's "capacitor with a
photocurrent", with the kit's corner spread (the transfer efficiency follows it). A capacitor
photodiode is not pinned: it is reset, and refilled at transfer, through TX's subthreshold
barrier, so for a faint signal it does not give back all of IPH x integration time (lag). The
figure therefore does not use IPH x time but the charge that crosses TX, measured here:

- FQ copies the current through VQ into CQ = 1 fF (bench integrator: v(QI) in fC, from 0 V), so
  the simulator integrates it with its own charge-conserving method (a post-run trapezoid
  `meas integ` of i(VQ) missed 8-25 % of the sub-ns spike at TX's rising edge);
- the PD port also carries the pixel's own capacitance (TX's source junction and overlap,
  ~0.3 fF), which sits behind VQ: C_int = (charge through VQ) / (PD's voltage change) over the
  integration, when TX is off, and its share C_int x dV(PD) is added back over the transfer
  window 22.95-23.60 us;
- the dark run's charge over the same window is subtracted (TX's channel charge at turn-off, and
  the dark frame's own lag refill, ~300 e-), as is its column swing. The dark run uses the full
  run's C_int.

Each run checks that the charge from C_tot x dV(PD) + IPH x window agrees with it (qcheck),
C_tot being IPH x 20 us over PD's drop in the integration. Per run the deck keeps the swing
(V), the charge through TX over the window (C), C_int and the check (%).

Stated start: every supply and bench level ramps from 0 V (0.1-1.1 us) and each run starts with
uic, every node at 0 V but PD and the charge meter (.ic): a start consistent with the circuit,
where the operating point of the bias and the floating PD and QI fell back to a transient one.
PD floats in the dark run's operating point (TX off, no photocurrent), where gmin alone set it
(2.43 V, above the TX barrier, against ~1.6 V in light): every run starts it at 1.0 V, below the
barrier, as after an exposed frame, so that the shutter leaves the same state in all three. RST
is on from t = 0, so FD follows VRST up (a floating FD failed the operating point at ss 0 C
3.6 V and left a ~1 pS leak on PD, FD, QI: doc/design-notes.md, Crossings). FD and PD are
floating nodes of a few fF carrying tens of aC: the default charge tolerance (chgtol 1e-14 C)
lets the timestep skip over the RST and TX edges (RST's release feedthrough differed by 7 mV
between runs at ss_cold); chgtol 1e-18 C and abstol 1e-15 A make the edges' charge exact.

Sequence (us): supplies 0.1-1.1, SEL on from 1.2; shutter RST 0-3.0 with TX 2.5-2.7 (TX falls at
2.7: integration starts); RST pulse 20.0-21.0 (at its release the pMOS RST's gate lifts FD above
VRST); reset level of COL sampled at 22.9; TX pulse 23.0-23.2 (two cycles, as the controller's);
signal level sampled at 26.0. Runs: full light (IPH 84 pA, ~280 mV of column swing, to 43 us),
faint (7.5 pA, ~25 mV, to 27 us) and dark (IPH = 0, to 27 us).

Sink compliance: a second col_sink on the same bias has its column at 1.0 V, then (full-light
run) down to 0.2 V and back from 27 to 43 us (0.1 V/us). The compliance is where its current is
1 % below its value at 1.0 V (27 us), the mean of the falling and the rising crossing, which the
sink's lag puts ~12 mV either side (the mean lies within 2 mV of a dc sweep's at tt and ff_hot).

| Figure | Meaning |
|---|---|
| gain_faint, gain_full | (COL swing - dark swing) / ((Q_X - Q_dark)/q), uV per transferred electron |
| ratio | gain_faint / gain_full: does FD -> SF -> SEL -> COL follow the first mV of signal as it follows a full swing (the review case of the pMOS reset) |
| transfer_faint, transfer_full | (Q_X - Q_dark) / (IPH x integration time): the bench photodiode's transfer efficiency (reported, a property of the bench element, not of the pixel) |
| qfaint_e, qfull_e, qdark_e | charge through TX over the window, faint and full less dark, and dark (e-) |
| cint_ff | C_int of the full run (fF) |
| qcheck_faint_pct, qcheck_full_pct | the charge check (%) |
| col_dark_v | column reset level of the full run at 22.9 us (V) |
| swing_mv, faint_mv, dark_mv | column swing of each run (mV) |
| sink_margin_v | lowest column level of the full run (22.9-27 us) minus the sink's compliance (V) |
| vcomp_v | the sink's compliance (V) |
| isink_ua | the second sink's current at 1.0 V (uA) |
| fd_v | FD at the reset sample (V) |
| fd_vrst_mv | FD above the reset drain at the reset sample (mV) |
| fd_sig_v | FD after the full frame's transfer, at 26.0 us (V) |
| fd_over_pd_v | fd_sig_v minus PD after the transfer (TX's barrier margin, V) |
| sf_vgs_v | the source follower's gate-source voltage at the reset sample (V) |
| sel_vds_mv, sel_vds_low_mv | SEL's drain-source voltage at the reset and the signal sample (mV) |

## startup

col_bias from a forced zero-current state. The bias drives its col_sink (column at 1.5 V) and
the column's other bias loads, as in cells/column.spice: the OTA (with its 1 pF cap_cmim
output), the comparator's preamplifier, the StrongARM with its clock low, and 40 fF of wire on
each bias line. Those loads sit on their own supply VDDL_A, so that i(VDDA_A) stays the bias's
own current; the StrongARM's output side is on VDDD. The .ic forces every bias line and inner
node to its zero-current rail, and the start-up sense node low (injector off): the start-up must
first raise it. Transient of 40 us with uic.

| Figure | Meaning |
|---|---|
| time_us | last crossing of 90 % of the bias's end current (us; 1000 if it ends below 5 uA) |
| idd_ua | the bias's end VDDA current (uA) |
| sink_us | last time the sink's current is 0.1 % off its end value (us; 1000 if it ends below 5 uA) |
| isink_ua | the sink's end current (uA) |

## startup_ramp

col_bias from a slow VDDA ramp, 0 to VDDA in 1 ms, with the same loads as startup on a supply
that ramps with VDDA_B (the column at 1.5 V, VREF 1.5 V and the preamplifier's inputs 0.9 V
ramp likewise). Transient of 1.05 ms (the ramp and 50 us beyond) with uic, 100 ns steps.

| Figure | Meaning |
|---|---|
| time_us | from VDDA at 90 % (0.9 ms) to the last crossing of 90 % of the end current (us; 0 if before, 1000 if the current ends below 5 uA) |
| idd_ua | the bias's end VDDA current (uA) |

## lvl_shift

Flip time and static VDDA current of one level shifter, driven as in the column: a kit
sg13g2_buf_1 on VDDD, fed by a source through 1 kOhm with 1 ns edges (IN rises at 20 ns, falls
at 120 ns); OUT and OUTB each load a switch gate (a kit sg13_hv_nmos w=4u l=1u, ~20 fF) plus
5 fF of wire. The project row runs this deck at VDDA 3.6 V with VDDD 1.08 V (DR-6) at every
corner. Transient of 220 ns, 20 ps steps.

| Figure | Meaning |
|---|---|
| rise_ns, fall_ns | IN-to-OUT delays, 50 % to 50 % (IN = the shifter's input, the buffer's output) |
| flip_ns | the worse of the two; 1000 if OUT is not above 90 % at 100 ns or below 10 % at 200 ns (a shifter that does not flip leaves OUT at one rail) |
| idd_static_na | the larger VDDA current of the two settled states, 60-100 ns (IN high) and 160-200 ns (IN low); VDDA delivers current out of its + node, so the supply current is -i(va) |

## latch

StrongARM input offset of one mismatch sample, alone and behind latch_pre, and its decision time
at 1 mV. Two comparators of one mismatch sample side by side, each searched on its own input:

1. the sa_latch alone, on its own col_bias copy (its VBP kick reaches nothing of (2)), on its own
   VDDA source (va) so that its current is read alone (the biases and (2) are on vab);
2. the comparator as the column wires it: latch_pre in front of a second sa_latch, both on one
   col_bias's VBP, as the OTA's folded sources share it in the column.

Each VBP carries 0.5 pF of cap_cmim for its other loads in the column (the OTA's two 36u/2u PU
arrays, 0.23 pF each by .op at tt, and 40 fF of wire; an estimate). INN is at 0.9 V (VOUT0)
through 1 kOhm, INP from a source through 1 kOhm; CLK comes from a kit sg13g2_buf_1 on VDDD fed
through 1 kOhm with 1 ns edges; CMP is loaded by a kit sg13g2_buf_1 (the controller's input
flop). KLU solves it; the largest step is 5 ns (the reset phases are quiet, and the clock's
edges are breakpoints).

Timing as in the column's search: one decision every 10 clock cycles of 100 ns; CLK high for one
cycle (800-900 ns of each 1 us); the input steps 100 ns after CLK falls, 800 ns before the next
clock (the trial bit, 7 cycles of settling, then the latch clock). One decision at +16 mV first,
from the operating point: the search starts from a decision, as in the column.

Offset: a binary search over 10 decisions inside one transient: 100 ns after each falling edge
the deck reads CMP (held by the SR latch) and moves INP (stop / alter / resume), from +-16 mV
down to a 31 uV interval (decisions k = 0..12 at 0.8 + k us; a stop 100 ns after each falling
edge, at 1.0 + k us). Then two decisions of comparator (1) at trip +1 mV and trip -1 mV, the
first against the search's last decision so that CMP flips at both.

| Figure | Meaning |
|---|---|
| offset_mv | (1): INP - INN at the trip point (CMP = 1 above); +-1000 if the trip is at the end of the range |
| comp_offset_mv | (2): the same, found by the same search on its own input |
| rise_ns, fall_ns | (1): CLK rise (VDDD/2) to CMP (VDDD/2) at the two +-1 mV decisions |
| decision_ns | the worse of the two; 1000 if CMP does not flip or any decision (+16 or +-1 mV) is wrong |
| wrong_decisions | count of wrong decisions |
| vbp_kick_mv | peak-to-peak of (2)'s VBP over the last decision, 50 ns before its clock to 150 ns after (the column's VBP as latch_pre and the latch load it) |
| idd_idle_ua, idd_eval_ua | VDDA current of (1) alone (its col_bias excluded): idle in the reset phase before the last clock, and while evaluating |

## latch_kick

The comparator as wired in the column (latch_pre between OUT and VOUT0, then the StrongARM) on
the real CDS stage in phase A: kickback onto OUT and decisions at +-1 mV. Its INP is OUT of the
CDS stage built from the cells as in the loop bench (col_bias, cds_ota, cds_caps, cds_sw with S3
closed and S1, S2 open through 1 kOhm, trim_dac at mid code 100000 with the half cell at VTRIML,
1 pF next stage and the column wire on OUT, 10 fF on X); INN is VOUT0 from 0.9 V through 1 kOhm
with 10 pF of cap_cmim on chip; VREF, VTRIML, VTRIMH likewise. The column line is driven through
1 kOhm with its 2 pF. latch_pre sits on its own copy of VDDA so that its current can be read;
the StrongARM takes the shared VBP as the column wires it (its tail sits behind its own VBP
buffer inside sa_latch); the latch_pre-to-sa_latch wires carry 5 fF each (~25 um).

DC level: X floats in phase A; a 1 GOhm resistor from OUT - VSH to X sets its DC level. With
X's ~1.6 pF its time constant is 1.6 ms: a 2 mV step at OUT moves X by ~3 uV over the 2.35 us
run, so X holds its charge as in phase A. (A 1 TH inductor as in the loop bench stalled the
transient's first step at random; 1 TOhm left X's operating point to the solver's current
tolerance, and X drifted 0.4 mV/us at OUT.) The .control block sets VSH from an operating point,
twice (the OTA's gain is finite), so that OUT - VOUT0 = +1 mV before the first clock. The SR
latch starts holding CMP = 0 (its operating point is otherwise the balanced, metastable one), so
every one of the three decisions is a flip.

Residual: small bench charge steps through Cin (the column source steps by +-0.5 mV, 1 ns edge;
+0.5 mV lowers OUT by 2 mV: OUT = VOUT0 - 4 dVcol): +1 mV -> clock at 300 ns; step to -1 mV at
500 ns -> clock at 1200 ns (7 cycles later); step back to +1 mV at 1400 ns -> clock at 2100 ns.
CMP must read 1, 0, 1. Clock: LATCH_L from a source through 1 kOhm with 1 ns edges into a kit
sg13g2_buf_1 on VDDD (the controller's drive; 5 fF of wire), high for one 100 ns cycle
(evaluate: 300-400, 1200-1300, 2100-2200 ns), low (reset) otherwise; CMP loaded by a kit
sg13g2_buf_1 (the controller's input flop). CMP is read 50 ns after each falling edge (the SR
latch holds it through the reset phase).

| Figure | Meaning |
|---|---|
| kick_mv | largest abs(d(OUT - VOUT0)) during an evaluation (CLK high), against its value 1 ns before the clock's rising edge; worst of the three evaluations |
| kick_reset_mv | the same over the 100 ns after the falling (reset) edge |
| decide_ok | 1 when CMP reads 1, 0, 1 at +1, -1, +1 mV (residuals measured before each clock, each beyond 0.5 mV) |
| decision_ns | CLK rise (VDDD/2) to CMP crossing VDDD/2, worse of the two flips (1e3 if none, or if decide_ok is 0) |
| resid1_mv .. resid3_mv | OUT - VOUT0 1 ns before each clock |
| cmp_reads | CMP over VDDD at the three reads |
| ipre_ua | VDDA current of latch_pre (its own supply source), averaged over a reset phase (200-290 ns) |
| node_min_v | lowest voltage of any comparator node (latch_pre's outputs and inner nodes, every node of sa_latch that swings) from 50 ns before the first clock to the end: three evaluations and their resets (RT-1: n+ junctions beside the pixel array); a measure that fails leaves the worst value |
| node_over_v | highest voltage of any of those nodes minus VDDA (negative when no node passes VDDA) |

The lines "lowest node" and "highest node" name the node that sets each; every node's extremes
are printed too.

## column

The whole column from power-up with the product controller (build/col_ctrl.vvp) through
d_cosim, on column_rig: calibration, then a dark and a light frame, then two dark frames.
Supplies stop rising at t_up (t_ramp + 0.1 us = 1.1 us; make crossings sets t_ramp=1m),
RST_N is released 10.025 us later (datasheet timing, DR-5, RV-2). CLK starts 1 us before
RST_N's release: while RST_N is low the controller is held in reset without it, and a running
clock in the wait would only cost simulated cycles (a stimulus choice that saves ~100 of them).
After RST_N's release the events follow the clock: their times scale with tclk/100 ns (tclk, the
rig's clock period, 100 ns; make ptc runs 125 and 200 ns).

Calibration runs, then two frames back to back (START held from before CAL_DONE into the second
frame): a frame without light (dark frame) and a frame with a photocurrent for a 250-300 mV
column swing (light frame), on from t_rel + 16.875 us (28.0 us at t_ramp 1 us; between the dark frame's transfer and the
light frame's shutter). Two dark frames (DARK = 1: pixel held at reset, no transfer; START again
from t_start2 for 6 us) follow the light frame, with the light off.

Light level: a stimulus the bench computes from the pixel's conversion at the corner, which
moves with process, supply and temperature (and ss_hot and ff_hot share the last two). A replica
pixel on its own supply, column line (2 pF and a 1 pF CDS input capacitor), sink and bias,
isolated from the column under test, reads one light frame of IPHR = iph_r (440 pA) at the
controller's frame timing during the power-up wait: pre-shutter at tr_p (TX with RST on, as the
dark frame's shutter), light from 0.25 us before its shutter at tr_a to 0.1 us after the
transfer, shutter 0.2 us, RST off for the integration (2 us), RST pulse 0.2 us, reset sample
1.0 us after its release (S1's opening), TX 0.3-0.5 us after it, signal sample 1.5 us after TX
falls (VALID); its controls are 0..VDDA with 2 ns edges through 1 kOhm. The deck stops after it,
sets IPH = iph_r x swing_target (275 mV) / (replica's swing) and resumes. A value of iph given to
the bench (make ptc: --at iph=...) is used as it is; a replica swing outside 0.1-0.6 V gives no
light level and an error line.

Stated start: every supply ramps from 0 V and the run starts with uic (every node at 0 V, PD at
pd0): the operating point at t = 0 fell back to a transient one at tt and ff_cold. XSPICE devices
force trtol to 1; xtrtol keeps 7 for them (tool notes). No KLU here: its operating point at t = 0
needs gmin stepping and leaves the floating nodes elsewhere (tt: code 34 against 33, no-light
swing 15.76 against 13.18 mV; doc/design-notes.md, CI cost).

Every sample is taken from the frame's own events, never by an edge count from t = 0 (RL-1):
CAL_DONE's rise; the dark frame's reset sample at S1's first opening after it, its signal sample
at the first VALID after it; the light frame's at S1's first opening and VALID from 50 ns after
the dark frame's VALID (at t_vd itself VALID sits on the threshold); the two dark
frames' at the next two VALIDs. Logic levels are read at 0.5 V, below half of the lowest VDDD
(1.08 V); S1 at 1.0 V (its VDDA side). The held code and CAL_SAT are read at the end from the
observation bridges at 0.5 V.

| Figure | Meaning |
|---|---|
| rep_col_dark_v, rep_swing_mv | the replica's reset level (V) and swing (mV) |
| rep_conv_uv_per_e | the replica's swing over iph_r x integration time / q (uV per e-) |
| iph_pa | the light frame's photocurrent (pA) |
| t_done_us, t_s1d_us, t_vd_us, t_s1l_us, t_vl_us, t_vda_us, t_vdb_us | event times: CAL_DONE, the dark frame's S1 opening and VALID, the light frame's, the two dark frames' VALIDs (us) |
| cal_cycles | clock cycles from RST_N's release to CAL_DONE |
| gain | (OUT light - OUT dark) / (column swing light - column swing dark), at VALID |
| idd_ua | mean VDDA current from RST_N's release to the light frame's VALID |
| swing_mv | column swing of the light frame (reset level at S1's opening - level at VALID) |
| dark_swing_mv | the same for the dark frame |
| out_dark_mv | OUT of the dark frame at VALID minus VOUT0 (mV) |
| col_min_v | lowest column level of the light frame |
| sink_margin_v | col_min_v - 0.45 V, the column sink's compliance budget (measured 0.37-0.44 V by the pixel bench) |
| col_drift_mv | the column's drift from the first to the last SAR decision (LATCH rising), input-referred (the column is the CDS input) |
| vbn_drift_mv | the same for VBN |
| dark_offset_mv | the first DARK = 1 frame's input-referred offset, (OUT - VOUT0)/4 at VALID |
| repeat_mv | the second's minus the first's (DR-2, DR-7) |
| code, sat | the held trim code and CAL_SAT (1: the search ended at code 0 or 63) |

## offset

Dark CDS offset before and after trim, one mismatch sample, on column_rig with the controller
build that waits one cycle (build/col_ctrl_settled.vvp: the bias is settled before CLK starts).
Stated start: VDDD first, VDDA over 4 us (pwr_seq = 1, t_ramp = 4 us); CLK from 14.05 us, RST_N
released 25 ns before it; START high from 0.1 us for 70 us and DARK = 1 throughout, so the
frames after calibration are dark frames (pixel held at reset). XSPICE devices force trtol to 1;
xtrtol keeps 7 for them (tool notes). Transient to 26.95 us with uic. Logic levels are read at
0.5 V (below half of VDDD 1.08 V).

| Figure | Meaning |
|---|---|
| t_lat1_us, t_done_us, t_v1_us | first latch decision, CAL_DONE, first VALID after it (us) |
| clocked_cycles | clock cycles simulated from CLK's first edge to the end |
| untrimmed_mv | (OUT - VOUT0)/4 at the first decision (mid code), input-referred (mV) |
| cal_resid_mv | the same at CAL_DONE (held code) |
| trimmed_mv | the same at the first dark frame's VALID |
| frame_cal_mv | trimmed_mv - cal_resid_mv |
| col_drift_mv | the column's drift from the first to the sixth decision (mV) |
| code, sat | the held trim code and CAL_SAT at the end |

## calsign

Calibration from a forced pre-trim residual of either sign (DR-1), from the same stated, settled
start as offset (build/col_ctrl_settled.vvp; pwr_seq = 1, t_ramp = 4 us; CLK from 14.05 us,
RST_N released 25 ns before it; no light, no START before 80 us). A residual step is coupled onto
X through a bench cap_cmim (3.65 um square) from a source that steps by -resid x 50 (resid =
12 mV by default) at t_rel + 1.8 us: S1 opens 13 cycles after the release (2 sync, 1 wait, 10
phase R), and the step comes 5 cycles later. XSPICE devices force trtol to 1; xtrtol keeps 7 for
them. Transient to 23.4 us with uic.

| Figure | Meaning |
|---|---|
| t_lat1_us, t_done_us | first latch decision and CAL_DONE (us) |
| pre_mv | (OUT - VOUT0)/4 at the first decision (mid code), input-referred (mV) |
| resid_mv | the same at CAL_DONE (held code) |
| code | the held trim code at the end |

## bank

Four real columns and a stand-in for 60 on one bias and one set of references, from power-up:
calibration, then a dark frame, a no-light frame, a light frame (every column lit but column 2)
and a no-light frame. Its rig (benches/rig/bank_rig.spi, with its generator), the stand-in, the
light level from a replica pixel, its figures and rows, and what `make bank` read are in
doc/bank.md; benches/bank_post.py computes the figures from the samples the deck prints.

## caps_ratio

Cin/Cf of cds_caps by AC charge into X held at its DC level; run on the extracted cds_caps
through signoff/core.toml. X sits on a 0 V ammeter at VREF (1.5 V), as the OTA's virtual ground
holds it; COL (1.7 V) and CFB (0.9 V) get 1 V of AC in turn at 10 kHz, so i(vix) is the charge
each plate pair moves: wiring coupling to X counts, plate-to-substrate parasitics do not (their
nodes are driven).

| Figure | Meaning |
|---|---|
| cin_ff | Cin (fF) |
| cf_ff | Cf (fF) |
| ratio | Cin/Cf |

## model: stage

benches/model/stage.sp, run by benches/model.py (the model bench) with the corner's header and
netlist after its title: one transient of the CDS stage in a calibration's switch order, the
column from a bench source through 1 kOhm onto 2 pF, the switches and trim bits 0..VDDA with
2 ns edges through 1 kOhm (level-shifter outputs), the stage wired as cds_stage with each trim
bit driven. It writes stage_data.txt (OUT, COL, VOUT0 resampled every 2 ns), which model.py reads for the
dark residual at mid code, the trim step (code 0 and 63), the half cell, the large-signal gain,
slew and settling (doc/model.md, parameters). Sequence (us):

- 1.0 S1 opens, 1.1 S2 opens, 1.2 S3 closes (code 32, half cell at VTRIML);
- 4.0 code 0, 6.0 code 63, 8.0 code 32, 10.0 half cell to VTRIMH;
- 12.0 column 1.7 -> 1.4 V (a full-scale transfer), 17.0 column +10 mV (small step), 19.5 end.

It prints no figure of its own ("model stage: done").

## model: ramp

benches/model/ramp.sp, run by benches/model.py likewise: the transistors' CDS output on a slow
column ramp. The CDS stage (cds_stage, switches in a calibration's order from cds_ctl_seq: S1
opens at 1.0 us, S2 at 1.1, S3 closes at 1.2; code 32, half cell to VTRIMH at 1.1 us) sees the
column ramp 1.7 -> 1.4 V over 4..34 us (10 mV/us) from a bench source through 1 kOhm onto 2 pF.
It writes ramp_data.txt (OUT, COL, VOUT0 resampled every 10 ns), which model.py compares with the channel
model run on the same stimulus (model.ramp_error_pct). It prints no figure of its own ("model
ramp: done").

The model bench itself prints the model.* figures (benches/model.py, doc/model.md).
