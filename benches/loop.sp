loop: CDS loop gain, both phases
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/latch_pre.spice
.include rig/cds_fixture.spi
* shunt every node (RL-5)
.option rshunt=1e12

* build one phase's loop
.subckt cds_phase x inn out s1v=0 s2v=0 s3v=0 vsh=0
Vdda  vdda 0 {vdd}
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs
XCTL  s1 s1b s2 s2b s3 s3b dhi dlo cds_ctl_dc s1v={s1v} s2v={s2v} s3v={s3v}
* drive the column line
Vcol  cols 0 1.7
Rcol  cols col 1k noisy=0
Ccol  col 0 2p
* place the stage
XST   vdda col x inn out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo dlo dhi
+ vbn vbnc vbp vbpc cds_stage
* set OUT's DC level
Vsh   out outs {vsh}
Lfb   outs x 1T
.ends cds_phase

Xr   xr   innr   outr   cds_phase s1v=1 s2v=1 s3v=0 vsh=0
Xa09 xa09 inna09 outa09 cds_phase s1v=0 s2v=0 s3v=1 vsh=-0.6
Xa15 xa15 inna15 outa15 cds_phase s1v=0 s2v=0 s3v=1 vsh=0
Xa21 xa21 inna21 outa21 cds_phase s1v=0 s2v=0 s3v=1 vsh=0.6
* inject at INN
Vir   innr   xr   0 ac 1
Iir   0 innr   0 ac 0
Via09 inna09 xa09 0 ac 1
Iia09 0 inna09 0 ac 0
Via15 inna15 xa15 0 ac 1
Iia15 0 inna15 0 ac 0
Via21 inna21 xa21 0 ac 1
Iia21 0 inna21 0 ac 0

.control
set num_threads=1
op
echo "out levels: phase R $&v(outr), phase A $&v(outa09) $&v(outa15) $&v(outa21) V"
* inject a voltage
ac dec 40 100 1g
let tv_r   = -v(xr)/v(innr)
let tv_a09 = -v(xa09)/v(inna09)
let tv_a15 = -v(xa15)/v(inna15)
let tv_a21 = -v(xa21)/v(inna21)
* inject a current
alter vir ac = 0
alter via09 ac = 0
alter via15 ac = 0
alter via21 ac = 0
alter iir ac = 1
alter iia09 ac = 1
alter iia15 ac = 1
alter iia21 ac = 1
ac dec 40 100 1g
* combine the two runs
let ti_r   = i(vir)/(1 - i(vir))
let ti_a09 = i(via09)/(1 - i(via09))
let ti_a15 = i(via15)/(1 - i(via15))
let ti_a21 = i(via21)/(1 - i(via21))
let t_r   = (ac1.tv_r*ti_r - 1)/(ac1.tv_r + ti_r + 2)
let t_a09 = (ac1.tv_a09*ti_a09 - 1)/(ac1.tv_a09 + ti_a09 + 2)
let t_a15 = (ac1.tv_a15*ti_a15 - 1)/(ac1.tv_a15 + ti_a15 + 2)
let t_a21 = (ac1.tv_a21*ti_a21 - 1)/(ac1.tv_a21 + ti_a21 + 2)
let m_r = db(t_r)
let m_a09 = db(t_a09)
let m_a15 = db(t_a15)
let m_a21 = db(t_a21)
let p_r = 180 + 180/pi*cph(t_r)
let p_a09 = 180 + 180/pi*cph(t_a09)
let p_a15 = 180 + 180/pi*cph(t_a15)
let p_a21 = 180 + 180/pi*cph(t_a21)
let t0_r = m_r[0]
let t0_a15 = m_a15[0]
meas ac ugf_r   when m_r=0
meas ac ugf_a09 when m_a09=0
meas ac ugf_a15 when m_a15=0
meas ac ugf_a21 when m_a21=0
meas ac pm_r   find p_r   when m_r=0
meas ac pm_a09 find p_a09 when m_a09=0
meas ac pm_a15 find p_a15 when m_a15=0
meas ac pm_a21 find p_a21 when m_a21=0
echo "loop gain at 100 Hz: phase R $&t0_r dB, phase A (OUT 1.5 V) $&t0_a15 dB"
echo "phase A by OUT level 0.9 / 1.5 / 2.1 V: pm $&pm_a09 / $&pm_a15 / $&pm_a21 deg, ugf $&ugf_a09 / $&ugf_a15 / $&ugf_a21 Hz"
let pm_reset_deg = pm_r
let ugf_reset_mhz = ugf_r/1e6
let pm_amplify_deg = min(min(pm_a09, pm_a15), pm_a21)
let ugf_amplify_mhz = ugf_a15/1e6
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "ugf_amplify_mhz = $&ugf_amplify_mhz"
.endc
.end
