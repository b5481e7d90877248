* cds_sw: switches of the CDS amplifier (sg13_hv, gates driven 0..VDDA by level shifters, S high =
* closed, SnB its complement).
* S1  OUT-X   auto-zero (phase R): nMOS (X and OUT sit at VREF ~1.5 V, Vgs >= 1.5 V) with a
*             half-size dummy on X driven by S1B, which takes back the X-side half of the channel
*             charge and the gate overlap feedthrough when S1 opens.
* S2  CFB-VOUT0 (phase R): nMOS, VOUT0 = 0.9 V; its charge lands on CFB, never on X (S1 is open).
* S3  CFB-OUT (phase A): transmission gate, CFB follows OUT up to 2.1 V where the nMOS alone
*             would be off at VDDA 3.0 V.
* Junction areas: one finger, as=ad=w*0.34u, ps=pd=2*(w+0.34u).
.subckt cds_sw X OUT CFB VOUT0 S1 S1B S2 S2B S3 S3B VDDA VSS
* S1: 2u/0.45u: Ron ~1.5 kOhm at tt keeps the switch pole (Ron * 0.6 pF series C) above
* 100 MHz in phase R; channel charge ~4 fC, half of it on X, cancelled to first order by the dummy
XS1  OUT S1  X   VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S1 dummy: half width, source and drain both on X, gate on S1B
XS1D X   S1B X   VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* S2: 1u/0.45u to VOUT0 (0.9 V): Ron ~2 kOhm, CFB (0.25 pF) settles in a few ns
XS2  CFB S2  VOUT0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* S2 dummy on CFB (half width, gate on S2B): trims the step on CFB when S2 opens
XS2D CFB S2B CFB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* S3: transmission gate, nMOS 2u and pMOS 4u (hole mobility ~1/2.5), both 0.45u; in series with
* Cf (0.25 pF) in the loop: Ron * Cf < 1 ns, far above the loop's crossover
XS3N CFB S3  OUT VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3P CFB S3B OUT VDDA sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads (estimates, before extraction)
XCw1 CFB VSS cparasitic c=3f
.ends cds_sw
