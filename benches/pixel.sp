pixel: response per unit photocharge, faint against full light, with the column sink and bias
* The pixel drives a 2 pF column line loaded by the col_sink (biased by col_bias) and the CDS
* input capacitor (1 pF to a 1.5 V node through 1 kOhm). The photodiode is a bench element on
* PD: a capacitor CPD plus a constant photocurrent IPH (flowing out of PD). TX, RSTB and SEL
* come from 0..{vdd} sources with 2 ns edges through 1 kOhm.
* Sequence (us): SEL on from 0.2; shutter RST 1.0-3.0 with TX 2.5-2.9 (TX falls at 2.9:
* integration starts); RST pulse 20.0-21.0; reset level of COL sampled at 22.9; TX pulse
* 23.0-23.4 (as long as the shutter's, so PD ends at the same TX barrier; integration ends at
* 23.4); signal level sampled at 26.0.
* Photocharge Q = IPH x (23.4 - 2.9) us: the charge the photocurrent takes from PD between the
* two TX falls is refilled from FD during the transfer.
* Runs: dark (IPH = 0), faint and full light; gain = (COL swing - dark swing) / Q, uV per e-.
.include ../cells/col_bias.spice
.include ../cells/col_sink.spice
.include ../cells/pixel.spice
.param iph=0 cpd=2f

VDDA VDDA 0 {vdd}
XB VDDA 0 VBN VBNC VBP VBPC col_bias
* estimated gate wiring on the bias lines (the rest of the column's loads)
CBN VBN 0 0.8p
CBP VBP VDDA 0.8p
CBNC VBNC 0 0.2p
CBPC VBPC VDDA 0.2p

* photodiode: capacitance and photocurrent
CPD PD 0 {cpd}
IPH PD 0 {iph}

* controls 0..vdd, 2 ns edges, 1 kOhm source impedance
VTX TXS 0 PWL(0 0 2.5u 0 2.502u {vdd} 2.9u {vdd} 2.902u 0 23u 0 23.002u {vdd} 23.4u {vdd} 23.402u 0)
RTX TXS TX 1k
VRST RSTS 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 20u {vdd} 20.002u 0 21u 0 21.002u {vdd})
RRST RSTS RSTB 1k
VSEL SELS 0 PWL(0 0 0.2u 0 0.202u {vdd})
RSEL SELS SEL 1k

XP VDDA PD TX RSTB SEL COL 0 pixel
* column line 2 pF and the sink
CCOL COL 0 2p
XS COL VBN VBNC 0 col_sink
* next stage: CDS input capacitor to the OTA input node held at 1.5 V through 1 kOhm
CIN COL X 1p
RX X XR 1k
VX XR 0 1.5

* sink compliance: a second col_sink on the same bias with its column swept in dc
XSC COLC VBN VBNC 0 col_sink
VCOLC COLC 0 1.0

.control
set num_threads=1
let q_e = 1.602e-19
let tq = 23.4e-6 - 2.9e-6
* photocurrents of the two runs (A)
set iphf = 7.5e-12
set iphh = 84e-12
* ---- compliance of the sink: current 1% below its value at COL = 1.0 V ----
dc VCOLC 0 1.5 0.005
let isnk = -i(VCOLC)
let iref = isnk[200]
meas dc vcomp_x when isnk=$&iref*0.99 rise=1
let vcomp = 1.5
if iref > 1e-6
  let vcomp = vcomp_x
end
set vcomp = $&vcomp
let isink_ua = iref*1e6
set isink_ua = $&isink_ua
* ---- dark ----
alterparam iph=0
reset
tran 10n 27u
meas tran vrst_d find v(COL) at=22.9u
meas tran vsig_d find v(COL) at=26.0u
let sw_d = vrst_d - vsig_d
set sw_d = $&sw_d
* ---- faint light ----
alterparam iph=$iphf
reset
tran 10n 27u
let vcol = v(COL)
meas tran vrst_f find v(COL) at=22.9u
meas tran vsig_f find v(COL) at=26.0u
meas tran vfd_f find v(XP.FD) at=22.9u
let sw_f = vrst_f - vsig_f
let q_f = $iphf*tq
let gain_faint = (sw_f - $sw_d)/(q_f/q_e)*1e6
set gain_faint = $&gain_faint
set sw_f = $&sw_f
* ---- full light ----
alterparam iph=$iphh
reset
tran 10n 27u
meas tran vrst_h find v(COL) at=22.9u
meas tran vsig_h find v(COL) at=26.0u
meas tran vmin_h min v(COL) from=22.9u to=27u
meas tran vfd_h find v(XP.FD) at=22.9u
meas tran vpd_h find v(PD) at=22.5u
meas tran vsfs_h find v(XP.SFS) at=22.9u
meas tran vsfs_l find v(XP.SFS) at=26.0u
let sw_h = vrst_h - vsig_h
let q_h = $iphh*tq
let gain_full = (sw_h - $sw_d)/(q_h/q_e)*1e6
let gain_faint = $gain_faint
let ratio = gain_faint/gain_full
let col_dark_v = vrst_h
let swing_mv = sw_h*1e3
let faint_mv = $sw_f*1e3
let dark_mv = $sw_d*1e3
let sink_margin_v = vmin_h - $vcomp
let vcomp_v = $vcomp
let fd_v = vfd_h
let isink_ua = $isink_ua
echo "gain_faint = $&gain_faint"
echo "gain_full = $&gain_full"
echo "ratio = $&ratio"
echo "col_dark_v = $&col_dark_v"
echo "swing_mv = $&swing_mv"
echo "faint_mv = $&faint_mv"
echo "dark_mv = $&dark_mv"
echo "sink_margin_v = $&sink_margin_v"
echo "vcomp_v = $&vcomp_v"
echo "isink_ua = $&isink_ua"
let sf_vgs_v = vfd_h - vsfs_h
let sel_vds_mv = (vsfs_h - vrst_h)*1e3
let sel_vds_low_mv = (vsfs_l - vsig_h)*1e3
echo "fd_v = $&fd_v"
echo "sf_vgs_v = $&sf_vgs_v"
echo "sel_vds_mv = $&sel_vds_mv"
echo "sel_vds_low_mv = $&sel_vds_low_mv"
.endc
.end
