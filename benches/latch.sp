sa_latch bench: input offset of one mismatch sample, alone and behind latch_pre; decision time at 1 mV
* Two comparators of one mismatch sample side by side, each searched on its own input:
*   (1) the sa_latch alone, on its own col_bias copy (its VBP kick reaches nothing of (2));
*   (2) the comparator as the column wires it: latch_pre in front of a second sa_latch, both on
*       one col_bias's VBP, as the OTA's folded sources share it in the column.
* comp_offset_mv: the input offset of (2), found by the same search on its own input.
* Each VBP carries 0.5 pF of cap_cmim for its other loads in the column (the OTA's two 36u/2u PU
* arrays, 0.23 pF each by .op at tt, and 40 fF of wire; an estimate). INN at 0.9 V (VOUT0)
* through 1 kOhm, INP from a source through 1 kOhm; CLK from a kit sg13g2_buf_1 on VDDD fed
* through 1 kOhm with 1 ns edges; CMP loaded by a kit sg13g2_buf_1 (the controller's input flop).
* Timing as in the column's search: one decision every 10 clock cycles of 100 ns; CLK high for
* one cycle (800-900 ns of each 1 us); the input steps 100 ns after CLK falls, 800 ns before the
* next clock (the trial bit, 7 cycles of settling, then the latch clock). One decision at +16 mV
* first, from the operating point: the search starts from a decision, as in the column.
* Offset: a binary search over 10 decisions inside one transient: 100 ns after each falling edge
* the deck reads CMP (held by the SR latch) and moves INP (stop / alter / resume), from +-16 mV
* down to a 31 uV interval. offset_mv = INP - INN at the trip point (CMP = 1 above).
* Then decision_ns: CLK rise (VDDD/2) to CMP (VDDD/2), worse of the two directions, at trip +1 mV
* and at trip -1 mV, the first against the search's last decision so that CMP flips at both
* (comparator (1)).
* vbp_kick_mv: peak-to-peak of (2)'s VBP over the last decision (the column's VBP as latch_pre and
* the latch load it). idd_*: VDDA current of (1) alone (its col_bias excluded).
.include ../cells/sa_latch.spice
.include ../cells/col_bias.spice
.include ../cells/latch_pre.spice

* (1) on its own VDDA source (va) so that its current is read alone; the biases and (2) on vab
va vdda 0 {vdd}
vab vddab 0 {vdd}
vd vddd 0 {vddd}
* (1): its own col_bias; VBP's other loads as a cap (estimate)
xbias1 vddab 0 vbn1 vbnc1 vbp1 vbpc1 col_bias
xcvbp1 vbp1 0 cap_cmim w=18.3u l=18.3u
* inputs through 1 kOhm; INP starts at +16 mV (first warm-up decision)
vinn inns 0 0.9
rinn inns inn 1k
vinp inps 0 0.916
rinp inps inp 1k
* clock: kit buffer on VDDD, high 800-900 ns of every 1 us
vclk clks 0 pulse(0 {vddd} 800n 1n 1n 99n 1u)
rclk clks clka 1k
xcb clk clka vddd 0 sg13g2_buf_1
xl vdda vddd 0 inp inn clk vbp1 cmp sa_latch
xld cmpo cmp vddd 0 sg13g2_buf_1
* (2) the comparator as in the column: latch_pre, then sa_latch, on the column's VBP
xbias vddab 0 vbn vbnc vbp vbpc col_bias
xcvbp vbp 0 cap_cmim w=18.3u l=18.3u
vinn2 inn2s 0 0.9
rinn2 inn2s inn2 1k
vinp2 inp2s 0 0.916
rinp2 inp2s inp2 1k
xpre2 vddab 0 inp2 inn2 lp2 ln2 vbp latch_pre
xl2 vddab vddd 0 lp2 ln2 clk vbp cmp2 sa_latch
xld2 cmpo2 cmp2 vddd 0 sg13g2_buf_1

* KLU; the largest step 5 ns: the reset phases are quiet, and the clock's edges are breakpoints
.option klu
.control
set num_threads=1
save v(cmp) v(cmp2) v(clk) v(vddd) v(vbp) i(va)
* decisions k = 0..12 at 0.8 + k us; a stop 100 ns after each falling edge, at 1.0 + k us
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
* ---- decision 0 at +16 mV (warm-up) ----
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
* ---- binary search, decisions 1 .. ns ----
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
    * the first decision-time step goes against the last decision, so CMP flips at both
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
* ---- decisions ns+1 and ns+2 at trip +-1 mV, the first against the last search decision ----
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
* ---- figures ----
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
* a wrong decision at +16 or +-1 mV, or a trip at the end of the range, is a failure
if bad > 0
  let decision_ns = 1e3
end
let offset_mv = trip*1e3
if abs(trip) > 15.9m
  let offset_mv = 1e3*trip/abs(trip)
end
* (2)'s VBP over the last decision, from 50 ns before its clock to 150 ns after
let tk0 = 0.8u + (nd-1)*1u - 50n
let tk1 = tk0 + 200n
meas tran vbp_max max v(vbp) from=$&tk0 to=$&tk1
meas tran vbp_min min v(vbp) from=$&tk0 to=$&tk1
let vbp_kick_mv = (vbp_max - vbp_min)*1e3
* (1)'s supply current: idle (the reset phase before the last clock) and while evaluating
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
