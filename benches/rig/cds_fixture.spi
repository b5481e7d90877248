* CDS bench fixture
* The CDS stage and its references and switch controls, shared by the ota, loop, noise, settle and
* inl benches. Hand-written. Included by those decks, which .include the cells it uses (col_bias, cds_ota,
* cds_sw, cds_caps, trim_dac, latch_pre). Every bench resistor is noiseless (noisy=0) except the
* reference resistors of cds_refs with rnz=1 (the noise bench's reference term).

* references: bench source, 1 kOhm, 10 pF of cap_cmim on chip (as in cells/column.spice)
* rnz=1: the VREF and VOUT0 resistors are noisy (a noisy and a noiseless part, 1 kOhm in all);
* vac: AC amplitude on VREF (ota bench)
* v0op: VOUT0 in the operating point, stepped to 0.9 V at 50-150 ns (transient benches: 1.5 V
* keeps latch_pre balanced for the op; doc/design-notes.md, RL-5)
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

* switches held: levels 0..VDDA through 1 kOhm (level-shifter outputs)
* trim code 100000 (dhi, dlo); the half cell takes h, hb from the caller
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

* switches in a frame's order, 2 ns edges through 1 kOhm: phase R to 1.0 us; S1 opens at 1.0,
* S2 at 1.1, S3 closes at 1.2 us; half cell to VTRIMH at 1.1 us (one cycle after S1, DR-7)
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

* the CDS stage as the column wires it, with OUT's loads
* INN is the OTA's inverting input (tied to X, or apart from it for loop injection)
.subckt cds_stage vdda col x inn out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc
XO   vdda 0 vref inn out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo h hb vdda 0 trim_dac
* next stage (1 pF) and wires (estimates, as in cells/column.spice)
XCn  out 0 cap_cmim w=25.8u l=25.8u
XCwo out 0 cparasitic c=20f
XCwx x 0 cparasitic c=10f
XCwf cfb 0 cparasitic c=5f
* trim comparator's preamplifier on OUT and VOUT0 (RL-5: the cell itself)
XPRE vdda 0 out vout0 lp ln vbp latch_pre
* its next stage, the StrongARM's input pair (80u/2.5u, ~0.6 pF of gate), as a capacitor
Clp  lp 0 0.6p
Cln  ln 0 0.6p
.ends cds_stage
