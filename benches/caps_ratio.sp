caps_ratio: Cin/Cf of cds_caps
.include ../cells/cds_caps.spice

Vx   xs  0 1.5
Vix  xs  x 0                          $ ammeter on X
Vcol col 0 1.7 ac 1
Vcfb cfb 0 0.9 ac 0
XCP  col x cfb 0 cds_caps

.control
set num_threads=1
ac lin 1 10k 10k
let cin = mag(i(vix))/(2*pi*10e3)
alter vcol ac = 0
alter vcfb ac = 1
ac lin 1 10k 10k
let cf = mag(i(vix))/(2*pi*10e3)
let cin_ff = 1e15*ac1.cin
let cf_ff = 1e15*cf
let ratio = ac1.cin/cf
echo "cin_ff = $&cin_ff"
echo "cf_ff = $&cf_ff"
echo "ratio = $&ratio"
.endc
.end
