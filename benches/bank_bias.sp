bank_bias: the bank's bias lines from power-up and at the bypass's release
.include ../cells/col_bias.spice
.include ../cells/bias_filt.spice
.include ../cells/col_refs.spice
.include ../cells/lvl_shift.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/col_sink.spice
.include ../cells/pixel.spice
.include ../cells/latch_pre.spice
.include rig/cds_fixture.spi
.include rig/bank_load.spi
.param t_bf=13.2u t_az=11.7u vrst_drain={vdd-0.4}
.csparam t_bfv={t_bf}
.csparam t_azv={t_az}
.csparam t_end={t_bf+6.3u}

* ramp the supplies: 0.1 to 1.1 us
VDDA vdda_s 0 PWL(0 0 0.1u 0 1.1u {vdd})
RDDA vdda_s vdda 1
VDDD vddd_s 0 PWL(0 0 0.1u 0 1.1u {vddd})
RDDD vddd_s vddd 1

* hold BFAST high until t_bf (controller in reset and its wait)
VBFL bfl_s 0 PWL(0 0 0.1u 0 1.1u {vddd} {t_bf} {vddd} {t_bf+1n} 0)
RBFL bfl_s bfl 50
* buffer and shift it as bank_shared does
xbbf bf_b bfl vddd 0 sg13g2_buf_1
xlbf vddd vdda 0 bf_b bf bfb lvl_shift

* bias the bank, filter its lines
XBIAS vdda 0 vbn0 vbncl vbp0 vbpcl col_bias
XFILT vdda 0 vbn0 vbp0 vbnl vbncl vbpl vbpcl bf bfb bias_filt
* run the bus: 3.84 mm, ~380 Ohm a line
Rbn1  vbnl  vbnm  190
Rbn2  vbnm  vbn   190
Rbnc1 vbncl vbncm 190
Rbnc2 vbncm vbnc  190
Rbp1  vbpl  vbpm  190
Rbp2  vbpm  vbp   190
Rbpc1 vbpcl vbpcm 190
Rbpc2 vbpcm vbpc  190
* load the bus: 31 columns mid-way, 32 at the far end
XLM vdda 0 vbnm vbncm vbpm vbpcm h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb h_s h_vc
+ h_nl bank_load n=31 nw=32
XLF vdda 0 vbn vbnc vbp vbpc h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb h_s h_vc
+ h_nl bank_load n=32 nw=32
* follow the far column's levels with the stand-ins' terminals
Ehmid h_mid  0 xs1.mid 0 1
Ehcol h_col  0 col1 0 1
Ehtl  h_tail 0 xst1.xo.tail 0 1
Ehfa  h_fa   0 xst1.xo.fa 0 1
Ehfb  h_fb   0 xst1.xo.fb 0 1
Ehd1  h_d1   0 xst1.xo.d1 0 1
Ehout h_out  0 out1 0 1
Ehsa  h_sa   0 xst1.xo.sa 0 1
Ehsb  h_sb   0 xst1.xo.sb 0 1
Ehs   h_s    0 xst1.xpre.s 0 1
Ehvc  h_vc   0 xst1.xpre.vc 0 1
Ehnl  h_nl   0 vbn 0 1

* drive the references: 1 kOhm each, col_refs on chip
Vref vrefs 0 1.5
Rref vrefs vref 1k
Vo0  vo0s 0 0.9
Ro0  vo0s vout0 1k
Vtl  vtls 0 1.5
Rtl  vtls vtriml 1k
Vth  vths 0 1.7
Rth  vths vtrimh 1k
Vrd  vrds 0 PWL(0 0 0.1u 0 1.1u {vrst_drain})
Rrd  vrds vrst 1k
XREFS vref vout0 vtriml vtrimh vrst 0 col_refs

