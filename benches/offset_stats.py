#!/usr/bin/env python3
"""Offset statistics of a mismatch run: yield, mean, sigma and worst sample.

Reads each sample's run.log under RUN/spec/offset/CORNER_sample_N/ and its printed
`trimmed_mv = number`. A sample with no such line, or an unparsable one, counts as a failure and
makes the exit status 1.
"""
import argparse
import glob
import math
import os
import re
import sys

LINE = re.compile(r"^\s*trimmed_mv\s*=\s*(\S+)\s*$")


def read_sample(log):
    """The trimmed offset printed in one run log, in mV, or None."""
    value = None
    try:
        with open(log, encoding="utf-8", errors="replace") as f:
            for line in f:
                m = LINE.match(line)
                if m:
                    try:
                        value = float(m.group(1))
                    except ValueError:
                        return None
    except OSError:
        return None
    if value is None or not math.isfinite(value):
        return None
    return value


def stats(values, limit):
    """Yield against +-limit, mean, sigma (n-1) and the sample farthest from zero."""
    good = [v for v in values.values() if v is not None]
    n = len(values)
    inside = sum(1 for v in good if abs(v) <= limit)
    mean = sum(good) / len(good) if good else float("nan")
    sigma = (math.sqrt(sum((v - mean) ** 2 for v in good) / (len(good) - 1))
             if len(good) > 1 else float("nan"))
    worst = max(((k, v) for k, v in values.items() if v is not None),
                key=lambda kv: abs(kv[1]), default=(None, float("nan")))
    return {"samples": n, "inside": inside, "no_value": n - len(good),
            "yield_pct": 100.0 * inside / n if n else float("nan"),
            "mean_mv": mean, "sigma_mv": sigma, "worst": worst}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="signoff sim output folder")
    ap.add_argument("--corner", default="ff_cold")
    ap.add_argument("--limit", type=float, default=2.0, help="+-mV")
    a = ap.parse_args(argv)
    logs = glob.glob(os.path.join(a.run, "spec", "offset", f"{a.corner}_sample_*", "run.log"))
    if not logs:
        print(f"no sample logs under {a.run}/spec/offset/{a.corner}_sample_*", file=sys.stderr)
        return 1
    key = lambda p: int(re.search(r"_sample_(\d+)", p).group(1))
    values = {key(p): read_sample(p) for p in sorted(logs, key=key)}
    s = stats(values, a.limit)
    for k, v in values.items():
        print(f"sample {k}: " + ("no value (failure)" if v is None else f"{v:+.4f} mV"))
    print(f"samples = {s['samples']}")
    print(f"yield_pct = {s['yield_pct']:.1f}   (within +-{a.limit} mV; no value counts as a failure)")
    print(f"mean_mv = {s['mean_mv']:.4f}")
    print(f"sigma_mv = {s['sigma_mv']:.4f}")
    print(f"worst_mv = {s['worst'][1]:.4f}   (sample {s['worst'][0]})")
    print(f"no_value = {s['no_value']}")
    return 1 if s["no_value"] else 0


if __name__ == "__main__":
    sys.exit(main())
