* col_sink: cascoded nMOS column current sink, 10 uA (2 NU units at VBN under a cascode at VBNC).
* Bottom: two NU units (sg13_hv_nmos 2u/2u, the bias contract's 5 uA unit), gate VBN through a
* low-pass inside the cell. Cascode: two 6u/2u devices (three times the NU width per unit of
* current), gate VBNC: the wider cascode needs less Vgs and has a lower Vdsat: compliance (1%
* current loss) 0.41 V tt, 0.44 V ss_hot, 0.37 V ss_cold, 0.40 V ff_cold (2 x 4u/2u: 0.452 V at
* ss_hot, over the 0.45 V of the voltage plan).
* Gate filter: col_bias's noise on VBN (its mirror, diode and resistor, flat to MHz) would reach
* COL as sink current noise times 1/gm of the SF (~500 uV of column_uv at tt). RF (rhigh, no DC
* current: no IR drop, no 1/f) and CF (nMOS gate capacitor to VSS) put a pole at 250 kHz tt
* (tau 0.64 us; 194 kHz / 0.82 us ss_cold, 229 kHz ss_hot, 297 kHz ff_cold). The pole is as low
* as DR-5 allows: the sink current must be within 0.1% of final 12 us after VDDA reaches 90%,
* i.e. bias start-up (0.6-0.8 us) plus ~9 tau (0.1% of current is ~0.13 mV on the gate):
* benches/startup.sp sink_us 5.8 us tt, 6.3 ss_hot, 7.3 ss_cold, 4.8 ff_cold. The CDS (samples ~1.7 us apart)
* cancels noise below ~100 kHz, so the bias noise left is the band ~100-250 kHz instead of the
* column's own ~3 MHz. CF is a MOS capacitor, not MIM: in depletion (gate below Vth, while the
* bias is still starting) it is ~1/3 of its inversion value, so it loads col_bias's start-up
* less (a 2 pF MIM kept the old diode-chain start-up from starting within 20 us at ss_cold).
* Area: CF 5 x 10u x 5u = 250 um^2 of gate (~1.0 pF in inversion at VBN); RF 0.5u wide, 9
* segments of 20u (180 um, ~0.6 MOhm tt, ~0.8 MOhm ss_cold wcs), a serpentine of ~15 x 21 um.
.subckt col_sink COL VBN VBNC VSS
* RF: rhigh 1360 ohm/sq, 0.5u x 9 x 20u (b = 8 bends): ~0.6 MOhm tt; body to VSS
XRF VBN VBNF VSS rhigh w=0.5u l=20u b=8
* CF: nMOS gate capacitors (gate VBNF, channel and well at VSS), 5 x 10u/5u: ~1.0 pF at VBN
* (moderate inversion, ~4 fF/um^2), ~0.33 pF below Vth during start-up
XCF1 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF2 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF3 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF4 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF5 VSS VBNF VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* bottom pair: 2 x NU = 10 uA at the contract's VBN (filtered, VBNF = VBN at DC)
XMB1 MID VBNF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 MID VBNF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode: 2 x 6u/2u, low Vdsat for the compliance at ss_hot; VBNC unfiltered (its noise reaches
* the drain current only through the bottom pair's output resistance: negligible in .noise)
XMC1 COL VBNC MID VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC2 COL VBNC MID VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* wire load on the internal nodes (estimate)
XCMID MID VSS cparasitic c=3f
XCVBNF VBNF VSS cparasitic c=2f
.ends col_sink
