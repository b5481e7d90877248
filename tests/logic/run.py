#!/usr/bin/env python3
"""run.py: build and run the logic benches of col_ctrl and col_bank in Icarus; print their counts.

    python3 tests/logic/run.py [logic|reset|all]

logic: tests/logic/logic_tb.sv around the model, parameters from tests/cases/model/tt.args;
it prints logic.failures. reset: tests/logic/reset_tb.sv; it prints logic.reset_unknown.
Each count, once read, is printed again as the figure of signoff's bench "logic"
("failures = N", "reset_unknown = N": signoff names them logic.failures, logic.reset_unknown).
Works in $SIGNOFF_DIR when set (else build/logic). Exits non-zero when Icarus fails to compile
or run, or when a count line is missing, repeated or garbled.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
ARGS = os.path.join(ROOT, "tests/cases/model/tt.args")
RTL = ["rtl/col_seq.sv", "rtl/col_sar.sv", "rtl/col_ctrl.sv", "rtl/col_bank.sv"]
BENCHES = {
    # name: (top, sources, plusarg file, counts printed)
    "logic": ("logic_tb", RTL + ["rtl/col_ctrl_cosim.sv", "rtl/col_bank_cosim.sv",
                                 "model/col_model.sv", "model/col_channel.sv",
                                 "tests/logic/logic_tb.sv"], ARGS, ["logic.failures"]),
    "reset": ("reset_tb", RTL + ["tests/logic/reset_tb.sv"], None, ["logic.reset_unknown"]),
}
TIMEOUT_S = 600


def read_count(text, name):
    """The one non-negative integer printed as 'name = N'; ValueError if missing, repeated or garbled."""
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$")
    found = [m.group(1).strip() for m in map(pat.match, text.splitlines()) if m]
    if not found:
        raise ValueError(f"no '{name} = N' line")
    if len(found) > 1:
        raise ValueError(f"'{name}' printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"'{name}' is not a count: '{found[0]}'")
    return int(found[0])


def read_args(path):
    """Plusargs of a file: one '+name=value' a line, '#' comments; ValueError on anything else."""
    args = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            if not re.fullmatch(r"\+\w+=\S+", line):
                raise ValueError(f"{path}:{n}: not a plusarg: '{line}'")
            args.append(line)
    return args


def run(name, work):
    top, srcs, argfile, counts = BENCHES[name]
    vvp = os.path.join(work, top + ".vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", vvp] + [os.path.join(ROOT, s) for s in srcs]
    r = subprocess.run(cmd, capture_output=True, text=True)
    sys.stdout.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed ({r.returncode})")
    plus = read_args(argfile) if argfile else []
    r = subprocess.run(["vvp", "-n", vvp] + plus, capture_output=True, text=True,
                       cwd=work, timeout=TIMEOUT_S)
    sys.stdout.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"{name}: vvp failed ({r.returncode})")
    return {c: read_count(r.stdout, c) for c in counts}


def main(argv):
    which = argv[1] if len(argv) > 1 else "all"
    names = list(BENCHES) if which == "all" else [which]
    if any(n not in BENCHES for n in names):
        print(f"usage: run.py [{'|'.join(BENCHES)}|all]", file=sys.stderr)
        return 2
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic")
    os.makedirs(work, exist_ok=True)
    try:
        figures = {}
        for n in names:
            figures.update(run(n, work))
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as e:
        print(f"run.py: ERROR {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name.split('.', 1)[1]} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
