# Offset after trim: 100 mismatch samples at ff_cold

Outside CI. You repeat it with `make offset100 JOBS=7` (run here with `-j 7`, this revision):

    signoff sim signoff/colreadout.toml offset --corner ff_cold --samples 100 -j 7 --out build/offset100
    python3 benches/offset_stats.py build/offset100 --corner ff_cold --limit 2

The offset bench as in CI (whole column, cds_ota and cds_caps extracted, stated start), samples
1 to 100 of the kit's mismatch at ff_cold (ff, 0 C, VDDA 3.6 V, VDDD 1.32 V, bcs passives).

| figure | value |
|---|---|
| samples | 100 |
| yield within +-2 mV | 98 % (98 of 100; the 2 runs without a figure count as failures) |
| mean of the 98 | -0.035 mV |
| sigma of the 98 | 0.486 mV |
| range of the 98 | -0.511 to +0.646 mV |
| worst sample | +0.646 mV (sample 3) |
| failures | samples 14 and 95: no figure; ngspice stopped at 2.18 us and 2.08 us, inside the 5 us supply ramp of the stated start ("timestep too small") |

Every sample that ran is inside +-1 mV, the stretch limit too. The two failures are of the
bench's start, not of the trim: the offset and calsign benches start every node at 0 V with the
supplies ramping (uic), and at 1 in 50 samples ngspice's step collapses during the ramp; a 1 us
ramp had stopped ff_cold sample 4 at 0.29 us in CI before the ramp went to 5 us. They stand in
signoff/pending (offset_start) until the start is made robust; the CI samples (1 to 12 at each
corner) all ran.
