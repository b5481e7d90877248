offset: input-referred offset of dark CDS cycles before and after trim, whole column, one mismatch sample
* Supplies up at 1.0 us (90 %), RST_N released 10 us later, as the datasheet asks: the column
* sink's gate filter settles to 0.1 % within 11.2 us at ss_cold (startup bench, sink_us), and a
* sink current still moving during the search puts its drift into the code (DR-5).
* Calibration runs; two dark frames follow CAL_DONE (START with DARK: pixel held at reset, no TX,
* the same phase timing as a frame, the held code on the plates and the half cell stepped).
* Figures (input-referred: output residual OUT - VOUT0 divided by the gain 4):
*   untrimmed_mv  dark CDS residual at mid code before the search, read at the first latch clock
*   trimmed_mv    dark CDS residual of the first dark frame after CAL_DONE, read at VALID
*   trimmed2_mv   the same for the second dark frame; drift_mv = trimmed2_mv - trimmed_mv (DR-2, DR-7)
*   code, sat     the held code and CAL_SAT (1: the search ended at code 0 or 63)
.include ../cells/column.spice
.include rig/column_rig.spi
.param t_rel=11.025u t_start1=22.6u t_start2=28.8u dark1=1 dark2=1 iph=0 t_light=1 t_stop=34.8u

.control
set num_threads=1
tran 10n 34.8u
* logic levels are read at 0.5 V, below half of the lowest VDDD (1.08 V)
meas tran t_lat1  when v(xcol.latch_clk)=0.5 rise=1
meas tran t_done  when v(cal_done_a)=0.5 rise=1
meas tran t_v1    when v(valid_a)=0.5 rise=1
meas tran t_v2    when v(valid_a)=0.5 rise=2
meas tran res_u_o find v(out) at=t_lat1
meas tran res_u_r find v(vout0) at=t_lat1
let res_u = res_u_o - res_u_r
meas tran res_t1_o find v(out) at=t_v1
meas tran res_t1_r find v(vout0) at=t_v1
let res_t1 = res_t1_o - res_t1_r
meas tran res_t2_o find v(out) at=t_v2
meas tran res_t2_r find v(vout0) at=t_v2
let res_t2 = res_t2_o - res_t2_r
let untrimmed_mv = res_u/4*1e3
let trimmed_mv = res_t1/4*1e3
let trimmed2_mv = res_t2/4*1e3
let drift_mv = trimmed2_mv - trimmed_mv
let last = length(time) - 1
let code = (v(code0_a)[last] gt 0.5) + 2*(v(code1_a)[last] gt 0.5) + 4*(v(code2_a)[last] gt 0.5)
let code = code + 8*(v(code3_a)[last] gt 0.5) + 16*(v(code4_a)[last] gt 0.5) + 32*(v(code5_a)[last] gt 0.5)
let sat = v(cal_sat_a)[last] gt 0.5
print untrimmed_mv
print trimmed_mv
print trimmed2_mv
print drift_mv
print code
print sat
.endc
.end
