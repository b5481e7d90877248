#!/usr/bin/env python3
"""Channel model bench: parameters from block simulations, slow-ramp agreement.

A command bench (signoff/colreadout.toml, bench "model"). At the corner that signoff hands over
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) it:
  1. simulates the blocks on transistors: benches/model/stage.sp (gain, dark residual, trim step,
     half cell, slew, settling), benches/noise.sp (input-referred noise), benches/pixel.sp
     (conversion gain, column reset level, transfer, no-light drop), each as its own ngspice run;
  2. writes the model's parameters as plusargs (model.args in $SIGNOFF_DIR);
  3. runs benches/model/ramp.sp on transistors and the channel model (model/col_model.sv, Icarus)
     on the same stimulus with its noise at zero, and prints model.ramp_error_pct, the largest
     difference of OUT in % of full scale (gain x 300 mV) over the ramp;
  4. runs the model on a flat input with its noise on, and prints model.noise_ratio, its output
     rms over gain x the noise bench's input-referred figure.
Every figure is named model.*. It shares no result with other benches and writes no cache; any
failed simulation, missing file or unread figure ends it with a non-zero exit.
"""
import math
import os
import re
import subprocess
import sys

Q_E = 1.602176634e-19
FS_IN_V = 0.300          # full scale at the column input (the specification's 300 mV swing)

# times of benches/model/stage.sp (s)
T_PHASE_R = 0.99e-6      # phase R level of OUT (S1 opens at 1.0 us)
T_RES = 3.99e-6          # code 32, half cell at VTRIML
T_C0 = 5.99e-6           # code 0
T_C63 = 7.99e-6          # code 63
T_C32 = 9.99e-6          # code 32 again
T_HALF = 11.99e-6        # half cell at VTRIMH
T_BIG = 12.0e-6          # column 1.7 -> 1.4 V
T_BIG_END = 16.99e-6
T_SMALL = 17.0e-6        # column +10 mV
T_SMALL_END = 19.49e-6

# the ramp of benches/model/ramp.sp (s, V)
RAMP_T0, RAMP_T1 = 4.0e-6, 34.0e-6
RAMP_V0, RAMP_V1 = 1.7, 1.4


class BenchError(Exception):
    """A simulation failed or a figure could not be read."""


