latch_kick: comparator kickback onto OUT
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* supply latch_pre alone
Vdpre vddpre 0 {vdd}
* bias from col_bias
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
* drive the references
Vref  vrefs 0 1.5
Rref  vrefs vref 1k
XCref vref 0 cap_cmim w=81.6u l=81.6u
Vo0   vo0s 0 0.9
Ro0   vo0s vout0 1k
XCo0  vout0 0 cap_cmim w=81.6u l=81.6u
Vtl   vtls 0 1.5
Rtl   vtls vtriml 1k
XCtl  vtriml 0 cap_cmim w=81.6u l=81.6u
Vth   vths 0 1.7
Rth   vths vtrimh 1k
XCth  vtrimh 0 cap_cmim w=81.6u l=81.6u
* hold phase A
Vs1  s1s 0 0
Rs1  s1s s1 1k
Vs1b s1bs 0 {vdd}
Rs1b s1bs s1b 1k
Vs2  s2s 0 0
Rs2  s2s s2 1k
Vs2b s2bs 0 {vdd}
Rs2b s2bs s2b 1k
Vs3  s3s 0 {vdd}
Rs3  s3s s3 1k
Vs3b s3bs 0 0
Rs3b s3bs s3b 1k
* hold mid code
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k
Vdlo dlos 0 0
Rdlo dlos dlo 1k
* step the residual
Vcol cols 0 PWL(0 1.7 500n 1.7 501n 1.7005 1400n 1.7005 1401n 1.7)
Rcol cols col 1k
Ccol col 0 2p
* place the CDS stage
XO   vdda 0 vref x out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo dlo dhi vdda 0 trim_dac
Cnext out 0 1p                        $ next stage (1 pF)
XCwout out 0 cparasitic c=20f         $ OUT wire (estimate, as in cells/column.spice)
XCwx   x 0 cparasitic c=10f           $ X wire (estimate)
* set OUT's DC level (1 GOhm)
Vsh  out outs -0.6
Rfb  outs x 1G
* place the comparator
XPRE vddpre 0 out vout0 pp pn vbp latch_pre
XLAT vdda vddd 0 pp pn clk vbp cmp sa_latch
XCwpp pp 0 cparasitic c=5f            $ latch_pre to sa_latch wires (estimate, ~25 um)
XCwpn pn 0 cparasitic c=5f
* clock three decisions
Vclk clks 0 PWL(0 0 299.5n 0 300.5n {vddd} 399.5n {vddd} 400.5n 0
+ 1199.5n 0 1200.5n {vddd} 1299.5n {vddd} 1300.5n 0 2099.5n 0 2100.5n {vddd} 2199.5n {vddd} 2200.5n 0)
Rclk clks clka 1k
XCB  clk clka vddd 0 sg13g2_buf_1
XCWc clk 0 cparasitic c=5f
XLD  cmpo cmp vddd 0 sg13g2_buf_1
* start CMP at 0
.ic v(xlat.qp)=0 v(xlat.qn)={vdd}

.control
set num_threads=1
* set the residual to +1 mV
op
let vshn = -0.6 - (v(out) - v(vout0)) + 1m
set vsh1 = "$&vshn"
alter vsh dc = $&vshn
op
let vshn = $vsh1 - (v(out) - v(vout0)) + 1m
alter vsh dc = $&vshn
save v(out) v(vout0) v(clk) v(vddd) i(vdpre) v(vdda)
save v(pp) v(pn) v(xpre.s) v(xpre.d1) v(xpre.d2) v(xpre.vc) v(xlat.dp) v(xlat.dn)
save v(xlat.tail) v(xlat.ts) v(xlat.outp) v(xlat.outn) v(xlat.sb) v(xlat.rb) v(xlat.qp) v(xlat.qn)
save v(xlat.qp_m) v(xlat.qn_m) v(xlat.clki) v(xlat.cka) v(xlat.ckb) v(xlat.cke) v(xlat.ckd) v(xlat.ckr)
save v(xlat.ckm) v(xlat.ckt) v(xlat.kxb) v(xlat.kx) v(xlat.vbl) v(xlat.nl) v(cmp)
tran 0.1n 2350n
let vh = v(vddd)[0]/2
let d = v(out) - v(vout0)
* measure the kick
let kick = 0
let kickr = 0
let tclk = vector(3)
let tclk[0] = 300n
let tclk[1] = 1200n
let tclk[2] = 2100n
let res = vector(3)
let cmpv = vector(3)
let k = 0
repeat 3
  let t0 = tclk[k] - 1n
  let t1 = tclk[k] + 100n
  let t2 = tclk[k] + 200n
  meas tran d0 find d at=$&t0
  let res[k] = d0
  let dd = abs(d - d0)
  let km = 0
  meas tran km max dd from=$&t0 to=$&t1
  if km > kick
    let kick = km
  end
  let kr = 0
  meas tran kr max dd from=$&t1 to=$&t2
  if kr > kickr
    let kickr = kr
  end
  * read CMP in the reset
  let t3 = tclk[k] + 150n
  meas tran cv find v(cmp) at=$&t3
  let cmpv[k] = cv/(2*vh)
  let k = k + 1
