* cds_fixture: CDS stage bench fixture

* drive the references
.subckt cds_refs vref vout0 vtriml vtrimh rnz=0 vac=0 v0op=0.9
Vref  vrefs 0 dc 1.5 ac {vac}
Rrefn vrefs vrefm {1m + rnz*1k}
Rref  vrefm vref {1m + (1-rnz)*1k} noisy=0
XCref vref 0 cap_cmim w=81.6u l=81.6u
Vo0   vo0s 0 pwl(0 {v0op} 50n {v0op} 150n 0.9)
Ro0n  vo0s vout0m {1m + rnz*1k}
Ro0   vout0m vout0 {1m + (1-rnz)*1k} noisy=0
XCo0  vout0 0 cap_cmim w=81.6u l=81.6u
Vtl   vtls 0 1.5
Rtl   vtls vtriml 1k noisy=0
XCtl  vtriml 0 cap_cmim w=81.6u l=81.6u
Vth   vths 0 1.7
Rth   vths vtrimh 1k noisy=0
XCth  vtrimh 0 cap_cmim w=81.6u l=81.6u
.ends cds_refs

* hold the switches
.subckt cds_ctl_dc s1 s1b s2 s2b s3 s3b dhi dlo s1v=0 s2v=0 s3v=0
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
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k noisy=0
Vdlo dlos 0 0
Rdlo dlos dlo 1k noisy=0
.ends cds_ctl_dc

* switch in a frame's order
.subckt cds_ctl_seq s1 s1b s2 s2b s3 s3b h hb dhi dlo
Vs1  s1s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rs1  s1s s1 1k noisy=0
Vs1b s1bs 0 pwl(0 0 1u 0 1.002u {vdd})
Rs1b s1bs s1b 1k noisy=0
Vs2  s2s 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
Rs2  s2s s2 1k noisy=0
Vs2b s2bs 0 pwl(0 0 1.1u 0 1.102u {vdd})
Rs2b s2bs s2b 1k noisy=0
Vs3  s3s 0 pwl(0 0 1.2u 0 1.202u {vdd})
Rs3  s3s s3 1k noisy=0
Vs3b s3bs 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
Rs3b s3bs s3b 1k noisy=0
Vh   hs 0 pwl(0 0 1.1u 0 1.102u {vdd})
Rh   hs h 1k noisy=0
Vhb  hbs 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
Rhb  hbs hb 1k noisy=0
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k noisy=0
Vdlo dlos 0 0
Rdlo dlos dlo 1k noisy=0
.ends cds_ctl_seq

* wire the CDS stage
.subckt cds_stage vdda col x inn out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc
XO   vdda 0 vref inn out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo h hb vdda 0 trim_dac
* load OUT and the wires
XCn  out 0 cap_cmim w=25.8u l=25.8u
XCwo out 0 cparasitic c=20f
XCwx x 0 cparasitic c=10f
XCwf cfb 0 cparasitic c=5f
* load with latch_pre (RL-5)
XPRE vdda 0 out vout0 lp ln vbp latch_pre
* load latch_pre (StrongARM gates)
Clp  lp 0 0.6p
Cln  ln 0 0.6p
.ends cds_stage
