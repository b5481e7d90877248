startup: col_bias from a forced zero-current state and from a 1 ms VDDA ramp
* Two copies of col_bias, each loaded with its next stages as in cells/column.spice: a col_sink
* on a 1.5 V column, the cds_ota, the comparator's latch_pre, and the StrongARM (its VBP buffer
* and clock level shifter), plus 40 fF of wire on each bias line. Copy A: VDDA at {vdd} from t = 0, every internal node forced to the zero-current state
* (.ic with uic). Copy B: VDDA ramps from 0 to {vdd} in 1 ms, every node starting at 0.
* The measured branch current is each copy's own VDDA current (the bias alone; the sink draws
* from its own column source). time_us = the worse of (a) 0 -> last crossing of 90% of the
* operating current and (b) VDDA at 90% -> last crossing of 90%. A copy that never reaches 90%
* reports 1000 us.
* sink_us: copy A's col_sink current (its column source's current) from t = 0 until it stays
* within 0.1% of its value at 40 us: the sink's own gate filter (RC on VBN inside col_sink) must
* settle within the 12 us between VDDA at 90% and the start of calibration (DR-5: RST_N >= 10 us
* after VDDA at 90%, then 20 cycles of wait). Reported; the bench's row is time_us.
.include ../cells/col_bias.spice
.include ../cells/col_sink.spice
.include ../cells/cds_ota.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice

* ---- (a) forced zero-current state ----
VDDA_A VDDA_A 0 {vdd}
XBA VDDA_A 0 VBN_A VBNC_A VBP_A VBPC_A col_bias
XSA COLA VBN_A VBNC_A 0 col_sink
VCOLA COLA 0 1.5
* the column's other bias loads, as in cells/column.spice, on their own supply VDDL_A (so that
* i(VDDA_A) stays the bias's own current): the OTA, the comparator's preamplifier, the StrongARM
* with its clock low, and the bias wires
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
* start-up sense node low (injector off): the start-up must first raise it
.ic v(XBA.SN)=0 v(XSA.MID)=0 v(XSA.VBNF)=0 v(XLA.NL)=0 v(XLA.VBL)={vdd}

* ---- (b) slow VDDA ramp, 0 to {vdd} in 1 ms ----
VDDA_B VDDA_B 0 PWL(0 0 1m {vdd})
XBB VDDA_B 0 VBN_B VBNC_B VBP_B VBPC_B col_bias
XSB COLB VBN_B VBNC_B 0 col_sink
VCOLB COLB 0 PWL(0 0 1m 1.5)
* the column's other bias loads, as for copy A, on a supply that ramps with VDDA_B
VDDL_B VDDL_B 0 PWL(0 0 1m {vdd})
VRB REFB 0 PWL(0 0 1m 1.5)
VQB Q9B 0 PWL(0 0 1m 0.9)
XOB VDDL_B 0 REFB REFB OB VBN_B VBNC_B VBP_B VBPC_B cds_ota
XCOB OB 0 cap_cmim w=25.8u l=25.8u
XPB VDDL_B 0 Q9B Q9B LPB LNB VBP_B latch_pre
XLB VDDL_B VDDD 0 LPB LNB 0 VBP_B CMPB sa_latch
XWNB VBN_B 0 cparasitic c=40f
XWPB VBP_B 0 cparasitic c=40f
XWNCB VBNC_B 0 cparasitic c=40f
XWPCB VBPC_B 0 cparasitic c=40f
* the StrongARM's output side is on VDDD
VDDD VDDD 0 {vddd}

.control
set num_threads=1
save i(VDDA_A) i(VDDA_B) i(VCOLA)
* (a): 40 us from the forced state
tran 5n 40u uic
let ia = -i(VDDA_A)
let ia_end = ia[length(ia)-1]
set ia_end = $&ia_end
let isa = -i(VCOLA)
let isa_end = isa[length(isa)-1]
let isa_err = abs(isa - isa_end)/abs(isa_end)
let tsa = 1000e-6
if isa_end > 5e-6
  meas tran tsax when isa_err=1e-3 cross=last
  let tsa = tsax
end
set sink_us = $&tsa
let isink_ua = isa_end*1e6
set isink_ua = $&isink_ua
* (b): the ramp and 50 us beyond
tran 100n 1.05m uic
let ib = -i(VDDA_B)
let ib_end = ib[length(ib)-1]
* operating current: the larger final value of the two copies (a copy stuck at zero cannot set it)
let iop = $ia_end
if ib_end > iop
  let iop = ib_end
end
set iop = $&iop
let tb = 1000e-6
* (b) crossing: VDDA reaches 90% at t = 0.9 ms
if iop > 5e-6
  let thr = 0.9*iop
  if ib_end > thr
    meas tran tbx when ib=$&thr cross=last
    let tb = tbx - 0.9e-3
    if tb < 0
      let tb = 0
    end
  end
end
set tb = $&tb
* (a) crossing, back in the first run
setplot tran1
let ta = 1000e-6
let iop = $iop
if iop > 5e-6
  let thr = 0.9*iop
  if ia_end > thr
    meas tran tax when ia=$&thr cross=last
    let ta = tax
  end
end
let ta_us = ta*1e6
let tb_us = $tb*1e6
let time_us = ta_us
if tb_us > time_us
  let time_us = tb_us
end
let idd_ua = ia_end*1e6
echo "ta_us = $&ta_us"
echo "tb_us = $&tb_us"
echo "time_us = $&time_us"
echo "idd_ua = $&idd_ua"
let sink_us = $sink_us*1e6
echo "sink_us = $&sink_us"
echo "isink_ua = $isink_ua"
.endc
.end
