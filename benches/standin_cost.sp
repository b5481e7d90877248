standin_cost: CPU of a stand-in against a column
* set the corner: ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.0 vddd=1.08
.option method=gear reltol=1e-4 noinit
.include sg13g2_stdcell.spice
.include ../cells/pixel.spice
.include ../cells/col_sink.spice
.include ../cells/cds_caps.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/trim_dac.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice
.include ../cells/lvl_shift.spice
.include ../cells/col_bias.spice
.include ../cells/col_refs.spice
.include ../cells/column.spice
.include rig/bank_standin.spi
* 0: a real column; n: standin n = n
.param dut=0

* supplies through 1 Ohm
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1
* bias and references as in a bank
xbias vdda 0 vbn vbnc vbp vbpc col_bias
xrefs vref vout0 vtriml vtrimh vrst 0 col_refs
vref vref_s 0 1.5
rref vref_s vref 1k
* VOUT0 1.5 V in the operating point (latch_pre balanced), 0.9 V from 150 ns
vo0 vout0_s 0 pwl(0 1.5 50n 1.5 150n 0.9)
ro0 vout0_s vout0 1k
vtl vtriml_s 0 1.5
rtl vtriml_s vtriml 1k
vth vtrimh_s 0 1.7
rth vtrimh_s vtrimh 1k
vrd vrst_s 0 {vdd-0.4}
rrd vrst_s vrst 1k

.if (dut == 0)
xdut vdda vddd 0 vdda 0 vref vout0 vtriml vtrimh vrst pd col x out cmp vbn vbnc vbp vbpc
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l column
cpd pd 0 2f
ccol col 0 2p
xcl out 0 cap_cmim w=25.8u l=25.8u
.else
xdut vdda vddd 0 vdda 0 vref vout0 vtriml vtrimh vrst pd col x out cmp vbn vbnc vbp vbpc
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l standin n={dut}
* loads x n: photodiode, line, next stage
cpd pd 0 {2f*dut}
ccol col 0 {2p*dut}
xcl out 0 cap_cmim w=25.8u l=25.8u m={dut}
.endif

* global lines at VDDA, 2 ns edges: phase R, then S1, S2 open, S3 closes
vs1  s1  0 pwl(0 {vdd} 300n {vdd} 302n 0)
vs1b s1b 0 pwl(0 0 300n 0 302n {vdd})
vs2  s2  0 pwl(0 {vdd} 350n {vdd} 352n 0)
vs2b s2b 0 pwl(0 0 350n 0 352n {vdd})
vs3  s3  0 pwl(0 0 400n 0 402n {vdd})
vs3b s3b 0 pwl(0 {vdd} 400n {vdd} 402n 0)
* half cell low, pixel held at reset, selected
vh    h    0 0
vhb   hb   0 {vdd}
vtx   tx   0 0
vrstb rstb 0 0
vsel  sel  0 {vdd}
* 6 bits of 1 us from 0.5 us: LATCH at +0.8 us for 100 ns
vlat latch 0 pulse(0 {vddd} 1300n 0.5n 0.5n 99.5n 1u 6)
* the walk 32, 16, 24, 20, 22, 21: bits cleared and kept in turn
vd5 d5_l 0 pwl(0 {vddd} 1500n {vddd} 1500.2n 0)
vd4 d4_l 0 pwl(0 0 1500n 0 1500.2n {vddd} 2500n {vddd} 2500.2n {vddd})
vd3 d3_l 0 pwl(0 0 2500n 0 2500.2n {vddd} 3500n {vddd} 3500.2n 0)
vd2 d2_l 0 pwl(0 0 3500n 0 3500.2n {vddd} 4500n {vddd} 4500.2n {vddd})
vd1 d1_l 0 pwl(0 0 4500n 0 4500.2n {vddd} 5500n {vddd} 5500.2n 0)
vd0 d0_l 0 pwl(0 0 5500n 0 5500.2n {vddd})

.control
set num_threads=1
set norefvalue
if $?dut
  alterparam dut = $dut
  reset
end
save i(vdda) i(vddd) v(out) v(vout0) v(cmp) v(vbp)
tran 10n 6600n
meas tran ia avg i(vdda) from=500n to=6500n
let ia_ua = -ia*1e6
print ia_ua
rusage time
rusage totiter
rusage traniter
rusage tranpoints
.endc
.end
