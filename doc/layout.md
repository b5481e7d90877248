# Layout of the CDS core

The CDS core's two analog cells, `cds_ota` and `cds_caps`, are drawn by one klayout.db script,
`layout/core.py`, from the kit's PCells (library SG13_dev) and plain rectangles. `make layout` (part
of `make`) writes `build/layout/cds_ota.gds` and `build/layout/cds_caps.gds`; the GDS is never
committed. `signoff/core.toml` checks both cells (DRC, LVS, C-only extraction, one row each), and
`signoff/colreadout.toml` simulates their extracted netlists in every bench (`[[cell]]` with
`layout` and `parasitics = "c"`), so the locked rows, noise and settling among them, are judged on
the drawn core.

![the CDS core: cds_ota left, cds_caps right](layout.png)

`doc/layout.png` is made by `make layout-png` (layout/plot.py).

## Area

| cell | area | size | devices (extracted) | wiring (extracted) |
|---|---|---|---|---|
| cds_ota | 2,119 um^2 | 48.7 x 43.5 um | 11 devices after parallel fingers merge; 6 dummies | 133 fF |
| cds_caps | 3,018 um^2 | 53.0 x 56.9 um | 16 cap_cmim units (8 Cin, 2 Cf, 6 dummies) | 104 fF |
| core | 5,137 um^2 | | | |

Areas and wiring are the `area_um2` and `wiring_fF` figures of `signoff run signoff/core.toml`
(run folder /tmp/layout/full4); the wiring is all extracted capacitance outside the devices,
supply and substrate nets included.

## How cds_ota is drawn

Five rows of transistors, each with its own M2 rails at fixed heights (one rail a net), joined to
M3 trunks on the left; gate nets and INP/INN end on their M2 rails at the left edge, where their
labels are. Every row is common-centroid, `D A B B A D`, with a dummy at each row end (dummies:
every terminal on VSS, or VDDA in the n-well):

| row | A | B | unit |
|---|---|---|---|
| 0 | XM7 (mirror, sa) | XM8 (mirror, sb) | one 3 um finger, l = 2 um; then the tail XM0 (4 x 3 um) and a dummy |
| 1 | XM9 (cascode, d1) | XM10 (cascode, OUT) | one 3 um finger, l = 2 um |
| 2 | XM1 (INP) | XM2 (INN) | two 5 um fingers, l = 1 um |
| 3 (n-well) | XM5 (cascode, d1) | XM6 (cascode, OUT) | one 6 um finger, l = 1 um |
| 4 (n-well) | XM3 (folded source, fa) | XM4 (folded source, fb) | three 6 um fingers, l = 2 um |

Substrate ties (ptap1, 1 um tall) run under row 0 and between rows 1 and 2; n-well ties (ntap1)
run between rows 3 and 4 and above row 4. Thick gate oxide covers the whole cell. VDDA, VSS and
OUT are labelled on their M3 trunks.

## How cds_caps is drawn

A 4 x 4 array of cap_cmim units (w = l = 9.07 um) at a 13 um pitch; row 0 at the bottom:

    D C C D
    D C F C
    C F C D
    D C C D      (printed top row first; C = Cin on COL, F = Cf on CFB, D = dummy on VSS)

Cf's two units sit on the centre diagonal, and the eight Cin units have the same centroid. Every
bottom plate (Metal5) has a tap into the gap on its left, where a Metal4 track of its net runs down
to the M3 buses COL, CFB and VSS below the array. The top plates are all X: each used unit has the
same four TopMetal1 arms, over its own bottom-plate ring to the middle of the gap, and the arms of
neighbouring used units meet there. A dummy's top plate is tied to its own bottom plate by TopVia1.

The arms are equal on every used unit because the X wiring over a unit's own bottom-plate ring
adds to that unit's capacitance. Drawn with straps only between used neighbours, each Cf unit had
four strap ends and the Cin units two on average, and the extracted Cin/Cf was 3.9884 at tt
(-0.29 %). Equal arms 0.9 um long, joined by straps, gave 3.9936; arms to the middle of the gap,
so that a strap is two arms, give 3.9963 (-0.09 %). The rest is routing: COL-X and CFB-X stand
10.9 fF and 3.0 fF extracted, 3.7 : 1 against the units' 4 : 1. A 15 um pitch moved neither
(tried on the 0.9 um arms), so it is not the coupling between neighbouring plates.

## Checks and figures

`signoff run signoff/core.toml` (run folder /tmp/layout/full4, about 25 CPU-s):

| check | result |
|---|---|
| drc | no violation in either cell (kit deck; density and antenna rules not run) |
| lvs | cds_ota 11 devices and 9 ports match; cds_caps 16 devices and 4 ports match |
| pex | C only |
| faults | `layout_pair_drain_swapped` caught by lvs |

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ota_gain (dB) | >= 60 | 70.35 | 69.28 | 70.70 | 71.10 |
| caps_ratio | 3.992 - 4.008 | 3.9963 | 3.9966 | 3.9966 | 3.9959 |

