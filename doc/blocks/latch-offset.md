# Design notes: StrongARM latch offset

Design failures met, cause and fix, one line each; then the measurements behind them and what
is still open.

- sa_latch, per-device breakdown with the kit's `mm_ok=0` on all devices but one: the pieces did
  not add up to the whole (seed 6: -0.60 mV summed against -2.93 mV), since a device with
  `mm_ok=0` draws no random numbers and every later device gets another draw. Fix: read each
  device's drawn delvto, factuo, l, w from `show all` of the full run and apply them explicitly,
  one device at a time, through a scratch wrapper of the PSP model; the pieces then add up
  (seed 6: -2.92 against -2.93 mV).
- sa_latch, offset budget counted dVth only: the kit also draws dL and dW of 3 nm per device,
  not scaled by area. dL acts through beta (Vov/2 * dL/L) and is as large as dVth: input pair
  40u/2.5u 0.66 mV (dVth 0.65 mV), pMOS latch 16u/2u 0.62 mV (dVth 0.32 mV). Area does not
  reduce it; a longer L or a lower overdrive does. Not fixed (see Open).
- sa_latch, tail switch between the PU units and TAIL: while idle the PU drains (TS) sit at VDDA;
  when the switch closes their charge dumps into TAIL and the pair starts at a high overdrive
  (low gm/I), so the preamp gain before the latch pairs engage is only ~3 (nMOS latch term 1.18 mV).
  Switch at the VDDA side instead (no dump) cut the nMOS term to 0.29 mV and the whole to 0.85
  mV, but the decision took 28.6-33 ns and VBP was kicked 127 mV. Kept the switch at TAIL; it
  closes more slowly now (weak CKT pull-down), a small gain (0.99 -> 0.94 mV).
- sa_latch, bench VBP from an ideal 5 uA and a diode: it hid that the tail switching kicks the
  column's VBP by 63 mV peak-to-peak (first cut; 70 mV now), which also slowed the decision
  1.5 ns. Fix of the bench: col_bias and a 0.5 pF estimate of the column's other VBP loads; the
  kick itself is open.
- sa_latch, input pair 80u/2.5u with the first cut's 60 uA tail: sigma estimate 0.94 mV but the
  decision took 22.6 ns (tt, col_bias). 16 PU units (80 uA): 18.9 ns at tt but 20.7 ns at ss_hot
  (12 samples: up to 21.1 ns), sigma estimate 1.16 mV (12 samples at tt: 1.49 mV). Fix: 20 PU
  units (100 uA) only while evaluating: 18.5 ns at ss_hot, sigma estimate 1.44 mV.
- sa_latch, cross-coupled pMOS in wells tied to their sources (DP, DN) to remove their body
  effect (DP rises to ~1.8 V, near TAIL, putting the pair in triode): the search ended at the
  range end with two wrong decisions. Reverted; not analysed further.

## Method

Scratch decks only (nothing of it in the project): the bench's netlist at a seed with the kit's
mismatch sections, an `op` with `show all` gives every device's drawn delvto, factuo, l and w;
the same netlist with the nominal sections and a wrapper of the kit's PSP model taking
delvto, factuo, l + dl, w + dw per instance applies any subset of the draws. The offset is linear
in them (sum of the parts within 0.02 mV of the whole). Sensitivities: +2 mV delvto and +3 nm dl
on one device of each pair, nominal otherwise; referred sigma of a pair = shift/2 mV *
sigma(dVth of one device) * sqrt(2), or shift/3 nm * 3 nm * sqrt(2).

## Seed 6 of the first cut (-2.93 mV at tt)

| part | offset | draw |
|---|---|---|
| nMOS latch pair M5/M6 | -1.91 mV | dVth(M5) - dVth(M6) = -6.4 mV (2.6 sigma of 3.5 mV) |
| input pair M1/M2 | -1.23 mV | dVth 0.55 mV -> -0.56 mV; dL 3.4 nm -> -0.53 mV |
| pMOS latch pair M3/M4 | +0.20 mV | |
| all others (reset, equalisers, buffers, SR latch, tail, clock) | +0.03 mV | |

The nMOS latch pair dominates it, with the input pair's dL second.

## Variants, tt, referred sigma of each pair (mV)

