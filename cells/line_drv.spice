* line_drv: driver of a bank's global switch line
.subckt line_drv VDDA VSS IN OUT
* first stage: 4x the shifter's output inverter
XN1 M IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1 M IN VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* second stage: 4x again, ~2.5 pF line in ~2 ns
XN2 OUT M VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XP2 OUT M VDDA VDDA sg13_hv_pmos w=32u l=0.45u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
* estimated wire load
XCM M VSS cparasitic c=3f
.ends line_drv
