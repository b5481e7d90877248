* pixel: 4T pixel with a hard (pMOS) reset to its own reset drain VRST. PD is a port: the
* photodiode is a bench element.
* TX (nMOS) moves the photodiode's charge to FD; RST is a pMOS from FD to VRST (well at VDDA),
* gate RSTB active low, so FD is pinned at VRST while reset is held (no soft-reset creep, DR-2);
* SF is the source follower (drain VDDA, gate FD); SEL (nMOS, gate at VDDA when on) sits between
* the SF's source and COL. FD ~5 fF: junctions of TX and RST, the SF's gate, the wire estimate.
* VRST = VDDA - 0.4 V: RST's release and TX's rising edge couple FD up (+0.05 / +0.06 V), and
* with FD left above VDDA (RSTB's off level) the RST pMOS conducted from FD (17.6 pA at ff, 70 C,
* 3.0 V); 0.4 V below the off level it conducts < 0.01 pA there, below FD's junction leakage,
* and the column keeps its headroom at ss, 3.0 V (doc/blocks/pixel-bias.md, reset level).
* TX and RST are the narrowest contacted devices: least feedthrough onto FD.
.subckt pixel VDDA VRST PD TX RSTB SEL COL VSS
* TX: 0.3u (contacted minimum) / 0.5u: least overlap and channel charge onto FD at its rising
* edge (+0.06 V); still moves a full frame (~10k e-) within the 0.2 us TX pulse
XTX FD TX PD VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RST: 0.3u / 0.4u (pMOS minimum L): least release feedthrough (overlap and channel charge);
* a longer RST leaks less but its channel charge lifts FD more (0.5u/2u: FD + 0.25 V, ratio 0.46);
* drain on VRST, well at VDDA
XRST FD RSTB VRST VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* SF: narrow and long for a high Vgs (~1.5 V at 10 uA with body effect): puts the column's
* dark level ~1.5 V at tt (FD at VRST) and gives SEL, whose gate is at VDDA, the overdrive to
* stay in triode;
* 0.6u/1.2u (W/L as 0.5/1, 1.44x the area): less 1/f noise, and its gate brings FD back to
* ~27 uV/e- at COL (250-300 mV for a full frame) after the smaller TX and RST
XSF VDDA FD SFS VSS sg13_hv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* SEL: wide (10u), deep in triode: its drop (~3.4 mV at the reset level) changes little with the
* column level, so the faint-light gain matches the full swing's (2u gave -2.3% at the top)
XSEL SFS SEL COL VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire load on FD (estimate)
XCFD FD VSS cparasitic c=3.5f
* wire load on the SF's source (estimate)
XCSFS SFS VSS cparasitic c=1f
.ends pixel