| variant | pair dVth | pair dL | pMOS dVth | pMOS dL | nMOS dVth | nMOS dL | rss | decision ns | VBP kick mV |
|---|---|---|---|---|---|---|---|---|---|
| first cut: 40u/2.5u, 60 uA, switch at TAIL (ideal VBP) | 0.65 | 0.66 | 0.32 | 0.62 | 1.18 | 0.32 | 1.69 | 14.8 (16.3 col_bias) | 63 |
| switch at VDDA, 60 uA (ideal VBP) | 0.65 | 0.35 | 0.25 | 0.17 | 0.29 | 0.08 | 0.85 | 33.4 (28.6 col_bias) | 127 |
| 80u/2.5u pair, 60 uA | 0.46 | 0.53 | 0.34 | 0.32 | 0.51 | 0.14 | 0.99 | 22.0 | 65 |
| 80u/2.5u, switch at VDDA, 100 uA | 0.46 | 0.40 | 0.31 | 0.22 | 0.32 | 0.09 | 0.79 | 30.0 | 161 |
| 80u/2.5u, 60 uA, slow switch | 0.46 | 0.48 | 0.32 | 0.28 | 0.49 | 0.14 | 0.94 | 22.6 | 63 |
| 80u/2.5u, 80 uA, slow switch | 0.46 | 0.55 | 0.34 | 0.39 | 0.73 | 0.20 | 1.16 | 18.9 (20.7 ss_hot) | 70 |
| **chosen: 80u/2.5u, 100 uA, slow switch** | 0.46 | 0.64 | 0.36 | 0.53 | 0.99 | 0.28 | 1.44 | 16.6 (18.5 ss_hot) | 75 |

The nMOS latch term follows the preamp gain: it falls from 1.18 to 0.29 mV when the tail
charge dump is removed, and rises again with the tail current: at a fixed decision time the
switch-at-TAIL StrongARM trades the two rows against each other. The estimate (rss) is for the
true sigma; the 12 fixed samples are in the table below.

## Sign-off figures of the chosen cell (12 samples each)

