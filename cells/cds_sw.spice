* cds_sw: switches of the CDS amplifier
.subckt cds_sw X OUT CFB VOUT0 S1 S1B S2 S2B S3 S3B VDDA VSS
* S1 auto-zero: Ron ~1.5 kOhm, pole > 100 MHz
XS1  OUT S1  X   VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S1 dummy: half width, both ends on X
XS1D X   S1B X   VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* S2 to VOUT0: Ron ~2 kOhm, settles in ns
XS2  CFB S2  VOUT0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* S2 dummy: half width, both ends on CFB
XS2D CFB S2B CFB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* S3 transmission gate: pMOS 2x for mobility
XS3N CFB S3  OUT VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3P CFB S3B OUT VDDA sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire load
XCw1 CFB VSS cparasitic c=3f
.ends cds_sw
