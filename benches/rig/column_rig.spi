* column_rig: whole column with its controller
.param t_rel=11.025u t_start1=24u t_startw=300n t_start2=30u t_startw2=300n dark1=0 dark2=0 iph=0 t_light=29u
.param t_stop=36u pwr0=0 t_clk=0 pd0=0
.param cpd=2f t_ramp=1u pwr_seq=0 tclk=100n vrst_drain={vdd-0.4}

* ramp the supplies
VDDA  vdda_s 0 PWL(0 {vdd*pwr0} {0.1u+pwr_seq*1u} {vdd*pwr0} {0.1u+pwr_seq*1u+t_ramp} {vdd})
RDDA  vdda_s vdda 1
* supply the StrongARM apart (VDDC, VSSC)
VDDC  vddc_s 0 PWL(0 {vdd*pwr0} {0.1u+pwr_seq*1u} {vdd*pwr0} {0.1u+pwr_seq*1u+t_ramp} {vdd})
RDDC  vddc_s vddc 1
VDDD  vddd_s 0 PWL(0 {vddd*pwr0} 0.1u {vddd*pwr0} {0.1u+ternary_fcn(pwr_seq > 0.5, 1u, t_ramp)} {vddd})
RDDD  vddd_s vddd 1

* drive the references
VREF  vref_s   0 1.5
RREF  vref_s   vref 1k
VOUT0 vout0_s  0 0.9
ROUT0 vout0_s  vout0 1k
VTL   vtriml_s 0 1.5
RTL   vtriml_s vtriml 1k
VTH   vtrimh_s 0 1.7
RTH   vtrimh_s vtrimh 1k
VRD   vrst_s 0 PWL(0 {vrst_drain*pwr0} {0.1u+pwr_seq*1u} {vrst_drain*pwr0} {0.1u+pwr_seq*1u+t_ramp} {vrst_drain})
RRD   vrst_s vrst 1k

* drive the control inputs
VRSTN rstn_s 0 PWL(0 0 {t_rel} 0 {t_rel+1n} {vddd})
RRSTN rstn_s rstn_p 50
VSTRT start_s 0 PWL(0 0 {t_start1} 0 {t_start1+1n} {vddd} {t_start1+t_startw} {vddd} {t_start1+t_startw+1n} 0
+ {t_start2} 0 {t_start2+1n} {vddd} {t_start2+t_startw2} {vddd} {t_start2+t_startw2+1n} 0)
RSTRT start_s start_p 50
VDARK dark_s 0 PWL(0 {vddd*dark1} {t_start2-1u} {vddd*dark1} {t_start2-1u+1n} {vddd*dark2})
RDARK dark_s dark_p 50
* keep CLK's buffer, held static
xbclk  clk_b   0       vddd 0 sg13g2_buf_1
xbrstn rstn_b  rstn_p  vddd 0 sg13g2_buf_1
xbstrt start_b start_p vddd 0 sg13g2_buf_1
xbdark dark_b  dark_p  vddd 0 sg13g2_buf_1

* clock the controller directly
VCLK  clk_s 0 PULSE(0 {vddd} {t_clk+50n} 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s clk_p 50

* bridge into the controller
abin [cmp_a dark_b start_b rstn_b clk_p] [cmp_d dark_d start_d rstn_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
* run the controller (d_cosim)
actrl [cmp_d dark_d start_d rstn_d clk_d]
+ [bfast code5 code4 code3 code2 code1 code0 valid cal_sat cal_done latch sel rstb tx h
+  d5 d4 d3 d2 d1 d0 s3 s2 s1] ctrl_model
* bridge out at VDDD levels
about [s1 s2 s3 d0 d1 d2 d3 d4 d5 h tx rstb sel latch bfast]
+ [s1_l s2_l s3_l d0_l d1_l d2_l d3_l d4_l d5_l h_l tx_l rstb_l sel_l latch_l bfast_l] bridge_out
* observe flags and code
aobs [cal_done cal_sat valid code0 code1 code2 code3 code4 code5]
+ [cal_done_a cal_sat_a valid_a code0_a code1_a code2_a code3_a code4_a code5_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n)

* place a bank of one column
xcol vdda vddd 0 vddc 0 vref vout0 vtriml vtrimh vrst pd col x out cmp_a
+ s1_l s2_l s3_l d0_l d1_l d2_l d3_l d4_l d5_l h_l tx_l rstb_l sel_l latch_l bfast_l bank1

* light the bench photodiode
CPD  pd 0 {cpd}
* state PD's start
.ic v(pd)={pd0}
IPH  pd 0 PWL(0 0 {t_light} 0 {t_light+1n} {iph})
* load the line and OUT
CCOL col 0 2p
xcl  out 0 cap_cmim w=25.8u l=25.8u
