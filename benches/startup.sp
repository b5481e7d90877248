startup: col_bias from zero current
.include ../cells/col_bias.spice
.include ../cells/col_sink.spice
.include ../cells/cds_ota.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice

* build the bias and its sink
VDDA_A VDDA_A 0 {vdd}
XBA VDDA_A 0 VBN_A VBNC_A VBP_A VBPC_A col_bias
XSA COLA VBN_A VBNC_A 0 col_sink
VCOLA COLA 0 1.5
* load the bias as the column
VDDL_A VDDL_A 0 {vdd}
VRA REFA 0 1.5
VQA Q9A 0 0.9
XOA VDDL_A 0 REFA REFA OA VBN_A VBNC_A VBP_A VBPC_A cds_ota
XCOA OA 0 cap_cmim w=25.8u l=25.8u
XPA VDDL_A 0 Q9A Q9A LPA LNA VBP_A latch_pre
XLA VDDL_A VDDD 0 LPA LNA 0 VBP_A CMPA sa_latch
XWNA VBN_A 0 cparasitic c=40f
XWPA VBP_A 0 cparasitic c=40f
XWNCA VBNC_A 0 cparasitic c=40f
XWPCA VBPC_A 0 cparasitic c=40f
.ic v(VBN_A)=0 v(VBP_A)={vdd} v(VBNC_A)=0 v(VBPC_A)={vdd}
.ic v(XBA.NR)=0 v(XBA.R1)=0 v(XBA.R2)=0 v(XBA.R3)=0 v(XBA.MN)=0 v(XBA.MP)={vdd}
* hold the sense node low
.ic v(XBA.SN)=0 v(XSA.MID)=0 v(XSA.VBNF)=0 v(XLA.NL)=0 v(XLA.VBL)={vdd}

* supply the StrongARM's VDDD
VDDD VDDD 0 {vddd}

.control
set num_threads=1
save i(VDDA_A) i(VCOLA)
* run from the forced state
tran 5n 40u uic
let ia = -i(VDDA_A)
let ia_end = ia[length(ia)-1]
* time the sink to 0.1 %
let isa = -i(VCOLA)
let isa_end = isa[length(isa)-1]
let isa_err = abs(isa - isa_end)/abs(isa_end)
let tsa = 1000e-6
if isa_end > 5e-6
  meas tran tsax when isa_err=1e-3 cross=last
  let tsa = tsax
end
* time the bias to 90 %
let ta = 1000e-6
if ia_end > 5e-6
  let thr = 0.9*ia_end
  meas tran tax when ia=$&thr cross=last
  let ta = tax
end
let time_us = ta*1e6
let idd_ua = ia_end*1e6
let sink_us = tsa*1e6
let isink_ua = isa_end*1e6
echo "time_us = $&time_us"
echo "idd_ua = $&idd_ua"
echo "sink_us = $&sink_us"
echo "isink_ua = $&isink_ua"
.endc
.end
