* pixel: 4T pixel with a hard (pMOS) reset. PD is a port: the photodiode is a bench element.
* TX (nMOS) moves the photodiode's charge to FD; RST is a pMOS from FD to VDDA, gate RSTB
* active low, so FD is pinned at VDDA while reset is held (no soft-reset creep, DR-2); SF is the
* source follower (drain VDDA, gate FD); SEL (nMOS, gate at VDDA when on) sits between the SF's
* source and COL. FD ~5 fF: junctions of TX and RST, the SF's gate, and the wire estimate below.
* FD above VDDA: RST's release and TX's rising edge couple FD up (pMOS reset, gates swing only
* 0..VDDA); above VDDA the RST pMOS (gate and well at VDDA) conducts from FD, by an amount that
* differs between dark, faint and full frames and so survives the dark subtraction. TX and RST are
* therefore the narrowest contacted devices: FD ends VDDA + 0.045 V after release and
* VDDA + 0.10 V while TX is high (was + 0.07 / + 0.17 V with 0.5u devices); RST's conduction
* during TX falls from 33 pA to ~2 pA at tt (benches/pixel.sp: ratio 0.99 at every corner).
.subckt pixel VDDA PD TX RSTB SEL COL VSS
* TX: 0.3u (contacted minimum) / 0.5u: least overlap and channel charge onto FD at its rising
* edge (+0.06 V); still moves a full frame (~10k e-) within the 0.2 us TX pulse
XTX FD TX PD VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RST: 0.3u / 0.4u (pMOS minimum L): least release feedthrough (overlap and channel charge);
* a longer RST leaks less but its channel charge lifts FD more (0.5u/2u: FD + 0.25 V, ratio 0.46)
XRST FD RSTB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* SF: narrow and long for a high Vgs (~1.5 V at 10 uA with body effect): puts the column's
* dark level ~1.8 V at tt and gives SEL, whose gate is at VDDA, the overdrive to stay in triode;
* 0.6u/1.2u (W/L as 0.5/1, 1.44x the area): less 1/f noise, and its gate brings FD back to
* ~27 uV/e- at COL (250-300 mV for a full frame) after the smaller TX and RST
XSF VDDA FD SFS VSS sg13_hv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* SEL: wide (10u), deep in triode: its drop (~6 mV at the column's top) changes little with the
* column level, so the faint-light gain matches the full swing's (2u gave -2.3% at the top)
XSEL SFS SEL COL VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire load on FD (estimate)
XCFD FD VSS cparasitic c=3.5f
* wire load on the SF's source (estimate)
XCSFS SFS VSS cparasitic c=1f
.ends pixel
