* column_rig: the whole column with its controller through d_cosim, as the column, offset and
* calsign benches drive it. Included by those decks, which set the .params below.
* Hand-written.
*
* Supplies: pwr0 = 0 ramps them from 0.1 us over t_ramp (1 us: 90 % at 1.0 us) through 1 Ohm, a
* power-up; pwr0 = 1 holds them at their value from t = 0, for a deck that starts from a stated
* state (.ic, uic); pwr_seq = 1 ramps VDDD first (0.1 to 1.1 us), then VDDA from 1.1 us over
* t_ramp, so the level shifters' inputs are logic levels before their VDDA side comes up.
* RST_N, START and DARK are 0..VDDD bench sources through 50 Ohm into the kit's sg13g2_buf_1
* input buffers; CLK (10 MHz, 1 ns edges, first rising edge at t_clk + 50 ns) is a 0..VDDD source
* straight into its bridge; XSPICE adc_bridges (0.1 ns delay, threshold VDDD/2) take the levels
* into the controller (rtl/col_ctrl.sv, compiled by make into build/col_ctrl.vvp), and
* dac_bridges (0.2 ns edges) bring its outputs out at VDDD levels into the column's kit buffers.
* CMP comes back from the latch's VDDD inverter through an adc_bridge. START is high from
* t_start1 for t_startw, then from t_start2 for t_startw2 (300 ns); DARK is dark1 until 1 us before t_start2,
* then dark2.
* References: VREF 1.5 V, VOUT0 0.9 V, VTRIML 1.5 V, VTRIMH 1.7 V from the bench through
* 1 kOhm each (10 pF on chip, inside column); the pixel's reset drain VRST, VDDA - 0.4 V
* (vrst_drain), likewise, ramping with VDDA (a level derived from VDDA stays below it). The column line is 2 pF; OUT drives the next
* stage, a 1 pF cap_cmim. The photodiode is a bench element: CPD with a photocurrent IPH, PD
* starting at pd0.
.param t_rel=11.025u t_start1=24u t_startw=300n t_start2=30u t_startw2=300n dark1=0 dark2=0 iph=0 t_light=29u
.param t_stop=36u pwr0=0 t_clk=0 pd0=0
.param cpd=2f t_ramp=1u pwr_seq=0 tclk=100n vrst_drain={vdd-0.4}

* supplies
VDDA  vdda_s 0 PWL(0 {vdd*pwr0} {0.1u+pwr_seq*1u} {vdd*pwr0} {0.1u+pwr_seq*1u+t_ramp} {vdd})
RDDA  vdda_s vdda 1
VDDD  vddd_s 0 PWL(0 {vddd*pwr0} 0.1u {vddd*pwr0} {0.1u+ternary_fcn(pwr_seq > 0.5, 1u, t_ramp)} {vddd})
RDDD  vddd_s vddd 1

* references, through their source impedance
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

* control inputs: 1 ns edges, 50 Ohm, kit input buffers on VDDD
VRSTN rstn_s 0 PWL(0 0 {t_rel} 0 {t_rel+1n} {vddd})
RRSTN rstn_s rstn_p 50
VSTRT start_s 0 PWL(0 0 {t_start1} 0 {t_start1+1n} {vddd} {t_start1+t_startw} {vddd} {t_start1+t_startw+1n} 0
+ {t_start2} 0 {t_start2+1n} {vddd} {t_start2+t_startw2} {vddd} {t_start2+t_startw2+1n} 0)
RSTRT start_s start_p 50
VDARK dark_s 0 PWL(0 {vddd*dark1} {t_start2-1u} {vddd*dark1} {t_start2-1u+1n} {vddd*dark2})
RDARK dark_s dark_p 50
* CLK's own kit buffer, held static (input at 0): kept so that every mismatch sample keeps its
* draw (the kit draws per device instance, in netlist order)
xbclk  clk_b   0       vddd 0 sg13g2_buf_1
xbrstn rstn_b  rstn_p  vddd 0 sg13g2_buf_1
xbstrt start_b start_p vddd 0 sg13g2_buf_1
xbdark dark_b  dark_p  vddd 0 sg13g2_buf_1

* CLK straight into the controller's bridge, through 50 Ohm: through the kit buffer its analog
* edges took ~60 timepoints a cycle, ~0.6 CPU-s a cycle, two thirds of the whole-column benches'
* time. Period tclk (100 ns, 10 MHz)
VCLK  clk_s 0 PULSE(0 {vddd} {t_clk+50n} 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s clk_p 50

* controller (d_cosim, Icarus): din = {CMP, DARK, START, RST_N, CLK}
abin [cmp_a dark_b start_b rstn_b clk_p] [cmp_d dark_d start_d rstn_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
actrl [cmp_d dark_d start_d rstn_d clk_d]
+ [code5 code4 code3 code2 code1 code0 valid cal_sat cal_done latch sel rstb tx h
+  d5 d4 d3 d2 d1 d0 s3 s2 s1] ctrl_model
* ctrl_model: the including deck names the controller build (.model ctrl_model d_cosim ...)
about [s1 s2 s3 d0 d1 d2 d3 d4 d5 h tx rstb sel latch]
+ [s1_l s2_l s3_l d0_l d1_l d2_l d3_l d4_l d5_l h_l tx_l rstb_l sel_l latch_l] bridge_out
* observation only: flags and the held code, at VDDD levels
aobs [cal_done cal_sat valid code0 code1 code2 code3 code4 code5]
+ [cal_done_a cal_sat_a valid_a code0_a code1_a code2_a code3_a code4_a code5_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n)

* the column
xcol vdda vddd 0 vref vout0 vtriml vtrimh vrst pd col x out cmp_a
+ s1_l s2_l s3_l d0_l d1_l d2_l d3_l d4_l d5_l h_l tx_l rstb_l sel_l latch_l column

* photodiode (bench): capacitance and a photocurrent that is on from t_light
CPD  pd 0 {cpd}
* PD's starting level, stated (TX is off until the first shutter, so PD floats at t = 0)
.ic v(pd)={pd0}
IPH  pd 0 PWL(0 0 {t_light} 0 {t_light+1n} {iph})
* column line and next stage
CCOL col 0 2p
xcl  out 0 cap_cmim w=25.8u l=25.8u