end
let decide_ok = 0
if cmpv[0] > 0.5
  if cmpv[1] < 0.5
    if cmpv[2] > 0.5
      let decide_ok = 1
    end
  end
end
if res[0] < 0.5m
  let decide_ok = 0
end
if res[1] > -0.5m
  let decide_ok = 0
end
if res[2] < 0.5m
  let decide_ok = 0
end
* time the two flips
let tck2 = -1
let tcm2 = -1
let tck3 = -1
let tcm3 = -1
meas tran tck2 when v(clk)=$&vh rise=1 td=1150n
meas tran tcm2 when v(cmp)=$&vh fall=1 td=1150n
meas tran tck3 when v(clk)=$&vh rise=1 td=2050n
meas tran tcm3 when v(cmp)=$&vh rise=1 td=2050n
let dec2 = (tcm2 - tck2)*1e9
let dec3 = (tcm3 - tck3)*1e9
let decision_ns = dec2
if dec3 > dec2
  let decision_ns = dec3
end
if tcm2 < tck2
  let decision_ns = 1e3
end
if tcm3 < tck3
  let decision_ns = 1e3
end
if decide_ok < 0.5
  let decision_ns = 1e3
end
* average latch_pre's current
meas tran ipre avg i(vdpre) from=200n to=290n
let ipre_ua = -ipre*1e6
* find the nodes' extremes (RT-1)
let nmin = 1e3
let nmax = -1e3
set minnode = none
set maxnode = none
foreach nd pp pn xpre.s xpre.d1 xpre.d2 xpre.vc xlat.dp xlat.dn xlat.tail xlat.ts xlat.outp xlat.outn xlat.sb xlat.rb xlat.qp xlat.qn xlat.qp_m xlat.qn_m xlat.clki xlat.cka xlat.ckb xlat.cke xlat.ckd xlat.ckr xlat.ckm xlat.ckt xlat.kxb xlat.kx xlat.vbl xlat.nl cmp
  * default to the worst value
  let mn = -1e3
  let mx = 1e3
  meas tran mn min v($nd) from=250n to=2350n
  meas tran mx max v($nd) from=250n to=2350n
  echo "node $nd: lowest $&mn V, highest $&mx V"
  if mn < nmin
    let nmin = mn
    set minnode = $nd
  end
  if mx > nmax
    let nmax = mx
    set maxnode = $nd
  end
end
let node_min_v = nmin
let node_over_v = nmax - v(vdda)[0]
echo "lowest node: $minnode"
echo "highest node: $maxnode"
let kick_mv = kick*1e3
let kick_reset_mv = kickr*1e3
let resid1_mv = res[0]*1e3
let resid2_mv = res[1]*1e3
let resid3_mv = res[2]*1e3
echo "resid1_mv = $&resid1_mv"
echo "resid2_mv = $&resid2_mv"
echo "resid3_mv = $&resid3_mv"
let cmp1 = cmpv[0]
let cmp2 = cmpv[1]
let cmp3 = cmpv[2]
echo "cmp_reads = $&cmp1 $&cmp2 $&cmp3"
echo "kick_reset_mv = $&kick_reset_mv"
echo "ipre_ua = $&ipre_ua"
echo "kick_mv = $&kick_mv"
echo "decide_ok = $&decide_ok"
echo "decision_ns = $&decision_ns"
echo "node_min_v = $&node_min_v"
echo "node_over_v = $&node_over_v"
.endc
.end
