inl: CDS integral nonlinearity
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/latch_pre.spice
.include rig/cds_fixture.spi

Vdda  vdda 0 {vdd}
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs v0op=1.5
XCTL  s1 s1b s2 s2b s3 s3b h hb dhi dlo cds_ctl_seq
* ramp the column
Vcol cols 0 pwl(0 1.7 2u 1.7 22u 1.4)
Rcol cols col 1k
Ccol col 0 2p

* place the CDS stage
XST  vdda col x x out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage

.control
set num_threads=1
save v(out) v(col)
tran 10n 22u 0 5n
linearize v(out) v(col)
* hand the record to the fit
let xs = v(col)
let ys = v(out)
let span = vecmax(ys) - vecmin(ys)
echo "OUT span in the fit window $&span V"
set wr_vecnames
wrdata inl_data.txt xs ys
.endc
.end
