noise: input-referred noise estimate
.include ../cells/col_bias.spice
.include ../cells/bias_filt.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/col_sink.spice
.include ../cells/pixel.spice
.include ../cells/latch_pre.spice
.include rig/cds_fixture.spi
* shunt every node (RL-5)
.option rshunt=1e12
* straight to gmin stepping (the direct operating point fails)
.option noopiter

.subckt cds_phase x inn out s1v=0 s2v=0 s3v=0 vsh=0 rnz=0
Vdda  vdda 0 {vdd}
* bias as the bank ships it: filter's bypass open
XBIAS vdda 0 vbni vbnc vbpi vbpc col_bias
XFILT vdda 0 vbni vbpi vbn vbnc vbp vbpc 0 vdda bias_filt
XREF  vref vout0 vtriml vtrimh cds_refs rnz={rnz}
XCTL  s1 s1b s2 s2b s3 s3b dhi dlo cds_ctl_dc s1v={s1v} s2v={s2v} s3v={s3v}
* drive the column line
Vcol  cols 0 1.7
Rcol  cols col 1k noisy=0
Ccol  col 0 2p
* place the stage
XST   vdda col x inn out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo dlo dhi
+ vbn vbnc vbp vbpc cds_stage
* set X's DC level
Vsh   out outs {vsh}
Lfb   outs x 1T
.ends cds_phase

* place phase R and phase A
Xr xr xr outr cds_phase s1v=1 s2v=1 s3v=0 vsh=0
Xa xa xa outa cds_phase s1v=0 s2v=0 s3v=1 vsh=-0.6
* repeat with noisy references
Xr2 xr2 xr2 outr2 cds_phase s1v=1 s2v=1 s3v=0 vsh=0 rnz=1
Xa2 xa2 xa2 outa2 cds_phase s1v=0 s2v=0 s3v=1 vsh=-0.6 rnz=1
* measure C_X as S1 opens
Xs xs xs outs cds_phase s1v=0 s2v=1 s3v=0 vsh=0
Iinj 0 xs 0 ac 1
* measure Cin
XCm colm xm cfbm 0 cds_caps
Vcm colm 0 0 ac 1
Vxm xm 0 0
Vfm cfbm 0 0
* build the column line
Vddc  vddc 0 {vdd}
* drive the reset drain
.param vrst_drain={vdd-0.4}
Vrdc  vrdcs 0 {vrst_drain}
Rrdc  vrdcs vrstc 1k noisy=0
XCrdc vrstc 0 cap_cmim w=81.6u l=81.6u
XBc   vddc 0 vbnil vbncl vbpil vbpcl col_bias
XFc   vddc 0 vbnil vbpil vbnl vbncl vbpl vbpcl 0 vddc bias_filt
Vtxc  txcs 0 0
Rtxc  txcs txc 1k noisy=0
Vrsc  rstcs 0 {vdd}
Rrsc  rstcs rstbc 1k noisy=0
Vsec  selcs 0 {vdd}
Rsec  selcs selc 1k noisy=0
XCpdc pdc 0 cap_cmim w=1.16u l=1.16u
XPc   vddc vrstc pdc txc rstbc selc colc 0 pixel
Ccolc colc 0 2p
XSc   colc vbnl vbncl 0 col_sink
XCPc  colc xcl cfbcl 0 cds_caps
Vxcl  xcls 0 1.5 ac 1
Rxcl  xcls xcl 1k noisy=0
Vfcl  fcls 0 0.9
Rfcl  fcls cfbcl 1k noisy=0
* hold FD and PD
Vfdc  fdcs 0 {vrst_drain+0.055}
Lfdc  fdcs XPc.FD 1T
Vpdc  pdcs 0 1.0
Lpdc  pdcs pdc 1T
* read the temperature
Vt tk 0 1
Rt tk 0 1 tc1=3.331667e-3 noisy=0

.control
set num_threads=1
* carry results in variables
op
let tkelvin = 300.15/(-i(vt))
set tk = $&tkelvin
let colv = v(colc)
set colv = $&colv
ac lin 1 1meg 1meg
let cx = imag(1/v(xs))/(2*pi*1e6)
let cin = abs(imag(i(vxm)))/(2*pi*1e6)
set cxv = $&cx
set cinv = $&cin
noise v(xr) iinj dec 20 1e4 1e9
set vrv = $&onoise_total
noise v(outa) iinj dec 20 1e4 1e9
set vav = $&onoise_total
* integrate the column
noise v(colc) vxcl dec 20 1e4 1e9
set vcv = $&onoise_total
* integrate the references
noise v(xr2) iinj dec 20 1e4 1e9
set vrv2 = $&onoise_total
noise v(outa2) iinj dec 20 1e4 1e9
set vav2 = $&onoise_total
noise v(xr.xst.cfb) iinj dec 20 1e4 1e9
set vfv = $&onoise_total
noise v(xr2.xst.cfb) iinj dec 20 1e4 1e9
set vfv2 = $&onoise_total
let cx_cin = $cxv/$cinv
echo "measured: C_X $cxv F, Cin $cinv F, C_X/Cin $&cx_cin, T $tk K, COL at $colv V"
echo "X rms in phase R $vrv V, OUT rms in phase A $vav V, COL rms $vcv V (10 kHz..1 GHz)"
let noise_r_uv = 1e6*$vrv*cx_cin
let noise_a_uv = 1e6*$vav/4
let ktc_uv = 1e6*sqrt(boltz*$tk/$cxv)*cx_cin
let column_uv = 1e6*sqrt(2)*$vcv
* subtract the noiseless power
let pr = $vrv2^2 - $vrv^2
let pa = $vav2^2 - $vav^2
let pf = $vfv2^2 - $vfv^2
if pr < 0
  let pr = 0
end
if pa < 0
  let pa = 0
end
if pf < 0
  let pf = 0
end
let vref_r_uv = 1e6*sqrt(pr)*cx_cin
let vref_a_uv = 1e6*sqrt(pa)/4
let vout0_uv = 1e6*sqrt(pf)/4
let ref_uv = sqrt(vref_r_uv^2 + vref_a_uv^2 + vout0_uv^2)
let ref_ktc_uv = 1e6*sqrt(boltz*$tk/10e-12)
let input_uv = sqrt(noise_r_uv^2 + noise_a_uv^2 + ktc_uv^2 + column_uv^2 + ref_uv^2)
echo "noise_r_uv = $&noise_r_uv"
echo "noise_a_uv = $&noise_a_uv"
echo "ktc_uv = $&ktc_uv"
echo "column_uv = $&column_uv"
echo "vref_r_uv = $&vref_r_uv"
echo "vref_a_uv = $&vref_a_uv"
echo "vout0_uv = $&vout0_uv"
echo "ref_ktc_uv = $&ref_ktc_uv"
echo "ref_uv = $&ref_uv"
echo "* input_uv: estimate from .noise (both phases, column line, references) plus sampled kT/C"
echo "input_uv = $&input_uv"
.endc
.end
