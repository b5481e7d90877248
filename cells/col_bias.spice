* col_bias: constant-gm (beta-multiplier) bias reference of the pixel column.
* Makes the shared bias contract: VBN (NU = nMOS 2u/2u carries 5 uA), VBNC (nMOS cascode gate,
* leaves an NU source ~0.3 V of Vds), VBP (PU = pMOS 6u/2u carries 5 uA), VBPC (pMOS cascode
* gate, leaves a PU source ~0.3 V of |Vds|).
* Core: M1 (NU diode) and M2 (4 x NU, source on R) under a PU mirror M3/M4; K = 4 gives
* gm(M1) = 1/R, so I = 5 uA at tt with R ~ 34 kOhm of rppd. Branches: core 2 x 5 uA, VBNC
* replica 5 uA, VBPC replica 5 uA: 20.2 uA from VDDA at tt (16.3 ss_cold, 23.5 ff_cold). Start-up: a chain of three pMOS diodes
* from VBP to VBN (see below) that conducts only while VBP - VBN exceeds three pMOS thresholds,
* which is true in the zero-current state (VBP = VDDA, VBN = 0) and false once the core runs.
.subckt col_bias VDDA VSS VBN VBNC VBP VBPC
* ---- core ----
* M1: NU diode, the VBN reference itself (carries the core current, 5 uA at tt)
XM1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M2: K = 4 NU units, source on R: K = 4 sets gm1 = 2(1 - 1/sqrt(K))/R = 1/R
XM2A VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D VBP VBN NR VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M3: PU feeding M1 (1:1 mirror of M4)
XM3 VBN VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* M4: PU diode, the VBP reference itself (carries the core current)
XM4 VBP VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* R: rppd, w = 1u (wide against edge spread); RL segments in series, value set by RLEN
XR1 NR R1 VSS rppd w=1u l=27.5u b=0
XR2 R1 R2 VSS rppd w=1u l=27.5u b=0
XR3 R2 R3 VSS rppd w=1u l=27.5u b=0
XR4 R3 VSS VSS rppd w=1u l=27.5u b=0
* ---- VBNC: PU source into an NU cascode replica (diode) on a triode nMOS (gate VBNC) ----
* the triode device (2u/7u) drops ~0.28 V at 5 uA, so the replica's source sits where an NU
* source under an NU cascode sits
XMC1 VBNC VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC2 VBNC VBNC MN VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 MN VBNC VSS VSS sg13_hv_nmos w=2u l=7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- VBPC: NU sink under a PU cascode replica (diode) on a triode pMOS (gate VBPC) ----
XMC4 VBPC VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5 VBPC VBPC MP VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC6 MP VBPC VDDA VDDA sg13_hv_pmos w=6u l=7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* ---- start-up: three pMOS diodes, VBP -> S1 -> S2 -> VBN, each in its own well (b = s) ----
* zero state: VBP - VBN = VDDA >= 3.0 V > 3 |Vtp|: current flows, pulls VBP down, VBN up.
* running: VBP - VBN = VDDA - VSGp - VGSn ~ 1.4-1.9 V < 3 |Vtp|: the chain is off (leakage).
XS1 S1 S1 VBP VBP sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 S2 S2 S1 S1 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3 VBN VBN S2 S2 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends col_bias
