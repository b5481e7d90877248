#!/usr/bin/env python3
"""INL of the CDS amplifier from the samples that benches/inl.sp writes.

The deck writes inl_data.txt (ngspice wrdata with wr_vecnames): a header line naming the
columns, each vector after its scale (time xs time ys), then one row a sample with the column
voltage `xs` and the output `ys`. Samples whose time lies in the fit window [--from, --to]
(default: all) are fitted by the least-squares line of ys on xs:

    slope = sum((x - mean x)(y - mean y)) / sum((x - mean x)^2)
    INL   = max |y - (mean y + slope (x - mean x))| / FS,   FS = 1.2 V (300 mV x gain 4)

and the figures are inl_pct = 100 INL and gain = -slope (OUT rises as the column falls).
Usage: inl_fit.py [--from T0] [--to T1] [FILE]; without FILE it reads $SIGNOFF_DIR/inl_data.txt.
Exits non-zero on a missing, short or garbled file.
"""
import argparse
import math
import os
import sys

FULL_SCALE_V = 1.2
MIN_SAMPLES = 100


def read_samples(path, start=-math.inf, stop=math.inf):
    """(xs, ys) in the time window [start, stop] from a wrdata file with a header naming xs and ys."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0]
    if "xs" not in header or "ys" not in header:
        raise ValueError(f"{path}: no header naming xs and ys: {' '.join(header)[:80]}")
    ix, iy = header.index("xs"), header.index("ys")
    if ix == 0 or iy == 0:
        raise ValueError(f"{path}: xs and ys must each follow their scale")
    xs, ys = [], []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            x, y = float(row[ix]), float(row[iy])
            tx, ty = float(row[ix - 1]), float(row[iy - 1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {' '.join(row)[:80]}") from None
        if not all(map(math.isfinite, (x, y, tx, ty))) or max(abs(x), abs(y)) > 1e3:
            raise ValueError(f"{path}:{number}: not a voltage: {' '.join(row)[:80]}")
        if tx != ty:
            raise ValueError(f"{path}:{number}: xs and ys are not on one time scale")
        if start <= tx <= stop:
            xs.append(x)
            ys.append(y)
    if len(xs) < MIN_SAMPLES:
        raise ValueError(f"{path}: {len(xs)} samples, at least {MIN_SAMPLES} needed")
    return xs, ys


def fit(xs, ys, full_scale=FULL_SCALE_V):
    """(inl_pct, gain) of the least-squares line through (xs, ys)."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise ValueError("the input does not move: no line to fit")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    worst = max(abs(y - (my + slope * (x - mx))) for x, y in zip(xs, ys))
    return 100 * worst / full_scale, -slope


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--from", dest="start", type=float, default=-math.inf)
    parser.add_argument("--to", dest="stop", type=float, default=math.inf)
    parser.add_argument("file", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "inl_data.txt"))
    args = parser.parse_args(argv[1:])
    try:
        inl_pct, gain = fit(*read_samples(args.file, args.start, args.stop))
    except (OSError, ValueError) as error:
        print(f"inl_fit: {error}", file=sys.stderr)
        return 1
    print(f"inl_pct = {inl_pct:.6g}")
    print(f"gain = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
