* col_bias: constant-gm (beta-multiplier) bias reference of the pixel column.
* Makes the shared bias contract: VBN (NU = nMOS 2u/2u carries 5 uA), VBNC (nMOS cascode gate,
* leaves an NU source ~0.3 V of Vds), VBP (PU = pMOS 6u/2u carries 5 uA), VBPC (pMOS cascode
* gate, leaves a PU source ~0.3 V of |Vds|).
* Core: M1 (NU diode) and M2 (4 x NU, source on R) under a PU mirror M3/M4; K = 4 gives
* gm(M1) = 1/R, so I = 5 uA at tt with R ~ 34 kOhm of rppd. Branches: core 2 x 5 uA, VBNC
* replica 5 uA, VBPC replica 5 uA, start-up sense ~1 uA: 21.3 uA from VDDA at tt (20.2 ss_hot,
* 17.2 ss_cold, 23.7 ff_cold; startup bench idd_ua). Start-up 0.58-0.76 us over the corners.
* Start-up: a sense-and-inject loop. SN is pulled up by a weak long pMOS (~1 uA) and pulled down by
* two NU copies at VBN (10 uA once the core runs). With no core current SN sits at VDDA and the
* injector pulls VBP down hard; once the core carries ~10-30 % of its current SN falls to a few
* tens of mV and the injector is off (no leakage into the core). Any core current regenerates to
* the operating point (K = 4), so the injector only has to start it.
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
* ---- start-up: sense SN, inject into VBP ----
* pull-up: 0.5u/40u, gate at VSS: 0.75-1.6 uA over corners (simulated); the only static cost
XSU1 SN VSS VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sense: 2 NU units at VBN, 10 uA once running: 6x the pull-up at ff_cold, SN < 0.1 V
XSU2 SN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSU3 SN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* injector: pulls VBP (and the PU loads' gates) down while SN is high; ~0.1 mA at Vgs 3 V
XSU4 VBP SN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends col_bias
