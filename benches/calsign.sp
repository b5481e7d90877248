calsign: calibration from a forced residual
.include ../cells/column.spice
.include ../cells/bank.spice
.include rig/column_rig.spi
* name the settled-start controller
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/col_ctrl_settled.vvp"]
* state the start
.param pwr0=0 pwr_seq=1 t_ramp=4u t_clk=14u t_rel=14.025u n_wait=1 t_start1=80u t_start2=81u iph=0 t_light=1 t_stop=23.4u pd0=0
.param resid=0.012
.csparam t_end={t_stop}
* keep trtol 7 for XSPICE
.option xtrtol=7

* step the residual onto X
xcr  x rstep cap_cmim w=3.65u l=3.65u
VRS  rstep 0 PWL(0 0 {t_rel+1.8u} 0 {t_rel+1.81u} {-resid*50})

.control
set num_threads=1
save v(xcol.latch_clk) v(cal_done_a) v(out) v(vout0)
+ v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
tran 10n $&t_end uic
meas tran t_lat1 when v(xcol.latch_clk)=0.5 rise=1 td=14.0u
meas tran t_done when v(cal_done_a)=0.5 rise=1
* read the residuals
meas tran res_u_o find v(out) at=t_lat1
meas tran res_u_r find v(vout0) at=t_lat1
let res_u = res_u_o - res_u_r
meas tran res_e_o find v(out) at=t_done
meas tran res_e_r find v(vout0) at=t_done
let res_e = res_e_o - res_e_r
let pre_mv = res_u/4*1e3
let resid_mv = res_e/4*1e3
let t_lat1_us = t_lat1*1e6
let t_done_us = t_done*1e6
* read the held code
let last = length(time) - 1
let code = (v(code0_a)[last] gt 0.5) + 2*(v(code1_a)[last] gt 0.5) + 4*(v(code2_a)[last] gt 0.5)
let code = code + 8*(v(code3_a)[last] gt 0.5) + 16*(v(code4_a)[last] gt 0.5) + 32*(v(code5_a)[last] gt 0.5)
print t_lat1_us
print t_done_us
print pre_mv
print resid_mv
print code
rusage time
.endc
.end
