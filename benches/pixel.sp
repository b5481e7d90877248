pixel: response per electron, faint and full light
.include ../cells/col_bias.spice
.include ../cells/col_sink.spice
.include ../cells/pixel.spice
.param iph=0
* set the reset drain level
.param vrst_drain={vdd-0.4}
* resolve the edges' charge
.option chgtol=1e-18 abstol=1e-15

* ramp supplies from 0 V
VDDA VDDA 0 PWL(0 0 0.1u 0 1.1u {vdd})
VRS VRSS 0 PWL(0 0 0.1u 0 1.1u {vrst_drain})
RRS VRSS VRSTD 1k
XCRS VRSTD 0 cap_cmim w=81.6u l=81.6u
XB VDDA 0 VBN VBNC VBP VBPC col_bias
* load the bias lines
CBN VBN 0 0.8p
CBP VBP VDDA 0.8p
CBNC VBNC 0 0.2p
CBPC VBPC VDDA 0.2p

* place the bench photodiode
XCPD PDC 0 cap_cmim w=1.16u l=1.16u
IPH PDC 0 {iph}
VQ PDC PD 0
* start PD below the barrier
.ic v(PD)=1.0
* meter the charge (fC)
FQ 0 QI VQ 1
CQ QI 0 1f
.ic v(QI)=0

* drive the controls
VTX TXS 0 PWL(0 0 2.5u 0 2.502u {vdd} 2.7u {vdd} 2.702u 0 23u 0 23.002u {vdd} 23.2u {vdd} 23.202u 0)
RTX TXS TX 1k
* hold RST on from t = 0
VRST RSTS 0 PWL(0 0 3u 0 3.002u {vdd} 20u {vdd} 20.002u 0 21u 0 21.002u {vdd})
RRST RSTS RSTB 1k
VSEL SELS 0 PWL(0 0 1.2u 0 1.202u {vdd})
RSEL SELS SEL 1k

XP VDDA VRSTD PD TX RSTB SEL COL 0 pixel
* load the column line
CCOL COL 0 2p
XS COL VBN VBNC 0 col_sink
* load with the CDS input
CIN COL X 1p
RX X XR 1k
VX XR 0 PWL(0 0 0.1u 0 1.1u 1.5)

* sweep a second sink
XSC COLC VBN VBNC 0 col_sink
VCOLC COLC 0 PWL(0 0 0.1u 0 1.1u 1.0 27u 1.0 35u 0.2 43u 1.0)

.control
set num_threads=1
let q_e = 1.602e-19
let tq = 23.2e-6 - 2.7e-6
* set the photocurrents
set iphf = 7.5e-12
set iphh = 84e-12
* run full, faint, dark
set cintv = 0
foreach k 1 2 3
  if $k = 1
    set run = full
    set ipv = $iphh
  end
  if $k = 2
    set run = faint
    set ipv = $iphf
  end
  if $k = 3
    set run = dark
    set ipv = 0
  end
  alterparam iph=$ipv
  reset
  if $k = 1
    tran 5n 43u uic
  else
    tran 5n 27u uic
  end
  let vrst = -1
  let vsig = -1
  let pd0 = -1
  let pd1 = -1
  let pd2 = -1
  let qi0 = -1
  let qi1 = -1
  let qi2 = -1
  meas tran vrst find v(COL) at=22.9u
  meas tran vsig find v(COL) at=26.0u
  meas tran pd0 find v(PD) at=2.95u
  meas tran pd1 find v(PD) at=22.95u
  meas tran pd2 find v(PD) at=23.6u
  meas tran qi0 find v(QI) at=2.95u
  meas tran qi1 find v(QI) at=22.95u
  meas tran qi2 find v(QI) at=23.6u
  if vrst < 0 or vsig < 0 or pd2 < 0
    echo "ERROR: a measurement failed in the $run run"
  end
  let cint = $cintv
  if $k < 3
    let cint = 1e-15*(qi1 - qi0)/(pd1 - pd0)
    set cintv = $&cint
  end
  * sum the charge through TX
  let qch = cint*(pd2 - pd1) - 1e-15*(qi2 - qi1)
  let sw = vrst - vsig
  set sw_{$run} = $&sw
  set qch_{$run} = $&qch
  set cint_{$run} = $&cint
  * check the charge
  let qchk = qch
  if $k < 3
    let ctot = $ipv*20e-6/(pd0 - pd1)
    let qchk = ctot*(pd2 - pd1) + $ipv*0.65e-6
  end
  let qcheck = 100*(qch - qchk)/qch
  set qcheck_{$run} = $&qcheck
  if $k = 1
    * find the sink's compliance
    let isnk = -i(VCOLC)
    let iref = 0
    meas tran iref find isnk at=27u
    let ith = 0.99*iref
    let vcomp_x = 1.5
    let vcomp_y = 1.5
    meas tran vcomp_x find v(COLC) when isnk=$&ith fall=1 td=27.1u
    meas tran vcomp_y find v(COLC) when isnk=$&ith rise=1 td=35u
    let vcomp = 1.5
    if iref > 1e-6
      let vcomp = (vcomp_x + vcomp_y)/2
    end
    set vcomp = $&vcomp
    let isink_ua = iref*1e6
    set isink_ua = $&isink_ua
    let vmin_h = 0
    let vfd_h = 0
    let vsfs_h = 0
    let vsfs_l = 0
    let vdrn_h = 0
    let vfd_s = 0
    meas tran vmin_h min v(COL) from=22.9u to=27u
    meas tran vfd_h find v(XP.FD) at=22.9u
    meas tran vsfs_h find v(XP.SFS) at=22.9u
    meas tran vsfs_l find v(XP.SFS) at=26.0u
    meas tran vdrn_h find v(VRSTD) at=22.9u
    meas tran vfd_s find v(XP.FD) at=26.0u
    set vrst_h = $&vrst
    set vsig_h = $&vsig
    set vmin_h = $&vmin_h
    set vfd_h = $&vfd_h
    set vsfs_h = $&vsfs_h
    set vsfs_l = $&vsfs_l
    set vdrn_h = $&vdrn_h
    set vfd_s = $&vfd_s
    set pd2_h = $&pd2
  end
