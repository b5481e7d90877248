standin_check: stand-in of 60 against 60 columns
* set the corner: ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=3.0 vddd=1.08
.option method=gear reltol=1e-4 noinit klu
.include sg13g2_stdcell.spice
.include ../cells/pixel.spice
.include ../cells/col_sink.spice
.include ../cells/cds_caps.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/trim_dac.spice
.include ../cells/latch_pre.spice
.include ../cells/sa_latch.spice
.include ../cells/lvl_shift.spice
.include ../cells/col_bias.spice
.include ../cells/column.spice
.include rig/bank_standin.spi

* ---- part a: kit devices, m = 60 against 60 ----
* one of each kit device
.subckt kit1 dn gn dp gp c1 c2 r1
xn dn gn 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp dp gp 0 0 sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xc c1 0 cap_cmim w=9.07u l=9.07u
xcp c2 0 cparasitic c=20f
xr r1 0 0 rhigh w=0.5u l=20u b=8
.ends kit1
.subckt kit10 dn gn dp gp c1 c2 r1
x1 dn gn dp gp c1 c2 r1 kit1
x2 dn gn dp gp c1 c2 r1 kit1
x3 dn gn dp gp c1 c2 r1 kit1
x4 dn gn dp gp c1 c2 r1 kit1
x5 dn gn dp gp c1 c2 r1 kit1
x6 dn gn dp gp c1 c2 r1 kit1
x7 dn gn dp gp c1 c2 r1 kit1
x8 dn gn dp gp c1 c2 r1 kit1
x9 dn gn dp gp c1 c2 r1 kit1
x10 dn gn dp gp c1 c2 r1 kit1
.ends kit10
* 60 instances
xk1 dn1 gn1 dp1 gp1 ca1 cb1 r1 kit10
xk2 dn1 gn1 dp1 gp1 ca1 cb1 r1 kit10
xk3 dn1 gn1 dp1 gp1 ca1 cb1 r1 kit10
xk4 dn1 gn1 dp1 gp1 ca1 cb1 r1 kit10
xk5 dn1 gn1 dp1 gp1 ca1 cb1 r1 kit10
xk6 dn1 gn1 dp1 gp1 ca1 cb1 r1 kit10
* one each with m = 60
xmn dn2 gn2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=60
xmp dp2 gp2 0 0 sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u m=60
xmc ca2 0 cap_cmim w=9.07u l=9.07u m=60
xmcp cb2 0 cparasitic c=20f m=60
xmr r2 0 0 rhigh w=0.5u l=20u b=8 m=60
* bias them: nMOS 1.0 / 1.5 V, pMOS -0.8 / -1.0 V
vdn1 dn1 0 1.5
vgn1 gn1 0 dc 1.0 ac 1
vdp1 dp1 0 -1.0
vgp1 gp1 0 dc -0.8 ac 1
vca1 ca1 0 dc 0 ac 1
vcb1 cb1 0 dc 0 ac 1
vr1 r1 0 1.0
vdn2 dn2 0 1.5
vgn2 gn2 0 dc 1.0 ac 1
vdp2 dp2 0 -1.0
vgp2 gp2 0 dc -0.8 ac 1
vca2 ca2 0 dc 0 ac 1
vcb2 cb2 0 dc 0 ac 1
vr2 r2 0 1.0

* ---- part b: standin n = 60 (a) against 60 columns (b) ----
* a column with its bench loads
.subckt col1 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L
xc VDDA VDDD VSS VDDA VSS VREF VOUT0 VTRIML VTRIMH VRST pd col x out cmp VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L column
* photodiode 2 fF, line 2 pF, next stage 1 pF
cpd pd VSS 2f
ccol col VSS 2p
xcl out VSS cap_cmim w=25.8u l=25.8u
.ends col1
.subckt col10 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L
x1 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x2 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x3 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x4 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x5 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x6 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x7 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x8 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x9 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
x10 VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH D0_L D1_L D2_L D3_L D4_L D5_L col1
.ends col10

