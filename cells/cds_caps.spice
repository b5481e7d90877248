* cds_caps: CDS input and feedback capacitors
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
