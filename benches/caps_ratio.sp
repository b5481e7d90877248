* caps_ratio: Cin/Cf of cds_caps by AC charge into X held at its DC level (ratio, cin_ff, cf_ff)
* X sits on a 0 V ammeter at VREF (1.5 V), as the OTA's virtual ground holds it; COL and CFB get
* 1 V of AC in turn, so i(vx) is the charge each plate pair moves: wiring coupling to X counts,
* plate-to-substrate parasitics do not (their nodes are driven).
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
