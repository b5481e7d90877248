model stage: CDS stage parameters
.include rig/cds_fixture.spi

Vdda  vdda 0 {vdd}
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs v0op=1.5

* switch in a calibration's order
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
* move the half cell
Vh   hs 0 pwl(0 0 10u 0 10.002u {vdd})
Rh   hs h 1k noisy=0
Vhb  hbs 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
Rhb  hbs hb 1k noisy=0
* step the trim code
Vd5  d5s 0 pwl(0 {vdd} 4u {vdd} 4.002u 0 6u 0 6.002u {vdd})
Rd5  d5s d5 1k noisy=0
Vd5b d5bs 0 pwl(0 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0)
Rd5b d5bs d5b 1k noisy=0
Vdl  dls 0 pwl(0 0 6u 0 6.002u {vdd} 8u {vdd} 8.002u 0)
Rdl  dls dl 1k noisy=0
Vdlb dlbs 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})
Rdlb dlbs dlb 1k noisy=0

* step the column
Vcol cols 0 pwl(0 1.7 12u 1.7 12.002u 1.4 17u 1.4 17.002u 1.41)
Rcol cols col 1k noisy=0
Ccol col 0 2p

* place the stage, bits driven
XO   vdda 0 vref x out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dl dl dl dl dl d5 dlb dlb dlb dlb dlb d5b h hb vdda 0 trim_dac
XCn  out 0 cap_cmim w=25.8u l=25.8u
XCwo out 0 cparasitic c=20f
XCwx x 0 cparasitic c=10f
XCwf cfb 0 cparasitic c=5f
XPRE vdda 0 out vout0 lp ln vbp latch_pre
Clp  lp 0 0.6p
Cln  ln 0 0.6p

.control
set num_threads=1
save v(out) v(col) v(vout0)
tran 2n 19.5u 0 5n
linearize v(out) v(col) v(vout0)
set wr_vecnames
set wr_singlescale
wrdata stage_data.txt v(out) v(col) v(vout0)
echo "model stage: done"
.endc
.end
