* cds_caps: CDS input and feedback capacitors on the kit's MIM (cap_cmim), one unit size.
* Cin = 8 units COL-X, Cf = 2 units X-CFB: gain Cin/Cf = 4.000 by unit count (ratio set by matched
* units, not by area scaling). Unit w = l = 9.07 um: 1.5 fF/um^2 * 82.3 um^2 + 40 aF/um * 36.3 um
* = 124.9 fF (Cin 0.999 pF, Cf 0.250 pF). The 4x4 drawn array (common-centroid, Cf units in the
* middle) has 6 dummies with both plates at VSS, listed here so the schematic matches the layout.
* Plate choice: the top plate (PLUS) of every used unit is on X, the high-impedance summing node;
* the bottom plate, which carries the larger parasitic to the substrate, sits on the driven nets
* (COL: the column line; CFB: OUT or VOUT0 through a switch). Plate and wiring parasitics come
* from the extraction of the drawn array (layout/core.py), which replaces this netlist in signoff.
.subckt cds_caps COL X CFB VSS
* Cin: 8 units, top plate on X
XC1  X COL cap_cmim w=9.07u l=9.07u
XC2  X COL cap_cmim w=9.07u l=9.07u
XC3  X COL cap_cmim w=9.07u l=9.07u
XC4  X COL cap_cmim w=9.07u l=9.07u
XC5  X COL cap_cmim w=9.07u l=9.07u
XC6  X COL cap_cmim w=9.07u l=9.07u
XC7  X COL cap_cmim w=9.07u l=9.07u
XC8  X COL cap_cmim w=9.07u l=9.07u
* Cf: 2 units, top plate on X
XF1  X CFB cap_cmim w=9.07u l=9.07u
XF2  X CFB cap_cmim w=9.07u l=9.07u
* dummies of the 4x4 array (both plates at VSS)
XD1  VSS VSS cap_cmim w=9.07u l=9.07u
XD2  VSS VSS cap_cmim w=9.07u l=9.07u
XD3  VSS VSS cap_cmim w=9.07u l=9.07u
XD4  VSS VSS cap_cmim w=9.07u l=9.07u
XD5  VSS VSS cap_cmim w=9.07u l=9.07u
XD6  VSS VSS cap_cmim w=9.07u l=9.07u
.ends cds_caps
