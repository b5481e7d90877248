* model ramp: the transistors' CDS output on a slow column ramp
* The CDS stage in a calibration's switch order (S1 opens at 1.0 us, S2 at 1.1, S3 closes at 1.2;
* code 32, half cell at VTRIML), then the column ramps 1.7 -> 1.4 V over 4..34 us (10 mV/us).
* Written by benches/model.py with the corner's header and netlist; it writes ramp_data.txt,
* which model.py compares with the channel model run on the same stimulus (model.ramp_error_pct).
.include rig/cds_fixture.spi

Vdda  vdda 0 {vdd}
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
XREF  vref vout0 vtriml vtrimh cds_refs v0op=1.5
XCTL  s1 s1b s2 s2b s3 s3b h hb dhi dlo cds_ctl_seq
* column: 1.7 V dark, 300 mV ramp over 4..34 us; bench source through 1 kOhm, 2 pF line
Vcol cols 0 pwl(0 1.7 4u 1.7 34u 1.4)
Rcol cols col 1k noisy=0
Ccol col 0 2p

* the CDS stage with OUT's loads (benches/rig/cds_fixture.spi)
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
