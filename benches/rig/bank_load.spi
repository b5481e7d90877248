* bank_load: the bias-gate load of a bank's other columns

* stand in for n columns' bias gates
.subckt bank_load vdda vss vbn vbnc vbp vbpc h_mid h_col h_tail h_fa h_fb h_d1 h_out h_sa h_sb
+ h_s h_vc h_nl n=31 nw=32
* col_sink: RF / n into 5n CF gates
XRF  vbn vbnf vss rhigh w=0.5u l=20u b=8 m={n}
XCF  vss vbnf vss vss sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m={5*n}
XMB  h_mid vbnf vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m={2*n}
XMC  h_col vbnc h_mid vss sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m={2*n}
XCVF vbnf vss cparasitic c={2e-15*n}
* cds_ota: tail, cascodes, folded sources
XM0  h_tail vbn vss vss sg13_hv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u m={n}
XM9  h_d1 vbnc h_sa vss sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u m={n}
XM10 h_out vbnc h_sb vss sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u m={n}
XM3  h_fa vbp vdda vdda sg13_hv_pmos w=36u l=2u as=12.24p ad=12.24p ps=72.68u pd=72.68u m={n}
XM4  h_fb vbp vdda vdda sg13_hv_pmos w=36u l=2u as=12.24p ad=12.24p ps=72.68u pd=72.68u m={n}
XM5  h_d1 vbpc h_fa vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u m={n}
XM6  h_out vbpc h_fb vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u m={n}
* latch_pre: tail pair, cascode-gate source
XT   h_s vbp vdda vdda sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m={2*n}
XB1  h_vc vbp vdda vdda sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m={n}
* sa_latch: VBP buffer's gate (nw: the real columns' too)
XBF1 h_nl vbp vdda vdda sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m={nw}
* wires along the columns (column.spice: 40 fF each)
XWN  vbn  vss cparasitic c={40e-15*nw}
XWNC vbnc vss cparasitic c={40e-15*nw}
XWP  vbp  vss cparasitic c={40e-15*nw}
XWPC vbpc vss cparasitic c={40e-15*nw}
.ends bank_load
