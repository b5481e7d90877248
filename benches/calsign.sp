calsign: calibration from a forced positive or negative pre-trim residual (DR-1 sign chain)
* Starts from the same stated state as benches/offset.sp (every node at 0 V, uic, VDDD ramping
* from 0.1 to 1.1 us and then VDDA over 4 us, CLK held low until 14 us while the bias settles,
* RST_N released 0.225 us after CLK starts); the column bench judges the power-up path.
* A bench-side charge step onto X during the phase-A settle of the calibration, before the search:
* 20 fF of cap_cmim from a source that steps by -resid x 50, i.e. an input-referred residual of
* about +resid volts added to the column's own (Cin / 20 fF ~ 50). The search must end with the
* residual within 0 .. +1 LSB whatever the sign (the half cell is not stepped in calibration).
* Samples are taken from the controller's own events (RL-1); their times are printed.
* Figures (input-referred, OUT - VOUT0 over the gain 4):
*   pre_mv      residual at mid code before the search (first latch clock after RST_N's release)
*   resid_mv    residual with the held code, read as CAL_DONE rises
*   code        the held code (above 32 for a positive residual, below for a negative one)
.include ../cells/column.spice
.include rig/column_rig.spi
.param pwr0=0 pwr_seq=1 t_ramp=4u t_clk=14u t_rel=14.225u t_start1=80u t_start2=81u iph=0 t_light=1 t_stop=25.5u pd0=0
.param resid=0.012
* XSPICE devices force trtol to 1; xtrtol keeps 7 for them (tool notes)
.option xtrtol=7
* reltol stays 1e-4 ([spice] options): 1e-3 halved the time and moved the figures by at most
* 0.045 mV, but stopped 4 runs in ~100 mid-search (timestep too small); doc/design-notes.md

* residual step: S1 opens 32 cycles after release (2 sync + 20 wait + 10 phase R); step 5 later
xcr  x rstep cap_cmim w=3.65u l=3.65u
VRS  rstep 0 PWL(0 0 {t_rel+3.7u} 0 {t_rel+3.71u} {-resid*50})

.control
set num_threads=1
save v(xcol.latch_clk) v(cal_done_a) v(out) v(vout0)
+ v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
tran 10n 25.5u uic
meas tran t_lat1 when v(xcol.latch_clk)=0.5 rise=1 td=14.2u
meas tran t_done when v(cal_done_a)=0.5 rise=1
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
