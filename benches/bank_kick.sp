bank_kick: the other columns' kicks on the bank's bias lines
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
.include ../cells/sa_latch.spice
.include rig/cds_fixture.spi
.include rig/bank_load.spi
* shunt every node (RL-5)
.option rshunt=1e12
.param vrst_drain={vdd-0.4}

* supply the bank
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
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
* 62 columns that kick as the aggressor does: 31 mid-way, 31 far
XLM vdda 0 vbnm vbncm vbpm vbpcm h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb h_s h_vc
+ h_nl bank_load n=31 nw=32
XLF vdda 0 vbn vbnc vbp vbpc h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb h_s h_vc
+ h_nl bank_load n=31 nw=32
Ehmid h_mid  0 xsa.mid 0 1
Ehcol h_col  0 cola 0 1
Ehtl  h_tail 0 xsta.xo.tail 0 1
Ehfa  h_fa   0 xsta.xo.fa 0 1
Ehfb  h_fb   0 xsta.xo.fb 0 1
Ehd1  h_d1   0 xsta.xo.d1 0 1
Ehout h_out  0 outa 0 1
Ehsa  h_sa   0 xsta.xo.sa 0 1
Ehsb  h_sb   0 xsta.xo.sb 0 1
Ehs   h_s    0 xsta.xpre.s 0 1
Ehvc  h_vc   0 xsta.xpre.vc 0 1
Ehnl  h_nl   0 xla.nl 0 1

* drive the references: 1 kOhm each, col_refs on chip
Vref vrefs 0 1.5
Rref vrefs vref 1k
Vo0  vo0s 0 0.9
Ro0  vo0s vout0 1k
Vtl  vtls 0 1.5
Rtl  vtls vtriml 1k
Vth  vths 0 1.7
Rth  vths vtrimh 1k
Vrd  vrds 0 {vrst_drain}
Rrd  vrds vrst 1k
XREFS vref vout0 vtriml vtrimh vrst 0 col_refs
* switch in a frame's order: S1 opens at 1.0 us (reset sample)
XCTL s1 s1b s2 s2b s3 s3b h hb dhi dlo cds_ctl_seq

* aggressor: its line steps by akick at 1.6 us (transfer)
Vcola colas 0 PWL(0 1.7 1.6u 1.7 1.7u 1.7)
Rcola colas cola 1k
Ccola cola 0 2p
XSA   cola vbn vbnc 0 col_sink
XSTA  vdda cola xa xa outa vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage
* its comparator decides at 1.6 us (calibration, OUT 4 mV high)
Vlat  lats 0 PWL(0 0 1.6u 0 1.601u 0 2.1u 0 2.101u 0)
Rlat  lats lata 50
XLA   vdda vddd 0 xsta.lp xsta.ln lata vbp cmpa sa_latch

* victim: a dark column (pixel at reset)
Vtx  txs 0 0
Rtx  txs tx 1k
Vrsb rsbs 0 0
Rrsb rsbs rstb 1k
Vsel sels 0 {vdd}
Rsel sels sel 1k
XPV  vdda vrst pdv tx rstb sel colv 0 pixel
XCpd pdv 0 cap_cmim w=1.16u l=1.16u
* hold PD below the TX barrier
Vpd  pds 0 1.0
Rpd  pds pdv 1G
Ccolv colv 0 2p
XSV  colv vbn vbnc 0 col_sink
XSTV vdda colv xv xv outv vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage

.control
set num_threads=1
save v(vbn) v(vbnc) v(vbp) v(vbpc) v(xsv.vbnf) v(outv) v(colv) v(outa) v(cola)
* three reads: quiet, a light frame next door, a comparison next door
let k = 0
foreach run quiet frame latch
  if k = 1
    alter @vcola[pwl] = [ 0 1.7 1.6e-6 1.7 1.7e-6 1.42 ]
  end
  if k = 2
    alter @vcola[pwl] = [ 0 1.7 1.3e-6 1.7 1.31e-6 1.699 ]
    alter @vlat[pwl] = [ 0 0 1.6e-6 0 1.605e-6 1.2 2.1e-6 1.2 2.105e-6 0 ]
  end
  tran 10n 3.2u
  meas tran o1 find v(outv) at=1.5u
  meas tran o2 find v(outv) at=3.0u
  meas tran c1 find v(colv) at=1.5u
  meas tran c2 find v(colv) at=3.0u
  meas tran a2 find v(outa) at=3.0u
  let dv = (o2 - o1)/4
  let dc = c2 - c1
  set dv_$run = $&dv
  set dc_$run = $&dc
  echo "run $run: victim OUT/4 moves $&dv V, its line $&dc V; aggressor OUT $&a2 V"
  foreach line vbn vbnc vbp vbpc xsv.vbnf
    meas tran l1 find v($line) at=1.5u
    meas tran l2 find v($line) at=3.0u
    meas tran lmax max v($line) from=1.5u to=3.0u
    meas tran lmin min v($line) from=1.5u to=3.0u
    let dl = (l2 - l1)*1e3
    let pk = (lmax - lmin)*1e3
    echo "  $line: moves $&dl mV, peak to peak $&pk mV"
  end
  let k = k + 1
end
let kick_frame_mv = ($dv_frame - $dv_quiet)*1e3
let kick_latch_mv = ($dv_latch - $dv_quiet)*1e3
let col_frame_mv = ($dc_frame - $dc_quiet)*1e3
echo "kick_frame_mv = $&kick_frame_mv"
echo "kick_latch_mv = $&kick_latch_mv"
echo "col_frame_mv = $&col_frame_mv"
.endc
.end
