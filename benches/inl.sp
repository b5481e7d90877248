* CDS integral nonlinearity
* Phase A, column ramped 1.7 -> 1.4 V over 2..22 us; benches/inl_fit.py fits OUT against it.
* Prints (through inl_fit.py) inl_pct and gain.
* Method: doc/benches.md, inl.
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
* column: 1.7 V dark, ramps down 300 mV over 2..22 us; bench source through 1 kOhm, 2 pF line
Vcol cols 0 pwl(0 1.7 2u 1.7 22u 1.4)
Rcol cols col 1k
Ccol col 0 2p

* the CDS stage with OUT's loads (benches/rig/cds_fixture.spi)
XST  vdda col x x out vref vout0 vtriml vtrimh s1 s1b s2 s2b s3 s3b dhi dlo h hb
+ vbn vbnc vbp vbpc cds_stage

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