`signoff sim signoff/colreadout.toml latch --corner C --samples 12 -j 2` (ss_cold without
--samples, which ran the row's 12 samples too):

| corner | offset sigma (row <= 1 mV) | offset mean | decision, nominal (samples) (row <= 20 ns) | VBP kick | latch I_eval avg / idle |
|---|---|---|---|---|---|
| tt | 1.34 mV, missed | +0.35 mV | 16.6 ns (16.3-16.9) | 75 mV | 40.8 / 0.06 uA |
| ss_hot | 1.27 mV, missed | +0.35 mV | 18.5 ns (18.3-18.8) | 70 mV | 33.1 / 0.05 uA |
| ss_cold | 0.90 mV, met | +0.19 mV | 17.8 ns (17.5-18.1) | 62 mV | 31.4 / 0.05 uA |
| ff_cold | 1.66 mV, missed | +0.47 mV | 14.7 ns (14.5-14.9) | 84 mV | 50.4 / 0.06 uA |

I_eval is the average over 80 ns of the evaluation phase (100 uA while the tail runs, none after
the decision). Fixed seeds draw other values once the device count changes, so samples of
different variants are not paired.

## Sample 12 of the 80 uA variant (+3.37 mV at tt)

Input pair +1.93 mV (dL 7.5 nm between M1 and M2, 1.8 sigma, and dVth -0.98 mV), pMOS latch
pair +0.99 mV (dL 8.2 nm, 1.9 sigma), nMOS latch pair +0.45 mV, all others +0.05 mV. The
area-independent dL draws dominate it.

## The latch bench at the column's timing

benches/latch.sp now runs as the column's search does: one decision every 10 clock cycles of
100 ns (CLK high 800-900 ns of each 1 us), the input stepped 100 ns after CLK falls and 800 ns
before the next clock, one decision at +16 mV from the operating point before the search, a
10-step search (+-16 mV down to a 31 uV interval), then the decision times at trip +1 and -1 mV.
Comparator (1), the StrongARM alone, has its own col_bias copy (it kicked the shared VBP on the
edge where (2) decides); each VBP carries 0.5 pF of cap_cmim for the OTA's loads. The offsets
are the same at a 1, 2, 5 or 10 ns largest step (samples 1, 2, 8, 12 at tt, scratch copies);
5 ns: ~35 CPU-s a run, 13 runs at tt and 4 nominal corners ~580 CPU-s (507 as landed with 16
decisions in 3.3 us).

The landed cells at this timing (a copy of this revision with the cells of 2c7845c, `signoff sim
signoff/colreadout.toml latch --corner tt -j 3`, folder /tmp/cmp/landed_latch): StrongARM alone
1.11 mV sigma (1.81 mV in the old bench), comparator 0.73 mV (0.80), decision 16.99 ns at tt
(16.4); 19.28 ns at ss_hot (scratch copy, 18.7 in the old bench): after 900 ns of reset the
floating TAIL starts lower.

## Sensitivities of the final cell

Method as above, at the latch bench's column timing (scratch deck with comparator (1) only), the
shift of the trip per +5 mV on one device's gate (a series source) and per +3 nm of its L:

| corner | pair dVth | pair dL | pMOS dVth | pMOS dL | nMOS dVth | nMOS dL | rss |
|---|---|---|---|---|---|---|---|
| tt, landed cell (with the resized latch_pre) | 0.45 | 0.66 | 0.32 | 0.53 | 0.92 | 0.22 | 1.39 |
| tt, final cell | 0.45 | 0.75 | 0.35 | 0.49 | 0.85 | 0.22 | 1.38 |
| ss_hot, final cell | 0.45 | 0.75 | 0.28 | 0.49 | 0.81 | 0.22 | 1.34 |
| tt, + 24 fF MIM on DP and DN (earlier cut, not kept) | 0.45 | 0.71 | 0.31 | 0.44 | 0.72 | 0.18 | 1.24 |
| tt, + 54 fF MIM on DP and DN (earlier cut, not kept) | 0.45 | 0.62 | 0.28 | 0.31 | 0.61 | 0.18 | 1.08 |

The search resolves 31 uV, so a term carries +-0.03 mV. More capacitance on DP/DN lengthens the
integration before the latch pairs engage and divides their terms, but costs decision time:
19.18 ns (24 fF) and 20.2 ns (54 fF, over the row) at ss_hot against 18.4 ns without (scratch
latch bench, on the cut before the CMP and level-shifter holds, which added 0.4 ns). Neither was kept: the row
stays missed with either, and the comparator as wired meets its own row with a wide margin.

## Sign-off figures of the final cell

`signoff sim signoff/colreadout.toml latch --corner tt -j 3` (the rows' 12 samples and the
nominal run, folder /tmp/cmp/final/latch_tt) and `signoff sim signoff/colreadout.toml latch
--corner C --samples 0` (folders /tmp/cmp/final/latch_C):

| corner | StrongARM alone sigma (row <= 1 mV) | comparator sigma (row <= 1 mV) | decision, nominal (samples) (row <= 20 ns) | VBP kick of (2) | (1) I_eval / idle |
|---|---|---|---|---|---|
| tt | 1.38 mV, missed (mean +0.23, -2.42..+3.11) | 0.39 mV, met (mean +0.05, -0.48..+0.70) | 16.81 ns (16.37-17.67) | 0.002 mV | 55.3 / 10.3 uA |
| ss_hot | - | - | 18.82 ns | 0.001 mV | 49.4 / 9.9 uA |
| ss_cold | - | - | 18.52 ns | 0.001 mV | 45.1 / 8.3 uA |
| ff_cold | - | - | 15.42 ns | 0.003 mV | 67.4 / 11.3 uA |
| ff_hot | - | - | 14.93 ns | 0.001 mV | 53.9 / 13.1 uA |

I_idle includes the latch's own VBP buffer (10 uA) and the TAIL bleed (~46 nA). The samples draw
other values than the landed cell's (the device count changed).

## Open

- latch.offset_mv sigma: 1.38 mV over the row's 12 samples at tt (row: 1 mV), not met (1.81 mV in
  the old bench, 2.69 mV at ff_hot there). Attempts with the final cell: DP/DN capacitance (table
  above). What is left
  to try, from the numbers above: (1) longer L where dL dominates: pair 5u (dL term halves at
  the same Vov; keep W/L with the area, which doubles the gate area to ~1.9 pF a side) and
  pMOS latch 4u; (2) remove the tail charge dump without moving the switch to VDDA (the VDDA
  switch cuts the latch terms 3x but is slow and kicks VBP), e.g. a tail that stays in
  saturation during reset by another path than VDDA, or a precharge of TAIL to its evaluation
  level; (3) raise the preamp gain with the pair kept in saturation: DP/DN rise to ~1.8 V, close
  to TAIL, because the cross-coupled pMOS sit in a VDDA well (body effect); a well at TAIL
  shared with the pair may keep it in saturation (not tried).
- VBP kick: closed by the latch's own VBP buffer; comparator (2)'s VBP moves 0.001-0.003 mV at its
  decision in the latch bench (table above).
- Input capacitance: closed; OUT sees latch_pre's pair, not this one (settling in
  doc/blocks/latch-pre.md).
