* latch_pre: continuous-time preamplifier of the trim comparator, between (OUT, VOUT0) and the
* StrongARM (OUTP -> sa_latch INP, OUTN -> sa_latch INN). Its job is isolation: the StrongARM's
* kick lands on OUTP/OUTN, and a cascode keeps it off the pair that OUT drives. sa_latch cancels
* most of its kick itself (its neutraliser); what is left moves OUTP/OUTN by tenths of a volt.
* Topology: pMOS differential pair (input CM 0.9 V) with a tail of 2 PU units at VBP (10 uA),
* pMOS cascodes at VC, nMOS diode loads to VSS (outputs at ~1.0 V, the StrongARM's pMOS pair CM),
* 0.3 pF of cap_cmim on each output (charge of the kick).
* Sign: INP > INN -> less current in XM1 -> OUTN falls, OUTP rises: OUTP/OUTN keep the polarity
* of INP/INN (CMP = 1 means OUT > VOUT0 through the StrongARM).
* Headroom (op, doc/blocks/latch-pre.md): S 1.91-2.10 V, D1/D2 1.66-1.89 V, VC 0.54-0.68 V,
* OUTP/OUTN 0.98-1.04 V over the five corners. The pair and the cascodes have their n-well on VDDA:
* the body effect raises S, and so D, which leaves D 0.49 V or more above the highest OUTP/OUTN
* under the kick (ff_hot, bias 31 % high); with wells on the sources the cascodes conducted
* backwards under the kick and OUT moved 17 mV.
* Gain 4.1 (gm pair ~91 uS over 6 diode units ~22 uS), -3 dB 1.7 MHz into the StrongARM in reset
* (tt); offset sigma at the input: pair dVth 0.34 mV, loads 0.14 mV; VDDA current 11.3 uA (tail
* 10 uA, VC bias 1.3 uA); no clock, no switch: nothing here switches.
* Junction areas: one finger as = ad = w*0.34u, ps = pd = 2*(w+0.34u); for ng fingers the inner
* strips are shared (sources ng/2+1 strips, drains ng/2).
.subckt latch_pre VDDA VSS INP INN OUTP OUTN VBP
* ---- tail: 2 PU units at VBP = 10 uA, 5 uA a side: gm/I of the pair in weak inversion is what
* buys gain at this current; |Vds| ~1.0-1.3 V (S at 1.9-2.1 V), saturated down to VDDA = 3.0 V
XT1 S VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT2 S VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* ---- input pair: 353 um2 each for sigma(dVth) = 4.5 mV.um * sqrt(2/353) = 0.34 mV; W/L 80 for
* weak inversion at 5 uA (gm/I ~18, gm ~91 uS); L 2.1u halves the 3 nm dL term against 1.5u;
* gate ~0.65 pF on INP and on INN alike; 8 fingers of 21u; n-well on VDDA (see header)
XM1 D1 INP S VDDA sg13_hv_pmos w=168u l=2.1u ng=8 as=35.7p ad=28.56p ps=213.4u pd=170.7u
XM2 D2 INN S VDDA sg13_hv_pmos w=168u l=2.1u ng=8 as=35.7p ad=28.56p ps=213.4u pd=170.7u
* ---- cascodes: isolate D1/D2 (and through the pair's Cgd, INP/INN) from the outputs. 10u/0.5u:
* small overlap to VC and OUTx; n-well on VDDA, Vsg ~1.24 V at 5 uA puts D 0.15-0.25 V below S
* (pair saturated in weak inversion, >= 4 kT/q); mismatch here reaches the input only through
* the pair's output conductance
XC1 OUTN VC D1 VDDA sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XC2 OUTP VC D2 VDDA sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* ---- loads: 6 nMOS diode units 2.2u/22u a side (W/L 0.1, 290 um2): Vgs ~1.0 V at 5 uA puts the
* outputs where the StrongARM's pMOS pair wants its CM; sigma(dVth) 7 mV.um over 290 um2 a side
* is 0.58 mV, divided by gm(pair)/gm(load) ~4.1 at the input (0.14 mV); their ~0.9 pF of gate a
* side takes the kick's charge too. 1.1u/22u (gain 5.6) put the outputs at 1.21 V and the kick
* past the cascodes. Diodes only, no cross-coupled pair: the output stays linear, memory-free
XL1a OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1b OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1c OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1d OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1e OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL1f OUTN OUTN VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2a OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2b OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2c OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2d OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2e OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XL2f OUTP OUTP VSS VSS sg13_hv_nmos w=2.2u l=22u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* ---- kick charge: 14u x 14u of cap_cmim (~0.3 pF) a side with the loads' gates; without them
* (or at 10u x 10u) the kick left the cascodes' range and reached OUT (1.8 mV, 0.36 mV).
* Cost: the output pole, ~95 ns with the StrongARM's inputs in reset (settled in the 800 ns
* from a trial bit to the latch clock)
XCPP OUTP VSS cap_cmim w=14u l=14u
XCPN OUTN VSS cap_cmim w=14u l=14u
* ---- cascode gate VC: a narrow PU-length pMOS at VBP (1.25 uA) into a wide nMOS diode in weak
* inversion (0.62 V tt). D = VC + Vsg(cascode) and S = 0.9 V + Vsg(pair), both pMOS with the same
* well bias and near the same current density, so S - D ~ 0.9 V - VC - 0.1 V tracks over corners.
XB1 VC VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XB2 VC VC VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* VC decoupling: 18u x 18u of cap_cmim (~0.5 pF): the kick through the cascodes' Cgd moves VC
* (and with it D) by a few mV only
XCVC VC VSS cap_cmim w=18u l=18u
* estimated wire loads (estimates, not extracted)
XCws  S  VSS cparasitic c=5f
XCwd1 D1 VSS cparasitic c=3f
XCwd2 D2 VSS cparasitic c=3f
XCwvc VC VSS cparasitic c=3f
.ends latch_pre
