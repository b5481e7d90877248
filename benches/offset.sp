offset: input-referred offset of dark CDS cycles before and after trim, whole column, one mismatch sample
* Starts from a stated state, not from a timed power-up (the column bench judges the power-up
* path at every corner): every node at 0 V (uic; the whole column has no DC operating point in
* ngspice, gmin and source stepping fail), VDDD ramping from 0.1 to 1.1 us and then VDDA over
* 4 us to 5.1 us (with both ramping together, ~1 run in 50 stopped at 2.0-2.2 us at ff_cold,
* timestep too small, while the level shifters flipped with VDDD near 0.5 V), and CLK held low
* until 14 us while the bias settles without switching: col_bias starts in under 0.8 us and the
* sink current is within 0.1 % after 7.3 us at every corner (startup bench). RST_N is released
* 0.225 us after CLK starts. START and DARK are held high, so two dark frames (pixel
* held at reset, no transfer, no integration, the held code on the plates and the half cell
* stepped) follow CAL_DONE back to back. Every sample is taken from the controller's own events
* (RL-1); the times are printed.
* Figures (input-referred: output residual OUT - VOUT0 divided by the gain 4):
*   untrimmed_mv  dark CDS residual at mid code before the search, read at the first latch clock
*   cal_resid_mv  the calibration's final residual with the held code, read as CAL_DONE rises
*   trimmed_mv    dark CDS residual of the first dark frame after CAL_DONE, read at VALID
*   trimmed2_mv   the same for the second dark frame; drift_mv = trimmed2_mv - trimmed_mv (DR-2, DR-7)
*   frame_cal_mv  trimmed_mv - cal_resid_mv: the half cell's step (nominal -0.5 LSB, -0.5 mV)
*                 plus whatever differs between a frame and the search (design_review case 1)
*   col_drift_mv  the column's drift from the first to the last SAR decision (the start settled?)
*   code, sat     the held code and CAL_SAT (1: the search ended at code 0 or 63)
.include ../cells/column.spice
.include rig/column_rig.spi
.param pwr0=0 pwr_seq=1 t_ramp=4u t_clk=14u t_rel=14.225u t_start1=0.1u t_startw=70u t_start2=80u dark1=1 dark2=1
.param iph=0 t_light=1 t_stop=32.9u pd0=0
* XSPICE devices force trtol to 1; xtrtol keeps 7 for them (tool notes)
.option xtrtol=7
* reltol stays 1e-4 ([spice] options): 1e-3 halved the time and moved the figures by at most
* 0.045 mV, but stopped 4 runs in ~100 mid-search (timestep too small); doc/design-notes.md

.control
set num_threads=1
save v(xcol.latch_clk) v(cal_done_a) v(valid_a) v(cal_sat_a) v(out) v(vout0) v(col)
+ v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
tran 10n 32.9u uic
* logic levels are read at 0.5 V, below half of the lowest VDDD (1.08 V)
meas tran t_lat1  when v(xcol.latch_clk)=0.5 rise=1 td=14.2u
meas tran t_done  when v(cal_done_a)=0.5 rise=1
meas tran t_lat6  when v(xcol.latch_clk)=0.5 rise=6 td=14.2u
meas tran t_v1    when v(valid_a)=0.5 rise=1 td=$&t_done
* the next VALID from 50 ns after the first (at t_v1 itself VALID sits on the threshold)
let td_v2 = t_v1 + 50n
meas tran t_v2    when v(valid_a)=0.5 rise=1 td=$&td_v2
meas tran res_u_o find v(out) at=t_lat1
meas tran res_u_r find v(vout0) at=t_lat1
let res_u = res_u_o - res_u_r
meas tran res_c_o find v(out) at=t_done
meas tran res_c_r find v(vout0) at=t_done
let res_c = res_c_o - res_c_r
meas tran res_t1_o find v(out) at=t_v1
meas tran res_t1_r find v(vout0) at=t_v1
let res_t1 = res_t1_o - res_t1_r
meas tran res_t2_o find v(out) at=t_v2
meas tran res_t2_r find v(vout0) at=t_v2
let res_t2 = res_t2_o - res_t2_r
meas tran col_l1 find v(col) at=t_lat1
meas tran col_l6 find v(col) at=t_lat6
let untrimmed_mv = res_u/4*1e3
let col_drift_mv = (col_l6 - col_l1)*1e3
let cal_resid_mv = res_c/4*1e3
let trimmed_mv = res_t1/4*1e3
let trimmed2_mv = res_t2/4*1e3
let drift_mv = trimmed2_mv - trimmed_mv
let frame_cal_mv = trimmed_mv - cal_resid_mv
let t_lat1_us = t_lat1*1e6
let t_done_us = t_done*1e6
let t_v1_us = t_v1*1e6
let t_v2_us = t_v2*1e6
let last = length(time) - 1
let code = (v(code0_a)[last] gt 0.5) + 2*(v(code1_a)[last] gt 0.5) + 4*(v(code2_a)[last] gt 0.5)
let code = code + 8*(v(code3_a)[last] gt 0.5) + 16*(v(code4_a)[last] gt 0.5) + 32*(v(code5_a)[last] gt 0.5)
let sat = v(cal_sat_a)[last] gt 0.5
print t_lat1_us
print t_done_us
print t_v1_us
print t_v2_us
print untrimmed_mv
print cal_resid_mv
print trimmed_mv
print trimmed2_mv
print drift_mv
print frame_cal_mv
print col_drift_mv
print code
print sat
rusage time
.endc
.end
