* col_sink: cascoded 10 uA column current sink
.subckt col_sink COL VBN VBNC VSS
* RF: rhigh 0.5u x 9 x 20u, ~0.6 MOhm
XRF VBN VBNF VSS rhigh w=0.5u l=20u b=8
* CF: MOS gate caps 5 x 10u/5u, ~1.0 pF
XCF1 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF2 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF3 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF4 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF5 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* bottom pair: 2 NU = 10 uA
XMB1 MID VBNF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 MID VBNF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode: 3x NU width, low Vdsat
XMC1 COL VBNC MID VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC2 COL VBNC MID VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* estimated wire loads
XCMID MID VSS cparasitic c=3f
XCVBNF VBNF VSS cparasitic c=2f
.ends col_sink
