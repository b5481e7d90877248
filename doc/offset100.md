# Offset after trim: 100 mismatch samples at ff_cold

Outside CI. You repeat it with `make offset100 JOBS=7` (run here with `-j 7` on revision
fbf9eaa: 133.9 CPU-minutes of user time, 20 minutes of wall):

    signoff sim signoff/colreadout.toml offset --corner ff_cold --samples 100 -j 7 --out build/offset100
    python3 benches/offset_stats.py build/offset100 --corner ff_cold --limit 2

The offset bench as in CI (whole column, cds_ota and cds_caps extracted, stated start), samples
1 to 100 of the kit's mismatch at ff_cold (ff, 0 C, VDDA 3.6 V, VDDD 1.32 V, bcs passives).

| figure | value |
|---|---|
| samples | 100 |
| yield within +-2 mV | 100 % (100 of 100 ran and passed) |
| mean | -0.035 mV |
| sigma | 0.486 mV |
| range | -0.511 to +0.645 mV |
| worst sample | +0.645 mV (sample 3) |
| failures | none |

Every sample is inside +-1 mV, the stretch limit too. The revision before (its supplies ramping
together over 5 us) stopped samples 14 and 95 at 2.18 and 2.08 us inside the ramp ("timestep too
small", 98 of 100 ran, the same statistics over the 98): with VDDD near 0.5 V the level
shifters' inputs were not yet logic levels while their VDDA side came up, and a shifter's flip
there was not always followed. The offset and calsign benches now ramp VDDD first (0.1-1.1 us)
and VDDA after it (1.1-5.1 us); samples 14 and 95 read +0.53 and +0.48 mV (doc/design-notes.md,
CI cost).
