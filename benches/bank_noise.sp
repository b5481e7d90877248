bank_noise: noise common to a bank's columns
.include ../cells/col_bias.spice
.include ../cells/bias_filt.spice
.include ../cells/col_refs.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/col_sink.spice
.include ../cells/pixel.spice
.include ../cells/latch_pre.spice
.include rig/cds_fixture.spi
.include rig/bank_load.spi
* shunt every node (RL-5)
.option rshunt=1e12
* straight to gmin stepping (the direct operating point fails)
.option noopiter


* supply the bank
Vdda vdda 0 {vdd}
* bias the bank, filter its lines (bypass open)
XBIAS vdda 0 vbn0 vbncl vbp0 vbpcl col_bias
XFILT vdda 0 vbn0 vbp0 vbnl vbncl vbpl vbpcl bf bfb bias_filt
Vbf  bf  0 0
Vbfb bfb 0 {vdd}
* run the bus: 3.84 mm, ~380 Ohm a line
Rbn1  vbnl  vbnm  190
Rbn2  vbnm  vbn   190
Rbnc1 vbncl vbncm 190
Rbnc2 vbncm vbnc  190
Rbp1  vbpl  vbpm  190
Rbp2  vbpm  vbp   190
Rbpc1 vbpcl vbpcm 190
Rbpc2 vbpcm vbpc  190
* load the bus: 31 columns mid-way, 31 at the far end
XLM vdda 0 vbnm vbncm vbpm vbpcm h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb h_s h_vc
+ h_nl bank_load n=31 nw=32
XLF vdda 0 vbn vbnc vbp vbpc h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb h_s h_vc
+ h_nl bank_load n=31 nw=32
* hold the stand-ins' terminals at column 1's levels
Ehmid hmids  0 xs1.mid 0 1
Ehcol hcols  0 colc1 0 1
Ehtl  htails 0 xst1.xo.tail 0 1
Ehfa  hfas   0 xst1.xo.fa 0 1
Ehfb  hfbs   0 xst1.xo.fb 0 1
Ehd1  hd1s   0 xst1.xo.d1 0 1
Ehout houts  0 out1 0 1
Ehsa  hsas   0 xst1.xo.sa 0 1
Ehsb  hsbs   0 xst1.xo.sb 0 1
Ehs   hss    0 xst1.xpre.s 0 1
Ehvc  hvcs   0 xst1.xpre.vc 0 1
Ehnl  hnls   0 vbn 0 1
Lhmid hmids  h_mid  1T
Lhcol hcols  h_col  1T
Lhtl  htails h_tail 1T
Lhfa  hfas   h_fa   1T
Lhfb  hfbs   h_fb   1T
Lhd1  hd1s   h_d1   1T
Lhout houts  h_out  1T
Lhsa  hsas   h_sa   1T
Lhsb  hsbs   h_sb   1T
Lhs   hss    h_s    1T
Lhvc  hvcs   h_vc   1T
Lhnl  hnls   h_nl   1T
Chmid h_mid  0 1u
Chcol h_col  0 1u
Chtl  h_tail 0 1u
Chfa  h_fa   0 1u
Chfb  h_fb   0 1u
Chd1  h_d1   0 1u
Chout h_out  0 1u
Chsa  h_sa   0 1u
Chsb  h_sb   0 1u
Chs   h_s    0 1u
Chvc  h_vc   0 1u
Chnl  h_nl   0 1u

* drive the references: 1 kOhm each, col_refs on chip
Vref vrefs 0 1.5
Rref vrefs vref 1k
Vo0  vo0s 0 0.9
Ro0  vo0s vout0 1k
Vtl  vtls 0 1.5
Rtl  vtls vtriml 1k noisy=0
Vth  vths 0 1.7
Rth  vths vtrimh 1k noisy=0
.param vrst_drain={vdd-0.4}
Vrd  vrds 0 {vrst_drain}
Rrd  vrds vrst 1k noisy=0
XREFS vref vout0 vtriml vtrimh vrst 0 col_refs

* hold the switches (phase R; altered per analysis)
Vs1  s1s 0 {vdd}
Rs1  s1s s1 1k noisy=0
Vs1b s1bs 0 0
Rs1b s1bs s1b 1k noisy=0
Vs2  s2s 0 {vdd}
Rs2  s2s s2 1k noisy=0
Vs2b s2bs 0 0
Rs2b s2bs s2b 1k noisy=0
Vs3  s3s 0 0
Rs3  s3s s3 1k noisy=0
Vs3b s3bs 0 {vdd}
Rs3b s3bs s3b 1k noisy=0
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k noisy=0
Vdlo dlos 0 0
Rdlo dlos dlo 1k noisy=0

