* latch_pre: preamplifier of the trim comparator
.subckt latch_pre VDDA VSS INP INN OUTP OUTN VBP
* tail: 2 PU units, 10 uA
XT1 S VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT2 S VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* input pair: 353 um2 for 0.34 mV, weak inversion
XM1 D1 INP S VDDA sg13_hv_pmos w=168u l=2.1u ng=8 as=35.7p ad=28.56p ps=213.4u pd=170.7u
XM2 D2 INN S VDDA sg13_hv_pmos w=168u l=2.1u ng=8 as=35.7p ad=28.56p ps=213.4u pd=170.7u
* cascodes: isolate D1/D2 from the kick
XC1 OUTN VC D1 VDDA sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XC2 OUTP VC D2 VDDA sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* loads: 6 nMOS diodes a side, outputs ~1.0 V
XL1a OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1b OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1c OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1d OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1e OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1f OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2a OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2b OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2c OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2d OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2e OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2f OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* kick charge: ~0.3 pF a side
XCPP OUTP VSS cap_cmim w=14u l=14u
XCPN OUTN VSS cap_cmim w=14u l=14u
* cascode gate VC: PU at VBP into a wide diode
XB1 VC VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XB2 VC VC VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* VC decoupling: ~0.5 pF
XCVC VC VSS cap_cmim w=18u l=18u
* estimated wire loads
XCws  S  VSS cparasitic c=5f
XCwd1 D1 VSS cparasitic c=3f
XCwd2 D2 VSS cparasitic c=3f
XCwvc VC VSS cparasitic c=3f
.ends latch_pre
