* col_refs: reference decoupling of a bank
.subckt col_refs VREF VOUT0 VTRIML VTRIMH VRST VSS
* decouple the references: 10 pF MIM each, 1 kOhm outside
xcref  VREF   VSS cap_cmim w=81.6u l=81.6u
xcout0 VOUT0  VSS cap_cmim w=81.6u l=81.6u
xctl   VTRIML VSS cap_cmim w=81.6u l=81.6u
xcth   VTRIMH VSS cap_cmim w=81.6u l=81.6u
* decouple VRST: 10 pF
xcrst  VRST   VSS cap_cmim w=81.6u l=81.6u
.ends col_refs
