* CDS output settling
* A pixel transfer of ~300 mV on the real column, in phase A; OUT moves ~1.2 V into 1 pF.
* Prints time_us: from the transfer (2.0 us) to OUT within 1.2 mV of its value at 6 us.
* Method: doc/benches.md, settle.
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
* the pixel's reset drain, VDDA - 0.4 V, through 1 kOhm with 10 pF on chip (as cells/column.spice)
.param vrst_drain={vdd-0.4}
Vrd   vrds 0 {vrst_drain}
Rrd   vrds vrst 1k
XCrd  vrst 0 cap_cmim w=81.6u l=81.6u
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs v0op=1.5
XCTL  s1 s1b s2 s2b s3 s3b h hb dhi dlo cds_ctl_seq
* pixel controls 0..VDDA, 2 ns edges, through 1 kOhm (level-shifter outputs)
Vrst rsts 0 pwl(0 0 0.6u 0 0.602u {vdd})
Rrst rsts rstb 1k
Vtx  txs 0 pwl(0 0 0.1u 0 0.102u {vdd} 0.3u {vdd} 0.302u 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rtx  txs tx 1k
Vsel sels 0 {vdd}
Rsel sels sel 1k
* bench photodiode: MIM cap and a light flash of 1.8 nA for 1 us (1.8 fC) with TX off
XCpd pd 0 cap_cmim w=1.16u l=1.16u
* PD floats in the operating point (TX off), where gmin alone set it (0.03 V or 2.4 V by the
* matrix, and a slow drift of OUT afterwards): start it below the TX barrier, as after a frame
.ic v(pd)=1.0
Iph  pd 0 pwl(0 0 0.4u 0 0.41u 1.8n 1.4u 1.8n 1.41u 0)
* the column: pixel, 2 pF line, its cascoded sink on the shared bias
XPIX vdda vrst pd tx rstb sel col 0 pixel
Ccol col 0 2p
XSNK col vbn vbnc 0 col_sink

* the CDS stage with OUT's loads (benches/rig/cds_fixture.spi)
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
