lvl_shift: level shifter flip time and current
.include ../cells/lvl_shift.spice

va vdda 0 {vdd}
vd vddd 0 {vddd}
* drive IN through a kit buffer
vin ins 0 pulse(0 {vddd} 20n 1n 1n 99n 400n)
rin ins ina 1k
xbuf in ina vddd 0 sg13g2_buf_1
xls vddd vdda 0 in out outb lvl_shift
* load with switch gates and wire
xgl1 sw1 out sw1 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgl2 sw2 outb sw2 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsw1 sw1 0 1.5
vsw2 sw2 0 1.5
cw1 out 0 5f
cw2 outb 0 5f

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vddd) i(va)
tran 0.02n 220n
let outn = v(out)/v(vdda)
let inn = v(in)/v(vddd)
let tr = -1
let tf = -1
meas tran t_in_r when inn=0.5 rise=1
meas tran t_in_f when inn=0.5 fall=1
meas tran t_out_r when outn=0.5 rise=1
meas tran t_out_f when outn=0.5 fall=1
* average the settled currents
meas tran i_hi avg i(va) from=60n to=100n
meas tran i_lo avg i(va) from=160n to=200n
let rise_ns = (t_out_r - t_in_r)*1e9
let fall_ns = (t_out_f - t_in_f)*1e9
let flip_ns = rise_ns
if fall_ns > rise_ns
  let flip_ns = fall_ns
end
let idd_static_na = -i_hi*1e9
if -i_lo > -i_hi
  let idd_static_na = -i_lo*1e9
end
* check both levels
meas tran v_hi find outn at=100n
meas tran v_lo find outn at=200n
if v_hi < 0.9
  let flip_ns = 1e3
end
if v_lo > 0.1
  let flip_ns = 1e3
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "flip_ns = $&flip_ns"
echo "idd_static_na = $&idd_static_na"
.endc
.end
