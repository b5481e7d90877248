* pixel: 4T pixel with a pMOS hard reset
.subckt pixel VDDA VRST PD TX RSTB SEL COL VSS
* TX: contacted minimum, least charge onto FD
XTX FD TX PD VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RST: pMOS minimum, least release feedthrough
XRST FD RSTB VRST VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* SF: narrow, long: high Vgs, less 1/f
XSF VDDA FD SFS VSS sg13_hv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* SEL: wide, deep triode, level-flat drop
XSEL SFS SEL COL VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* estimated wire load on FD
XCFD FD VSS cparasitic c=3.5f
* estimated wire load on the SF's source
XCSFS SFS VSS cparasitic c=1f
.ends pixel