* two CDS stages on held lines (the phases)
Vcol1 cols1 0 1.7
Rcol1 cols1 col1 1k noisy=0
Ccol1 col1 0 2p
XST1  vdda col1 x1 x1 out1 vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo dlo dhi
+ vbn vbnc vbp vbpc cds_stage
Vsh1  out1 outs1 0
Lfb1  outs1 x1 1T
Vcol2 cols2 0 1.7
Rcol2 cols2 col2 1k noisy=0
Ccol2 col2 0 2p
XST2  vdda col2 x2 x2 out2 vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo dlo dhi
+ vbn vbnc vbp vbpc cds_stage
Vsh2  out2 outs2 0
Lfb2  outs2 x2 1T

* two column lines (pixel, sink, 2 pF, CDS input)
Vtxc  txcs 0 0
Rtxc  txcs txc 1k noisy=0
Vrsc  rstcs 0 {vdd}
Rrsc  rstcs rstbc 1k noisy=0
Vsec  selcs 0 {vdd}
Rsec  selcs selc 1k noisy=0
XP1   vdda vrst pdc1 txc rstbc selc colc1 0 pixel
Ccl1  colc1 0 2p
XS1   colc1 vbn vbnc 0 col_sink
XCP1  colc1 xcl1 cfbcl1 0 cds_caps
Vxcl1 xcls1 0 1.5
Rxcl1 xcls1 xcl1 1k noisy=0
Vfcl1 fcls1 0 0.9
Rfcl1 fcls1 cfbcl1 1k noisy=0
XP2   vdda vrst pdc2 txc rstbc selc colc2 0 pixel
Ccl2  colc2 0 2p
XS2   colc2 vbn vbnc 0 col_sink
XCP2  colc2 xcl2 cfbcl2 0 cds_caps
Vxcl2 xcls2 0 1.5
Rxcl2 xcls2 xcl2 1k noisy=0
Vfcl2 fcls2 0 0.9
Rfcl2 fcls2 cfbcl2 1k noisy=0
* hold FD and PD
XCpd1 pdc1 0 cap_cmim w=1.16u l=1.16u
XCpd2 pdc2 0 cap_cmim w=1.16u l=1.16u
Vfd   fds 0 {vrst_drain+0.055}
Lfd1  fds XP1.FD 1T
Lfd2  fds XP2.FD 1T
Vpd   pds 0 1.0
Lpd1  pds pdc1 1T
Lpd2  pds pdc2 1T

* invert column 2 for the sums
Ex2n  x2n  0 x2 0 -1
Eo2n  o2n  0 out2 0 -1
Ef2n  f2n  0 xst2.cfb 0 -1
Ec2n  c2n  0 colc2 0 -1
* inject on X for C_X
Iinj 0 x1 0 ac 1
* measure Cin
XCm colm xm cfbm 0 cds_caps
Vcm colm 0 0 ac 1
Vxm xm 0 0
Vfm cfbm 0 0
* read the temperature
Vt tk 0 1
Rt tk 0 1 tc1=3.331667e-3 noisy=0