* the stand-in, loads x 60
xsa vdda_a vddd_a 0 vdda_a 0 vref_a vout0_a vtriml_a vtrimh_a vrst_a pd_a col_a x_a out_a cmp_a
+ vbn_a vbnc_a vbp_a vbpc_a s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch
+ d0_l d1_l d2_l d3_l d4_l d5_l standin n=60
cpda pd_a 0 120f
ccola col_a 0 120p
xcla out_a 0 cap_cmim w=25.8u l=25.8u m=60
* 60 columns
xb1 vdda_b vddd_b 0 vref_b vout0_b vtriml_b vtrimh_b vrst_b vbn_b vbnc_b vbp_b vbpc_b
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l col10
xb2 vdda_b vddd_b 0 vref_b vout0_b vtriml_b vtrimh_b vrst_b vbn_b vbnc_b vbp_b vbpc_b
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l col10
xb3 vdda_b vddd_b 0 vref_b vout0_b vtriml_b vtrimh_b vrst_b vbn_b vbnc_b vbp_b vbpc_b
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l col10
xb4 vdda_b vddd_b 0 vref_b vout0_b vtriml_b vtrimh_b vrst_b vbn_b vbnc_b vbp_b vbpc_b
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l col10
xb5 vdda_b vddd_b 0 vref_b vout0_b vtriml_b vtrimh_b vrst_b vbn_b vbnc_b vbp_b vbpc_b
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l col10
xb6 vdda_b vddd_b 0 vref_b vout0_b vtriml_b vtrimh_b vrst_b vbn_b vbnc_b vbp_b vbpc_b
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch d0_l d1_l d2_l d3_l d4_l d5_l col10

* supply each side: ideal, read its current
vddaa vdda_a 0 {vdd}
vddda vddd_a 0 {vddd}
vddab vdda_b 0 {vdd}
vdddb vddd_b 0 {vddd}
* references: ideal, read their charge
vrefa vref_a 0 1.5
vrefb vref_b 0 1.5
* VOUT0 1.5 V in the operating point (latch_pre balanced), 0.9 V from 150 ns
vo0a vout0_a 0 pwl(0 1.5 50n 1.5 150n 0.9)
vo0b vout0_b 0 pwl(0 1.5 50n 1.5 150n 0.9)
vtla vtriml_a 0 1.5
vtlb vtriml_b 0 1.5
vtha vtrimh_a 0 1.7
vthb vtrimh_b 0 1.7
vrsa vrst_a 0 {vdd-0.4}
vrsb vrst_b 0 {vdd-0.4}
* bias lines: copies of one col_bias, read their charge
vddbias vdda_c 0 {vdd}
xbias vdda_c 0 vbn_c vbnc_c vbp_c vbpc_c col_bias
ebna vbn_e_a 0 vbn_c 0 1
vbna vbn_e_a vbn_a 0
ebnca vbnc_e_a 0 vbnc_c 0 1
vbnca vbnc_e_a vbnc_a 0
ebpa vbp_e_a 0 vbp_c 0 1
vbpa vbp_e_a vbp_a 0
ebpca vbpc_e_a 0 vbpc_c 0 1
vbpca vbpc_e_a vbpc_a 0
ebnb vbn_e_b 0 vbn_c 0 1
vbnb vbn_e_b vbn_b 0
ebncb vbnc_e_b 0 vbnc_c 0 1
vbncb vbnc_e_b vbnc_b 0
ebpb vbp_e_b 0 vbp_c 0 1
vbpb vbp_e_b vbp_b 0
ebpcb vbpc_e_b 0 vbpc_c 0 1
vbpcb vbpc_e_b vbpc_b 0

* global lines at VDDA, 2 ns edges: phase R, then S1, S2 open, S3 closes
vs1  s1  0 pwl(0 {vdd} 300n {vdd} 302n 0)
vs1b s1b 0 pwl(0 0 300n 0 302n {vdd})
vs2  s2  0 pwl(0 {vdd} 350n {vdd} 352n 0)
vs2b s2b 0 pwl(0 0 350n 0 352n {vdd})
vs3  s3  0 pwl(0 0 400n 0 402n {vdd})
vs3b s3b 0 pwl(0 {vdd} 400n {vdd} 402n 0)
* half cell low, pixel held at reset, selected
vh   h    0 0
vhb  hb   0 {vdd}
vtx  tx   0 0
vrstb rstb 0 0
vsel sel  0 {vdd}
* two decisions (LATCH, VDDD, one cycle each)
vlat latch 0 pwl(0 0 600n 0 600.5n {vddd} 700n {vddd} 700.5n 0
+ 1100n 0 1100.5n {vddd} 1200n {vddd} 1200.5n 0)
* code 32, then 16 at 800 ns (D5 falls, D4 rises)
vd0 d0_l 0 0
vd1 d1_l 0 0
vd2 d2_l 0 0
vd3 d3_l 0 0
vd4 d4_l 0 pwl(0 0 800n 0 800.2n {vddd})
vd5 d5_l 0 pwl(0 {vddd} 800n {vddd} 800.2n 0)

