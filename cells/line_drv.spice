* line_drv: driver of a bank's global switch line
.subckt line_drv VDDA VSS IN OUT
* invert: 16x the shifter's output stage,
* ~2.5 pF of 64 columns' line in ~2 ns
XN1 OUT IN VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XP1 OUT IN VDDA VDDA sg13_hv_pmos w=32u l=0.45u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
.ends line_drv
