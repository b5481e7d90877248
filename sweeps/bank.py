#!/usr/bin/env python3
"""Fixed pattern and banding of a bank of model columns (make fpn-bank; outside CI).

Runs build/model/bank.vvp (model/bank_tb.sv: col_bank driving 64 col_model columns, one bias,
one set of references) with the parameters of a model bench run (model.args), each column's
own offset, trim step and comparator offset drawn by the model from the spreads given here,
and a row noise common to every column (one draw a read). Reads its printed lines, works the
figures out again from the outputs and checks them against the harness's own:

    fpn_uv       rms over columns of each column's mean dark output over the reads, input-referred
    banding_uv   rms over reads of the row mean (the mean over columns of one read), input-referred

    python3 sweeps/bank.py --args build/modelrun/spec/model/tt/model.args --reads 16 \
        --res-sd-mv 0.039 --step-sd-pct 1 --cmp-sd-mv 0.80 --row-noise-uv 100
"""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel  # noqa: E402
from channel import SweepError  # noqa: E402

BANK_VVP = "build/model/bank.vvp"
FIGURES = ("fpn_uv", "banding_uv", "mean_uv")
HEAD_RE = re.compile(r"^bank: nb=(\d+) reads=(\d+) row_noise_v=(\S+) seed=(\d+)\s*$")
COL_RE = re.compile(r"^bank col=(\d+) code=(\d+) sat=([01]) res_v=(\S+) step_v=(\S+) "
                    r"cmp_os_v=(\S+)\s*$")
READ_RE = re.compile(r"^bank read=(\d+) row_v=(\S+) vout=(.*)$")
FIG_RE = re.compile(r"^bank\.(\w+) = (\S+)\s*$")


def num(text, what):
    """A finite float; SweepError otherwise."""
    try:
        v = float(text)
    except ValueError:
        raise SweepError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(v):
        raise SweepError(f"{what}: {text}")
    return v


def parse_bank(text):
    """One bank_tb run: nb, reads, the columns' codes and draws, every read's outputs and the
    harness's figures. Every column and read must be there once and in order."""
    head, cols, reads, figs = None, [], [], {}
    for ln in text.splitlines():
        if not ln.startswith("bank"):
            continue
        m = HEAD_RE.match(ln)
        if m:
            if head:
                raise SweepError("header printed twice")
            head = (int(m.group(1)), int(m.group(2)))
            continue
        m = COL_RE.match(ln)
        if m:
            k = int(m.group(1))
            if k != len(cols):
                raise SweepError(f"column {k} out of order")
            cols.append({"code": int(m.group(2)), "sat": int(m.group(3)),
                         "res_v": num(m.group(4), f"column {k} res_v"),
                         "step_v": num(m.group(5), f"column {k} step_v"),
                         "cmp_os_v": num(m.group(6), f"column {k} cmp_os_v")})
            continue
        m = READ_RE.match(ln)
        if m:
            j = int(m.group(1))
            if j != len(reads) + 1:
                raise SweepError(f"read {j} out of order")
            vals = [num(v, f"read {j} vout") for v in m.group(3).split()]
            reads.append({"row_v": num(m.group(2), f"read {j} row_v"), "vout": vals})
            continue
        m = FIG_RE.match(ln)
        if m and m.group(1) in FIGURES:
            if m.group(1) in figs:
                raise SweepError(f"{m.group(1)} printed twice")
            figs[m.group(1)] = num(m.group(2), m.group(1))
            continue
        raise SweepError(f"garbled line {ln[:80]}")
    if head is None:
        raise SweepError("no header line")
    nb, n = head
    if len(cols) != nb:
        raise SweepError(f"{len(cols)} columns printed, {nb} in the bank")
    if len(reads) != n:
        raise SweepError(f"{len(reads)} reads printed, {n} asked")
    for j, r in enumerate(reads, 1):
        if len(r["vout"]) != nb:
            raise SweepError(f"read {j}: {len(r['vout'])} outputs for {nb} columns")
    missing = [f for f in FIGURES if f not in figs]
    if missing:
        raise SweepError(f"no {', '.join(missing)}")
    return {"nb": nb, "reads": n, "cols": cols, "rows": reads, "figures": figs}


