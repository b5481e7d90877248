offset: dark offset before and after trim
.include ../cells/column.spice
.include ../cells/bank.spice
.include rig/column_rig.spi
* name the settled-start controller
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/col_ctrl_settled.vvp"]
* state the start
.param pwr0=0 pwr_seq=1 t_ramp=4u t_clk=14u t_rel=14.025u n_wait=1 t_start1=0.1u t_startw=70u t_start2=80u dark1=1 dark2=1
.param iph=0 t_light=1 t_stop=26.95u pd0=0
.csparam t_end={t_stop}
.csparam t_clk1={t_clk+50n}
* keep trtol 7 for XSPICE
.option xtrtol=7

.control
set num_threads=1
save v(xcol.latch_clk) v(cal_done_a) v(valid_a) v(cal_sat_a) v(out) v(vout0) v(col)
+ v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
tran 10n $&t_end uic
* read logic levels at 0.5 V
meas tran t_lat1  when v(xcol.latch_clk)=0.5 rise=1 td=14.0u
meas tran t_done  when v(cal_done_a)=0.5 rise=1
meas tran t_lat6  when v(xcol.latch_clk)=0.5 rise=6 td=14.0u
meas tran t_v1    when v(valid_a)=0.5 rise=1 td=$&t_done
* read the residuals
meas tran res_u_o find v(out) at=t_lat1
meas tran res_u_r find v(vout0) at=t_lat1
let res_u = res_u_o - res_u_r
meas tran res_c_o find v(out) at=t_done
meas tran res_c_r find v(vout0) at=t_done
let res_c = res_c_o - res_c_r
meas tran res_t1_o find v(out) at=t_v1
meas tran res_t1_r find v(vout0) at=t_v1
let res_t1 = res_t1_o - res_t1_r
meas tran col_l1 find v(col) at=t_lat1
meas tran col_l6 find v(col) at=t_lat6
* refer to the input
let untrimmed_mv = res_u/4*1e3
let col_drift_mv = (col_l6 - col_l1)*1e3
let cal_resid_mv = res_c/4*1e3
let trimmed_mv = res_t1/4*1e3
let frame_cal_mv = trimmed_mv - cal_resid_mv
let t_lat1_us = t_lat1*1e6
let t_done_us = t_done*1e6
let t_v1_us = t_v1*1e6
let clocked_cycles = (t_end - t_clk1)/100n
* read the held code
let last = length(time) - 1
let code = (v(code0_a)[last] gt 0.5) + 2*(v(code1_a)[last] gt 0.5) + 4*(v(code2_a)[last] gt 0.5)
let code = code + 8*(v(code3_a)[last] gt 0.5) + 16*(v(code4_a)[last] gt 0.5) + 32*(v(code5_a)[last] gt 0.5)
let sat = v(cal_sat_a)[last] gt 0.5
print t_lat1_us
print t_done_us
print t_v1_us
print clocked_cycles
print untrimmed_mv
print cal_resid_mv
print trimmed_mv
print frame_cal_mv
print col_drift_mv
print code
print sat
rusage time
.endc
.end
