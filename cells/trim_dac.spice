* trim_dac: 6-bit charge trim of the summing node
.subckt trim_dac X VTRIML VTRIMH D0 D1 D2 D3 D4 D5 D0B D1B D2B D3B D4B D5B H HB VDDA VSS
* bit 0: 1 unit on plate p0
XC0_1  X p0 cap_cmim w=1.77u l=1.77u
XN0L p0 D0B VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0L p0 D0  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0H p0 D0  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0H p0 D0B VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1: 2 units on plate p1
XC1_1  X p1 cap_cmim w=1.77u l=1.77u
XC1_2  X p1 cap_cmim w=1.77u l=1.77u
XN1L p1 D1B VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1L p1 D1  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1H p1 D1  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1H p1 D1B VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2: 4 units on plate p2
XC2_1  X p2 cap_cmim w=1.77u l=1.77u
XC2_2  X p2 cap_cmim w=1.77u l=1.77u
XC2_3  X p2 cap_cmim w=1.77u l=1.77u
XC2_4  X p2 cap_cmim w=1.77u l=1.77u
XN2L p2 D2B VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2L p2 D2  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2H p2 D2  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2H p2 D2B VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 3: 8 units on plate p3
XC3_1  X p3 cap_cmim w=1.77u l=1.77u
XC3_2  X p3 cap_cmim w=1.77u l=1.77u
XC3_3  X p3 cap_cmim w=1.77u l=1.77u
XC3_4  X p3 cap_cmim w=1.77u l=1.77u
XC3_5  X p3 cap_cmim w=1.77u l=1.77u
XC3_6  X p3 cap_cmim w=1.77u l=1.77u
XC3_7  X p3 cap_cmim w=1.77u l=1.77u
XC3_8  X p3 cap_cmim w=1.77u l=1.77u
XN3L p3 D3B VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3L p3 D3  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3H p3 D3  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3H p3 D3B VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 4: 16 units on plate p4
XC4_1  X p4 cap_cmim w=1.77u l=1.77u
XC4_2  X p4 cap_cmim w=1.77u l=1.77u
XC4_3  X p4 cap_cmim w=1.77u l=1.77u
XC4_4  X p4 cap_cmim w=1.77u l=1.77u
XC4_5  X p4 cap_cmim w=1.77u l=1.77u
XC4_6  X p4 cap_cmim w=1.77u l=1.77u
XC4_7  X p4 cap_cmim w=1.77u l=1.77u
XC4_8  X p4 cap_cmim w=1.77u l=1.77u
XC4_9  X p4 cap_cmim w=1.77u l=1.77u
XC4_10 X p4 cap_cmim w=1.77u l=1.77u
XC4_11 X p4 cap_cmim w=1.77u l=1.77u
XC4_12 X p4 cap_cmim w=1.77u l=1.77u
XC4_13 X p4 cap_cmim w=1.77u l=1.77u
XC4_14 X p4 cap_cmim w=1.77u l=1.77u
XC4_15 X p4 cap_cmim w=1.77u l=1.77u
XC4_16 X p4 cap_cmim w=1.77u l=1.77u
XN4L p4 D4B VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4L p4 D4  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4H p4 D4  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4H p4 D4B VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 5: 32 units on plate p5
XC5_1  X p5 cap_cmim w=1.77u l=1.77u
XC5_2  X p5 cap_cmim w=1.77u l=1.77u
XC5_3  X p5 cap_cmim w=1.77u l=1.77u
XC5_4  X p5 cap_cmim w=1.77u l=1.77u
XC5_5  X p5 cap_cmim w=1.77u l=1.77u
XC5_6  X p5 cap_cmim w=1.77u l=1.77u
XC5_7  X p5 cap_cmim w=1.77u l=1.77u
XC5_8  X p5 cap_cmim w=1.77u l=1.77u
XC5_9  X p5 cap_cmim w=1.77u l=1.77u
XC5_10 X p5 cap_cmim w=1.77u l=1.77u
XC5_11 X p5 cap_cmim w=1.77u l=1.77u
XC5_12 X p5 cap_cmim w=1.77u l=1.77u
XC5_13 X p5 cap_cmim w=1.77u l=1.77u
XC5_14 X p5 cap_cmim w=1.77u l=1.77u
XC5_15 X p5 cap_cmim w=1.77u l=1.77u
XC5_16 X p5 cap_cmim w=1.77u l=1.77u
XC5_17 X p5 cap_cmim w=1.77u l=1.77u
XC5_18 X p5 cap_cmim w=1.77u l=1.77u
XC5_19 X p5 cap_cmim w=1.77u l=1.77u
XC5_20 X p5 cap_cmim w=1.77u l=1.77u
XC5_21 X p5 cap_cmim w=1.77u l=1.77u
XC5_22 X p5 cap_cmim w=1.77u l=1.77u
XC5_23 X p5 cap_cmim w=1.77u l=1.77u
XC5_24 X p5 cap_cmim w=1.77u l=1.77u
XC5_25 X p5 cap_cmim w=1.77u l=1.77u
XC5_26 X p5 cap_cmim w=1.77u l=1.77u
XC5_27 X p5 cap_cmim w=1.77u l=1.77u
XC5_28 X p5 cap_cmim w=1.77u l=1.77u
XC5_29 X p5 cap_cmim w=1.77u l=1.77u
XC5_30 X p5 cap_cmim w=1.77u l=1.77u
XC5_31 X p5 cap_cmim w=1.77u l=1.77u
XC5_32 X p5 cap_cmim w=1.77u l=1.77u
XN5L p5 D5B VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5L p5 D5  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5H p5 D5  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5H p5 D5B VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half cell: 2.50 fF on plate ph
XCH    X ph cap_cmim w=1.24u l=1.24u
XNHL ph HB VTRIML VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPHL ph H  VTRIML VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNHH ph H  VTRIMH VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPHH ph HB VTRIMH VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads: X ~5 fF, plates ~1% of units
XCwx X  VSS cparasitic c=5f
XCw0 p0 VSS cparasitic c=1f
XCw1 p1 VSS cparasitic c=1f
XCw2 p2 VSS cparasitic c=1.5f
XCw3 p3 VSS cparasitic c=2f
XCw4 p4 VSS cparasitic c=3f
XCw5 p5 VSS cparasitic c=5f
XCwh ph VSS cparasitic c=1f
.ends trim_dac
