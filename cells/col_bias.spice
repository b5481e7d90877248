* col_bias: constant-gm bias of the pixel column
.subckt col_bias VDDA VSS VBN VBNC VBP VBPC
* build the core
* M1: NU diode, the VBN reference
XM1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M2: K = 4 NU units, gm1 = 1/R
XM2A VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M3: PU, 1:1 mirror of M4
XM3 VBN VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* M4: PU diode, the VBP reference
XM4 VBP VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* R: rppd, 1u wide against edge spread
XR1 NR R1 VSS rppd w=1u l=27.5u b=0
XR2 R1 R2 VSS rppd w=1u l=27.5u b=0
XR3 R2 R3 VSS rppd w=1u l=27.5u b=0
XR4 R3 VSS VSS rppd w=1u l=27.5u b=0
* make VBNC: NU cascode replica on a triode 2u/7u
XMC1 VBNC VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC2 VBNC VBNC MN VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 MN VBNC VSS VSS sg13_hv_nmos w=2u l=7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* make VBPC: PU cascode replica on a triode 6u/7u
XMC4 VBPC VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5 VBPC VBPC MP VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC6 MP VBPC VDDA VDDA sg13_hv_pmos w=6u l=7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* start the core: sense SN, inject into VBP
* pull-up: weak and long, ~1 uA
XSU1 SN VSS VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sense: 2 NU units, 10 uA once running
XSU2 SN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSU3 SN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* injector: ~0.1 mA while SN is high
XSU4 VBP SN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends col_bias
