* pixel: 4T pixel with a hard (pMOS) reset. PD is a port: the photodiode is a bench element.
* TX (nMOS) moves the photodiode's charge to FD; RST is a pMOS from FD to VDDA, gate RSTB
* active low, so FD is pinned at VDDA while reset is held (no soft-reset creep, DR-2); SF is the
* source follower (drain VDDA, gate FD); SEL (nMOS, gate at VDDA when on) sits between the SF's
* source and COL. FD ~5 fF: junctions of TX and RST, the SF's gate, and the wire estimate below.
.subckt pixel VDDA PD TX RSTB SEL COL VSS
* TX: small (0.5u/0.5u) to keep its overlap and junction on FD low; gate 0..VDDA
XTX FD TX PD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* RST: pMOS, small; at release its gate overlap lifts FD above VDDA (~+0.1 V)
XRST FD RSTB VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SF: narrow and long for a high Vgs (~1.5 V at 10 uA with body effect): puts the column's
* dark level ~1.8 V at tt and gives SEL, whose gate is at VDDA, the overdrive to stay in triode
XSF VDDA FD SFS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SEL: wide, so it stays in triode at the column's top with a small drop
XSEL SFS SEL COL VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire load on FD (estimate)
CFD FD VSS 3.5f
* wire load on the SF's source (estimate)
CSFS SFS VSS 1f
.ends pixel
