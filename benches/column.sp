column: the whole column from power-up, controller through d_cosim: calibration, dark and light frame
* Supplies stop rising at t_up (1.1 us), RST_N released 10.025 us later (datasheet timing, DR-5,
* RV-2). CLK starts 1 us before RST_N's release: while RST_N is low the controller is held in
* reset without it, and a running clock in the wait would only cost simulated cycles (a stimulus
* choice that saves ~100 of them). Calibration
* runs, then two frames back to back (START held from before CAL_DONE into the second frame): a
* frame without light (dark frame) and a frame with a photocurrent for a 250-300 mV column swing
* (light frame), on from 28.0 us (between the dark frame's transfer and the light frame's
* shutter). Light level (a stimulus the bench computes from the pixel's conversion at the
* corner, which moves with process, supply and temperature, and ss_hot and ff_hot share the
* last two): a replica pixel on its own supply, column line, sink and bias reads one light frame
* of IPHR = iph_r at the controller's frame timing during the power-up wait; the deck stops after
* it, sets IPH = iph_r x swing_target / (replica's swing) and resumes. Printed: rep_col_dark_v,
* rep_swing_mv, rep_conv_uv_per_e (swing over iph_r x integration time / q) and iph_pa. A value
* of iph given to the bench (make ptc: --at iph=...) is used as it is.
* Stated start: every supply ramps from 0 V and the run starts with uic (every node at 0 V, PD
* at pd0): the operating point at t = 0 fell back to a transient one at tt and ff_cold.
* Two dark frames (DARK = 1: pixel held at reset, no transfer) follow the light frame, with the
* light off: repeat_mv is the second's input-referred offset minus the first's (DR-2, DR-7), and
* dark_offset_mv the first's.
* Every sample is taken from the frame's own events, never by an edge count from t = 0 (RL-1):
* CAL_DONE's rise; the dark frame's reset sample at S1's first opening after it, its signal
* sample at the first VALID after it; the light frame's at S1's first opening and VALID after
* the dark frame's VALID. The times are printed (t_*_us).
* Figures:
*   cal_cycles  clock cycles from RST_N's release to CAL_DONE
*   gain        (OUT light - OUT dark) / (column swing light - column swing dark), at VALID
*   idd_ua      mean VDDA current from RST_N's release to the light frame's VALID
*   swing_mv    column swing of the light frame (reset level at S1's opening - level at VALID)
*   col_min_v   lowest column level of the light frame; sink_margin_v = col_min_v - 0.45 V,
*               the column sink's compliance budget (measured 0.37-0.44 V by benches/pixel.sp)
*   col_drift_mv  the column's drift from the first to the last SAR decision (LATCH rising),
*               input-referred (the column is the CDS input); vbn_drift_mv the same for VBN
*   code, sat   the held trim code and CAL_SAT (1: the search ended at code 0 or 63)
.include ../cells/column.spice
.include rig/column_rig.spi
* controller build: the product controller
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/col_ctrl.vvp"]
.param t_ramp=1u
* event times from the end of the supply ramp (t_ramp + 0.1 us; make crossings sets t_ramp=1m)
.param t_up={t_ramp+0.1u}
* after RST_N's release the events follow the clock: times scale with tclk/100 ns (tclk: the
* rig's clock period, 100 ns; make ptc runs 125 and 200 ns)
.param ks={tclk/100n}
.param t_clk={t_up+9u} t_rel={t_up+10.025u} t_start1={t_rel+10.375u*ks} t_startw={8.5u*ks}
* two dark frames (DARK = 1) after the light frame: START again from t_start2 for 6 us
.param t_start2={t_rel+21.5u*ks} t_startw2={6u*ks} dark1=0 dark2=1
.param t_light={t_rel+16.875u*ks} t_loff={t_rel+22.7u*ks} t_stop={t_rel+30.25u*ks}
.csparam t_lof={t_loff}
.csparam t_end={t_stop}
.csparam tclk_s={tclk}
* light level: iph = 0 (the rig's default) takes it from the replica
.param iph_r=440p swing_target=275m
* replica frame (times scale with the clock as the controller's): pre-shutter at tr_p (TX with
* RST on, as the dark frame's shutter), light from 0.25 us before its shutter at tr_a, shutter
* 0.2 us, RST off for the integration (2 us), RST pulse 0.2 us, reset sample 1.0 us after its
* release (S1's opening), TX 0.3-0.5 us after it, signal sample 1.5 us after TX falls (VALID)
.param tr_p={t_up+0.3u} tr_a={tr_p+3.0u*ks}
.csparam t_rstop={tr_a+5.45u*ks}
.csparam t_rrs={tr_a+3.4u*ks}
.csparam t_rsg={tr_a+5.4u*ks}
.csparam t_lit={t_light}
.csparam iph_set={iph}
.csparam iph_rep={iph_r}
.csparam swing_tgt={swing_target}
.csparam t_rint={3.5u*ks}
* XSPICE devices force trtol to 1; xtrtol keeps 7 for them (tool notes). No KLU here: its
* operating point at t = 0 needs gmin stepping and leaves the floating nodes elsewhere (tt: code
* 34 against 33, no-light swing 15.76 against 13.18 mV; doc/design-notes.md, CI cost)
.option xtrtol=7

* ---- light-level replica (stimulus, isolated from the column under test) ----
VDDR vddr_s 0 PWL(0 0 0.1u 0 {t_up} {vdd})
RDDR vddr_s vddr 1
VRDR vrdr_s 0 PWL(0 0 0.1u 0 {t_up} {vrst_drain})
RRDR vrdr_s vrdr 1k
XCRDR vrdr 0 cap_cmim w=81.6u l=81.6u
XBR vddr 0 vbnr vbncr vbpr vbpcr col_bias
XPR vddr vrdr pdr txr rstbr selr colr 0 pixel
XSR colr vbnr vbncr 0 col_sink
* its column line and the CDS input capacitor
CCOLR colr 0 2p
CINR colr 0 1p
* controls 0..VDDA, 2 ns edges, through 1 kOhm
VTXR txr_s 0 PWL(0 0 {tr_p} 0 {tr_p+2n} {vdd} {tr_p+0.2u*ks} {vdd} {tr_p+0.2u*ks+2n} 0
+ {tr_a} 0 {tr_a+2n} {vdd} {tr_a+0.2u*ks} {vdd} {tr_a+0.2u*ks+2n} 0
+ {tr_a+3.7u*ks} 0 {tr_a+3.7u*ks+2n} {vdd} {tr_a+3.9u*ks} {vdd} {tr_a+3.9u*ks+2n} 0)
RTXR txr_s txr 1k
VRSR rstbr_s 0 PWL(0 0 {tr_a+0.2u*ks} 0 {tr_a+0.2u*ks+2n} {vdd} {tr_a+2.2u*ks} {vdd}
+ {tr_a+2.2u*ks+2n} 0 {tr_a+2.4u*ks} 0 {tr_a+2.4u*ks+2n} {vdd})
RRSR rstbr_s rstbr 1k
VSLR selr_s 0 PWL(0 0 {t_up} 0 {t_up+2n} {vdd})
RSLR selr_s selr 1k
* its photodiode: as the column's (CPD, from pd0), light from 0.25 us before the shutter to
* 0.1 us after the transfer
CPDR pdr 0 {cpd}
.ic v(pdr)={pd0}
IPHR pdr 0 PWL(0 0 {tr_a-0.25u*ks} 0 {tr_a-0.25u*ks+1n} {iph_r} {tr_a+4.0u*ks} {iph_r}
+ {tr_a+4.0u*ks+1n} 0)

.control
set num_threads=1

save v(colr) v(rstn_p) v(cal_done_a) v(valid_a) v(cal_sat_a) v(xcol.s1) v(xcol.latch_clk) v(col) v(out) v(vout0)
+ v(xcol.vbn) i(vdda) v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
* ---- the replica's frame, then the light level ----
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
* light on for the light frame, off before the dark frames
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
* logic levels are read at 0.5 V, below half of the lowest VDDD (1.08 V); S1 at 1.0 V (VDDA side)
meas tran t_rel   when v(rstn_p)=0.5 rise=1
meas tran t_done  when v(cal_done_a)=0.5 rise=1
* dark frame: S1's first opening and the first VALID after CAL_DONE
meas tran t_s1d   when v(xcol.s1)=1.0 fall=1 td=$&t_done
meas tran t_vd    when v(valid_a)=0.5 rise=1 td=$&t_done
* light frame: the same after the dark frame's VALID
* from 50 ns after the dark frame's VALID (at t_vd itself VALID sits on the threshold)
let td_vd = t_vd + 50n
meas tran t_s1l   when v(xcol.s1)=1.0 fall=1 td=$&td_vd
meas tran t_vl    when v(valid_a)=0.5 rise=1 td=$&td_vd
* first and last SAR decision of the calibration (LATCH rising after RST_N's release)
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
* the two dark frames: VALID after the light frame's, and after that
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
let cal_cycles = (t_done - t_rel)/tclk_s
let sw_d = colr_d - cols_d
let sw_l = colr_l - cols_l
let gain = (out_l - out_d)/(sw_l - sw_d)
let swing_mv = sw_l*1e3
let dark_swing_mv = sw_d*1e3
let out_dark_mv = (out_d - vout0_l)*1e3
let sink_margin_v = col_min_v - 0.45
let idd_ua = -idd*1e6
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
* held code and CAL_SAT at the end, read from the observation bridges at 0.5 V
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