.control
set num_threads=1
set norefvalue
* ---- part a ----
op
let id_n = i(vdn1)/i(vdn2)
let id_p = i(vdp1)/i(vdp2)
let ir = i(vr1)/i(vr2)
let id_n_ua = -i(vdn2)*1e6
set id_n = "$&id_n"
set id_p = "$&id_p"
set ir = "$&ir"
set id_n_ua = "$&id_n_ua"
ac lin 1 1meg 1meg
let a_cgn = real(imag(i(vgn1))/imag(i(vgn2)))
let a_cgp = real(imag(i(vgp1))/imag(i(vgp2)))
let a_cmim = real(imag(i(vca1))/imag(i(vca2)))
let a_cpar = real(imag(i(vcb1))/imag(i(vcb2)))
let a_idn = $id_n
let a_idp = $id_p
let a_ir = $ir
let cg_n_ff = abs(imag(i(vgn2)))/(2*pi*1e6)*1e15
echo "part a: 60 instances over m = 60 (1 = equal)"
echo "  sg13_hv_nmos 2u/2u drain current $&a_idn ($id_n_ua uA at m = 60), gate capacitance $&a_cgn ($&cg_n_ff fF)"
echo "  sg13_lv_pmos 1.12u/0.13u drain current $&a_idp, gate capacitance $&a_cgp"
echo "  rhigh current $&a_ir, cap_cmim $&a_cmim, cparasitic $&a_cpar"
let a_worst = 0
foreach r a_idn a_cgn a_idp a_cgp a_ir a_cmim a_cpar
  let e = abs($r - 1)
  if e > a_worst
    let a_worst = e
  end
end
let a_worst_pct = a_worst*100
echo "  worst part a difference: $&a_worst_pct %"
set a_worst_pct = "$&a_worst_pct"

