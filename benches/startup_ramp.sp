startup_ramp: col_bias from a 1 ms VDDA ramp
.include ../cells/col_bias.spice
.include ../cells/col_sink.spice
.include ../cells/cds_ota.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice

* ramp the bias and its sink
VDDA_B VDDA_B 0 PWL(0 0 1m {vdd})
XBB VDDA_B 0 VBN_B VBNC_B VBP_B VBPC_B col_bias
XSB COLB VBN_B VBNC_B 0 col_sink
VCOLB COLB 0 PWL(0 0 1m 1.5)
* load the bias as the column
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
* supply the StrongARM's VDDD
VDDD VDDD 0 {vddd}

.control
set num_threads=1
save i(VDDA_B)
* run the ramp and 50 us
tran 100n 1.05m uic
let ib = -i(VDDA_B)
let ib_end = ib[length(ib)-1]
* time the bias to 90 %
let tb = 1000e-6
if ib_end > 5e-6
  let thr = 0.9*ib_end
  meas tran tbx when ib=$&thr cross=last
  let tb = tbx - 0.9e-3
  if tb < 0
    let tb = 0
  end
end
let time_us = tb*1e6
let idd_ua = ib_end*1e6
echo "time_us = $&time_us"
echo "idd_ua = $&idd_ua"
.endc
.end
