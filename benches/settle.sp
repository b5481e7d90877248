* settle: CDS output settling after a 300 mV column step in phase A (OUT moves ~1.2 V into 1 pF)
* A full CDS cycle: phase R (S1, S2 closed) to 1.0 us; S1 opens at 1.0 us, S2 at 1.1 us, S3 closes
* at 1.2 us (one 100 ns cycle apart); the half cell moves to VTRIMH at 1.1 us as in a frame. At
* 2.0 us the column falls 300 mV in 50 ns (a 10 uA sink slewing the 2 pF line, the pixel-transfer
* edge). The column is driven by a bench source through 1 kOhm onto the 2 pF line (pixel.spice is
* not yet self-contained: its source-follower sizes are open parameters). time_us = time from
* the start of the step until OUT stays within 1.2 mV (0.1% of 1.2 V) of its value at 6 us.
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice

Vdda  vdda 0 {vdd}
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
* references through 1 kOhm, 10 pF of cap_cmim on chip
Vref  vrefs 0 1.5
Rref  vrefs vref 1k
XCref vref 0 cap_cmim w=81.6u l=81.6u
Vo0   vo0s 0 0.9
Ro0   vo0s vout0 1k
XCo0  vout0 0 cap_cmim w=81.6u l=81.6u
Vtl   vtls 0 1.5
Rtl   vtls vtriml 1k
XCtl  vtriml 0 cap_cmim w=81.6u l=81.6u
Vth   vths 0 1.7
Rth   vths vtrimh 1k
XCth  vtrimh 0 cap_cmim w=81.6u l=81.6u
* switch controls 0..VDDA, 2 ns edges, through 1 kOhm (level-shifter outputs)
Vs1  s1s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rs1  s1s s1 1k
Vs1b s1bs 0 pwl(0 0 1u 0 1.002u {vdd})
Rs1b s1bs s1b 1k
Vs2  s2s 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
Rs2  s2s s2 1k
Vs2b s2bs 0 pwl(0 0 1.1u 0 1.102u {vdd})
Rs2b s2bs s2b 1k
Vs3  s3s 0 pwl(0 0 1.2u 0 1.202u {vdd})
Rs3  s3s s3 1k
Vs3b s3bs 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
Rs3b s3bs s3b 1k
* trim code 100000; half cell to VTRIMH one cycle after S1 opens
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k
Vdlo dlos 0 0
Rdlo dlos dlo 1k
Vh   hs 0 pwl(0 0 1.1u 0 1.102u {vdd})
Rh   hs h 1k
Vhb  hbs 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
Rhb  hbs hb 1k
* column: 1.7 V dark, falls 300 mV at 2 us in 50 ns; bench source through 1 kOhm, 2 pF line
Vcol cols 0 pwl(0 1.7 2u 1.7 2.05u 1.4)
Rcol cols col 1k
Ccol col 0 2p

XO   vdda 0 vref x out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo h hb vdda 0 trim_dac
Cnext out 0 1p                        $ next stage (1 pF)
Cwout out 0 20f                       $ OUT wire (estimate)
Cwx   x 0 10f                         $ X wire (estimate)

.control
set num_threads=1
save v(out) v(x) v(col)
tran 1n 6u 0 1n
let vfin = v(out)[length(v(out))-1]
meas tran vpre find v(out) at=1.99u
let err = abs(v(out) - vfin)
meas tran tlast when err=1.2e-3 fall=last
let time_us = (tlast - 2u)*1e6
let swing = vfin - vpre
echo "OUT before the step $&vpre V, final $&vfin V, swing $&swing V"
echo "time_us = $&time_us"
.endc
.end