* ---- part b ----
save i(vddaa) i(vddda) i(vddab) i(vdddb) i(vo0a) i(vo0b) i(vbpa) i(vbpb) i(vrefa) i(vrefb)
+ i(vtla) i(vtlb) i(vtha) i(vthb) i(vbna) i(vbnb) v(out_a) v(xb1.x1.out) v(cmp_a) v(xb1.x1.cmp)
+ v(xb6.x10.cmp) v(latch)
tran 1n 1300n
* supplies' currents, positive into the circuits
let iaa = -i(vddaa)
let iab = -i(vddab)
let ida = -i(vddda)
let idb = -i(vdddb)
* charges from the references (into the circuits)
let qo0a = integ(-i(vo0a))
let qo0b = integ(-i(vo0b))
let qbpa = integ(-i(vbpa))
let qbpb = integ(-i(vbpb))
let qrfa = integ(-i(vrefa))
let qrfb = integ(-i(vrefb))
let qtla = integ(-i(vtla))
let qtlb = integ(-i(vtlb))
let qtha = integ(-i(vtha))
let qthb = integ(-i(vthb))
let qbna = integ(-i(vbna))
let qbnb = integ(-i(vbnb))
let qaa = integ(iaa)
let qab = integ(iab)
let qda = integ(ida)
let qdb = integ(idb)
* windows: decision 1, code change, decision 2 (from 5 ns before each edge)
let w0 = vector(3)
let w1 = vector(3)
let w0[0] = 595n
let w1[0] = 795n
let w0[1] = 795n
let w1[1] = 1095n
let w0[2] = 1095n
let w1[2] = 1295n
* figures: [window][a, b]
let pk_a = vector(6)
let qv_a = vector(6)
let pk_d = vector(6)
let qv_d = vector(6)
let ko0 = vector(6)
let kbp = vector(6)
let krf = vector(6)
let ktl = vector(6)
let kth = vector(6)
let kbn = vector(6)
let same = 1
* a failed meas leaves its sentinel, 1e3, and fails the check
let valid = 1
let k = 0
repeat 3
  let t0 = w0[k]
  let t1 = w1[k]
  let tb = t0 - 45n
  let tw = t1 - t0
  let j = 2*k
  foreach s a b
    * peak and charge over the quiet level before the window
    let pk = 1e3
    let ib = 1e3
    let q0 = 1e3
    let q1 = 1e3
    meas tran pk max ia$s from=$&t0 to=$&t1
    meas tran ib avg ia$s from=$&tb to=$&t0
    meas tran q0 find qa$s at=$&t0
    meas tran q1 find qa$s at=$&t1
    if pk > 1 or ib > 1 or abs(q0) > 1 or abs(q1) > 1
      let valid = 0
    end
    let pk_a[j] = pk
    let qv_a[j] = q1 - q0 - ib*tw
    let pk = 1e3
    let ib = 1e3
    let q0 = 1e3
    let q1 = 1e3
    meas tran pk max id$s from=$&t0 to=$&t1
    meas tran ib avg id$s from=$&tb to=$&t0
    meas tran q0 find qd$s at=$&t0
    meas tran q1 find qd$s at=$&t1
    if pk > 1 or ib > 1 or abs(q0) > 1 or abs(q1) > 1
      let valid = 0
    end
    let pk_d[j] = pk
    let qv_d[j] = q1 - q0 - ib*tw
    * kicked charge: the largest excursion of the line's charge from the window's start
    foreach r o0 bp rf tl th bn
      let q0 = 1e3
      let qmax = 1e3
      let qmin = 1e3
      meas tran q0 find q$r$s at=$&t0
      let dq = q$r$s - q0
      meas tran qmax max dq from=$&t0 to=$&t1
      meas tran qmin min dq from=$&t0 to=$&t1
      if abs(q0) > 1 or abs(qmax) > 1 or abs(qmin) > 1
        let valid = 0
      end
      let kk = qmax
      if abs(qmin) > abs(qmax)
        let kk = qmin
      end
      let kt = k$r
      let kt[j] = kk
      let k$r = kt
    end
    let j = j + 1
  end
  * CMP after the window: the same decision on both sides
  let ca = 1e3
  let cb = 1e3
  let cc = 1e3
  meas tran ca find v(cmp_a) at=$&t1
  meas tran cb find v(xb1.x1.cmp) at=$&t1
  meas tran cc find v(xb6.x10.cmp) at=$&t1
  if abs(ca - cb) > 0.5 or abs(ca - cc) > 0.5 or ca > 2
    let same = 0
  end
  echo "window $&k: CMP standin $&ca V, column 1 $&cb V, column 60 $&cc V"
  let k = k + 1
end
* print and judge: agreement of standin (a) with 60 columns (b), percent of b
let worst = 0
let tol_pct = 1
echo "part b: standin n = 60 against 60 columns, windows d1 (595-795 ns), code (795-1095 ns), d2 (1095-1295 ns)"
foreach f pk_a qv_a pk_d qv_d ko0 kbp krf ktl kth kbn
  let fv = $f
  let k = 0
  repeat 3
    let va = fv[2*k]
    let vb = fv[2*k+1]
    let dpct = 0
    if abs(vb) > 0
      let dpct = (va - vb)/abs(vb)*100
    end
    echo "  $f window $&k: standin $&va, 60 columns $&vb, difference $&dpct %"
    let k = k + 1
  end
end
* judge the figures that the stand-in is for: within tol_pct, or 1 uA / 1 fC apart
let nf = 0
foreach f pk_a pk_d qv_a qv_d ko0 kbp
  let fv = $f
  * pk_a and pk_d are currents, the rest charges
  let fl = 1e-15
  if nf < 2
    let fl = 1e-6
  end
  let nf = nf + 1
  let k = 0
  repeat 3
    let vb = fv[2*k+1]
    let dv = abs(fv[2*k] - vb)
    if dv > fl
      let e = dv/abs(vb)*100
      if e > worst
        let worst = e
      end
    end
    let k = k + 1
  end
end
echo "worst part b difference: $&worst % (peaks, charges per window, VOUT0 and VBP kicks; 1 uA and 1 fC apart)"
if $a_worst_pct < 0.1 and worst < tol_pct and same > 0.5 and valid > 0.5
  echo "standin_check: PASS (part a within 0.1 %, part b within $&tol_pct %)"
else
  echo "standin_check: FAIL (part a $a_worst_pct %, part b $&worst %, same decisions $&same, every figure read $&valid)"
end
rusage time
.endc
.end
