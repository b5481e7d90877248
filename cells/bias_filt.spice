* bias_filt: line drivers and VBN filter of a bank
.subckt bias_filt VDDA VSS VBNI VBPI VBN VBNC VBP VBPC BF BFB
* drive VBN: 6 PU into 6 NU diodes, 30 uA
* 1/gm 5.5 kOhm: the bank's sink filters in 10 us
XDN1 DN VBPI VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=6
XDN2 DN DN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=6
* filter VBN: rhigh 0.5u x 29 x 20u, 1.9 MOhm
* 0.9 kHz on the bank's 96 pF; gates only, no drop
XRN DN VBN VSS rhigh w=0.5u l=20u b=28
* bypass while BF: narrow, little charge
XSN DN BF VBN VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bypass dummy: half width, both ends on VBN
XSND VBN BFB VBN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hold VBN: 24 x 20u/10u gates, ~19 pF
* a bank of one still filters at ~4 kHz
XCN VSS VBN VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u m=24
* drive VBP: 2 NU into 2 PU diodes, 10 uA
* 17 kOhm for the bank's ~35 pF of PU gates
XDP1 VBP VBNI VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XDP2 VBP VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
* drive VBNC: 2 replicas beside col_bias's, 10 uA
* recovers from the 64 OTAs' switch kicks
XDC1 VBNC VBPI VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
XDC2 VBNC VBNC MNC VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XDC3 MNC VBNC VSS VSS sg13_hv_nmos w=2u l=7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
* drive VBPC: 2 replicas beside col_bias's, 10 uA
XDD1 VBPC VBNI VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XDD2 VBPC VBPC MPC VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
XDD3 MPC VBPC VDDA VDDA sg13_hv_pmos w=6u l=7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
.ends bias_filt
