column: whole column from power-up
.include ../cells/column.spice
.include ../cells/bank.spice
.include rig/column_rig.spi
* name the product controller
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/col_ctrl.vvp"]
.param t_ramp=1u
* time from the supply ramp's end
.param t_up={t_ramp+0.1u}
* scale times with the clock
.param ks={tclk/100n}
.param t_clk={t_up+9u} t_rel={t_up+10.025u} t_start1={t_rel+10.375u*ks} t_startw={8.5u*ks}
* add two dark frames
.param t_start2={t_rel+21.5u*ks} t_startw2={6u*ks} dark1=0 dark2=1
.param t_light={t_rel+16.875u*ks} t_loff={t_rel+22.7u*ks} t_stop={t_rel+30.25u*ks}
.csparam t_lof={t_loff}
.csparam t_end={t_stop}
.csparam tclk_s={tclk}
* set the replica's light
.param iph_r=440p swing_target=275m
* time the replica's frame
.param tr_p={t_up+0.3u} tr_a={tr_p+3.0u*ks}
.csparam t_rstop={tr_a+5.45u*ks}
.csparam t_rrs={tr_a+3.4u*ks}
.csparam t_rsg={tr_a+5.4u*ks}
.csparam t_lit={t_light}
.csparam iph_set={iph}
.csparam iph_rep={iph_r}
.csparam swing_tgt={swing_target}
.csparam t_rint={3.5u*ks}
* keep trtol 7 for XSPICE; KLU, reltol 3e-4 (CI cost)
.option xtrtol=7 klu reltol=3e-4

* build the light-level replica
VDDR vddr_s 0 PWL(0 0 0.1u 0 {t_up} {vdd})
RDDR vddr_s vddr 1
VRDR vrdr_s 0 PWL(0 0 0.1u 0 {t_up} {vrst_drain})
RRDR vrdr_s vrdr 1k
XCRDR vrdr 0 cap_cmim w=81.6u l=81.6u
XBR vddr 0 vbnr vbncr vbpr vbpcr col_bias
XPR vddr vrdr pdr txr rstbr selr colr 0 pixel
XSR colr vbnr vbncr 0 col_sink
* load its column line
CCOLR colr 0 2p
CINR colr 0 1p
* drive its controls
VTXR txr_s 0 PWL(0 0 {tr_p} 0 {tr_p+2n} {vdd} {tr_p+0.2u*ks} {vdd} {tr_p+0.2u*ks+2n} 0
+ {tr_a} 0 {tr_a+2n} {vdd} {tr_a+0.2u*ks} {vdd} {tr_a+0.2u*ks+2n} 0
+ {tr_a+3.7u*ks} 0 {tr_a+3.7u*ks+2n} {vdd} {tr_a+3.9u*ks} {vdd} {tr_a+3.9u*ks+2n} 0)
RTXR txr_s txr 1k
VRSR rstbr_s 0 PWL(0 0 {tr_a+0.2u*ks} 0 {tr_a+0.2u*ks+2n} {vdd} {tr_a+2.2u*ks} {vdd}
+ {tr_a+2.2u*ks+2n} 0 {tr_a+2.4u*ks} 0 {tr_a+2.4u*ks+2n} {vdd})
RRSR rstbr_s rstbr 1k
VSLR selr_s 0 PWL(0 0 {t_up} 0 {t_up+2n} {vdd})
RSLR selr_s selr 1k
* light its photodiode
CPDR pdr 0 {cpd}
.ic v(pdr)={pd0}
IPHR pdr 0 PWL(0 0 {tr_a-0.25u*ks} 0 {tr_a-0.25u*ks+1n} {iph_r} {tr_a+4.0u*ks} {iph_r}
+ {tr_a+4.0u*ks+1n} 0)

.control
set num_threads=1

save v(colr) v(rstn_p) v(cal_done_a) v(valid_a) v(cal_sat_a) v(xcol.s1) v(xcol.latch_clk) v(col) v(out) v(vout0)
+ v(xcol.vbn) i(vdda) i(vddc) v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
* run the replica, set the light
stop when time = $&t_rstop
tran 10n $&t_end uic
let rep_rst = -1
let rep_sig = -1
meas tran rep_rst find v(colr) at=$&t_rrs
meas tran rep_sig find v(colr) at=$&t_rsg
let rep_sw = rep_rst - rep_sig
let iph_use = iph_set
if iph_set <= 0
  let iph_use = 0
  if rep_sw > 0.1 and rep_sw < 0.6
    let iph_use = iph_rep*swing_tgt/rep_sw
  else
    echo "ERROR: the replica's swing $&rep_sw V is out of 0.1-0.6 V: no light level"
  end
