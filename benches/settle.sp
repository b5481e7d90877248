settle: CDS output settling
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/col_sink.spice
.include ../cells/pixel.spice
.include ../cells/latch_pre.spice
.include rig/cds_fixture.spi

Vdda  vdda 0 {vdd}
* drive the reset drain
.param vrst_drain={vdd-0.4}
Vrd   vrds 0 {vrst_drain}
Rrd   vrds vrst 1k
XCrd  vrst 0 cap_cmim w=81.6u l=81.6u
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs v0op=1.5
XCTL  s1 s1b s2 s2b s3 s3b h hb dhi dlo cds_ctl_seq
* drive the pixel controls
Vrst rsts 0 pwl(0 0 0.6u 0 0.602u {vdd})
Rrst rsts rstb 1k
Vtx  txs 0 pwl(0 0 0.1u 0 0.102u {vdd} 0.3u {vdd} 0.302u 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rtx  txs tx 1k
Vsel sels 0 {vdd}
Rsel sels sel 1k
* flash the bench photodiode
XCpd pd 0 cap_cmim w=1.16u l=1.16u
* start PD below the barrier
.ic v(pd)=1.0
Iph  pd 0 pwl(0 0 0.4u 0 0.41u 1.8n 1.4u 1.8n 1.41u 0)
* build the column
XPIX vdda vrst pd tx rstb sel col 0 pixel
Ccol col 0 2p
XSNK col vbn vbnc 0 col_sink

* place the CDS stage
XST  vdda col x x out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage

.control
set num_threads=1
save v(out) v(x) v(col) v(XPIX.FD)
tran 1n 6u 0 1n
let vfin = v(out)[length(v(out))-1]
let vpre = 0
let tlast = 0
let cpre = 0
let cfin = 0
meas tran vpre find v(out) at=1.99u
meas tran cpre find v(col) at=1.99u
meas tran cfin find v(col) at=6u
let err = abs(v(out) - vfin)
meas tran tlast when err=1.2e-3 fall=last
let time_us = (tlast - 2u)*1e6
let swing = vfin - vpre
let col_step_mv = (cpre - cfin)*1e3
let gain_step = swing/(cpre - cfin)
echo "OUT before the transfer $&vpre V, final $&vfin V, swing $&swing V"
echo "col_step_mv = $&col_step_mv"
echo "out_step_v = $&swing"
echo "gain_step = $&gain_step"
echo "time_us = $&time_us"
.endc
.end
