* cds_ota: folded-cascode OTA of the CDS amplifier
.subckt cds_ota VDDA VSS INP INN OUT VBN VBNC VBP VBPC
* tail: 6 NU units, 30 uA
XM0  tail VBN  VSS VSS sg13_hv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* input pair: moderate inversion, gm ~0.2 mS
XM1  fa   INP  tail VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2  fb   INN  tail VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* folded sources: 6 PU units each, 1.0x the tail
XM3  fa   VBP  VDDA VDDA sg13_hv_pmos w=36u l=2u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XM4  fb   VBP  VDDA VDDA sg13_hv_pmos w=36u l=2u as=12.24p ad=12.24p ps=72.68u pd=72.68u
* pMOS cascodes, 15 uA: short for a fast folding pole
XM5  d1   VBPC fa   VDDA sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM6  OUT  VBPC fb   VDDA sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* mirror cascodes: NU density, OUT down to ~0.6 V
XM9  d1   VBNC sa   VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10 OUT  VBNC sb   VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* mirror bottom: 3 NU units each, 15 uA
XM7  sa   d1   VSS  VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM8  sb   d1   VSS  VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends cds_ota
