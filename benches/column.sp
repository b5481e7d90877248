column: the whole column from power-up, controller through d_cosim: calibration, dark and light frame
* Supplies up at 1.0 us (90 %), RST_N released 10 us later (datasheet timing, DR-5). Calibration
* runs, then a frame without light (dark frame) and a frame with a photocurrent sized for a
* 250-300 mV column swing (light frame). Figures:
*   cal_cycles  clock cycles from RST_N's release to CAL_DONE
*   gain        (OUT light - OUT dark) / (column swing light - column swing dark), at VALID
*   idd_ua      mean VDDA current from RST_N's release to the end of the light frame
*   swing_mv    column swing of the light frame (reset level at S1's opening - level at VALID)
*   col_min_v   lowest column level of the light frame; sink_margin_v = col_min_v - 0.45 V,
*               the column sink's compliance budget (measured 0.37-0.44 V by benches/pixel.sp)
*   code, sat   the held trim code and CAL_SAT (1: the search ended at code 0 or 63)
.include ../cells/column.spice
.include rig/column_rig.spi
.param t_rel=11.025u t_start1=23.2u t_start2=29.2u iph=440p t_light=29u t_stop=35u

.control
set num_threads=1
tran 10n 35u
* logic levels are read at 0.5 V, below half of the lowest VDDD (1.08 V)
meas tran t_rel   when v(rstn_p)=0.5 rise=1
meas tran t_done  when v(cal_done_a)=0.5 rise=1
meas tran t_s1d   when v(xcol.s1)=1.0 fall=2
meas tran t_vd    when v(valid_a)=0.5 rise=1
meas tran t_s1l   when v(xcol.s1)=1.0 fall=3
meas tran t_vl    when v(valid_a)=0.5 rise=2
meas tran colr_d  find v(col) at=t_s1d
meas tran cols_d  find v(col) at=t_vd
meas tran out_d   find v(out) at=t_vd
meas tran colr_l  find v(col) at=t_s1l
meas tran cols_l  find v(col) at=t_vl
meas tran out_l   find v(out) at=t_vl
meas tran vout0_l find v(vout0) at=t_vl
meas tran col_min_v min v(col) from=t_s1l to=t_vl
meas tran idd avg i(vdda) from=t_rel to=t_vl
let cal_cycles = (t_done - t_rel)/100n
let sw_d = colr_d - cols_d
let sw_l = colr_l - cols_l
let gain = (out_l - out_d)/(sw_l - sw_d)
let swing_mv = sw_l*1e3
let dark_swing_mv = sw_d*1e3
let out_dark_mv = (out_d - vout0_l)*1e3
let sink_margin_v = col_min_v - 0.45
let idd_ua = -idd*1e6
* held code and CAL_SAT at the end, read from the observation bridges at 0.5 V
let last = length(time) - 1
let code = (v(code0_a)[last] gt 0.5) + 2*(v(code1_a)[last] gt 0.5) + 4*(v(code2_a)[last] gt 0.5)
let code = code + 8*(v(code3_a)[last] gt 0.5) + 16*(v(code4_a)[last] gt 0.5) + 32*(v(code5_a)[last] gt 0.5)
let sat = v(cal_sat_a)[last] gt 0.5
print cal_cycles
print gain
print idd_ua
print swing_mv
print dark_swing_mv
print out_dark_mv
print col_min_v
print sink_margin_v
print code
print sat
rusage time
.endc
.end
