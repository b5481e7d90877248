* settle: CDS output settling after a ~300 mV column step made by a pixel transfer, in phase A
* (OUT moves ~1.2 V into 1 pF). The column is the real one: cells/pixel.spice on a 2 pF line with
* its col_sink, biased by the same col_bias as the OTA. The step is a charge transfer: a bench
* photodiode (a kit MIM cap, ~2.2 fF, on PD) holds a photocharge of 1.8 fC (~280-300 mV of column
* swing) from a light flash, and TX moves it to FD at 2.0 us, as in a frame. Chosen over a charge
* step through a small capacitor onto PD with TX held on: the transfer carries TX's own edges
* onto FD (+~0.1 V at its rise, back at its fall) and the 10 uA sink slewing the 2 pF line, which
* is what a frame's OUT has to settle from.
* Sequence (us): RST on (RSTB low) 0-0.6 with a shutter TX pulse 0.1-0.3 (PD set to the TX
* barrier); flash 0.4-1.4 (1.8 nA); phase R (S1, S2 closed) to 1.0; S1 opens at 1.0, S2 at 1.1,
* S3 closes at 1.2 (one 100 ns cycle apart); the half cell moves to VTRIMH at 1.1 us as in a
* frame; TX pulse 2.0-2.2 (two cycles, as the controller's). time_us = time from the start of the
* transfer (2.0 us) until OUT stays within 1.2 mV (0.1% of 1.2 V) of its value at 6 us.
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
XPIX vdda pd tx rstb sel col 0 pixel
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