end
* compute the figures
let qt_f = $qch_faint - $qch_dark
let qt_h = $qch_full - $qch_dark
let gain_faint = ($sw_faint - $sw_dark)/(qt_f/q_e)*1e6
let gain_full = ($sw_full - $sw_dark)/(qt_h/q_e)*1e6
let ratio = gain_faint/gain_full
let transfer_faint = qt_f/($iphf*tq)
let transfer_full = qt_h/($iphh*tq)
let qfaint_e = qt_f/q_e
let qfull_e = qt_h/q_e
let qdark_e = $qch_dark/q_e
let cint_ff = $cint_full*1e15
let qcheck_faint_pct = $qcheck_faint
let qcheck_full_pct = $qcheck_full
let col_dark_v = $vrst_h
let swing_mv = $sw_full*1e3
let faint_mv = $sw_faint*1e3
let dark_mv = $sw_dark*1e3
let sink_margin_v = $vmin_h - $vcomp
let vcomp_v = $vcomp
let fd_v = $vfd_h
let fd_vrst_mv = ($vfd_h - $vdrn_h)*1e3
* read FD after the transfer
let fd_sig_v = $vfd_s
let fd_over_pd_v = $vfd_s - $pd2_h
let isink_ua = $isink_ua
let sf_vgs_v = $vfd_h - $vsfs_h
let sel_vds_mv = ($vsfs_h - $vrst_h)*1e3
let sel_vds_low_mv = ($vsfs_l - $vsig_h)*1e3
echo "gain_faint = $&gain_faint"
echo "gain_full = $&gain_full"
echo "ratio = $&ratio"
echo "transfer_faint = $&transfer_faint"
echo "transfer_full = $&transfer_full"
echo "qfaint_e = $&qfaint_e"
echo "qfull_e = $&qfull_e"
echo "qdark_e = $&qdark_e"
echo "cint_ff = $&cint_ff"
echo "qcheck_faint_pct = $&qcheck_faint_pct"
echo "qcheck_full_pct = $&qcheck_full_pct"
echo "col_dark_v = $&col_dark_v"
echo "swing_mv = $&swing_mv"
echo "faint_mv = $&faint_mv"
echo "dark_mv = $&dark_mv"
echo "sink_margin_v = $&sink_margin_v"
echo "vcomp_v = $&vcomp_v"
echo "isink_ua = $&isink_ua"
echo "fd_v = $&fd_v"
echo "fd_vrst_mv = $&fd_vrst_mv"
echo "fd_sig_v = $&fd_sig_v"
echo "fd_over_pd_v = $&fd_over_pd_v"
echo "sf_vgs_v = $&sf_vgs_v"
echo "sel_vds_mv = $&sel_vds_mv"
echo "sel_vds_low_mv = $&sel_vds_low_mv"
.endc
.end