.control
set num_threads=1
op
let tkelvin = 300.15/(-i(vt))
set tk = $&tkelvin
let vddv = v(vdda)
set vddv = $&vddv
let colv = v(colc1)
set colv = $&colv
* measure C_X as S1 opens
alter vs1 dc = 0
alter vs1b dc = $vddv
ac lin 1 1meg 1meg
let cx = imag(1/v(x1))/(2*pi*1e6)
let cin = abs(imag(i(vxm)))/(2*pi*1e6)
set cxv = $&cx
set cinv = $&cin
* phase R: X, CFB and the column lines, sum then difference
alter vs1 dc = $vddv
alter vs1b dc = 0
noise v(x1,x2n) iinj dec 20 100 1e9
noise v(x1,x2) iinj dec 20 100 1e9
noise v(xst1.cfb,f2n) iinj dec 20 100 1e9
noise v(xst1.cfb,xst2.cfb) iinj dec 20 100 1e9
noise v(colc1,c2n) iinj dec 20 100 1e9
noise v(colc1,colc2) iinj dec 20 100 1e9
* phase A: OUT, sum then difference
alter vs1 dc = 0
alter vs1b dc = $vddv
alter vs2 dc = 0
alter vs2b dc = $vddv
alter vs3 dc = $vddv
alter vs3b dc = 0
alter vsh1 dc = -0.6
alter vsh2 dc = -0.6
noise v(out1,o2n) iinj dec 20 100 1e9
noise v(out1,out2) iinj dec 20 100 1e9
* integrate: common (sum - diff)/4, own (sum + diff)/4, 10 kHz..1 GHz
let f = noise1.frequency
let nf = length(f)
let dl = ln(10)/20
let wc = 4*sin(pi*f*2e-6)^2
let cxr = $cxv/$cinv
* phase R on X
let gs = noise1.onoise_spectrum^2*f
let gd = noise3.onoise_spectrum^2*f
let gc = (gs - gd)/4
let go = (gs + gd)/4
let g = gc[40,nf-1]
let pc_r = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
let g = go[40,nf-1]
let po_r = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
* VOUT0 on CFB
let gs = noise5.onoise_spectrum^2*f
let gd = noise7.onoise_spectrum^2*f
let gc = (gs - gd)/4
let g = gc[40,nf-1]
let pc_f = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
* the column lines
let gs = noise9.onoise_spectrum^2*f
let gd = noise11.onoise_spectrum^2*f
let gc = (gs - gd)/4
let go = (gs + gd)/4
let g = gc[40,nf-1]
let pc_c = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
let g = go[40,nf-1]
let po_c = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
* the column lines through the CDS, 100 Hz..1 GHz
let g = gc*wc
let pc_cw = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
* phase A on OUT
let gs = noise13.onoise_spectrum^2*f
let gd = noise15.onoise_spectrum^2*f
let gc = (gs - gd)/4
let go = (gs + gd)/4
let g = gc[40,nf-1]
let pc_a = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
let g = go[40,nf-1]
let po_a = (mean(g)*length(g) - 0.5*g[0] - 0.5*g[length(g)-1])*dl
* signed terms for the record
let sg_r = 1e6*sqrt(abs(pc_r))*cxr*(2*(pc_r ge 0) - 1)
let sg_col = 1e6*sqrt(2*abs(pc_c))*(2*(pc_c ge 0) - 1)
echo "signed common: phase R $&sg_r uV, column line $&sg_col uV"
* a negative common power reads as zero
if pc_r < 0
  let pc_r = 0
end
if pc_f < 0
  let pc_f = 0
end
if pc_c < 0
  let pc_c = 0
end
if pc_cw < 0
  let pc_cw = 0
end
if pc_a < 0
  let pc_a = 0
end
* refer to the input (the noise row's method)
let row_r_uv = 1e6*sqrt(pc_r)*cxr
let row_a_uv = 1e6*sqrt(pc_a)/4
let row_col_uv = 1e6*sqrt(2*pc_c)
let row_vout0_uv = 1e6*sqrt(pc_f)/4
let row_noise_uv = sqrt(row_r_uv^2 + row_a_uv^2 + row_col_uv^2 + row_vout0_uv^2)
let row_col_cds_uv = 1e6*sqrt(pc_cw)
let row_noise_cds_uv = sqrt(row_r_uv^2 + row_a_uv^2 + row_col_cds_uv^2 + row_vout0_uv^2)
let ktc_uv = 1e6*sqrt(boltz*$tk/$cxv)*cxr
let own_r_uv = 1e6*sqrt(po_r)*cxr
let own_a_uv = 1e6*sqrt(po_a)/4
let own_col_uv = 1e6*sqrt(2*po_c)
let own_noise_uv = sqrt(own_r_uv^2 + own_a_uv^2 + ktc_uv^2 + own_col_uv^2 + row_vout0_uv^2)
let row_ratio = row_noise_uv/own_noise_uv
echo "measured: C_X $cxv F, Cin $cinv F, C_X/Cin $&cxr, T $tk K, COL at $colv V"
echo "row_r_uv = $&row_r_uv"
echo "row_a_uv = $&row_a_uv"
echo "row_col_uv = $&row_col_uv"
echo "row_vout0_uv = $&row_vout0_uv"
echo "row_col_cds_uv = $&row_col_cds_uv"
echo "own_r_uv = $&own_r_uv"
echo "own_a_uv = $&own_a_uv"
echo "own_col_uv = $&own_col_uv"
echo "ktc_uv = $&ktc_uv"
echo "* estimates from .noise on two columns of one bank (sum and difference)"
echo "row_noise_uv = $&row_noise_uv"
echo "row_noise_cds_uv = $&row_noise_cds_uv"
echo "own_noise_uv = $&own_noise_uv"
echo "row_ratio = $&row_ratio"
.endc
.end
