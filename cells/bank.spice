* bank: columns on one bias, references and line drivers

* ---- shared by a bank: bias, references, global lines ----
.subckt bank_shared VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST VBN VBNC VBP VBPC
+ S1 S1B S2 S2B S3 S3B H HB TX RSTB SEL LATCH
+ S1_L S2_L S3_L H_L TX_L RSTB_L SEL_L LATCH_L BFAST_L

* bias the bank, drive and filter its lines
xbias VDDA VSS vbni VBNC vbpi VBPC col_bias
xfilt VDDA VSS vbni vbpi VBN VBNC VBP VBPC bf bfb bias_filt
* decouple the references
xrefs VREF VOUT0 VTRIML VTRIMH VRST VSS col_refs

* buffer the logic side (kit buf_1, VDDD)
xbs1  s1_b   S1_L    VDDD VSS sg13g2_buf_1
xbs2  s2_b   S2_L    VDDD VSS sg13g2_buf_1
xbs3  s3_b   S3_L    VDDD VSS sg13g2_buf_1
xbh   h_b    H_L     VDDD VSS sg13g2_buf_1
xbtx  tx_b   TX_L    VDDD VSS sg13g2_buf_1
xbrst rstb_b RSTB_L  VDDD VSS sg13g2_buf_1
xbsel sel_b  SEL_L   VDDD VSS sg13g2_buf_1
xbbf  bf_b   BFAST_L VDDD VSS sg13g2_buf_1

* shift the global lines to VDDA (8)
xls1  VDDD VDDA VSS s1_b   s1i   s1bi   lvl_shift
xls2  VDDD VDDA VSS s2_b   s2i   s2bi   lvl_shift
xls3  VDDD VDDA VSS s3_b   s3i   s3bi   lvl_shift
xlh   VDDD VDDA VSS h_b    hi    hbi    lvl_shift
xltx  VDDD VDDA VSS tx_b   txi   txbi   lvl_shift
xlrst VDDD VDDA VSS rstb_b rstbi rstbbi lvl_shift
xlsel VDDD VDDA VSS sel_b  seli  selbi  lvl_shift
xlbf  VDDD VDDA VSS bf_b   bf    bfb    lvl_shift

* drive the lines (64 loads each; line_drv inverts)
xds1  VDDA VSS s1bi   S1   line_drv
xds1b VDDA VSS s1i    S1B  line_drv
xds2  VDDA VSS s2bi   S2   line_drv
xds2b VDDA VSS s2i    S2B  line_drv
xds3  VDDA VSS s3bi   S3   line_drv
xds3b VDDA VSS s3i    S3B  line_drv
xdh   VDDA VSS hbi    H    line_drv
xdhb  VDDA VSS hi     HB   line_drv
xdtx  VDDA VSS txbi   TX   line_drv
xdrst VDDA VSS rstbbi RSTB line_drv
xdsel VDDA VSS selbi  SEL  line_drv
* drive LATCH on VDDD (sa_latch shifts it)
xblt  lat_m  LATCH_L VDDD VSS sg13g2_buf_4
xdlt  LATCH  lat_m   VDDD VSS sg13g2_buf_16
.ends bank_shared

* ---- a bank of one column ----
.subckt bank1 VDDA VDDD VSS VDDC VSSC VREF VOUT0 VTRIML VTRIMH VRST PD COL X OUT CMP
+ S1_L S2_L S3_L D0_L D1_L D2_L D3_L D4_L D5_L H_L TX_L RSTB_L SEL_L LATCH_L BFAST_L
xsh VDDA VDDD VSS VREF VOUT0 VTRIML VTRIMH VRST vbn vbnc vbp vbpc
+ s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch_clk
+ S1_L S2_L S3_L H_L TX_L RSTB_L SEL_L LATCH_L BFAST_L bank_shared
xc1 VDDA VDDD VSS VDDC VSSC VREF VOUT0 VTRIML VTRIMH VRST PD COL X OUT CMP
+ vbn vbnc vbp vbpc s1 s1b s2 s2b s3 s3b h hb tx rstb sel latch_clk
+ D0_L D1_L D2_L D3_L D4_L D5_L column
.ends bank1
