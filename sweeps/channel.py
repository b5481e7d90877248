"""Channel model runs for the sweeps outside CI (make ptc, fpn, linearity).

Runs build/model/frame.vvp (model/frame_tb.sv: col_ctrl driving model/col_model.sv) with the
parameters that a model bench run wrote (model.args) and reads its printed lines.
"""
import os
import re
import subprocess

FRAME_VVP = "build/model/frame.vvp"


class SweepError(Exception):
    """A model run failed or printed something unreadable."""


def read_args(path):
    """The plusargs of a model bench run (model.args): {name: value}."""
    if not os.path.isfile(path):
        raise SweepError(f"missing parameter file {path} (run `make modelrun` first)")
    p = {}
    with open(path) as f:
        for ln in f:
            ln = ln.strip()
            if not ln or ln.startswith("//"):
                continue
            m = re.fullmatch(r"\+(\w+)=(\S+)", ln)
            if not m:
                raise SweepError(f"{path}: garbled line {ln[:60]}")
            try:
                p[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SweepError(f"{path}: garbled value {ln[:60]}")
    for k in ("gain", "res_v", "step_v", "half_v", "noise_v", "tau_s", "cg_vpc"):
        if k not in p:
            raise SweepError(f"{path}: no {k}")
    return p


FRAME_RE = re.compile(r"^model frame=(\d+) dark=([01]) vout=(\S+) vcol=(\S+) t_us=(\S+)"
                      r"(?: settle_us=\S+)?\s*$")
CAL_RE = re.compile(r"^model cal: code=(\d+) sat=([01]) t_us=(\S+)\s*$")


def parse_frames(text, frames):
    """Calibration (code, sat) and the frames' (dark, vout, vcol) of one frame_tb run; every
    frame must be there, in order."""
    cal = None
    out = []
    for ln in text.splitlines():
        m = CAL_RE.match(ln)
        if m:
            cal = (int(m.group(1)), int(m.group(2)))
            continue
        m = FRAME_RE.match(ln)
        if m:
            try:
                k, dark = int(m.group(1)), int(m.group(2))
                vout, vcol = float(m.group(3)), float(m.group(4))
            except ValueError:
                raise SweepError(f"garbled frame line {ln[:80]}")
            if k != len(out) + 1:
                raise SweepError(f"frame {k} out of order")
            out.append((dark, vout, vcol))
        elif ln.startswith("model frame"):
            raise SweepError(f"garbled frame line {ln[:80]}")
    if cal is None:
        raise SweepError("no calibration line")
    if len(out) != frames:
        raise SweepError(f"{len(out)} frames printed, {frames} asked")
    return cal, out


def plusargs(p, **over):
    q = dict(p)
    q.update(over)
    args = []
    for k, v in q.items():
        args.append(f"+{k}={int(v)}" if k in ("seed", "shot", "frames", "dark_every")
                    else f"+{k}={v:.9e}")
    return args


def run_frames(p, frames, **over):
    """One channel from reset: calibration, then `frames` frames; returns parse_frames()."""
    if not os.path.isfile(FRAME_VVP):
        raise SweepError(f"missing {FRAME_VVP} (make model)")
    cmd = ["vvp", "-n", FRAME_VVP, f"+frames={frames}"] + plusargs(p, **over)
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise SweepError(f"vvp failed (rc {r.returncode}): {r.stderr[-200:]}")
    return parse_frames(r.stdout, frames)
