model ramp: CDS output on a slow ramp
.include rig/cds_fixture.spi

Vdda  vdda 0 {vdd}
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs v0op=1.5
XCTL  s1 s1b s2 s2b s3 s3b h hb dhi dlo cds_ctl_seq
* ramp the column
Vcol cols 0 pwl(0 1.7 4u 1.7 34u 1.4)
Rcol cols col 1k noisy=0
Ccol col 0 2p

* place the CDS stage
XST  vdda col x x out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage

.control
set num_threads=1
save v(out) v(col) v(vout0)
tran 10n 35u 0 10n
linearize v(out) v(col) v(vout0)
set wr_vecnames
set wr_singlescale
wrdata ramp_data.txt v(out) v(col) v(vout0)
echo "model ramp: done"
.endc
.end
