bank: four columns and stand-ins for 60 on one bias, from power-up
.include ../cells/column.spice
.include ../cells/bank.spice
.include rig/bank_standin.spi
.include rig/bank_rig.spi
* name the bank controller (NB 4, 2-cycle integration)
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/col_bank4_short.vvp"]
* time the supplies, reset and frames
.param t_ramp=1u t_up={t_ramp+0.1u} tclk=100n
.param t_clk={t_up+9u} t_rel={t_up+10.025u}
* CAL_DONE 111.3 cycles after the release
.param t_dn={t_rel+11.13u}
* START through four frames; DARK for the first
.param t_st={t_dn-1u} t_stw={14.5u} t_dk={t_dn+1.5u}
* light frame C's integration (frame B's VALID ~t_dn+7.6 us)
.param t_lon={t_dn+7.9u} t_loff={t_dn+10.6u} t_stop={t_dn+16.1u}
* start the dark PD at the reset drain (no history), lit PDs full (the shutter empties them)
.param cpd=2f nsg=60 vrst_drain={vdd-0.4} pd_dark={vrst_drain} pd_lit=0
.csparam t_end={t_stop}
.csparam t_rel_s={t_rel}
.csparam t_up_s={t_up}
.csparam t_dn_s={t_dn}
.csparam tclk_s={tclk}
.csparam vddd_v={vddd}
.csparam vdd_v={vdd}
.csparam t_lit={t_lon}
.csparam t_lof={t_loff}
.csparam nsg_s={nsg}
* set the light from a replica (280 mV swing)
.param iph_r=900p swing_target=280m t_int=1.9u
.param tr_p={t_up+0.3u} tr_a={tr_p+3.0u}
.csparam t_rstop={tr_a+t_int+2.5u}
.csparam t_rrs={tr_a+1.6u}
.csparam t_rsg={tr_a+t_int+2.3u}
.csparam iph_rep={iph_r}
.csparam swing_tgt={swing_target}
* keep trtol 7 for XSPICE; KLU, reltol 3e-4 (CI cost)
.option xtrtol=7 klu reltol=3e-4

* ramp the supplies (both together)
VDDA  vdda_s 0 PWL(0 0 0.1u 0 {t_up} {vdd})
VMA   vdda_s vdda_m 0
RDDA  vdda_m vdda 1
* supply the StrongARMs apart (VDDC, VSSC)
VDDC  vddc_s 0 PWL(0 0 0.1u 0 {t_up} {vdd})
VMC   vddc_s vddc_m 0
RDDC  vddc_m vddc 1
VDDD  vddd_s 0 PWL(0 0 0.1u 0 {t_up} {vddd})
RDDD  vddd_s vddd 1
* drive the references (1 kOhm)
VREF  vref_s   0 1.5
RREF  vref_s   vref 1k
VOUT0 vout0_s  0 0.9
ROUT0 vout0_s  vout0 1k
VTL   vtriml_s 0 1.5
RTL   vtriml_s vtriml 1k
VTH   vtrimh_s 0 1.7
RTH   vtrimh_s vtrimh 1k
VRD   vrst_s 0 PWL(0 0 0.1u 0 {t_up} {vrst_drain})
RRD   vrst_s vrst 1k

