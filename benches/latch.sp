latch: StrongARM offset and decision time
.include ../cells/sa_latch.spice
.include ../cells/col_bias.spice
.include ../cells/latch_pre.spice

* supply (1) alone
va vdda 0 {vdd}
vab vddab 0 {vdd}
vd vddd 0 {vddd}
* bias (1) and load its VBP
xbias1 vddab 0 vbn1 vbnc1 vbp1 vbpc1 col_bias
xcvbp1 vbp1 0 cap_cmim w=18.3u l=18.3u
* drive the inputs
vinn inns 0 0.9
rinn inns inn 1k
vinp inps 0 0.916
rinp inps inp 1k
* clock through a kit buffer
vclk clks 0 pulse(0 {vddd} 800n 1n 1n 99n 1u)
rclk clks clka 1k
xcb clk clka vddd 0 sg13g2_buf_1
xl vdda vddd 0 inp inn clk vbp1 cmp sa_latch
xld cmpo cmp vddd 0 sg13g2_buf_1
* build (2) as the column
xbias vddab 0 vbn vbnc vbp vbpc col_bias
xcvbp vbp 0 cap_cmim w=18.3u l=18.3u
vinn2 inn2s 0 0.9
rinn2 inn2s inn2 1k
vinp2 inp2s 0 0.916
rinp2 inp2s inp2 1k
xpre2 vddab 0 inp2 inn2 lp2 ln2 vbp latch_pre
xl2 vddab vddd 0 lp2 ln2 clk vbp cmp2 sa_latch
xld2 cmpo2 cmp2 vddd 0 sg13g2_buf_1

* solve with KLU
.option klu
.control
set num_threads=1
save v(cmp) v(cmp2) v(clk) v(vddd) v(vbp) i(va)
* stop after each decision
let nw = 1
let ns = 10
let nd = nw + ns + 2
let k = 0
repeat $&nd
  let tstop = 1u + k*1u
  stop when time = $&tstop
  let k = k + 1
end
let tend = nd*1u
let lo = -16m
let hi = 16m
let mid = 0
let lo2 = -16m
let hi2 = 16m
let mid2 = 0
let bad = 0
tran 0.1n $&tend 0 5n
* check the warm-up decision
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
let c2 = v(cmp2)[length(v(cmp2))-1]/v(vddd)[length(v(vddd))-1]
if c < 0.5
  let bad = bad + 1
end
if c2 < 0.5
  let bad = bad + 1
end
alter vinp dc = 0.9
alter vinp2 dc = 0.9
resume
* search the trip point
let k = 0
repeat $&ns
  let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
  if c > 0.5
    let hi = mid
  else
    let lo = mid
  end
  let mid = (lo+hi)/2
  let c2 = v(cmp2)[length(v(cmp2))-1]/v(vddd)[length(v(vddd))-1]
  if c2 > 0.5
    let hi2 = mid2
  else
    let lo2 = mid2
  end
  let mid2 = (lo2+hi2)/2
  let k = k + 1
  if k < ns
    let vnew = 0.9 + mid
  else
    * step against the last decision
    if c > 0.5
      let first = -1m
    else
      let first = 1m
    end
    let vnew = 0.9 + mid + first
  end
  alter vinp dc = $&vnew
  let vnew2 = 0.9 + mid2
  alter vinp2 dc = $&vnew2
  resume
end
let trip = mid
let trip2 = mid2
* decide at trip +-1 mV
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
if first > 0
  if c < 0.5
    let bad = bad + 1
  end
else
  if c > 0.5
    let bad = bad + 1
  end
end
let vnew = 0.9 + trip - first
alter vinp dc = $&vnew
resume
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
if first > 0
  if c > 0.5
    let bad = bad + 1
  end
else
  if c < 0.5
    let bad = bad + 1
  end
end
* time the decisions
let vh = v(vddd)[0]/2
let kr = nw + ns
let kf = nw + ns + 1
if first < 0
  let kf = nw + ns
  let kr = nw + ns + 1
end
let tr0 = 0.8u + kr*1u - 5n
let tf0 = 0.8u + kf*1u - 5n
let t_ck_r = -1
let t_cmp_r = -1
let t_ck_f = -1
let t_cmp_f = -1
meas tran t_ck_r when v(clk)=$&vh rise=1 td=$&tr0
meas tran t_cmp_r when v(cmp)=$&vh rise=1 td=$&tr0
meas tran t_ck_f when v(clk)=$&vh rise=1 td=$&tf0
meas tran t_cmp_f when v(cmp)=$&vh fall=1 td=$&tf0
let dec_r = (t_cmp_r - t_ck_r)*1e9
let dec_f = (t_cmp_f - t_ck_f)*1e9
let decision_ns = dec_r
if dec_f > dec_r
  let decision_ns = dec_f
end
if t_cmp_r < 0
  let decision_ns = 1e3
end
if t_cmp_f < 0
  let decision_ns = 1e3
end
* fail wrong decisions
if bad > 0
  let decision_ns = 1e3
end
let offset_mv = trip*1e3
if abs(trip) > 15.9m
  let offset_mv = 1e3*trip/abs(trip)
end
* measure (2)'s VBP kick
let tk0 = 0.8u + (nd-1)*1u - 50n
let tk1 = tk0 + 200n
meas tran vbp_max max v(vbp) from=$&tk0 to=$&tk1
meas tran vbp_min min v(vbp) from=$&tk0 to=$&tk1
let vbp_kick_mv = (vbp_max - vbp_min)*1e3
* average (1)'s supply current
let ti0 = 0.8u + (nd-1)*1u - 500n
let ti1 = ti0 + 480n
let te0 = ti1 + 30n
let te1 = te0 + 80n
meas tran i_idle avg i(va) from=$&ti0 to=$&ti1
meas tran i_eval avg i(va) from=$&te0 to=$&te1
let idd_idle_ua = -i_idle*1e6
let idd_eval_ua = -i_eval*1e6
echo "rise_ns = $&dec_r"
echo "fall_ns = $&dec_f"
echo "wrong_decisions = $&bad"
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_eval_ua = $&idd_eval_ua"
echo "vbp_kick_mv = $&vbp_kick_mv"
echo "decision_ns = $&decision_ns"
echo "offset_mv = $&offset_mv"
let comp_offset_mv = trip2*1e3
if abs(trip2) > 15.9m
  let comp_offset_mv = 1e3*trip2/abs(trip2)
end
echo "comp_offset_mv = $&comp_offset_mv"
.endc
.end
