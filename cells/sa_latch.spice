* sa_latch: StrongARM comparator with SR latch
.subckt sa_latch VDDA VDDD VSS INP INN CLK VBP CMP
* shift the clock: CLK (VDDD) to CKR (VDDA)
XCI CLKI CLK VDDD VSS sg13g2_inv_1
* core: as lvl_shift, wide pull-downs, weak loads
XCN1 CKA CLK VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCN2 CKB CLKI VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCP1 CKA CKB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCP2 CKB CKA VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CKR from CKA (fast side), two inverters
XCN4 CKD CKA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP4 CKD CKA VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCN5 CKR CKD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP5 CKR CKD VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* load dummy on CKB (CKE unused)
XCN3 CKE CKB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP3 CKE CKB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* core node hold: ~20 fF each
XCA CKA VSS cap_cmim w=3.6u l=3.6u
XCB CKB VSS cap_cmim w=3.6u l=3.6u
* buffer VBP: two mirrors, 5 uA a branch
* PU copy of VBP: only gate on the line
XBF1 NL VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NU diode, then NU mirror
XBF2 NL NL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBF3 VBL NL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PU diode: VBL = VBP
XBF4 VBL VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* VBL hold: 1 pF to VDDA, tau ~35 ns
XCBL VBL VDDA cap_cmim w=25.8u l=25.8u
* tail: 20 PU units, 100 uA while evaluating
XT1 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT2 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT3 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT4 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT5 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT6 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT7 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT8 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT9 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT10 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT11 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT12 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT13 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT14 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT15 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT16 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT17 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT18 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT19 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT20 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* TAIL bleed: ~46 nA, sets TAIL in reset
XTB TAIL VBL VDDA VDDA sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CKT: CKR delayed, slow switch closing
XD1 CKM CKR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2 CKM CKR VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 CKT CKM VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD4 CKT CKM VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail switch: < 0.1 V at 100 uA
XTS TAIL CKT TS VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* input pair: 200 um2, W/L 32, well on TAIL
XM1 DP INP TAIL TAIL sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
XM2 DN INN TAIL TAIL sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
* kick neutraliser: pair copies, KX in anti-phase
XK1 KX INP KX VDDA sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
XK2 KX INN KX VDDA sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
* KX drive: strong pull-up, weak long pull-down
XKA1 KXB CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKA2 KXB CKR VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN KX KXB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP KX KXB VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* TAIL to DP/DN: ~24 fF a side
XCX1 TAIL DP cap_cmim w=4u l=4u
XCX2 TAIL DN cap_cmim w=4u l=4u
* regenerate: cross-coupled pMOS and nMOS
* pMOS 16u/2u: referred /3.1
XM3 OUTN OUTP DP VDDA sg13_hv_pmos w=16u l=2u ng=2 as=3.6p ad=2.72p ps=18.7u pd=16.3u
XM4 OUTP OUTN DN VDDA sg13_hv_pmos w=16u l=2u ng=2 as=3.6p ad=2.72p ps=18.7u pd=16.3u
* nMOS 8u/1u: referred /3.5
XM5 OUTN OUTP VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=1.8p ad=1.36p ps=10.7u pd=8.3u
XM6 OUTP OUTN VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=1.8p ad=1.36p ps=10.7u pd=8.3u
* reset switches on CKR
XR1 DP CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 DN CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3 OUTN CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4 OUTP CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* equalisers on CKT
XE1 DP CKT DN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2 OUTP CKT OUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* equaliser charge dummies on CKM
XQ1 DP CKM DP VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2 DN CKM DN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer the outputs: no state-dependent load
XB1 SB OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2 SB OUTP VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB3 RB OUTN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4 RB OUTN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* SR latch: NAND pair, set/reset at the bottom
XSA1 QP SB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2 QP QN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA3 QP QN QP_M VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSA4 QP_M SB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB1 QN RB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2 QN QP VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB3 QN QP QN_M VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB4 QN_M RB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output inverter on VDDD: wide pMOS
XO1 CMP QN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2 CMP QN VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CMP hold: ~10 fF
XCCMP CMP VSS cap_cmim w=2.6u l=2.6u
* load-matching dummy on QP
XO3 VSS QP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO4 VDDD QP VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads, equal both sides
XCwdp DP VSS cparasitic c=5f
XCwdn DN VSS cparasitic c=5f
XCwop OUTP VSS cparasitic c=3f
XCwon OUTN VSS cparasitic c=3f
XCwtl TAIL VSS cparasitic c=5f
XCwkr CKR VSS cparasitic c=5f
XCwkx KX VSS cparasitic c=5f
.ends sa_latch
