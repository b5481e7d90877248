#!/usr/bin/env python3
"""col_bank flow figures: routed DRC count and worst slack from the flow's reports.

Reads the two corners' timing reports that flow/sta.tcl writes (slow and fast Liberty, routed
SPEF, 5 % derate), the detailed router's DRC report and its log. Prints three judged figures,
which signoff reads under the bench's name as flow.violations, flow.setup_slack_ns and
flow.hold_slack_ns:

    violations = N       routed DRC + antenna nets + Liberty slew/cap/fanout violators
                         + check_setup's findings (unconstrained, unclocked, loops)
    setup_slack_ns = X   the worse of slow and fast
    hold_slack_ns = Y    the worse of slow and fast

and echo lines (area, cells, power) that carry no '=' and so are not judged. Any report that is
missing, empty, cut short or not as expected ends the script with exit code 1: a report that
cannot be read never counts as zero violations.
"""
import argparse
import math
import re
import sys
from pathlib import Path

DESIGN = "col_bank"
CORNERS = ("slow", "fast")
SECTIONS = ("units", "setup", "slack", "area", "power", "limits", "paths", "end")
# the bench is "flow": signoff names these flow.violations, flow.setup_slack_ns, flow.hold_slack_ns
FIGURES = ("violations", "setup_slack_ns", "hold_slack_ns")


class ReportError(Exception):
    """A report that is missing, empty or not as expected."""


def read_text(path, what, may_be_empty=False):
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"{what}: {p} missing")
    text = p.read_text(errors="replace")
    if not text.strip() and not may_be_empty:
        raise ReportError(f"{what}: {p} empty")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} (unconstrained or unread)")
    return value


# ---- timing report of one corner (flow/sta.tcl)

def split_sections(text, what):
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"== {DESIGN} routed timing":
        raise ReportError(f"{what}: not a {DESIGN} timing report")
    sections = {"head": []}
    order = []
    name = "head"
    for line in lines[1:]:
        m = re.fullmatch(r"== (\w+)", line.strip())
        if m:
            name = m.group(1)
            if name in sections:
                raise ReportError(f"{what}: section '{name}' twice")
            sections[name] = []
            order.append(name)
        else:
            sections[name].append(line)
    if tuple(order) != SECTIONS:
        raise ReportError(f"{what}: sections {order}, expected {list(SECTIONS)} (cut short?)")
    return sections


def head_value(sections, key, what):
    for line in sections["head"]:
        parts = line.split()
        if parts and parts[0] == key:
            return parts[1:]
    raise ReportError(f"{what}: no '{key}' line")


def parse_timing(text, corner):
    """Figures of one corner's report: slacks (ns), area, cells, power, limit violators."""
    what = f"{corner} timing report"
    s = split_sections(text, what)
    liberty = head_value(s, "liberty", what)
    if not liberty or f"_{corner}_" not in liberty[0]:
        raise ReportError(f"{what}: Liberty {liberty} is not the {corner} corner's")
    spef = head_value(s, "spef", what)
    if len(spef) != 3 or spef[1] != "rc_factor":
        raise ReportError(f"{what}: spef line garbled")
    rc = number(spef[2], f"{what}: RC factor")
    if (corner == "slow" and rc < 1) or (corner == "fast" and rc > 1):
        raise ReportError(f"{what}: RC factor {rc} is not the {corner} corner's")
    if not any(re.fullmatch(r"time 1ns", ln.strip()) for ln in s["units"]):
        raise ReportError(f"{what}: time unit is not 1ns")

    slack = {}
    for line in s["slack"]:
        m = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if m:
            if m.group(1) in slack:
                raise ReportError(f"{what}: worst {m.group(1)} slack twice")
            slack[m.group(1)] = number(m.group(2), f"{what}: worst {m.group(1)} slack")
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"{what}: no worst {kind} slack")

    area = None
    for line in s["area"]:
        m = re.fullmatch(r"Design area (\S+) um\^2 (\S+)% utilization\.", line.strip())
        if m:
            area = (number(m.group(1), f"{what}: area"), number(m.group(2), f"{what}: utilization"))
    if area is None:
        raise ReportError(f"{what}: no design area")

    power = None
    for line in s["power"]:
        parts = line.split()
        if parts and parts[0] == "Total" and len(parts) >= 5:
            power = number(parts[4], f"{what}: total power")
    if power is None:
        raise ReportError(f"{what}: no total power")

    # Liberty limits: one row per violating pin or net, each ending in (VIOLATED)
    limits = sum(1 for ln in s["limits"] if ln.rstrip().endswith("(VIOLATED)"))

    # check_setup: silent when clean; each warning counts its items ("There are 4 ...")
    findings = 0
    body = [ln for ln in s["setup"] if ln.strip()]
    for line in body:
        if line.startswith("Warning:"):
            m = re.search(r"\b(\d+)\b", line)
            findings += int(m.group(1)) if m else 1
    if body and findings == 0:
        raise ReportError(f"{what}: check_setup printed text but no warning")

    cells = head_value(s, "cells", what)
    fill = head_value(s, "fill_cells", what)
    die = head_value(s, "die_um", what)
    if len(cells) != 1 or len(fill) != 1 or len(die) != 2:
        raise ReportError(f"{what}: cell count or die size garbled")
    return {
        "setup": slack["max"],
        "hold": slack["min"],
        "area_um2": area[0],
        "util_pct": area[1],
        "power_w": power,
        "limits": limits,
        "setup_findings": findings,
        "rc": rc,
        "cells": int(number(cells[0], f"{what}: cells")),
        "fill": int(number(fill[0], f"{what}: fill cells")),
        "die_um": (number(die[0], f"{what}: die"), number(die[1], f"{what}: die")),
    }


