# How the CDS benches measure

The ota, loop, noise, settle and inl decks share benches/rig/cds_fixture.spi: the references
(1 kOhm from the bench, 10 pF of cap_cmim on chip), the switch controls (held, or in a frame's
order with 2 ns edges, through 1 kOhm as from the level shifters) and the CDS stage with OUT's
loads (1 pF next stage, wires, latch_pre). This page keeps each deck's method, which a reader
of the deck would not guess from its lines.

## ota

ota: open-loop AC of cds_ota with its CDS load (gain_db over OUT 0.9..2.1 V, gbw, pm, idd)
The OTA drives the 1 pF next stage, the OUT wire (20 fF estimate) and the feedback network as in
phase A (S3 closed, S1 and S2 open, Cf to X), with X = INN held at AC ground: the heaviest load
the feedback network can put on OUT. DC operating point: a 1 TH / 1 F loop from OUT to INN
(bench elements: 6e12 Ohm at 1 Hz against an OTA output resistance ~1e8 Ohm) with a level
shift Vsh that places OUT at VREF + Vsh, so the output level is swept 0.9..2.1 V in 0.1 V steps
at an input common mode of 1.5 V (VREF); gain_db, gbw_mhz, pm_open_deg are the worst over it.

## loop

loop: loop gain of the CDS loop in both phases, real switches in their states and the real caps
Middlebrook's double injection at the OTA's inverting input (the summing node X feeds INN through
a series voltage source; a shunt current source injects at INN): two AC runs, then
T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(X)/v(INN) (voltage run), Ti = i(X side)/i(INN side)
(current run); exact for a loop of any impedance on either side. Four copies of the loop, each
with its own bias, references and column, so no alter is needed:
  r   phase R (S1, S2 closed, S3 open): OTA in unity feedback through S1, OUT = X = VREF + Vos
  a09, a15, a21  phase A (S3 closed, S1, S2 open): Cf closes the loop; the DC level of X, which
      floats in phase A, is set by a 1 TH inductor OUT - Vsh -> X (open above ~1 Hz), placing OUT
      at 0.9, 1.5 and 2.1 V (the ends and middle of the output range); the worst is printed.
Trim DAC at mid code (100000), half cell at VTRIML; the column side through 1 kOhm and 2 pF;
OUT loaded as in the column (benches/rig/cds_fixture.spi: next stage, wires, latch_pre).

## noise

noise: input-referred temporal noise of the column readout, an ESTIMATE from .noise plus sampled kT/C
(ngspice has no periodic noise analysis; its devices are silent in transient).
Terms, each referred to the column input:
  noise_r_uv  phase R (S1, S2 closed): noise on X integrated 10 kHz..1 GHz, sampled when S1 opens,
              times C_X/Cin (a charge error q = vx C_X reaches OUT as q/Cf = 4 vx C_X/Cin).
              It holds the OTA, its bias (col_bias) and S1's channel noise inside the loop.
  noise_a_uv  phase A (S3 closed): noise at OUT, 10 kHz..1 GHz, divided by the gain 4.
  ktc_uv      switch kT/C on X: sqrt(k T / C_X) * C_X/Cin at the corner's temperature. S1's share
              is also inside noise_r_uv, so the sum counts it twice: conservative.
  column_uv   the column line: the pixel's source follower and SEL, the col_sink and its col_bias,
              on the 2 pF line with the CDS input capacitors (cds_caps, X and CFB held), FD held
              at its reset level by a noiseless 1 TH inductor, RST, TX off. Its rms on COL over
              10 kHz..1 GHz (the band is set by the column's own pole, gm_SF / ~3 pF, ~3 MHz), times
              sqrt(2): the column is sampled twice, at S1 opening (phase R) and at the end of
              phase A, microseconds apart, so for white noise the two samples are independent.
  ref_uv      the references VREF and VOUT0, each from the bench through 1 kOhm with 10 pF of
              cap_cmim on chip (their kT/C, ~20 uV each): the 1 kOhm resistors made noisy in a
              second copy of each phase; VREF's sampled noise on X in phase R (times C_X/Cin) and
              at OUT in phase A (/4) from the difference of the two copies' noise powers, and
              VOUT0's noise on CFB when S2 opens (it reaches OUT 1:1, so /4).
  input_uv    RSS of the five.
The lower limit of 10 kHz stands for the CDS high-pass (reset and signal ~ 2-4 us apart): below
it the two samples' noise cancels. Left out: S2's kT/C on CFB and S3's channel noise; the bench's
own source and control resistors are noiseless (noisy=0) except where a term names them. C_X and
Cin are measured by AC at 1 MHz on copies of the same cells (X driven with S1 open; Cin with X
and CFB held). Temperature: a 1 Ohm bench resistor with tc1 = 1/300.15 K reads T/300.15 K (TNOM
27 C).

## settle

settle: CDS output settling after a ~300 mV column step made by a pixel transfer, in phase A
(OUT moves ~1.2 V into 1 pF). The column is the real one: cells/pixel.spice on a 2 pF line with
its col_sink, biased by the same col_bias as the OTA. The step is a charge transfer: a bench
photodiode (a kit MIM cap, ~2.2 fF, on PD) holds a photocharge of 1.8 fC (~280-300 mV of column
swing) from a light flash, and TX moves it to FD at 2.0 us, as in a frame. Chosen over a charge
step through a small capacitor onto PD with TX held on: the transfer carries TX's own edges
onto FD (+~0.1 V at its rise, back at its fall) and the 10 uA sink slewing the 2 pF line, which
is what a frame's OUT has to settle from.
Sequence (us): RST on (RSTB low) 0-0.6 with a shutter TX pulse 0.1-0.3 (PD set to the TX
barrier); flash 0.4-1.4 (1.8 nA); phase R (S1, S2 closed) to 1.0; S1 opens at 1.0, S2 at 1.1,
S3 closes at 1.2 (one 100 ns cycle apart); the half cell moves to VTRIMH at 1.1 us as in a
frame; TX pulse 2.0-2.2 (two cycles, as the controller's). time_us = time from the start of the
transfer (2.0 us) until OUT stays within 1.2 mV (0.1% of 1.2 V) of its value at 6 us.

## inl

inl: integral nonlinearity of the CDS amplifier, column input to OUT, over a 300 mV swing
A CDS cycle as in settle.sp (phase R to 1.0 us; S1 opens at 1.0, S2 at 1.1, S3 closes at 1.2 us;
half cell to VTRIMH at 1.1 us), then in phase A the column ramps slowly from 1.7 V down to 1.4 V
over 20 us (2..22 us), driven by a bench source through 1 kOhm onto the 2 pF line, so OUT rises
from 0.9 V to 2.1 V. OUT is resampled every 10 ns (linearize) and fitted against the column node
by least squares over 2.3..22 us (benches/inl_fit.py, run after the deck) (the ramp less its first 1.5%, where the loop's constant lag
of ~50 ns builds up). inl_pct = largest deviation from that line / 1.2 V * 100; gain = -slope.
