* cds_ota: single-stage folded-cascode OTA of the CDS amplifier (SG13G2, sg13_hv, VDDA 3.0-3.6 V).
* nMOS input pair with an nMOS tail (VBN), pMOS folded current sources (VBP), pMOS cascodes (VBPC),
* wide-swing nMOS cascode current-mirror load (cascode gates at VBNC), no compensation capacitor:
* the load (1 pF next stage + feedback network) sets the dominant pole at OUT. Topology as in
* "Design methodology for general enhancement of a single-stage self-compensated folded-cascode
* OTAs in 65 nm CMOS" (AL-Qaysi et al., 2022), section 2.1; gain from its eq. (15)-(16).
* Currents (bias contract units of 5 uA): tail 30 uA, each folded source 30 uA, each cascode
* branch 15 uA: 60 uA from VDDA, as the tail's 30 uA is drawn out of the folded sources
* (58.6 uA at tt in benches/ota.sp; no bias circuit inside).
* INP is the non-inverting input (M1's drain folds into the diode side of the mirror).
* Junction areas: one finger, as=ad=w*0.34u, ps=pd=2*(w+0.34u).
.subckt cds_ota VDDA VSS INP INN OUT VBN VBNC VBP VBPC
* tail: 6 NU units (w=6*2u, l=2u) at VBN = 30 uA; Vds ~0.6 V (tail node = 1.5 V - Vgs of the pair)
XM0  tail VBN  VSS VSS sg13_hv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* input pair: wide and 1 um long for moderate inversion at 15 uA (gm/Id ~ 12-15): gm ~ 0.2 mS
* sets GBW ~ 25 MHz into 1.3 pF and keeps the pair's thermal noise dominant over the loads
XM1  fa   INP  tail VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2  fb   INN  tail VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* folded sources: 6 PU units each (w=6*6u, l=2u) at VBP = 30 uA; 1.0x the tail so that neither
* cascode branch starves while slewing with the whole tail on one side
XM3  fa   VBP  VDDA VDDA sg13_hv_pmos w=36u l=2u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XM4  fb   VBP  VDDA VDDA sg13_hv_pmos w=36u l=2u as=12.24p ad=12.24p ps=72.68u pd=72.68u
* pMOS cascodes at 15 uA: l=1u for a fast folding-node pole (gm/C), w=12u keeps the current density
* below the PU's so the folded sources keep |Vds| >= the bias contract's 0.25 V
XM5  d1   VBPC fa   VDDA sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM6  OUT  VBPC fb   VDDA sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* wide-swing cascode mirror: cascodes at VBNC, same current density as the NU cascode of the
* bias contract (3 units, w=6u l=2u at 15 uA), so the mirror's bottom Vds is ~0.3 V and OUT
* reaches ~0.6 V before the load leaves saturation
XM9  d1   VBNC sa   VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10 OUT  VBNC sb   VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* mirror bottom: 3 NU units each (w=6u l=2u) at 15 uA, gates at the diode node d1
XM7  sa   d1   VSS  VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM8  sb   d1   VSS  VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends cds_ota