# ---- detailed routing: DRC report and log

def parse_drc_report(text):
    """Violations in the detailed router's DRC report (empty when clean)."""
    if not text.strip():
        return 0
    n = sum(1 for ln in text.splitlines() if ln.strip().startswith("violation type:"))
    if n == 0:
        raise ReportError("DRC report: text but no 'violation type:' entry")
    return n


def parse_route_log(text):
    """The router's last violation count and the last antenna check, from its log."""
    if "Complete detail routing" not in text:
        raise ReportError("route log: detailed routing did not complete")
    drc = re.findall(r"Number of violations = (\d+)\.", text)
    if not drc:
        raise ReportError("route log: no violation count")
    ant = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not ant:
        raise ReportError("route log: no antenna check")
    return int(drc[-1]), int(ant[-1])


def worse(a, b):
    """The worse (smaller) of two slacks."""
    return min(a, b)


def figures(timing, drc_text, log_text):
    """Judged figures and echo lines from both corners and the routing reports."""
    drc_rpt = parse_drc_report(drc_text)
    drc_log, antenna = parse_route_log(log_text)
    if drc_rpt != drc_log:
        raise ReportError(f"DRC report lists {drc_rpt} violations, route log says {drc_log}")
    limits = sum(timing[c]["limits"] for c in CORNERS)
    findings = sum(timing[c]["setup_findings"] for c in CORNERS)
    slow, fast = timing["slow"], timing["fast"]
    if (slow["cells"], slow["area_um2"]) != (fast["cells"], fast["area_um2"]):
        raise ReportError("slow and fast reports are of different layouts")
    judged = {
        "violations": drc_log + antenna + limits + findings,
        "setup_slack_ns": worse(slow["setup"], fast["setup"]),
        "hold_slack_ns": worse(slow["hold"], fast["hold"]),
    }
    echo = [
        f"flow: routed DRC {drc_log}, antenna nets {antenna}, "
        f"slew/cap/fanout violators {slow['limits']} slow, {fast['limits']} fast, "
        f"check_setup findings {slow['setup_findings']} slow, {fast['setup_findings']} fast",
        f"flow: setup slack {slow['setup']:.4f} ns slow, {fast['setup']:.4f} ns fast; "
        f"hold slack {slow['hold']:.4f} ns slow, {fast['hold']:.4f} ns fast "
        f"(5 % derate; RC x{slow['rc']:g} slow, x{fast['rc']:g} fast)",
        f"flow: area {slow['area_um2']:g} um2 of cells ({slow['util_pct']:g} % of the core), "
        f"die {slow['die_um'][0]:g} x {slow['die_um'][1]:g} um",
        f"flow: cells {slow['cells']} (without {slow['fill']} fill)",
        f"flow: power {slow['power_w'] * 1e6:.2f} uW slow, {fast['power_w'] * 1e6:.2f} uW fast "
        f"(10 MHz, OpenSTA's default activity)",
    ]
    return judged, echo


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--slow", required=True, help="timing report at the slow Liberty")
    ap.add_argument("--fast", required=True, help="timing report at the fast Liberty")
    ap.add_argument("--drc", required=True, help="detailed router's DRC report")
    ap.add_argument("--route-log", required=True, help="detailed routing log")
    args = ap.parse_args(argv)
    try:
        timing = {
            c: parse_timing(read_text(getattr(args, c), f"{c} timing report"), c)
            for c in CORNERS
        }
        drc_text = read_text(args.drc, "DRC report", may_be_empty=True)
        log_text = read_text(args.route_log, "route log")
        judged, echo = figures(timing, drc_text, log_text)
    except ReportError as e:
        print(f"flow/report.py: {e}", file=sys.stderr)
        return 1
    for line in echo:
        print(line)
    print(f"violations = {judged['violations']}")
    print(f"setup_slack_ns = {judged['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {judged['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
