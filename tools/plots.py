#!/usr/bin/env python3
"""Datasheet plots from recorded runs (make plots; outside CI).

    settle  OUT of the model bench's stage run (transistors, core extracted) after a 300 mV
            column step, and its error against the final value: doc/settle.png
    noise   the noise bench's terms at each corner from a CI run's logs: doc/noise.png

    python3 tools/plots.py settle --data build/modelrun/spec/model/tt/stage_data.txt
    python3 tools/plots.py noise --runs build/signoff/colreadout/spec/noise --title "..."
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TERMS = ["noise_r_uv", "noise_a_uv", "ktc_uv", "column_uv", "ref_uv", "input_uv"]


def noise_terms(runs):
    """{corner: {term: uV}} from the noise bench's run logs; every term must be there."""
    out = {}
    for c in CORNERS:
        path = os.path.join(runs, c, "run.log")
        if not os.path.isfile(path):
            raise model.BenchError(f"missing {path}")
        out[c] = model.read_figures(open(path).read(), TERMS)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    s = sub.add_parser("settle")
    s.add_argument("--data", required=True)
    s.add_argument("--png", default="doc/settle.png")
    s.add_argument("--title", default="OUT after a 300 mV column step (transistors, tt)")
    n = sub.add_parser("noise")
    n.add_argument("--runs", required=True)
    n.add_argument("--png", default="doc/noise.png")
    n.add_argument("--title", default="Input-referred noise terms (estimate)")
    a = ap.parse_args()
    print(f"plots: {a.what}: reading {a.data if a.what == 'settle' else a.runs}", flush=True)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if a.what == "settle":
        d = model.read_table(a.data, ["v(out)"])
        t0, t1 = model.T_BIG, model.T_BIG_END
        ts = [t for t in d["time"] if t0 - 0.2e-6 <= t <= t1]
        vs = [model.at(d["time"], d["v(out)"], t) for t in ts]
        vf = model.at(d["time"], d["v(out)"], t1)
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
        ax1.plot([(t - t0) * 1e6 for t in ts], vs)
        ax1.set_ylabel("OUT, V")
        ax1.set_title(a.title, fontsize=10)
        ax1.grid(True, lw=0.3)
        err = [max(abs(v - vf), 1e-7) * 1e3 for v in vs]
        ax2.semilogy([(t - t0) * 1e6 for t in ts], err)
        ax2.axhline(1.2, color="grey", ls="--", lw=0.6)
        ax2.text(2.5, 1.5, "0.1 % of 1.2 V", fontsize=8)
        ax2.set_ylabel("|OUT - final|, mV")
        ax2.set_xlabel("time after the column step, us")
        ax2.grid(True, which="both", lw=0.3)
        fig.tight_layout()
        fig.savefig(a.png)
    else:
        terms = noise_terms(a.runs)
        fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
        w = 0.8 / len(CORNERS)
        for i, c in enumerate(CORNERS):
            ax.bar([k + i * w for k in range(len(TERMS))], [terms[c][t] for t in TERMS], w,
                   label=c)
        ax.set_xticks([k + 0.4 - w / 2 for k in range(len(TERMS))])
        ax.set_xticklabels([t.replace("_uv", "") for t in TERMS], fontsize=8)
        ax.axhline(500, color="grey", ls="--", lw=0.6)
        ax.set_ylabel("uV rms at the column input")
        ax.set_title(a.title, fontsize=10)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(a.png)
    print(f"plots: {a.what}: wrote {a.png}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.BenchError as e:
        print(f"plots: {e}", file=sys.stderr)
        sys.exit(1)