* switch: phase R, then S1, S2 open and S3 closes from t_az
Vs1  s1s 0 PWL(0 0 0.1u 0 1.1u {vdd} {t_az} {vdd} {t_az+2n} 0)
Rs1  s1s s1 1k
Vs1b s1bs 0 PWL(0 0 {t_az} 0 {t_az+2n} {vdd})
Rs1b s1bs s1b 1k
Vs2  s2s 0 PWL(0 0 0.1u 0 1.1u {vdd} {t_az+0.1u} {vdd} {t_az+0.102u} 0)
Rs2  s2s s2 1k
Vs2b s2bs 0 PWL(0 0 {t_az+0.1u} 0 {t_az+0.102u} {vdd})
Rs2b s2bs s2b 1k
Vs3  s3s 0 PWL(0 0 {t_az+0.2u} 0 {t_az+0.202u} {vdd})
Rs3  s3s s3 1k
Vs3b s3bs 0 PWL(0 0 0.1u 0 1.1u {vdd} {t_az+0.2u} {vdd} {t_az+0.202u} 0)
Rs3b s3bs s3b 1k
Vdhi dhis 0 PWL(0 0 0.1u 0 1.1u {vdd})
Rdhi dhis dhi 1k
Vdlo dlos 0 0
Rdlo dlos dlo 1k
Vh   hs 0 0
Rh   hs h 1k
Vhb  hbs 0 PWL(0 0 0.1u 0 1.1u {vdd})
Rhb  hbs hb 1k

* the far column: pixel at reset, sink, 2 pF line, CDS stage
Vtx  txs 0 0
Rtx  txs tx 1k
Vrsb rsbs 0 0
Rrsb rsbs rstb 1k
Vsel sels 0 PWL(0 0 0.1u 0 1.1u {vdd})
Rsel sels sel 1k
XP1  vdda vrst pd1 tx rstb sel col1 0 pixel
XCpd pd1 0 cap_cmim w=1.16u l=1.16u
Ccol col1 0 2p
XS1  col1 vbn vbnc 0 col_sink
XST1 vdda col1 x1 x1 out1 vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage

.control
set num_threads=1
save v(vbn) v(vbnc) v(vbp) v(vbpc) v(xs1.vbnf) v(out1)
tran 5n $&t_end uic
* settle with the bypass closed, before the column switches (t_az)
let t_ramp = 1.1e-6
let t_pre = t_azv - 5e-9
let t_6 = t_bfv + 6e-6
let settle_us = 0
foreach line vbn vbnc vbp vbpc
  meas tran vfin find v($line) at=$&t_pre
  let err = abs(v($line) - vfin)/abs(vfin)
  let tsx = 1
  meas tran tsx when err=1e-3 cross=last from=0 to=$&t_pre
  let ts = (tsx - t_ramp)*1e6
  echo "settle_{$line}_us = $&ts"
  if ts > settle_us
    let settle_us = ts
  end
end
* the far sink's filtered gate
meas tran vfin find v(xs1.vbnf) at=$&t_pre
let err = abs(v(xs1.vbnf) - vfin)/abs(vfin)
let tsx = 1
meas tran tsx when err=1e-3 cross=last from=0 to=$&t_pre
let sink_us = (tsx - t_ramp)*1e6
* release the bypass at t_bf: each line's largest move over 6 us
foreach line vbn vbnc vbp vbpc
  meas tran v0 find v($line) at=$&t_bfv
  meas tran vmax max v($line) from=$&t_bfv to=$&t_6
  meas tran vmin min v($line) from=$&t_bfv to=$&t_6
  let up = (vmax - v0)*1e3
  let dn = (v0 - vmin)*1e3
  let mv = up
  if dn > up
    let mv = dn
  end
  echo "bf_{$line}_mv = $&mv"
end
* the column in phase A: OUT / 4 over the 6 us
meas tran o0 find v(out1) at=$&t_bfv
meas tran omax max v(out1) from=$&t_bfv to=$&t_6
meas tran omin min v(out1) from=$&t_bfv to=$&t_6
let up = (omax - o0)*250
let dn = (o0 - omin)*250
let bf_col_mv = up
if dn > up
  let bf_col_mv = dn
end
echo "sink_us = $&sink_us"
echo "settle_us = $&settle_us"
echo "bf_col_mv = $&bf_col_mv"
.endc
.end
