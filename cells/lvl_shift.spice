* lvl_shift: 1.2 V to 3.3 V level shifter
.subckt lvl_shift VDDD VDDA VSS IN OUT OUTB
* complement of IN on VDDD (kit cell)
XI0 INB IN VDDD VSS sg13g2_inv_1
* pull-downs: wide for ~0.3 V overdrive
XN1 A IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN2 B INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cross-coupled loads: weak, pull-downs win
XP1 A B VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 B A VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverters: < 1 ns into ~20 fF
XN3 OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 OUT A VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 OUTB B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 OUTB B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire loads
XCA A VSS cparasitic c=3f
XCB B VSS cparasitic c=3f
XCINB INB VSS cparasitic c=2f
.ends lvl_shift