* drive the control inputs
VRSTN rstn_s 0 PWL(0 0 {t_rel} 0 {t_rel+1n} {vddd})
RRSTN rstn_s rstn_p 50
VSTRT start_s 0 PWL(0 0 {t_st} 0 {t_st+1n} {vddd} {t_st+t_stw} {vddd} {t_st+t_stw+1n} 0)
RSTRT start_s start_p 50
VDARK dark_s 0 PWL(0 {vddd} {t_dk} {vddd} {t_dk+1n} 0)
RDARK dark_s dark_p 50
xbrstn rstn_b  rstn_p  vddd 0 sg13g2_buf_1
xbstrt start_b start_p vddd 0 sg13g2_buf_1
xbdark dark_b  dark_p  vddd 0 sg13g2_buf_1
* clock the controller
VCLK  clk_s 0 PULSE(0 {vddd} {t_clk+50n} 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s clk_p 50

* bridge into the controller
abin [cmp3_a cmp2_a cmp1_a cmp0_a dark_b start_b rstn_b clk_p]
+ [cmp3_d cmp2_d cmp1_d cmp0_d dark_d start_d rstn_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
* run the controller (d_cosim)
actrl [cmp3_d cmp2_d cmp1_d cmp0_d dark_d start_d rstn_d clk_d]
+ [c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+  c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+  sat3 sat2 sat1 sat0 bfast valid cal_done latch sel rstb tx h s3 s2 s1
+  d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+  d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d0_5 d0_4 d0_3 d0_2 d0_1 d0_0] ctrl_model
* bridge out at VDDD levels
about [s1 s2 s3 h tx rstb sel latch bfast]
+ [s1_l s2_l s3_l h_l tx_l rstb_l sel_l latch_l bfast_l] bridge_out
aod0 [d0_0 d0_1 d0_2 d0_3 d0_4 d0_5] [dl0_0 dl1_0 dl2_0 dl3_0 dl4_0 dl5_0] bridge_out
aod1 [d1_0 d1_1 d1_2 d1_3 d1_4 d1_5] [dl0_1 dl1_1 dl2_1 dl3_1 dl4_1 dl5_1] bridge_out
aod2 [d2_0 d2_1 d2_2 d2_3 d2_4 d2_5] [dl0_2 dl1_2 dl2_2 dl3_2 dl4_2 dl5_2] bridge_out
aod3 [d3_0 d3_1 d3_2 d3_3 d3_4 d3_5] [dl0_3 dl1_3 dl2_3 dl3_3 dl4_3 dl5_3] bridge_out
* observe the flags
aobs [cal_done valid sat0 sat1 sat2 sat3] [cal_done_a valid_a sata0 sata1 sata2 sata3] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n)

* place the bank: 4 columns, a stand-in of 60
xb vdda vddd 0 vddc 0 vref vout0 vtriml vtrimh vrst
+ s1_l s2_l s3_l h_l tx_l rstb_l sel_l latch_l bfast_l
+ pd0 col0 out0 cmp0_a dl0_0 dl1_0 dl2_0 dl3_0 dl4_0 dl5_0
+ pd1 col1 out1 cmp1_a dl0_1 dl1_1 dl2_1 dl3_1 dl4_1 dl5_1
+ pd2 col2 out2 cmp2_a dl0_2 dl1_2 dl2_2 dl3_2 dl4_2 dl5_2
+ pd3 col3 out3 cmp3_a dl0_3 dl1_3 dl2_3 dl3_3 dl4_3 dl5_3
+ pdg1 bank_rig

* light the photodiodes: columns 0, 1, 3 and the stand-ins
CPD0 pd0 0 {cpd}
CPD1 pd1 0 {cpd}
CPD2 pd2 0 {cpd}
CPD3 pd3 0 {cpd}
CPG1 pdg1 0 {nsg*cpd}
.ic v(pd0)={pd_lit} v(pd1)={pd_lit} v(pd2)={pd_dark} v(pd3)={pd_lit} v(pdg1)={pd_lit}
IPH0 pd0 0 PWL(0 0 1 0)
IPH1 pd1 0 PWL(0 0 1 0)
IPH2 pd2 0 0
IPH3 pd3 0 PWL(0 0 1 0)
IPG1 pdg1 0 PWL(0 0 1 0)

* build the light-level replica
VDDR vddr_s 0 PWL(0 0 0.1u 0 {t_up} {vdd})
RDDR vddr_s vddr 1
VRDR vrdr_s 0 PWL(0 0 0.1u 0 {t_up} {vrst_drain})
RRDR vrdr_s vrdr 1k
XCRDR vrdr 0 cap_cmim w=81.6u l=81.6u
XBR vddr 0 vbnr vbncr vbpr vbpcr col_bias
XPR vddr vrdr pdr txr rstbr selr colr 0 pixel
XSR colr vbnr vbncr 0 col_sink
CCOLR colr 0 2p
CINR colr 0 1p
* drive it as a frame: shutter, reset, transfer
VTXR txr_s 0 PWL(0 0 {tr_p} 0 {tr_p+2n} {vdd} {tr_p+0.2u} {vdd} {tr_p+0.2u+2n} 0
+ {tr_a} 0 {tr_a+2n} {vdd} {tr_a+0.2u} {vdd} {tr_a+0.2u+2n} 0
+ {tr_a+t_int} 0 {tr_a+t_int+2n} {vdd} {tr_a+t_int+0.2u} {vdd} {tr_a+t_int+0.2u+2n} 0)
RTXR txr_s txr 1k
VRSR rstbr_s 0 PWL(0 0 {tr_a+0.2u} 0 {tr_a+0.2u+2n} {vdd} {tr_a+0.4u} {vdd}
+ {tr_a+0.4u+2n} 0 {tr_a+0.6u} 0 {tr_a+0.6u+2n} {vdd})
RRSR rstbr_s rstbr 1k
VSLR selr_s 0 PWL(0 0 {t_up} 0 {t_up+2n} {vdd})
RSLR selr_s selr 1k
CPDR pdr 0 {cpd}
.ic v(pdr)={pd_lit}
IPHR pdr 0 PWL(0 0 {tr_a-0.25u} 0 {tr_a-0.25u+1n} {iph_r} {tr_a+t_int+0.3u} {iph_r}
+ {tr_a+t_int+0.3u+1n} 0)

.control
set num_threads=1
save v(colr) v(rstn_p) v(cal_done_a) v(valid_a) i(vma) i(vmc) v(xb.s1_c3) v(xb.s1_c0) v(xb.latch_c3)
+ v(col0) v(col1) v(col2) v(col3) v(out0) v(out1) v(out2) v(out3)
+ v(xb.vout0_c0) v(xb.vout0_c1) v(xb.vout0_c2) v(xb.vout0_c3)
+ v(xb.vdda_c3) v(xb.vss_c3) i(v.xb.vm_s) i(v.xb.vm_c0) i(v.xb.vm_c1) i(v.xb.vm_c2) i(v.xb.vm_c3)
+ v(xb.vbn_c3) v(xb.vbp_c3) v(sata0) v(sata1) v(sata2) v(sata3)
* run the replica, set the light
stop when time = $&t_rstop
tran 10n $&t_end uic
let rep_rst = -1
let rep_sig = -1
meas tran rep_rst find v(colr) at=$&t_rrs
meas tran rep_sig find v(colr) at=$&t_rsg
let rep_sw = rep_rst - rep_sig
let iph_use = 0
if rep_sw > 0.1 and rep_sw < 0.6
  let iph_use = iph_rep*swing_tgt/rep_sw
else
  echo "ERROR: the replica's swing $&rep_sw V is out of 0.1-0.6 V: no light level"
end
let tl1 = t_lit + 1n
let tlo1 = t_lof + 1n
let iph_g = iph_use*nsg_s
alter @iph0[pwl] = [ 0 0 $&t_lit 0 $&tl1 $&iph_use $&t_lof $&iph_use $&tlo1 0 ]
alter @iph1[pwl] = [ 0 0 $&t_lit 0 $&tl1 $&iph_use $&t_lof $&iph_use $&tlo1 0 ]
alter @iph3[pwl] = [ 0 0 $&t_lit 0 $&tl1 $&iph_use $&t_lof $&iph_use $&tlo1 0 ]
alter @ipg1[pwl] = [ 0 0 $&t_lit 0 $&tl1 $&iph_g $&t_lof $&iph_g $&tlo1 0 ]
let rep_swing_mv = rep_sw*1e3
let iph_pa = iph_use*1e12
print rep_swing_mv
print iph_pa
resume
* read the calibration's events (9.99e99: a measure that failed)

meas tran t_rel when v(rstn_p)=0.6 rise=1
meas tran t_done when v(cal_done_a)=0.6 rise=1
echo "raw t_up $&t_up_s"
echo "raw t_rel $&t_rel"
echo "raw t_done $&t_done"
echo "raw tclk $&tclk_s"
echo "raw vddd $&vddd_v"
* time the start: each supply current to 90 %
let t_ref = t_rel - 1.1u
foreach br vm_s vm_c0 vm_c1 vm_c2 vm_c3
  let iend = 9.99e99
  meas tran iend find i(v.xb.$br) at=$&t_ref
  let thr = 0.9*iend
  let t90 = 9.99e99
  meas tran t90 when i(v.xb.$br)=$&thr cross=last from=0 to=$&t_ref
  echo "raw i_end $br $&iend"
  echo "raw t90 $br $&t90"
end
* read each decision (far column's LATCH)
let j = 1
repeat 6
  let tl = 9.99e99
  meas tran tl when v(xb.latch_c3)=0.6 rise=$&j td=$&t_rel
  let t0 = tl - 1n
  let t1 = tl + 100n
  echo "raw t_lat $&j $&tl"
  foreach k 0 1 2 3
    let cl = 9.99e99
    let tb = tl - 20n
    meas tran cl find v(col$k) at=$&tb
    let d0o = 9.99e99
    meas tran d0o find v(out$k) at=$&t0
    let d0r = 9.99e99
    meas tran d0r find v(xb.vout0_c$k) at=$&t0
    let dd = abs(v(out$k) - v(xb.vout0_c$k) - d0o + d0r)
    let km = 9.99e99
    meas tran km max dd from=$&t0 to=$&t1
    let dv = abs(v(xb.vout0_c$k) - d0r)
    let vk = 9.99e99
    meas tran vk max dv from=$&t0 to=$&t1
    echo "raw col_dec $&j $k $&cl"
    echo "raw kick $&j $k $&km"
    echo "raw vkick $&j $k $&vk"
  end
  let amax = 9.99e99
  meas tran amax max v(xb.vdda_c3) from=$&t0 to=$&t1
  let amin = 9.99e99
  meas tran amin min v(xb.vdda_c3) from=$&t0 to=$&t1
  let smax = 9.99e99
  meas tran smax max v(xb.vss_c3) from=$&t0 to=$&t1
  let smin = 9.99e99
  meas tran smin min v(xb.vss_c3) from=$&t0 to=$&t1
  echo "raw vdda_max $&j $&amax"
  echo "raw vdda_min $&j $&amin"
  echo "raw vss_max $&j $&smax"
  echo "raw vss_min $&j $&smin"
  let j = j + 1
end
* read the four frames (VALID after CAL_DONE): dark, no light, light, no light
let td = t_done
foreach f a b c d
  let tv = 9.99e99
  meas tran tv when v(valid_a)=0.6 rise=1 td=$&td
  let ts = tv - 2.5u
  let t_s1 = 9.99e99
  meas tran t_s1 when v(xb.s1_c3)=1.0 fall=1 td=$&ts
  echo "raw t_valid $f $&tv"
  echo "raw t_s1 $f $&t_s1"
  * time S1's edge at the far column, and from the near one
  let v90 = 0.9*vdd_v
  let v10 = 0.1*vdd_v
  let v50 = 0.5*vdd_v
  let t90 = 9.99e99
  meas tran t90 when v(xb.s1_c3)=$&v90 fall=1 td=$&ts
  let t10 = 9.99e99
  meas tran t10 when v(xb.s1_c3)=$&v10 fall=1 td=$&ts
  let tn = 9.99e99
  meas tran tn when v(xb.s1_c0)=$&v50 fall=1 td=$&ts
  let tf = 9.99e99
  meas tran tf when v(xb.s1_c3)=$&v50 fall=1 td=$&ts
  echo "raw s1_t90 $f $&t90"
  echo "raw s1_t10 $f $&t10"
  echo "raw s1_near $f $&tn"
  echo "raw s1_far $f $&tf"
  foreach k 0 1 2 3
    let o = 9.99e99
    meas tran o find v(out$k) at=$&tv
    let r = 9.99e99
    meas tran r find v(xb.vout0_c$k) at=$&tv
    let cr = 9.99e99
    meas tran cr find v(col$k) at=$&t_s1
    let cs = 9.99e99
    meas tran cs find v(col$k) at=$&tv
    echo "raw out $f $k $&o"
    echo "raw vout0 $f $k $&r"
    echo "raw colr $f $k $&cr"
    echo "raw cols $f $k $&cs"
  end
  let td = tv + 50n
end
* average the supply over calibration and frames
meas tran iall avg i(vma) from=$&t_rel to=$&tv
meas tran icmp avg i(vmc) from=$&t_rel to=$&tv
let iall = iall + icmp
echo "raw i_vdda $&iall"
* read CAL_SAT of each column
foreach k 0 1 2 3
  let st = 9.99e99
  meas tran st find v(sata$k) at=$&tv
  echo "raw cal_sat $k $&st"
end
rusage time
.endc
.end
