* column: one pixel column, wiring the leaf cells
.subckt column VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST PD COL X OUT CMP
+ S1_L S2_L S3_L D0_L D1_L D2_L D3_L D4_L D5_L H_L TX_L RSTB_L SEL_L LATCH_L

* bias the column
xbias VDDA VSS vbn vbnc vbp vbpc col_bias
xpix  VDDA VRST PD tx rstb sel COL VSS pixel
xsink COL vbn vbnc VSS col_sink

* build the CDS core
xcaps COL X cfb VSS cds_caps
xota  VDDA VSS VREF X OUT vbn vbnc vbp vbpc cds_ota
xsw   X OUT cfb VOUT0 s1 s1b s2 s2b s3 s3b VDDA VSS cds_sw
xdac  X VTRIML VTRIMH d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b h hb VDDA VSS trim_dac
* compare: preamplifier, then StrongARM
xpre  VDDA VSS OUT VOUT0 lat_p lat_n vbp latch_pre
xlat  VDDA VDDD VSS lat_p lat_n latch_clk vbp CMP sa_latch

* decouple the references (10 pF each)
xcref  VREF   VSS cap_cmim w=81.6u l=81.6u
xcout0 VOUT0  VSS cap_cmim w=81.6u l=81.6u
xctl   VTRIML VSS cap_cmim w=81.6u l=81.6u
xcth   VTRIMH VSS cap_cmim w=81.6u l=81.6u

* buffer the logic side (kit buf_1, VDDD)
xbs1  s1_b  S1_L   VDDD VSS sg13g2_buf_1
xbs2  s2_b  S2_L   VDDD VSS sg13g2_buf_1
xbs3  s3_b  S3_L   VDDD VSS sg13g2_buf_1
xbd0  d0_b  D0_L   VDDD VSS sg13g2_buf_1
xbd1  d1_b  D1_L   VDDD VSS sg13g2_buf_1
xbd2  d2_b  D2_L   VDDD VSS sg13g2_buf_1
xbd3  d3_b  D3_L   VDDD VSS sg13g2_buf_1
xbd4  d4_b  D4_L   VDDD VSS sg13g2_buf_1
xbd5  d5_b  D5_L   VDDD VSS sg13g2_buf_1
xbh   h_b   H_L    VDDD VSS sg13g2_buf_1
xbtx  tx_b  TX_L   VDDD VSS sg13g2_buf_1
xbrst rstb_b RSTB_L VDDD VSS sg13g2_buf_1
xbsel sel_b SEL_L  VDDD VSS sg13g2_buf_1
xblat latch_clk LATCH_L VDDD VSS sg13g2_buf_1

* shift the controls to VDDA (13)
xls1  VDDD VDDA VSS s1_b  s1  s1b  lvl_shift
xls2  VDDD VDDA VSS s2_b  s2  s2b  lvl_shift
xls3  VDDD VDDA VSS s3_b  s3  s3b  lvl_shift
xld0  VDDD VDDA VSS d0_b  d0  d0b  lvl_shift
xld1  VDDD VDDA VSS d1_b  d1  d1b  lvl_shift
xld2  VDDD VDDA VSS d2_b  d2  d2b  lvl_shift
xld3  VDDD VDDA VSS d3_b  d3  d3b  lvl_shift
xld4  VDDD VDDA VSS d4_b  d4  d4b  lvl_shift
xld5  VDDD VDDA VSS d5_b  d5  d5b  lvl_shift
xlh   VDDD VDDA VSS h_b   h   hb   lvl_shift
xltx  VDDD VDDA VSS tx_b  tx  txb  lvl_shift
xlrst VDDD VDDA VSS rstb_b rstb rstbb lvl_shift
xlsel VDDD VDDA VSS sel_b sel selb lvl_shift

* estimated wire loads (~0.2 fF/um)
* OUT: OTA to cds_sw, latch, next stage, ~100 um
xcw_out   OUT   VSS cparasitic c=20f
* X: summing node, ~50 um
xcw_x     X     VSS cparasitic c=10f
xcw_cfb   cfb   VSS cparasitic c=5f
* bias lines along the column, ~200 um
xcw_vbn   vbn   VSS cparasitic c=40f
xcw_vbnc  vbnc  VSS cparasitic c=40f
xcw_vbp   vbp   VSS cparasitic c=40f
xcw_vbpc  vbpc  VSS cparasitic c=40f
xcw_lclk  latch_clk VSS cparasitic c=5f
xcw_latp  lat_p   VSS cparasitic c=5f
xcw_latn  lat_n   VSS cparasitic c=5f

* decouple VRST; last, keeps mismatch order
xcrst     VRST  VSS cap_cmim w=81.6u l=81.6u
xcw_vrst  VRST  VSS cparasitic c=40f
.ends column
