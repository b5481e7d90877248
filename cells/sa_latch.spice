* sa_latch: pMOS-input StrongARM comparator of the trim search, with SR latch and VDDD output.
* INP = OTA output (OUT), INN = VOUT0, input common mode ~0.9 V (hence a pMOS pair).
* CMP = 1 means INP > INN. CLK high = evaluate, CLK low = reset; the SR latch holds the decision
* through the reset phase.
* Clocking: CLK comes at VDDD level (1.08-1.32 V) from a kit sg13g2_buf_1. A pMOS tail switch
* on VDDA cannot be turned off from that level, so the cell has its own level shifter (the
* lvl_shift core: kit inverter, cross-coupled hv pair, same sizes as cells/lvl_shift.spice) that
* makes CKR, the reset clock at VDDA level (high = reset), from the side whose strong pull-down
* starts the evaluation (CKA, two inverters). CKR drives the nMOS reset switches, CKT (CKR
* delayed) the pMOS tail switch: the tail is off while idle.
* Kick: the input pair's channel (~1 pF of gate a side) forms while TAIL rises at every evaluation
* and vanishes at every reset edge; the gates' charge goes onto INP/INN (latch_pre's outputs): it
* drove them to -1.06 V (column, tt) and -1.31 V (ff_cold) at each reset edge and +0.7 V above idle
* at each evaluation. A neutraliser cancels it: a copy of the pair as MOS capacitors on INP/INN
* whose channel node KX is driven in anti-phase (VDDA in reset, VSS while evaluating), so the
* charge on INP/INN stays nearly constant. Every node of the comparator stays within -0.25 V and
* VDDA + 0.19 V at the five corners and the four crossings (latch_kick bench).
* Tail: 20 PU units (sg13_hv_pmos 6u/2u, 5 uA each) = 100 uA while evaluating only, then a
* switch to TAIL; no tail current while idle. Their gates sit on VBL, the cell's own copy of VBP (a
* two-mirror buffer, 10 uA at all times), so the tail's kick stays off the shared VBP line.
* Offset (kit mismatch: dVth 4.5 mV.um pMOS, 7 mV.um nMOS, and dL, dW 3 nm per device NOT
* scaled by area). Simulated sensitivities at tt (one device shifted at a time, at the latch
* bench's column timing), referred sigma of each pair: input pair dVth 0.45 mV, input pair dL
* 0.75 mV, pMOS latch dVth 0.35 / dL 0.49 mV, nMOS latch dVth 0.85 / dL 0.22 mV: rss ~1.38 mV
* (OPEN against the 1 mV row, see doc/blocks/latch-offset.md). dL acts through beta
* (Vov/2 * dL/L): the pair runs at high overdrive just after the tail switch closes, when the
* tail devices' drain node (TS, idle at VDDA) dumps its charge into TAIL; the latch devices see
* large Vgs.
* Equal capacitance on INP and INN by symmetry.
* Junction areas for one finger: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt sa_latch VDDA VDDD VSS INP INN CLK VBP CMP
* ---- clock level shifter: CLK (VDDD) -> CKR (VDDA, high = reset) ----
XCI CLKI CLK VDDD VSS sg13g2_inv_1
* pull-downs wide (0.3 V overdrive at ss 0 C, VDDD 1.08 V), loads weak: see lvl_shift.spice
XCN1 CKA CLK VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCN2 CKB CLKI VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCP1 CKA CKB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCP2 CKB CKA VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CKA = CLK inverted at VDDA level: it falls through the wide pull-down (0.5 ns after CLK at
* ss_hot), while CKB rises only through the weak pMOS (1.9 ns). CKR = CKA through two inverters
* (CKD, then CKR), driving ~30 fF (4 reset switches, delay chain, neutraliser driver): CKR from
* CKB through one inverter fell 1.1 ns later and the decision took 1.65 ns longer (ss_hot)
XCN4 CKD CKA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP4 CKD CKA VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCN5 CKR CKD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP5 CKR CKD VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* dummy inverter load on CKB so both sides of the core see the same load (output CKE unused)
XCN3 CKE CKB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP3 CKE CKB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* core node hold: 3.6u x 3.6u of cap_cmim (~20 fF) on CKA and on CKB. As a pull-down turns off,
* its channel charge and overlap pushed its node (held then by a 0.5u pMOS only) to -0.35 V
* (ff_cold); -0.20 V with them, the decision 0.1 ns longer (ss_hot). Half-width charge dummies on
* the other clock phase did as well (-0.13 V) but stopped the column bench's power-up at tt
* (timestep too small while this core flipped with VDDA at 1.6 V)
XCA CKA VSS cap_cmim w=3.6u l=3.6u
XCB CKB VSS cap_cmim w=3.6u l=3.6u
* ---- VBP buffer: VBP -> PU -> NU diode (NL) -> NU -> PU diode (VBL), 5 uA a branch ----
* The tail gates (20 PU, ~1 pF) go from triode to saturation at every evaluation; on the shared
* VBP they kicked it by -57 mV and OUT by 8 mV through the OTA's folded sources. Here the kick
* lands on VBL, reaches NL only through XBF3's Cgd and VBP only through XBF1's: two mirrors of
* isolation, and every node settles in tens of ns (an RC filter of 0.5 MOhm / 2 pF held the bias
* 2.5 us from settled, through the core's loop, at ss_hot).
* PU copy of VBP: the only gate on the shared line (~30 fF)
XBF1 NL VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NU diode, then NU mirror: unit sizes, 5 uA each
XBF2 NL NL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBF3 VBL NL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PU diode: VBL = VBP, so each tail unit carries 5 uA
XBF4 VBL VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* VBL hold: 1 pF of cap_cmim to VDDA (tail gates follow VDDA); tau ~35 ns with XBF4's gm
XCBL VBL VDDA cap_cmim w=25.8u l=25.8u
* ---- tail: 20 PU units at VBL (100 uA), then the switch (on while CKT is low) ----
* 100 uA for the decision time (<= 20 ns at 1 mV with the 80u pair: 16 units gave 20.7 ns at
* ss_hot, 20 units 18.5 ns; each added unit raises the latch pairs' referred share);
* it flows only while CLK is high (one cycle in ten of the search, none in frames)
XT1 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT2 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT3 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT4 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT5 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT6 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT7 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT8 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT9 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT10 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT11 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT12 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT13 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT14 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT15 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT16 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT17 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT18 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT19 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XT20 TS VBL VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* TAIL bleed: ~46 nA (tt) past the switch, through the pair into the reset switches while idle.
* Without it TAIL floats in reset, set by pA leakages: its level at the next evaluation depended
* on the decisions before (1.02-1.47 V over three, tt), and the operating point failed
* (gmin and source stepping) at ss_cold. TAIL now idles at 1.36-1.60 V, settled within the reset
XTB TAIL VBL VDDA VDDA sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CKT: CKR delayed by two inverters, so the tail turns on only after the reset switches are
* off (their Vth mismatch would otherwise steer tail current: an offset term); first stage
* small (slow); second stage: strong pull-up (switch off fast), weak long pull-down, so the
* switch closes over ~1 ns and TS's charge enters TAIL less abruptly (pair dL term 0.37 -> 0.34 mV/3 nm)
XD1 CKM CKR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2 CKM CKR VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 CKT CKM VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD4 CKT CKM VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch: wide enough to drop < 0.1 V at 100 uA, short
XTS TAIL CKT TS VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* ---- input pair: 200 um2 each for sigma(dVth) 0.45 mV; W/L 32 lowers Vov (gm/I up, which also
* divides the latch devices' terms; dL/beta term 0.47 -> 0.37 mV per 3 nm against 40u/2.5u) ----
* gate area ~0.96 pF each (Cox ~4.8 fF/um2); the OTA sees Cgd and, in reset, Cgs in series with TAIL
* 8 fingers of 10u (drains: 4 inner strips, sources: 5) to keep DP/DN light;
* own n-well tied to TAIL (b = s): no body effect, no well-to-source mismatch term
XM1 DP INP TAIL TAIL sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
XM2 DN INN TAIL TAIL sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
* ---- kick neutraliser: the pair's copy as MOS capacitors, channel node KX in anti-phase ----
* XK1/XK2: same size as XM1/XM2 (their channel charge Cox*W*L*(VDDA - Vg - |Vt|) at the end of an
* evaluation, TAIL at VDDA, equals the copies' in reset, KX at VDDA; well on VDDA, no body effect
* with KX at VDDA as with the pair's wells on TAIL). Kick at OUT 1.47 -> 0.02 mV (ff_hot), INP/INN
* within 0.50-1.31 V at the five corners and the four crossings (were down to -1.31 V)
XK1 KX INP KX VDDA sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
XK2 KX INN KX VDDA sg13_hv_pmos w=80u l=2.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.7u
* KX = CKR through two inverters: at the reset edge the pair's channel vanishes in ~2 ns (TAIL
* falls), so KX rises through a strong pull-up; at an evaluation the channel forms as TAIL rises
* over ~10-20 ns, so KX falls through a weak long pull-down (driven from CKD, one inverter after
* the level shifter, KX fell before TAIL rose: INP/INN dipped to 0.15 V, the decision took 6 ns
* longer)
XKA1 KXB CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKA2 KXB CKR VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN KX KXB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP KX KXB VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* TAIL to DP/DN: 4u x 4u of cap_cmim (~24 fF) a side. As TAIL rises at an evaluation the pair's
* forming channel draws part of its charge from its drains (~10 fC into ~20 fF), which pulled
* DP/DN to -0.52 V (ff_cold); the caps feed them the same rise (-0.52 -> -0.23 V with the
* equaliser's dummies below), and add integration capacitance (nMOS latch term 0.92 -> 0.85 mV)
XCX1 TAIL DP cap_cmim w=4u l=4u
XCX2 TAIL DN cap_cmim w=4u l=4u
* ---- regenerative latch: cross-coupled pMOS on the pair drains, cross-coupled nMOS to VSS ----
* OUTP rises when INP > INN: less current in XM1 (higher gate) -> DN leads -> OUTP leads
* pMOS 16u/2u: its Vth mismatch reaches the input divided by ~3.1 (simulated): 1.1 mV -> 0.36 mV
XM3 OUTN OUTP DP VDDA sg13_hv_pmos w=16u l=2u ng=2 as=3.6p ad=2.72p ps=18.7u pd=16.3u
XM4 OUTP OUTN DN VDDA sg13_hv_pmos w=16u l=2u ng=2 as=3.6p ad=2.72p ps=18.7u pd=16.3u
* nMOS 8u/1u: divided by ~3.5 (simulated, 100 uA tail): 3.5 mV -> 0.99 mV, the largest term (OPEN:
* 16u/2u cost 4 ns of decision; a long, low-gm latch pair made both terms worse: the latch's own
* threshold sets when each side starts)
XM5 OUTN OUTP VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=1.8p ad=1.36p ps=10.7u pd=8.3u
XM6 OUTP OUTN VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=1.8p ad=1.36p ps=10.7u pd=8.3u
* ---- reset switches: pair drains and outputs to VSS while CKR is high ----
XR1 DP CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 DN CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3 OUTN CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4 OUTP CKR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* equalisers DP-DN and OUTP-OUTN on CKT (released after the reset switches): the four reset
* switches (sigma(dVth) ~15 mV each) release with unequal charge; one device shorting the two
* sides until later leaves them equal (simulated: 5 mV on one reset switch moved the trip 0.34 mV)
XE1 DP CKT DN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2 OUTP CKT OUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XE1's channel charge at its release (DP/DN floating, TAIL rising): half-width dummies on CKM,
* the complement of CKT, take it back
XQ1 DP CKM DP VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2 DN CKM DN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- buffers: the SR latch's load on OUTP/OUTN depends on its state (Miller), which gave the
* comparator a memory of its last decision; equal inverters isolate it (both start high) ----
XB1 SB OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2 SB OUTP VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB3 RB OUTN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4 RB OUTN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- SR latch (NAND pair on VDDA): SB, RB both high in reset = hold ----
* QP = NAND(SB, QN), QN = NAND(RB, QP): OUTP high -> SB low -> QP high -> QN low
* set/reset input at the bottom of each stack, fed-back input on top: with SB at the top, the
* stack node was left floating low as QN fell and went to -0.36 V (ss_cold)
XSA1 QP SB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2 QP QN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA3 QP QN QP_M VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSA4 QP_M SB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB1 QN RB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2 QN QP VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB3 QN QP QN_M VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB4 QN_M RB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- output: thick-oxide inverter on VDDD, input QN (VDDA level), CMP = NOT QN = QP ----
* gate oxide takes VDDA; the pMOS sees only VDDD - 0 = 1.08 V of drive at worst: wide
XO1 CMP QN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2 CMP QN VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CMP hold: 2.6u x 2.6u of cap_cmim (~10 fF). QN falls in 0.2 ns; between XO1's release and XO2's
* turn-on CMP floats and XO2's forming channel pulled it to -0.35 V (tt). With it: -0.20 V at
* ff_cold, the decision 0.3 ns longer (ss_hot)
XCCMP CMP VSS cap_cmim w=2.6u l=2.6u
* load-matching dummy on QP (same gate as the output inverter)
XO3 VSS QP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO4 VDDD QP VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads (estimates, not extracted): equal on both sides
XCwdp DP VSS cparasitic c=5f
XCwdn DN VSS cparasitic c=5f
XCwop OUTP VSS cparasitic c=3f
XCwon OUTN VSS cparasitic c=3f
XCwtl TAIL VSS cparasitic c=5f
XCwkr CKR VSS cparasitic c=5f
XCwkx KX VSS cparasitic c=5f
.ends sa_latch