def spread(xs):
    """rms about the mean, n - 1."""
    if len(xs) < 2:
        raise SweepError("a spread needs two values at least")
    m = sum(xs) / len(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def farthest(xs):
    """(index, deviation) of the value farthest from the mean; the first of equals."""
    m = sum(xs) / len(xs)
    k = max(range(len(xs)), key=lambda i: (abs(xs[i] - m), -i))
    return k, xs[k] - m


def figures(run, gain, vout0):
    """fpn_uv, banding_uv, mean_uv and the farthest column, from the outputs (input-referred)."""
    x = [[(v - vout0) / gain * 1e6 for v in r["vout"]] for r in run["rows"]]
    n, nb = len(x), run["nb"]
    col_mean = [sum(x[j][k] for j in range(n)) / n for k in range(nb)]
    row_mean = [sum(row) / nb for row in x]
    k, dev = farthest(col_mean)
    return {"fpn_uv": spread(col_mean), "banding_uv": spread(row_mean),
            "mean_uv": sum(col_mean) / nb, "farthest": (k, dev)}


def agree(mine, printed, tol_uv=0.01):
    """The harness's figures and this script's, within the printing's rounding."""
    for f in FIGURES:
        if abs(mine[f] - printed[f]) > tol_uv:
            raise SweepError(f"{f}: the harness printed {printed[f]}, the outputs give {mine[f]:.3f}")


def run_bank(p, reads, vvp=BANK_VVP, **over):
    """One bank_tb run with the parameters p and overrides; returns parse_bank()."""
    if not os.path.isfile(vvp):
        raise SweepError(f"missing {vvp} (make model)")
    q = dict(p)
    q.update(over)
    args = [f"+{k}={int(v)}" if k in ("seed", "shot") else f"+{k}={v:.9e}" for k, v in q.items()]
    r = subprocess.run(["vvp", "-n", vvp, f"+reads={reads}"] + args, capture_output=True, text=True)
    if r.returncode != 0:
        raise SweepError(f"vvp failed (rc {r.returncode}): {r.stderr[-200:]}")
    return parse_bank(r.stdout)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--args", required=True, help="model.args of a model bench run")
    ap.add_argument("--reads", type=int, default=16)
    ap.add_argument("--res-sd-mv", type=float, required=True, help="spread of the untrimmed residual")
    ap.add_argument("--step-sd-pct", type=float, required=True, help="spread of the trim step, %%")
    ap.add_argument("--cmp-sd-mv", type=float, required=True, help="comparator offset spread at OUT")
    ap.add_argument("--row-noise-uv", type=float, required=True, help="row noise rms, input-referred")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--vvp", default=BANK_VVP)
    a = ap.parse_args(argv)
    try:
        p = channel.read_args(a.args)
        run = run_bank(p, a.reads, vvp=a.vvp, res_sd_v=a.res_sd_mv * 1e-3,
                       step_sd=a.step_sd_pct / 100, cmp_sd_v=a.cmp_sd_mv * 1e-3,
                       row_noise_v=a.row_noise_uv * 1e-6, seed=a.seed)
        f = figures(run, p["gain"], p["vout0_v"])
        agree(f, run["figures"])
    except SweepError as e:
        print(f"bank: {e}", file=sys.stderr)
        return 1
    codes = [c["code"] for c in run["cols"]]
    temporal = p["noise_v"] * 1e6 / math.sqrt(run["reads"])
    k, dev = f["farthest"]
    print(f"bank: {run['nb']} columns, {run['reads']} dark reads; parameters from {a.args}")
    print(f"bank: codes {min(codes)} to {max(codes)}; CAL_SAT {sum(c['sat'] for c in run['cols'])}")
    print(f"bank: fixed pattern {f['fpn_uv']:.1f} uV rms over columns (the temporal share left "
          f"in a {run['reads']}-read mean: {temporal:.1f} uV)")
    print(f"bank: banding {f['banding_uv']:.1f} uV rms over reads (row noise {a.row_noise_uv:g} uV; "
          f"with the columns' own noise averaged: "
          f"{math.hypot(a.row_noise_uv, p['noise_v'] * 1e6 / math.sqrt(run['nb'])):.1f} uV expected)")
    print(f"bank: mean dark level {f['mean_uv']:+.1f} uV; farthest column {k} at {dev:+.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
