#!/usr/bin/env python3
"""CI time table: simulation seconds per bench of a signoff run, from its run folders.

Every ngspice run of `signoff run` has its own folder holding run.sp (written when the run
starts) and run.log (last written when it ends); the run's time is the difference. A command
bench's run (model, logic, flow) holds command.log.cmd and command.log the same way. DRC, LVS and
extraction are not ngspice runs and are not counted here (the whole CPU time is /usr/bin/time's). Runs are
single-threaded, so on a machine with no more parallel runs than cores this is its CPU time.
Prints one line per configuration and bench (runs, seconds) and the sum. A run folder without
both files, or with an end before its start, fails the table (exit status 1).
"""
import argparse
import os
import sys
from collections import defaultdict


def runs(root):
    """(config, section, bench, folder) of every run folder under root (build/signoff).

    A run folder holds an ngspice deck, run.sp, or a command bench's command line,
    command.log.cmd. A planted fault's folder holds only signoff's own
    run.log and, below it, the fault's run folders, which count under the fault's name.
    """
    for dirpath, dirnames, filenames in os.walk(root):
        if "run.sp" in filenames or "command.log.cmd" in filenames:
            rel = os.path.relpath(dirpath, root).split(os.sep)
            # CONFIG/SECTION/BENCH/RUN[/...]
            if len(rel) >= 4:
                yield rel[0], rel[1], rel[2], dirpath
            else:
                yield rel[0], "?", "/".join(rel[1:]) or "?", dirpath
            dirnames[:] = []


def seconds(folder):
    """Run time of one folder, or None where it cannot be read."""
    first, last = "run.sp", "run.log"
    if not os.path.isfile(os.path.join(folder, "run.sp")):
        first, last = "command.log.cmd", "command.log"
    try:
        start = os.path.getmtime(os.path.join(folder, first))
        end = os.path.getmtime(os.path.join(folder, last))
    except OSError:
        return None
    return end - start if end >= start else None


def table(root):
    per = defaultdict(lambda: [0, 0.0])
    bad = []
    for config, section, bench, folder in runs(root):
        t = seconds(folder)
        if t is None:
            bad.append(folder)
            continue
        key = (config, section, bench)
        per[key][0] += 1
        per[key][1] += t
    return dict(per), bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("root", nargs="?", default="build/signoff")
    a = ap.parse_args(argv)
    if not os.path.isdir(a.root):
        print(f"ci_time: no run folders under {a.root}", file=sys.stderr)
        return 1
    per, bad = table(a.root)
    if not per:
        print(f"ci_time: no run folders under {a.root}", file=sys.stderr)
        return 1
    print("| configuration | part | bench | runs | seconds |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (config, section, bench), (n, t) in sorted(per.items(), key=lambda kv: -kv[1][1]):
        print(f"| {config} | {section} | {bench} | {n} | {t:.0f} |")
        total += t
    print(f"| all | | | {sum(n for n, _ in per.values())} | {total:.0f} |")
    print(f"ci_cpu_hours = {total / 3600:.2f}")
    for folder in bad:
        print(f"ci_time: unreadable run folder {folder}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