caps_ratio is the drawn array's systematic ratio (nominal units, wiring included). The kit's MIM
mismatch (1 % / sqrt(area in um^2) a unit, 0.11 % for this unit) adds a random part: 12 samples at
tt (`signoff sim signoff/core.toml caps_ratio --samples 12`, /tmp/layout/f_cr_mc) gave 3.9931 to
4.0027, sigma 0.0030 (0.075 %). The row judges the systematic part only; the gain rows of
colreadout.toml carry the whole.

## Own rule checks

`layout/rules.py` (run by `make rules`, part of `make test`) checks two of the kit's rules on the
drawn GDS with its own code, and prints a count for each:

- LU.b: every part of an N+ area (Activ outside pSD) outside NWell lies within 20 um of a
  contacted substrate tie (Activ in pSD, outside NWell). The reach is the tie grown by 20 um,
  exact along x and y, with bevelled corners.
- Wide-metal spacing: 0.22 um on Metal1 beside a part wider than 0.3 um, 0.24 um on Metal2 to
  Metal5 beside one wider than 0.39 um, each over a facing run above 1 um; 0.6 um on Metal1 to
  Metal5 where width and run pass 10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run
  above 50 um. "Wider than" is measured by opening the merged metal (pin shapes included).

A missing or unreadable GDS exits 2, a violation 1. `tests/layout/test_rules.py` holds the
known answers: for each rule a case just inside and one just past, in both orders.

## Locked rows on the extracted core

`signoff sim signoff/colreadout.toml BENCH --corner C` with the two `[[cell]]` entries (cds_ota
and cds_caps extracted, the other blocks schematic), against `--schematic` at tt, the schematic
having no estimated wire loads any more:

| bench, figure | limit | tt schematic | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| noise, input_uv (uV rms) | <= 500 | 377.7 | 376.9 | 430.2 | 322.0 | 353.6 |
| settle, time_us (us) | <= 1.5 | 0.974 | 1.008 | 1.118 | 1.070 | 0.873 |
| settle, gain_step | | 3.9956 | 3.9906 | 3.9901 | 3.9903 | 3.9910 |

| column, gain | 3.94 - 4.06 (tt) | 3.9964 | 3.9919 | | | |
| column, cal_cycles | <= 160 | 111.3 | 111.3 | | | |
| column, idd_ua | <= 270 (tt) | 101.3 | 102.0 | | | |

Run folders: /tmp/layout/f_ns_C and f_st_C for each corner C; /tmp/layout/ns_tt_sch and
st_tt_sch for the schematic; /tmp/layout/col_tt_f and col_tt_sch for the column bench (code 33
in both). The column bench took 405 CPU-s with the extracted core against 355 on the schematic
(+14 %): the extraction has 49 MOS (every finger, 13 dummies) for the schematic's 11. The extracted core costs 34 ns of settling at tt and 0.13 % of step
gain (the Cin/Cf error above and X's wiring).

## Own rule checks

`layout/rules.py` (run by `make rules`, part of `make test`) checks two of the kit's rules on the
drawn GDS with its own code, and prints a count for each:

- LU.b: every part of an N+ area (Activ outside pSD) outside NWell lies within 20 um of a
  contacted substrate tie (Activ in pSD, outside NWell). The reach is the tie grown by 20 um,
  exact along x and y, with bevelled corners.
- Wide-metal spacing: 0.22 um on Metal1 beside a part wider than 0.3 um, 0.24 um on Metal2 to
  Metal5 beside one wider than 0.39 um, each over a facing run above 1 um; 0.6 um on Metal1 to
  Metal5 where width and run pass 10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run
  above 50 um. "Wider than" is measured by opening the merged metal (pin shapes included).

A missing or unreadable GDS exits 2, a violation 1. `tests/layout/test_rules.py` holds the
known answers: for each rule a case just inside and one just past, in both orders.

## Locked rows on the extracted core

`signoff sim signoff/colreadout.toml BENCH --corner C` with the two `[[cell]]` entries (cds_ota
and cds_caps extracted, the other blocks schematic), against `--schematic` at tt, the schematic
having no estimated wire loads any more:

| bench, figure | limit | tt schematic | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| noise, input_uv (uV rms) | <= 500 | 377.7 | 376.8 | 430.2 | 321.9 | 353.6 |
| settle, time_us (us) | <= 1.5 | 0.974 | 1.007 | 1.117 | 1.069 | 0.872 |
| settle, gain_step | | 3.9956 | 3.9879 | 3.9876 | 3.9878 | 3.9880 |

Run folders: /tmp/layout/ns_tt2, st_tt2 (tt), ns_tt_sch, st_tt_sch (tt, schematic), ns_ss_hot,
ns_ss_cold, ns_ff_cold, st_ss_hot, st_ss_cold, st_ff_cold. The extracted core costs settling
33 ns at tt and 0.2 % of step gain (the Cin/Cf error above and X's wiring).
