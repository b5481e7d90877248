* inl: integral nonlinearity of the CDS amplifier, column input to OUT, over a 300 mV swing
* A CDS cycle as in settle.sp (phase R to 1.0 us; S1 opens at 1.0, S2 at 1.1, S3 closes at 1.2 us;
* half cell to VTRIMH at 1.1 us), then in phase A the column ramps slowly from 1.7 V down to 1.4 V
* over 20 us (2..22 us), driven by a bench source through 1 kOhm onto the 2 pF line, so OUT rises
* from 0.9 V to 2.1 V. OUT is resampled every 10 ns (linearize) and fitted against the column node
* by least squares over 2.3..22 us (benches/inl_fit.py, run after the deck) (the ramp less its first 1.5%, where the loop's constant lag
* of ~50 ns builds up). inl_pct = largest deviation from that line / 1.2 V * 100; gain = -slope.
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
* column: 1.7 V dark, ramps down 300 mV over 2..22 us; bench source through 1 kOhm, 2 pF line
Vcol cols 0 pwl(0 1.7 2u 1.7 22u 1.4)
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
save v(out) v(col)
tran 10n 22u 0 5n
linearize v(out) v(col)
* the whole record goes to the fit, which keeps 2.3..22 us (its --from and --to)
let xs = v(col)
let ys = v(out)
let span = vecmax(ys) - vecmin(ys)
echo "OUT span in the fit window $&span V"
* the least-squares fit is benches/inl_fit.py (the bench's post script): inl_pct and gain
set wr_vecnames
wrdata inl_data.txt xs ys
.endc
.end
