ota: OTA open-loop gain
.include ../cells/col_bias.spice
.include ../cells/cds_ota.spice
.include ../cells/cds_sw.spice
.include ../cells/cds_caps.spice
.include rig/cds_fixture.spi

* supply and meter the OTA
Vdda  vdda 0 {vdd}
Vidd  vdda vdda_ota 0                 $ ammeter: the OTA's own VDDA current
* bias from col_bias
XBIAS vdda 0 vbn vbnc vbp vbpc col_bias
* drive VREF, hold phase A
XREF  vref vout0 vtriml vtrimh cds_refs vac=1
XCTL  s1 s1b s2 s2b s3 s3b dhi dlo cds_ctl_dc s1v=0 s2v=0 s3v=1
* drive the column line
Vcol cols 0 1.7
Rcol cols col 1k
Ccol col 0 2p

* place the stage
XO   vdda_ota 0 vref x out vbn vbnc vbp vbpc cds_ota
XSW  x out cfb vout0 s1 s1b s2 s2b s3 s3b vdda 0 cds_sw
XCP  col x cfb 0 cds_caps
Cnext out 0 1p                        $ next stage (1 pF)
Cwout out 0 20f                       $ OUT wire (estimate)
* close the DC loop
Vsh  out outs 0
Lfb  outs x 1T
Cbig x 0 1

.control
set num_threads=1
op
let idd_ua = 1e6*i(vidd)
echo "idd_ua = $&idd_ua"
set gworst = 1000
set ugfworst = 1e12
set pmworst = 1000
* sweep OUT from the centre
foreach lv 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.4 -0.2 0 0.1 0.2 0.3 0.4 0.5 0.6
  alter vsh dc = $lv
  ac dec 20 1 1g
  let gdc = db(v(out)[0]/v(vref)[0])
  let hmag = db(v(out)/v(vref))
  meas ac ugf when hmag=0
  let ph = 180 + 180/pi*cph(v(out)/v(vref))
  meas ac pmx find ph when hmag=0
  echo "out_level $lv V above VREF: gain $&gdc dB, ugf $&ugf Hz, pm $&pmx deg"
  if gdc < $gworst
    set gworst = $&gdc
  end
  if ugf < $ugfworst
    set ugfworst = $&ugf
  end
  if pmx < $pmworst
    set pmworst = $&pmx
  end
  destroy
end
let gain_db = $gworst
let gbw_mhz = $ugfworst/1e6
let pm_open_deg = $pmworst
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_open_deg = $&pm_open_deg"
.endc
.end
