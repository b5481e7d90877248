sa_latch bench: input offset of one mismatch sample, alone and behind latch_pre; decision time at 1 mV
* Two comparators of one mismatch sample side by side: (1) the sa_latch alone, as below; (2) the
* comparator as the column wires it, latch_pre in front of a second sa_latch whose VBP is
* the column's VBP (the latch buffers it inside). Both are searched at once.
* comp_offset_mv: the comparator's (2) input offset, found by the same search on its own input.
* One sa_latch as in the column: VBP from the column's col_bias (the bias contract's VBP), its
* other VBP loads in the column estimated as 0.5 pF (the OTA's two 36u/2u PU arrays, 0.23 pF
* each by .op at tt, and 40 fF of wire), INN at 0.9 V (VOUT0) through 1 kOhm, INP from a
* source through 1 kOhm, CLK from a kit sg13g2_buf_1 on VDDD fed through 1 kOhm with 1 ns edges, CMP loaded by a kit sg13g2_buf_1
* (the controller's input flop).
* Clock: 200 ns period, high (evaluate) 100 ns, as LATCH in the controller (one cycle high,
* reset before and after). Offset: a binary search over 12 clock cycles inside one transient:
* in each reset phase the deck reads CMP (held by the SR latch) and moves INP (stop / alter /
* resume), from +-16 mV down to 8 uV. offset_mv = INP - INN at the trip point (CMP = 1 above).
* Then decision_ns: CLK rise (VDDD/2) to CMP (VDDD/2), worse of the two directions, at trip +1 mV
* after a decision at trip -10 mV, and at trip -1 mV after one at trip +10 mV.
* vbp_kick_mv: peak-to-peak of VBP over the last two cycles (the latch's tail switching as the
* column's other VBP loads see it).
.include ../cells/sa_latch.spice
.include ../cells/col_bias.spice
.include ../cells/latch_pre.spice

* the latch on its own VDDA source (va) so that its current is read alone; col_bias on vab
va vdda 0 {vdd}
vab vddab 0 {vdd}
vd vddd 0 {vddd}
* bias: the column's col_bias; VBP's other loads (OTA folded sources, wire) as a cap (estimate)
xbias vddab 0 vbn vbnc vbp vbpc col_bias
cvbp vbp 0 0.5p
* inputs through 1 kOhm
vinn inns 0 0.9
rinn inns inn 1k
vinp inps 0 0.9
rinp inps inp 1k
* clock: kit buffer on VDDD
vclk clks 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rclk clks clka 1k
xcb clk clka vddd 0 sg13g2_buf_1
xl vdda vddd 0 inp inn clk vbp cmp sa_latch
xld cmpo cmp vddd 0 sg13g2_buf_1
* (2) the comparator as in the column: latch_pre, then sa_latch on VBP
vinn2 inn2s 0 0.9
rinn2 inn2s inn2 1k
vinp2 inp2s 0 0.9
rinp2 inp2s inp2 1k
xpre2 vddab 0 inp2 inn2 lp2 ln2 vbp latch_pre
xl2 vddab vddd 0 lp2 ln2 clk vbp cmp2 sa_latch
xld2 cmpo2 cmp2 vddd 0 sg13g2_buf_1

* KLU, and a 1 ns largest step (the 0.1 ns print step alone held every step to 0.1 ns): at tt,
* nominal and samples 1-2, offsets equal within one search step (7.8 uV), decision 0.23-0.27 ns
* shorter, at 0.4 of the CPU time (doc/design-notes.md, CI cost)
.option klu
.control
set num_threads=1
save v(cmp) v(cmp2) v(clk) v(vddd) v(inp) v(vbp) i(va)
* stops in the reset phase of each cycle, 150 ns after the rising edge
let k = 0
repeat 15
  let tstop = 250n + k*200n
  stop when time = $&tstop
  let k = k + 1
end
let lo = -16m
let hi = 16m
let mid = 0
let lo2 = -16m
let hi2 = 16m
let mid2 = 0
let bad = 0
tran 0.1n 3.3u 0 1n
* ---- binary search, cycles 0..11 ----
let k = 0
repeat 12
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
  if k < 12
    let vnew = 0.9 + mid
  else
    let vnew = 0.9 + mid - 10m
  end
  alter vinp dc = $&vnew
  let vnew2 = 0.9 + mid2
  alter vinp2 dc = $&vnew2
  resume
end
let trip = mid
let trip2 = mid2
* ---- cycle 12 decided at trip -10 mV; cycle 13 at trip +1 mV ----
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
if c > 0.5
  let bad = bad + 1
end
let vnew = 0.9 + trip + 1m
alter vinp dc = $&vnew
resume
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
if c < 0.5
  let bad = bad + 1
end
let vnew = 0.9 + trip + 10m
alter vinp dc = $&vnew
resume
* ---- cycle 14 at trip +10 mV; cycle 15 at trip -1 mV ----
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
if c < 0.5
  let bad = bad + 1
end
let vnew = 0.9 + trip - 1m
alter vinp dc = $&vnew
resume
let c = v(cmp)[length(v(cmp))-1]/v(vddd)[length(v(vddd))-1]
if c > 0.5
  let bad = bad + 1
end
* ---- figures ----
let vh = v(vddd)[0]/2
let t13 = 100n + 13*200n - 5n
let t15 = 100n + 15*200n - 5n
let t_ck_r = -1
let t_cmp_r = -1
let t_ck_f = -1
let t_cmp_f = -1
meas tran t_ck_r when v(clk)=$&vh rise=1 td=$&t13
meas tran t_cmp_r when v(cmp)=$&vh rise=1 td=$&t13
meas tran t_ck_f when v(clk)=$&vh rise=1 td=$&t15
meas tran t_cmp_f when v(cmp)=$&vh fall=1 td=$&t15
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
* a wrong decision at +-1 mV or +-10 mV, or a trip at the end of the range, is a failure
if bad > 0
  let decision_ns = 1e3
end
let offset_mv = trip*1e3
if abs(trip) > 15.9m
  let offset_mv = 1e3*trip/abs(trip)
end
* VBP disturbance by the latch's tail switching: peak-to-peak over the last two cycles
meas tran vbp_max max v(vbp) from=2.9u to=3.3u
meas tran vbp_min min v(vbp) from=2.9u to=3.3u
let vbp_kick_mv = (vbp_max - vbp_min)*1e3
* latch supply current (col_bias excluded): idle (reset phase) and while evaluating
meas tran i_idle avg i(va) from=3.02u to=3.09u
meas tran i_eval avg i(va) from=3.11u to=3.19u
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
