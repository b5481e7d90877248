* column: one pixel column of a bank, wiring the leaf cells
.subckt column VDDA VDDD VSS VDDC VSSC VREF VOUT0 VTRIML VTRIMH VRST PD COL X OUT CMP
+ VBN VBNC VBP VBPC S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH
+ D0_L D1_L D2_L D3_L D4_L D5_L

* read the pixel
xpix  VDDA VRST PD TX RSTB SEL COL VSS pixel
xsink COL VBN VBNC VSS col_sink

* build the CDS core
xcaps COL X cfb VSS cds_caps
xota  VDDA VSS VREF X OUT VBN VBNC VBP VBPC cds_ota
xsw   X OUT cfb VOUT0 S1 S1B S2 S2B S3 S3B VDDA VSS cds_sw
xdac  X VTRIML VTRIMH d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b H HB VDDA VSS trim_dac
* compare: preamplifier (loads on VSSC), then StrongARM
xpre  VDDA VSSC OUT VOUT0 lat_p lat_n VBP latch_pre
* match OUT's next stage on VOUT0: 1 pF to VSS here
xcv0  VOUT0 VSS cap_cmim w=25.8u l=25.8u
* StrongARM on its own supply: its spikes off VDDA
xlat  VDDC VDDD VSSC lat_p lat_n LATCH VBP CMP sa_latch

* buffer the code (kit buf_1, VDDD)
xbd0  d0_b  D0_L   VDDD VSS sg13g2_buf_1
xbd1  d1_b  D1_L   VDDD VSS sg13g2_buf_1
xbd2  d2_b  D2_L   VDDD VSS sg13g2_buf_1
xbd3  d3_b  D3_L   VDDD VSS sg13g2_buf_1
xbd4  d4_b  D4_L   VDDD VSS sg13g2_buf_1
xbd5  d5_b  D5_L   VDDD VSS sg13g2_buf_1

* shift the code to VDDA (6)
xld0  VDDD VDDA VSS d0_b  d0  d0b  lvl_shift
xld1  VDDD VDDA VSS d1_b  d1  d1b  lvl_shift
xld2  VDDD VDDA VSS d2_b  d2  d2b  lvl_shift
xld3  VDDD VDDA VSS d3_b  d3  d3b  lvl_shift
xld4  VDDD VDDA VSS d4_b  d4  d4b  lvl_shift
xld5  VDDD VDDA VSS d5_b  d5  d5b  lvl_shift

* estimated wire loads (~0.2 fF/um)
* OUT: OTA to cds_sw, latch, next stage, ~100 um
xcw_out   OUT   VSS cparasitic c=20f
* X: summing node, ~50 um
xcw_x     X     VSS cparasitic c=10f
xcw_cfb   cfb   VSS cparasitic c=5f
* bias lines along the column, ~200 um
xcw_vbn   VBN   VSS cparasitic c=40f
xcw_vbnc  VBNC  VSS cparasitic c=40f
xcw_vbp   VBP   VSS cparasitic c=40f
xcw_vbpc  VBPC  VSS cparasitic c=40f
xcw_lclk  LATCH VSS cparasitic c=5f
xcw_latp  lat_p VSS cparasitic c=5f
xcw_latn  lat_n VSS cparasitic c=5f
xcw_vrst  VRST  VSS cparasitic c=40f
.ends column
