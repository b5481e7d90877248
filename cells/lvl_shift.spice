* lvl_shift: 1.2 V -> 3.3 V level shifter for one switch control line (13 of them per column).
* IN is a 0..VDDD logic level from a kit sg13g2_buf_1. The kit sg13g2_inv_1 on VDDD makes its
* complement; a cross-coupled sg13_hv core on VDDA (nMOS pull-downs driven by IN and INB,
* cross-coupled weak pMOS loads) turns the pair into full VDDA levels; VDDA inverters buffer
* each side: OUT = IN at VDDA level, OUTB its complement. No static current in either state.
* Crossing (DR-6): at ss, 0 C, VDDD 1.08 V, VDDA 3.6 V the pull-down has only ~0.3 V of
* overdrive against a pMOS load fully on (|Vgs| = VDDA). So the pull-downs are wide (8u) and the
* loads narrow and long (0.5u/1u): the nMOS out-drives the pMOS ~4x there (at fs, 0 C the core
* still flips with the pull-downs cut to 2u), and the flip is set by the weak pMOS pull-up
* (~1.4 ns at ss 0 C 3.6 V into the output inverter).
* Junction areas for one finger: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt lvl_shift VDDD VDDA VSS IN OUT OUTB
* complement of IN on the logic supply (kit cell)
XI0 INB IN VDDD VSS sg13g2_inv_1
* pull-downs: wide for current at ~0.3 V overdrive (ss 0 C, VDDD 1.08 V); min L 0.45u
XN1 A IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN2 B INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cross-coupled loads: weak (W/L 0.5) so the pull-downs win; their current sets the flip time
XP1 A B VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 B A VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverters: a switch gate of up to ~20 fF plus wire each, < 1 ns edges; pMOS 2x nMOS
XN3 OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 OUT A VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 OUTB B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 OUTB B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire loads of the internal nodes (estimates, not extracted)
XCA A VSS cparasitic c=3f
XCB B VSS cparasitic c=3f
XCINB INB VSS cparasitic c=2f
.ends lvl_shift
