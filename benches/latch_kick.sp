latch_kick: latch_pre and sa_latch on the CDS loop in phase A: kickback onto OUT, decisions at +-1 mV
* The comparator as wired in the column (latch_pre between (OUT, VOUT0) and the StrongARM): its
* INP is OUT of the real CDS stage in phase A, built from the cells as in benches/loop.sp (col_bias,
* cds_ota, cds_caps, cds_sw with S3 closed and S1, S2 open, trim_dac at mid code 100000 with the
* half cell at VTRIML, 1 pF next stage and the column wire on OUT); INN is VOUT0 from 0.9 V through
* 1 kOhm with 10 pF of cap_cmim on chip; VREF, VTRIML, VTRIMH likewise. The column line is driven
* through 1 kOhm with its 2 pF.
* DC level: X floats in phase A; a 1 GOhm resistor from OUT - VSH to X sets its DC level (in the
* 2.35 us transient X holds its charge as in phase A). VSH is set in
* .control from an operating point so that OUT - VOUT0 = +1 mV before the first clock.
* Residual: small bench charge steps through Cin (the column source steps by +-0.5 mV, 1 ns edge):
*   +1 mV -> clock at 300 ns; step to -1 mV at 500 ns -> clock at 1200 ns (7 cycles later);
*   step back to +1 mV at 1400 ns -> clock at 2100 ns. CMP must read 1, 0, 1.
* Clock: LATCH_L from a source through 1 kOhm with 1 ns edges into a kit sg13g2_buf_1 on VDDD (the
* controller's drive), high for one 100 ns cycle (evaluate), low (reset) otherwise; CMP loaded by a
* kit sg13g2_buf_1 (the controller's input flop).
* Figures:
*   kick_mv        largest |d(OUT - VOUT0)| during an evaluation (CLK high), against its value
*                  1 ns before the clock's rising edge; worst of the three evaluations
*   kick_reset_mv  the same over the 100 ns after the falling (reset) edge
*   decide_ok      1 when CMP reads 1, 0, 1 at +1, -1, +1 mV (residuals measured before each clock)
*   decision_ns    CLK rise (VDDD/2) to CMP crossing VDDD/2, worse of the two flips (1e3 if none)
*   resid1_mv .. resid3_mv  OUT - VOUT0 1 ns before each clock
*   ipre_ua        VDDA current of latch_pre (its own supply source), averaged over a reset phase
*   node_min_v     lowest voltage of any comparator node (latch_pre's outputs and inner nodes, every
*                  node of sa_latch that swings) from 50 ns before the first clock to the end:
*                  three evaluations and their resets (RT-1: n+ junctions beside the pixel array)
*   node_over_v    highest voltage of any of those nodes minus VDDA
*                  The lines "lowest node" and "highest node" name the node that sets each.
* The StrongARM takes the shared VBP as the column wires it (its tail sits behind its own VBP
* buffer inside sa_latch).
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include ../cells/trim_dac.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* latch_pre on its own copy of VDDA so that its current can be read
Vdpre vddpre 0 {vdd}
* bias from the project's col_bias
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
* references through 1 kOhm, 10 pF of cap_cmim on chip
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
* switch controls of phase A through 1 kOhm (level-shifter outputs): S1, S2 open, S3 closed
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
* trim code 100000 (D5 = 1), half cell at VTRIML (phase A)
Vdhi dhis 0 {vdd}
Rdhi dhis dhi 1k
Vdlo dlos 0 0
Rdlo dlos dlo 1k
* column: bench source through 1 kOhm and the 2 pF line; the residual steps (+0.5 mV lowers OUT
* by 2 mV: OUT = VOUT0 - 4 dVcol)
Vcol cols 0 PWL(0 1.7 500n 1.7 501n 1.7005 1400n 1.7005 1401n 1.7)
Rcol cols col 1k
Ccol col 0 2p
* the CDS stage in phase A
XO   vdda 0 vref x out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
XDAC x vtriml vtrimh dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dlo dlo dhi vdda 0 trim_dac
Cnext out 0 1p                        $ next stage (1 pF)
XCwout out 0 cparasitic c=20f         $ OUT wire (estimate, as in cells/column.spice)
XCwx   x 0 cparasitic c=10f           $ X wire (estimate)
* DC level of OUT in phase A (X floats there): 1 GOhm from OUT - VSH to X. With X's ~1.6 pF its
* time constant is 1.6 ms: a 2 mV step at OUT moves X by ~3 uV over the run. (A 1 TH inductor as
* in benches/loop.sp stalled the transient's first step at random; 1 TOhm left X's operating point
* to the solver's current tolerance, and X drifted 0.4 mV/us at OUT.)
Vsh  out outs -0.6
Rfb  outs x 1G
* the comparator: preamplifier, then the StrongARM
XPRE vddpre 0 out vout0 pp pn vbp latch_pre
XLAT vdda vddd 0 pp pn clk vbp cmp sa_latch
XCwpp pp 0 cparasitic c=5f            $ latch_pre to sa_latch wires (estimate, ~25 um)
XCwpn pn 0 cparasitic c=5f
* clock: kit buffer on VDDD, fed through 1 kOhm with 1 ns edges; high 300-400, 1200-1300, 2100-2200 ns
Vclk clks 0 PWL(0 0 299.5n 0 300.5n {vddd} 399.5n {vddd} 400.5n 0
+ 1199.5n 0 1200.5n {vddd} 1299.5n {vddd} 1300.5n 0 2099.5n 0 2100.5n {vddd} 2199.5n {vddd} 2200.5n 0)
Rclk clks clka 1k
XCB  clk clka vddd 0 sg13g2_buf_1
XCWc clk 0 cparasitic c=5f
XLD  cmpo cmp vddd 0 sg13g2_buf_1
* stated start: the SR latch holds CMP = 0 (its operating point is otherwise the balanced,
* metastable one), so every one of the three decisions is a flip
.ic v(xlat.qp)=0 v(xlat.qn)={vdd}

.control
set num_threads=1
* ---- VSH so that OUT - VOUT0 = +1 mV at the operating point (twice: the OTA's gain is finite) ----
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
* ---- three evaluations ----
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
  * CMP held by the SR latch through the reset phase: read 50 ns after the falling edge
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
* ---- decision times of the two flips (1 -> 0 at the second clock, 0 -> 1 at the third) ----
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
* ---- latch_pre supply current, in a reset phase before the first clock ----
meas tran ipre avg i(vdpre) from=200n to=290n
let ipre_ua = -ipre*1e6
* ---- extremes of the comparator's nodes over the three evaluations and resets (RT-1) ----
let nmin = 1e3
let nmax = -1e3
set minnode = none
set maxnode = none
foreach nd pp pn xpre.s xpre.d1 xpre.d2 xpre.vc xlat.dp xlat.dn xlat.tail xlat.ts xlat.outp xlat.outn xlat.sb xlat.rb xlat.qp xlat.qn xlat.qp_m xlat.qn_m xlat.clki xlat.cka xlat.ckb xlat.cke xlat.ckd xlat.ckr xlat.ckm xlat.ckt xlat.kxb xlat.kx xlat.vbl xlat.nl cmp
  * a measure that fails leaves the worst value (the rows then fail)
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