# ---- reading ----
def read_table(path, names):
    """Columns of an ngspice wrdata file (one time scale, header line of names)."""
    if not os.path.isfile(path):
        raise BenchError(f"missing data file {path}")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise BenchError(f"empty data file {path}")
    head = [h.lower() for h in lines[0]]
    cols = {}
    for name in ["time"] + list(names):
        if name.lower() not in head:
            raise BenchError(f"{path}: no column {name}")
        cols[name] = head.index(name.lower())
    data = {name: [] for name in cols}
    for row in lines[1:]:
        if len(row) != len(head):
            raise BenchError(f"{path}: garbled row {' '.join(row)[:60]}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise BenchError(f"{path}: garbled row {' '.join(row)[:60]}")
        for name, i in cols.items():
            data[name].append(vals[i])
    if len(data["time"]) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    t = data["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise BenchError(f"{path}: time does not rise")
    return data


def read_figures(text, names):
    """'name = number' lines of an ngspice log; every name must be there once or more (last wins)."""
    out = {}
    for name in names:
        hits = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.M)
        if not hits:
            raise BenchError(f"no figure {name} in the log")
        try:
            val = float(hits[-1])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {hits[-1]}")
        if not math.isfinite(val):
            raise BenchError(f"figure {name} is not finite: {hits[-1]}")
        out[name] = val
    return out


# ---- measuring ----
def at(t, v, t0):
    """Linear interpolation of v at t0, inside the record."""
    if not t[0] <= t0 <= t[-1]:
        raise BenchError(f"time {t0:.3e} outside the record {t[0]:.3e}..{t[-1]:.3e}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= t0:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    w = (t0 - t[lo]) / (t[hi] - t[lo])
    return v[lo] + w * (v[hi] - v[lo])


def first_moment(t, v, t0, t1):
    """Settling time constant of a step at t0 as its first moment: the integral of the remaining
    error over the step, t0..t1 (the lag of a linear stage behind a ramp, for any pole set)."""
    v0 = at(t, v, t0)
    vf = at(t, v, t1)
    step = vf - v0
    if abs(step) < 1e-6:
        raise BenchError("no step to fit")
    pts = [(t0, v0)] + [(a, b) for a, b in zip(t, v) if t0 < a < t1] + [(t1, vf)]
    area = 0.0
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        area += 0.5 * ((vf - va) + (vf - vb)) * (tb - ta)
    return area / step


def max_slope(t, v, t0, t1):
    """Largest |dv/dt| between t0 and t1 (V/s)."""
    best = 0.0
    for i in range(len(t) - 1):
        if t[i] >= t0 and t[i + 1] <= t1 and t[i + 1] > t[i]:
            best = max(best, abs(v[i + 1] - v[i]) / (t[i + 1] - t[i]))
    if best == 0.0:
        raise BenchError("no slope in the window")
    return best


def stage_params(d):
    """Gain, residual, trim step, half cell, slew and settling from stage.sp's record."""
    t, out, col, v0 = d["time"], d["v(out)"], d["v(col)"], d["v(vout0)"]
    o_half = at(t, out, T_HALF)
    o_big = at(t, out, T_BIG_END)
    dcol = at(t, col, T_HALF) - at(t, col, T_BIG_END)
    if abs(dcol) < 0.1:
        raise BenchError(f"the column step is {dcol:.3f} V, not ~0.3 V")
    gain = (o_big - o_half) / dcol
    if not 1.0 < gain < 10.0:
        raise BenchError(f"gain {gain:.3f} out of any sense")
    p = {"gain": gain}
    p["vout0_v"] = at(t, v0, T_RES)
    p["res_v"] = (at(t, out, T_RES) - p["vout0_v"]) / gain
    p["step_v"] = (at(t, out, T_C0) - at(t, out, T_C63)) / (63 * gain)
    p["half_v"] = (at(t, out, T_C32) - o_half) / gain
    p["vx_v"] = at(t, out, T_PHASE_R)
    p["slew_vps"] = max_slope(t, out, T_BIG, T_BIG + 1.0e-6)
    p["tau_s"] = first_moment(t, out, T_SMALL, T_SMALL_END)
    p["drift_v"] = (at(t, out, T_C32) - at(t, out, T_RES)) / gain
    return p


def ramp_stimulus():
    """Column level of the ramp (V) as PWL points (s, V), as benches/model/ramp.sp drives it."""
    return [(0.0, RAMP_V0), (RAMP_T0, RAMP_V0), (RAMP_T1, RAMP_V1)]


def ramp_error_pct(t_tr, out_tr, t_m, out_m, gain, t0=RAMP_T0, t1=RAMP_T1):
    """Largest |OUT_model - OUT_transistors| over t0..t1 in % of full scale (gain x 300 mV),
    and the time where it lies. The model's record is interpolated at the transistors' times."""
    fs = abs(gain) * FS_IN_V
    if fs <= 0:
        raise BenchError("no full scale")
    if t_m[0] > t0 or t_m[-1] < t1:
        raise BenchError("the model's record does not cover the ramp")
    worst, t_worst, n = -1.0, None, 0
    for a, b in zip(t_tr, out_tr):
        if t0 <= a <= t1:
            e = abs(at(t_m, out_m, a) - b)
            n += 1
            if e > worst:
                worst, t_worst = e, a
    if n < 10:
        raise BenchError(f"only {n} transistor points on the ramp")
    return 100.0 * worst / fs, t_worst


# ---- running ----
def make_deck(src, dst, header, netlist, root):
    """A bench deck at the corner: the header and netlist after its title; its own cell
    includes dropped (signoff's netlist holds them); the rig by absolute path."""
    with open(src) as f:
        lines = f.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        low = ln.strip().lower()
        if low.startswith(".include ../cells/"):
            continue
        if low.startswith(".include rig/"):
            ln = ".include " + os.path.join(root, "benches", ln.split(None, 1)[1].strip())
        out.append(ln)
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")


def ngspice(deck, cwd):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", os.path.basename(deck)], cwd=cwd, stdout=f,
                             stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if rc != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small",
                            text, re.M):
        raise BenchError(f"ngspice failed on {os.path.basename(deck)} (rc {rc}); see {log}")
    return text


def run(cmd, cwd, log):
    with open(log, "w") as f:
        rc = subprocess.call(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if rc != 0:
        raise BenchError(f"{cmd[0]} failed (rc {rc}); see {log}")
    return text


def plusargs(p):
    """The model's plusargs from a parameter set (SI units)."""
    return [f"+{k}={p[k]:.6e}" for k in ("gain", "res_v", "step_v", "half_v", "noise_v",
                                         "tau_s", "slew_vps", "vx_v", "vout0_v", "cg_vpc",
                                         "vcol_rst_v", "transfer", "fd_drop_v")]


def compile_model(root, rundir, top, name):
    """The channel model and one of its harnesses, compiled in the run's folder."""
    srcs = [os.path.join(root, "model", "col_model.sv"),
            os.path.join(root, "model", top.replace("_tb", "") + "_tb.sv")]
    out = os.path.join(rundir, name)
    run(["iverilog", "-g2012", "-s", top, "-o", out] + srcs, rundir,
        os.path.join(rundir, name + ".log"))
    return out


def read_model_ramp(path):
    """(t, OUT) of the model's ramp harness: lines 't vcol vout'."""
    if not os.path.isfile(path):
        raise BenchError(f"missing model record {path}")
    t, o = [], []
    with open(path) as f:
        for ln in f:
            if not ln.strip():
                continue
            parts = ln.split()
            try:
                if len(parts) != 3:
                    raise ValueError
                a, _, c = (float(x) for x in parts)
            except ValueError:
                raise BenchError(f"{path}: garbled line {ln.strip()[:60]}")
            t.append(a)
            o.append(c)
    if len(t) < 2 or any(b <= a for a, b in zip(t, t[1:])):
        raise BenchError(f"{path}: no rising time record")
    return t, o


def main():
    root = os.getcwd()
    try:
        rundir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        print(f"model: {e.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    try:
        p = {}
        # 1. blocks on transistors
        for name, src in (("stage", "benches/model/stage.sp"), ("noise", "benches/noise.sp"),
                          ("pixel", "benches/pixel.sp"), ("ramp", "benches/model/ramp.sp")):
            make_deck(os.path.join(root, src), os.path.join(rundir, f"m_{name}.sp"), header,
                      netlist, root)
        ngspice(os.path.join(rundir, "m_stage.sp"), rundir)
        p.update(stage_params(read_table(os.path.join(rundir, "stage_data.txt"),
                                         ["v(out)", "v(col)", "v(vout0)"])))
        nz = read_figures(ngspice(os.path.join(rundir, "m_noise.sp"), rundir), ["input_uv"])
        p["noise_v"] = nz["input_uv"] * 1e-6
        px = read_figures(ngspice(os.path.join(rundir, "m_pixel.sp"), rundir),
                          ["gain_full", "col_dark_v", "transfer_full", "dark_mv"])
        p["cg_vpc"] = px["gain_full"] * 1e-6 / Q_E
        p["vcol_rst_v"] = px["col_dark_v"]
        p["transfer"] = px["transfer_full"]
        p["fd_drop_v"] = px["dark_mv"] * 1e-3
        # 2. parameters
        args = os.path.join(rundir, "model.args")
        with open(args, "w") as f:
            f.write(f"// model parameters at {corner}, from this run's block simulations "
                    "(written by benches/model.py)\n")
            f.write("".join(a + "\n" for a in plusargs(p)))
        # 3. the ramp, transistors
        ngspice(os.path.join(rundir, "m_ramp.sp"), rundir)
        tr = read_table(os.path.join(rundir, "ramp_data.txt"), ["v(out)", "v(col)", "v(vout0)"])
        # 3b. the same ramp, model (noise off, every other parameter as written)
        mp = dict(p, noise_v=0.0)
        pwl = os.path.join(rundir, "ramp_pwl.txt")
        with open(pwl, "w") as f:
            f.write("".join(f"{t:.9e} {v:.6f}\n" for t, v in ramp_stimulus()))
        vvp_ramp = compile_model(root, rundir, "ramp_tb", "model_ramp.vvp")
        run(["vvp", "-n", vvp_ramp, f"+pwl={pwl}", "+t_end_s=35e-6", "+dt_out_s=10e-9",
             "+out=model_ramp.txt"] + plusargs(mp), rundir, os.path.join(rundir, "model_ramp.log"))
        tm, om = read_model_ramp(os.path.join(rundir, "model_ramp.txt"))
        err, t_err = ramp_error_pct(tr["time"], tr["v(out)"], tm, om, p["gain"])
        # 4. the model's noise on a flat input
        vvp_noise = compile_model(root, rundir, "noise_tb", "model_noise.vvp")
        nlog = run(["vvp", "-n", vvp_noise, "+cycles=1000"] + plusargs(p), rundir,
                   os.path.join(rundir, "model_noise.log"))
        n_out = read_figures(nlog, ["model.noise_out_uv"])["model.noise_out_uv"]
        ratio = n_out * 1e-6 / (p["gain"] * p["noise_v"])
        # figures
        print(f"model parameters at {corner} from this run's block simulations (transistors):")
        print(f"gain = {p['gain']:.5f}")
        print(f"res_mv = {p['res_v'] * 1e3:.4f}")
        print(f"step_mv = {p['step_v'] * 1e3:.4f}")
        print(f"half_mv = {p['half_v'] * 1e3:.4f}")
        print(f"noise_in_uv = {p['noise_v'] * 1e6:.1f}")
        print(f"tau_ns = {p['tau_s'] * 1e9:.2f}")
        print(f"slew_v_per_us = {p['slew_vps'] * 1e-6:.3f}")
        print(f"cg_uv_per_e = {p['cg_vpc'] * Q_E * 1e6:.3f}")
        print(f"vcol_rst_v = {p['vcol_rst_v']:.4f}")
        print(f"transfer = {p['transfer']:.4f}")
        print(f"fd_drop_mv = {p['fd_drop_v'] * 1e3:.3f}")
        print(f"model: largest ramp difference at {t_err * 1e6:.2f} us")
        print(f"ramp_error_pct = {err:.4f}")
        print(f"noise_out_uv = {n_out:.1f}")
        print(f"noise_ratio = {ratio:.4f}")
        return 0
    except BenchError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
