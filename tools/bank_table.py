#!/usr/bin/env python3
"""Bank record: the bank bench's figures at each corner and over mismatch samples, as tables.

    python3 tools/bank_table.py CORNERS_RUN [SAMPLES_RUN]

CORNERS_RUN and SAMPLES_RUN are `signoff sim ... bank --out DIR` folders: each run's folder is
DIR/spec/bank/CORNER[_sample_N], and its post.log (benches/bank_post.py's output) holds the
figures as `name = value` lines. Prints a markdown table of the figures at each corner, then for
the samples the least, greatest and worst (farthest from zero) of each figure. A run with no
post.log or no figures, or a figure that is not a number, ends the script with exit code 1 after
the tables.
"""
import math
import re
import sys
from pathlib import Path

FIGURES = ["cal_cycles_max", "offset_max_mv", "crosstalk_mv", "startup_us", "drift_mv", "s1_edge_ns", "s1_skew_ns",
           "gain_far", "idd_ua_per_column", "kick_mv", "vout0_kick_mv", "vdda_pp_mv", "vss_pp_mv",
           "swing_far_mv", "swing_dark_mv", "cal_sat_columns"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    """A run with no figures or a garbled figure."""


def read_run(log):
    """{figure: value} of the bank figures one run log prints (the last print of each wins)."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as e:
        raise TableError(f"{log}: {e}") from None
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m.group(1) in FIGURES:
            try:
                v = float(m.group(2))
            except ValueError:
                raise TableError(f"{log}: {m.group(1)} = '{m.group(2)}' is not a number") from None
            if not math.isfinite(v):
                raise TableError(f"{log}: {m.group(1)} = {m.group(2)}")
            out[m.group(1)] = v
    if not out:
        raise TableError(f"{log}: no bank figure")
    return out


def runs(folder):
    """{run name: post.log path} under FOLDER/spec/bank."""
    base = Path(folder) / "spec" / "bank"
    if not base.is_dir():
        raise TableError(f"{base}: no bank runs")
    found = {d.name: d / "post.log" for d in sorted(base.iterdir()) if d.is_dir()}
    if not found:
        raise TableError(f"{base}: no run folder")
    for name, log in found.items():
        if not log.is_file():
            raise TableError(f"{log.parent}: no post.log (the run or its post stopped)")
    return found


def corner_table(folder):
    logs = runs(folder)
    cols = [c for c in CORNERS if c in logs] + [c for c in logs if c not in CORNERS]
    vals = {c: read_run(logs[c]) for c in cols}
    lines = ["| figure | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    for f in FIGURES:
        cells = [f"{vals[c][f]:.4g}" if f in vals[c] else "-" for c in cols]
        lines.append(f"| {f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sample_table(folder):
    logs = runs(folder)
    vals = [read_run(p) for p in logs.values()]
    lines = [f"{len(vals)} runs", "", "| figure | least | greatest | worst |", "|---|---|---|---|"]
    for f in FIGURES:
        xs = [v[f] for v in vals if f in v]
        if not xs:
            lines.append(f"| {f} | - | - | - |")
            continue
        lines.append(f"| {f} | {min(xs):.4g} | {max(xs):.4g} | {max(xs, key=abs):.4g} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    rc = 0
    for i, folder in enumerate(argv[1:]):
        try:
            print(corner_table(folder) if i == 0 else sample_table(folder))
        except TableError as e:
            print(f"bank_table: ERROR {e}", file=sys.stderr)
            rc = 1
        print()
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