end
* light the light frame only
let tl1 = t_lit + 1n
let tlo1 = t_lof + 1n
alter @iph[pwl] = [ 0 0 $&t_lit 0 $&tl1 $&iph_use $&t_lof $&iph_use $&tlo1 0 ]
let rep_col_dark_v = rep_rst
let rep_swing_mv = rep_sw*1e3
let rep_conv_uv_per_e = rep_sw/(iph_rep*t_rint/1.602e-19)*1e6
let iph_pa = iph_use*1e12
print rep_col_dark_v
print rep_swing_mv
print rep_conv_uv_per_e
print iph_pa
resume
* read the events
meas tran t_rel   when v(rstn_p)=0.5 rise=1
meas tran t_done  when v(cal_done_a)=0.5 rise=1
* find the dark frame
meas tran t_s1d   when v(xcol.s1)=1.0 fall=1 td=$&t_done
meas tran t_vd    when v(valid_a)=0.5 rise=1 td=$&t_done
* find the light frame
let td_vd = t_vd + 50n
meas tran t_s1l   when v(xcol.s1)=1.0 fall=1 td=$&td_vd
meas tran t_vl    when v(valid_a)=0.5 rise=1 td=$&td_vd
* find the first and last decision
meas tran t_dec1  when v(xcol.latch_clk)=0.5 rise=1 td=$&t_rel
meas tran t_dec6  when v(xcol.latch_clk)=0.5 rise=6 td=$&t_rel
meas tran colr_d  find v(col) at=t_s1d
meas tran cols_d  find v(col) at=t_vd
meas tran out_d   find v(out) at=t_vd
meas tran colr_l  find v(col) at=t_s1l
meas tran cols_l  find v(col) at=t_vl
meas tran out_l   find v(out) at=t_vl
meas tran vout0_l find v(vout0) at=t_vl
meas tran col_dec1 find v(col) at=t_dec1
meas tran col_dec6 find v(col) at=t_dec6
meas tran vbn_dec1 find v(xcol.vbn) at=t_dec1
meas tran vbn_dec6 find v(xcol.vbn) at=t_dec6
* find the two dark frames
let td_vl = t_vl + 50n
meas tran t_vda   when v(valid_a)=0.5 rise=1 td=$&td_vl
let td_vda = t_vda + 50n
meas tran t_vdb   when v(valid_a)=0.5 rise=1 td=$&td_vda
meas tran out_da  find v(out) at=t_vda
meas tran out_db  find v(out) at=t_vdb
meas tran vout0_da find v(vout0) at=t_vda
meas tran vout0_db find v(vout0) at=t_vdb
meas tran col_min_v min v(col) from=t_s1l to=t_vl
meas tran idd avg i(vdda) from=t_rel to=t_vl
meas tran idc avg i(vddc) from=t_rel to=t_vl
let cal_cycles = (t_done - t_rel)/tclk_s
let sw_d = colr_d - cols_d
let sw_l = colr_l - cols_l
let gain = (out_l - out_d)/(sw_l - sw_d)
let swing_mv = sw_l*1e3
let dark_swing_mv = sw_d*1e3
let out_dark_mv = (out_d - vout0_l)*1e3
let sink_margin_v = col_min_v - 0.45
let idd_ua = -(idd + idc)*1e6
let col_drift_mv = (col_dec6 - col_dec1)*1e3
let vbn_drift_mv = (vbn_dec6 - vbn_dec1)*1e3
let t_done_us = t_done*1e6
let t_s1d_us = t_s1d*1e6
let t_vd_us = t_vd*1e6
let t_s1l_us = t_s1l*1e6
let t_vl_us = t_vl*1e6
let t_vda_us = t_vda*1e6
let t_vdb_us = t_vdb*1e6
let dark_offset_mv = (out_da - vout0_da)/4*1e3
let repeat_mv = (out_db - vout0_db)/4*1e3 - dark_offset_mv
* read the held code
let last = length(time) - 1
let code = (v(code0_a)[last] gt 0.5) + 2*(v(code1_a)[last] gt 0.5) + 4*(v(code2_a)[last] gt 0.5)
let code = code + 8*(v(code3_a)[last] gt 0.5) + 16*(v(code4_a)[last] gt 0.5) + 32*(v(code5_a)[last] gt 0.5)
let sat = v(cal_sat_a)[last] gt 0.5
print t_done_us
print t_s1d_us
print t_vd_us
print t_s1l_us
print t_vl_us
print t_vda_us
print t_vdb_us
print cal_cycles
print gain
print idd_ua
print swing_mv
print dark_swing_mv
print out_dark_mv
print col_min_v
print sink_margin_v
print col_drift_mv
print vbn_drift_mv
print dark_offset_mv
print repeat_mv
print code
print sat
rusage time
.endc
.end
