#!/usr/bin/env python3
"""Bank bench figures from the samples that benches/bank.sp prints.

    python3 benches/bank_post.py [RUN_LOG]     (default: $SIGNOFF_DIR/run.log)

Frames after CAL_DONE: a (dark frame, pixels held at reset), b (no light), c (light on every
column but column 2), d (no light). The deck prints its samples as `raw NAME [INDEX ...] VALUE` lines (no '=', so signoff judges
none of them); this script reads them and prints the bank's figures as `name = value`, which
signoff judges as bank.NAME:

    cal_cycles_max      CAL_DONE after RST_N's release, clock cycles (one sequencer: every column's)
    offset_max_mv       trimmed dark-frame offset, input-referred, the column farthest from zero
    crosstalk_mv        the dark column's input-referred output, its neighbours lit (frame c)
                        less its neighbours dark (frame d); both frames follow a no-light frame,
                        so the column's own pixel history is the same in both
    startup_us          the latest of the bias block's and each real column's VDDA current
                        reaching 90 % of its settled value, from the supply ramp's end
    drift_mv            each column's line (COL) from the first to the last decision, the largest
    gain_far            the far column's CDS gain, light frame c against no-light frame d
    idd_ua_per_column   the bank's VDDA current over calibration and frames, over 64 columns
    kick_mv             OUT - VOUT0 at a comparator's pins, largest move in the 100 ns after a
                        decision's LATCH edge, over the real columns and the six decisions
    vout0_kick_mv       VOUT0 alone at a comparator's pin, its largest move in the same windows
    vdda_pp_mv, vss_pp_mv   peak-to-peak of the far column's VDDA and VSS taps over a decision
    cal_sat_columns     real columns whose CAL_SAT is high at the end (code 0 or 63)
    s1_edge_ns          S1's fall at the far column, 90 % to 10 % of VDDA, the slowest frame
    s1_skew_ns          S1's fall at the far column after the near one (50 %), the largest

A missing, repeated or garbled sample, or the deck's 9.99e99 (a measure that failed), ends the
script with exit code 1 and no figure.
"""
import math
import os
import re
import sys

NB = 64                 # columns of the bank
REAL = 4                # real columns in the rig: 0 near, 3 far
DARK = 2                # the column kept dark in the light frame
FAR = 3
DECISIONS = 6
BRANCHES = ("vm_s", "vm_c0", "vm_c1", "vm_c2", "vm_c3")
FAILED = 9.0e99
RAW = re.compile(r"^raw\s+(\w+)((?:\s+\S+)*)\s*$")


class PostError(Exception):
    """A sample that is missing, repeated or not a number."""


def number(text, key):
    try:
        v = float(text)
    except ValueError:
        raise PostError(f"{key}: '{text}' is not a number") from None
    if not math.isfinite(v) or abs(v) >= FAILED:
        raise PostError(f"{key}: {text} (its measure failed)")
    return v


def read_raw(text):
    """{(name, index, ...): value} of the deck's raw lines; PostError on a repeat or garble."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("raw"):
            continue
        m = RAW.match(line)
        if not m:
            raise PostError(f"garbled line: '{line}'")
        fields = m.group(2).split()
        if not fields:
            raise PostError(f"no value: '{line}'")
        key = (m.group(1),) + tuple(fields[:-1])
        if key in out:
            raise PostError(f"{' '.join(key)} printed twice")
        out[key] = fields[-1]
    return out


def get(raw, *key):
    k = tuple(str(x) for x in key)
    if k not in raw:
        raise PostError(f"no sample '{' '.join(k)}'")
    return number(raw[k], " ".join(k))


def farthest(values):
    """The value farthest from zero (the first of equals)."""
    return max(values, key=abs)


def figures(raw):
    tclk = get(raw, "tclk")
    t_up = get(raw, "t_up")
    f = {}
    f["cal_cycles_max"] = (get(raw, "t_done") - get(raw, "t_rel")) / tclk

    def read(frame, k):
        return get(raw, "out", frame, k) - get(raw, "vout0", frame, k)

    def swing(frame, k):
        return get(raw, "colr", frame, k) - get(raw, "cols", frame, k)

    f["offset_max_mv"] = farthest([read("a", k) / 4 * 1e3 for k in range(REAL)])
    f["crosstalk_mv"] = (read("c", DARK) - read("d", DARK)) / 4 * 1e3
    t90 = [get(raw, "t90", b) for b in BRANCHES]
    f["startup_us"] = (max(t90) - t_up) * 1e6
    f["drift_mv"] = farthest([(get(raw, "col_dec", DECISIONS, k) - get(raw, "col_dec", 1, k)) * 1e3
                              for k in range(REAL)])
    dsw = swing("c", FAR) - swing("d", FAR)
    if abs(dsw) < 1e-3:
        raise PostError(f"the far column's light swing is {dsw * 1e3:.3f} mV: no gain")
    f["gain_far"] = (read("c", FAR) - read("d", FAR)) / dsw
    f["idd_ua_per_column"] = abs(get(raw, "i_vdda")) / NB * 1e6
    f["kick_mv"] = max(get(raw, "kick", j, k) for j in range(1, DECISIONS + 1)
                       for k in range(REAL)) * 1e3
    f["vout0_kick_mv"] = max(get(raw, "vkick", j, k) for j in range(1, DECISIONS + 1)
                             for k in range(REAL)) * 1e3
    f["vdda_pp_mv"] = max(get(raw, "vdda_max", j) - get(raw, "vdda_min", j)
                          for j in range(1, DECISIONS + 1)) * 1e3
    f["vss_pp_mv"] = max(get(raw, "vss_max", j) - get(raw, "vss_min", j)
                         for j in range(1, DECISIONS + 1)) * 1e3
    f["cal_sat_columns"] = sum(get(raw, "cal_sat", k) > 0.5 * get(raw, "vddd") for k in range(REAL))
    f["s1_edge_ns"] = max(get(raw, "s1_t10", fr) - get(raw, "s1_t90", fr) for fr in "abcd") * 1e9
    f["s1_skew_ns"] = max(get(raw, "s1_far", fr) - get(raw, "s1_near", fr) for fr in "abcd") * 1e9
    f["swing_far_mv"] = swing("c", FAR) * 1e3
    f["swing_dark_mv"] = swing("c", DARK) * 1e3
    return f


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            text = fh.read()
        f = figures(read_raw(text))
    except (OSError, PostError) as e:
        print(f"bank_post: ERROR {e}", file=sys.stderr)
        return 1
    for name, value in f.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
