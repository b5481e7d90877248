* col_sink: cascoded nMOS column current sink, 10 uA (2 NU units at VBN under a cascode at VBNC).
* Bottom: two NU units (sg13_hv_nmos 2u/2u, the bias contract's 5 uA unit), gate VBN.
* Cascode: two 4u/2u devices (twice the NU width per unit of current), gate VBNC: the wider
* cascode needs less Vgs, so the bottom pair sits at Vds ~0.36 V and the cascode's
* own Vdsat is ~0.1 V lower than an NU's: compliance (1% current loss) ~0.42 V at tt.
.subckt col_sink COL VBN VBNC VSS
* bottom pair: 2 x NU = 10 uA at the contract's VBN
XMB1 MID VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 MID VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode: 2 x 4u/2u, low Vdsat for the compliance
XMC1 COL VBNC MID VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 COL VBNC MID VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire load on the internal node (estimate)
CMID MID VSS 3f
.ends col_sink
