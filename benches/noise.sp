* noise: input-referred temporal noise of the CDS core, an ESTIMATE from .noise plus sampled kT/C
* (ngspice has no periodic noise analysis; its devices are silent in transient).
* Terms, each referred to the column input:
*   noise_r_uv  phase R (S1, S2 closed): noise on X integrated 10 kHz..1 GHz, sampled when S1 opens,
*               times C_X/Cin (a charge error q = vx C_X reaches OUT as q/Cf = 4 vx C_X/Cin).
*               It holds the OTA, its bias (col_bias) and S1's channel noise inside the loop.
*   noise_a_uv  phase A (S3 closed): noise at OUT, 10 kHz..1 GHz, divided by the gain 4.
*   ktc_uv      switch kT/C on X: sqrt(k T / C_X) * C_X/Cin at the corner's temperature. S1's share
*               is also inside noise_r_uv, so the sum counts it twice: conservative.
*   input_uv    RSS of the three.
* The lower limit of 10 kHz stands for the CDS high-pass (reset and signal ~ 2-4 us apart): below
* it the two samples' noise cancels. Left out: the column line term (pixel source follower and
* sink, sampled twice) and the references; the bench's own source and control resistors are
* noiseless (noisy=0) so that they add nothing of their own. C_X and Cin are measured by AC at
* 1 MHz on copies of the same cells (X driven with S1 open; Cin with X and CFB held).
* Temperature: a 1 Ohm bench resistor with tc1 = 1/300.15 K reads T/300.15 K (TNOM 27 C).
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice

.subckt cds_phase x inn out s1v=0 s2v=0 s3v=0 vsh=0
Vdda  vdda 0 {vdd}
* bias from the project's col_bias
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
* references through 1 kOhm (noiseless bench parts), 10 pF of cap_cmim on chip
Vref  vrefs 0 1.5
Rref  vrefs vref 1k noisy=0
XCref vref 0 cap_cmim w=81.6u l=81.6u
Vo0   vo0s 0 0.9
Ro0   vo0s vout0 1k noisy=0
XCo0  vout0 0 cap_cmim w=81.6u l=81.6u
Vtl   vtls 0 1.5
Rtl   vtls vtriml 1k noisy=0
XCtl  vtriml 0 cap_cmim w=81.6u l=81.6u
Vth   vths 0 1.7
Rth   vths vtrimh 1k noisy=0
XCth  vtrimh 0 cap_cmim w=81.6u l=81.6u
* switch controls through 1 kOhm
Vs1  s1s 0 {s1v*vdd}
Rs1  s1s s1 1k noisy=0
Vs1b s1bs 0 {(1-s1v)*vdd}
Rs1b s1bs s1b 1k noisy=0
Vs2  s2s 0 {s2v*vdd}
Rs2  s2s s2 1k noisy=0
Vs2b s2bs 0 {(1-s2v)*vdd}
Rs2b s2bs s2b 1k noisy=0
Vs3  s3s 0 {s3v*vdd}
Rs3  s3s s3 1k noisy=0
Vs3b s3bs 0 {(1-s3v)*vdd}
Rs3b s3bs s3b 1k noisy=0
* trim code 100000, half cell low
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k noisy=0
Vdlo dlos 0 0
Rdlo dlos dlo 1k noisy=0
* column: bench source through 1 kOhm (noiseless) and the 2 pF line
Vcol cols 0 1.7
Rcol cols col 1k noisy=0
Ccol col 0 2p
XO   vdda 0 vref inn out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo dlo dhi vdda 0 trim_dac
Cnext out 0 1p                        $ next stage (1 pF)
Cwout out 0 20f                       $ OUT wire (estimate)
Cwx   x 0 10f                         $ X wire (estimate)
* DC level of X where it floats (S1 open): 1 TH from OUT - vsh (noiseless, open above ~1 Hz)
Vsh  out outs {vsh}
Lfb  outs x 1T
.ends cds_phase

* phase R: unity feedback through S1; phase A: OUT at VOUT0 = 0.9 V (dark level)
Xr xr xr outr cds_phase s1v=1 s2v=1 s3v=0 vsh=0
Xa xa xa outa cds_phase s1v=0 s2v=0 s3v=1 vsh=-0.6
* C_X: the instant S1 opens (S1 open, S2 closed, S3 open), X driven by 1 A AC
Xs xs xs outs cds_phase s1v=0 s2v=1 s3v=0 vsh=0
Iinj 0 xs 0 ac 1
* Cin: one cds_caps with COL driven and X, CFB held
XCm colm xm cfbm 0 cds_caps
Vcm colm 0 0 ac 1
Vxm xm 0 0
Vfm cfbm 0 0
* thermometer
Vt tk 0 1
Rt tk 0 1 tc1=3.331667e-3 noisy=0

.control
set num_threads=1
* results are carried between analyses (each makes its own plot) in shell variables
op
let tkelvin = 300.15/(-i(vt))
set tk = $&tkelvin
ac lin 1 1meg 1meg
let cx = imag(1/v(xs))/(2*pi*1e6)
let cin = abs(imag(i(vxm)))/(2*pi*1e6)
set cxv = $&cx
set cinv = $&cin
noise v(xr) iinj dec 20 1e4 1e9
set vrv = $&onoise_total
noise v(outa) iinj dec 20 1e4 1e9
set vav = $&onoise_total
let cx_cin = $cxv/$cinv
echo "measured: C_X $cxv F, Cin $cinv F, C_X/Cin $&cx_cin, T $tk K"
echo "X rms in phase R $vrv V, OUT rms in phase A $vav V (10 kHz..1 GHz)"
let noise_r_uv = 1e6*$vrv*cx_cin
let noise_a_uv = 1e6*$vav/4
let ktc_uv = 1e6*sqrt(boltz*$tk/$cxv)*cx_cin
let input_uv = sqrt(noise_r_uv^2 + noise_a_uv^2 + ktc_uv^2)
echo "noise_r_uv = $&noise_r_uv"
echo "noise_a_uv = $&noise_a_uv"
echo "ktc_uv = $&ktc_uv"
echo "* input_uv: estimate from .noise (both phases) plus sampled kT/C; column line term left out"
echo "input_uv = $&input_uv"
.endc
.end
