"""Known answers for flow/report.py: routed DRC count and worst slack of slow and fast."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def case(tmp_path, edit=None):
    """Copy of the case reports; edit maps a file name to a text change."""
    d = tmp_path / "reports"
    shutil.copytree(CASES, d)
    for name, change in (edit or {}).items():
        p = d / name
        p.write_text(change(p.read_text()))
    return d


def run(d):
    return report.main([
        "--slow", str(d / "sta_slow.rpt"), "--fast", str(d / "sta_fast.rpt"),
        "--drc", str(d / "route_drc.rpt"), "--route-log", str(d / "route.log"),
    ])


def judged(out):
    """The 'name = number' lines, as signoff reads them (bench flow: flow.NAME)."""
    vals = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            vals[name.strip()] = float(value)
    return vals


def slack(text, kind, value):
    """Replace the worst slack of kind (max: setup, min: hold) in a timing report."""
    lines = [f"worst slack {kind} {value}" if ln.startswith(f"worst slack {kind} ") else ln
             for ln in text.splitlines()]
    return "\n".join(lines) + "\n"


# ---- known answer

def test_known_answer(tmp_path, capsys):
    assert run(case(tmp_path)) == 0
    out = capsys.readouterr().out
    assert judged(out) == {
        "violations": 6,              # 2 routed DRC + 3 antenna nets + 1 fanout
        "setup_slack_ns": 78.25,      # slow
        "hold_slack_ns": 0.125,       # fast
    }
    # echo lines carry no '=' and name what they are
    assert "flow: cells 300 (without 1000 fill)" in out
    assert "area 5000 um2" in out
    assert "power 30.00 uW slow, 50.00 uW fast" in out


def test_clean_routing_reads_zero(tmp_path, capsys):
    d = case(tmp_path, {
        "route_drc.rpt": lambda t: "",
        "route.log": lambda t: t.replace("violations = 2.", "violations = 0.")
                                .replace("Found 3 net", "Found 0 net"),
        "sta_fast.rpt": lambda t: t.replace("-8 (VIOLATED)", "").replace("max fanout", ""),
    })
    assert run(d) == 0
    assert judged(capsys.readouterr().out)["violations"] == 0


# ---- the worse of slow and fast, in both orders

@pytest.mark.parametrize("slow_v, fast_v, expect", [
    (-0.3, 45.0, -0.3),     # slow worse
    (45.0, -0.3, -0.3),     # fast worse
    (12.5, 7.25, 7.25),
    (7.25, 12.5, 7.25),
])
def test_setup_worse_of_both_orders(tmp_path, capsys, slow_v, fast_v, expect):
    d = case(tmp_path, {
        "sta_slow.rpt": lambda t: slack(t, "max", slow_v),
        "sta_fast.rpt": lambda t: slack(t, "max", fast_v),
    })
    assert run(d) == 0
    assert judged(capsys.readouterr().out)["setup_slack_ns"] == expect


@pytest.mark.parametrize("slow_v, fast_v, expect", [
    (-0.05, 0.8, -0.05),    # slow worse
    (0.8, -0.05, -0.05),    # fast worse
    (0.3, 0.2, 0.2),
    (0.2, 0.3, 0.2),
])
def test_hold_worse_of_both_orders(tmp_path, capsys, slow_v, fast_v, expect):
    d = case(tmp_path, {
        "sta_slow.rpt": lambda t: slack(t, "min", slow_v),
        "sta_fast.rpt": lambda t: slack(t, "min", fast_v),
    })
    assert run(d) == 0
    assert judged(capsys.readouterr().out)["hold_slack_ns"] == expect


def test_limit_violators_of_both_corners_count(tmp_path, capsys):
    row = "clkbuf_0_CLK/X                            8     16     -8 (VIOLATED)\n"
    d = case(tmp_path, {"sta_slow.rpt": lambda t: t.replace("== limits\n", "== limits\n" + row)})
    assert run(d) == 0
    assert judged(capsys.readouterr().out)["violations"] == 7


def test_check_setup_findings_count(tmp_path, capsys):
    found = ("Warning: There are 2 output ports missing set_output_delay.\n  D[0]\n  D[1]\n"
             "Warning: There are unclocked register/latch pins.\n  st[0]/CLK\n")
    d = case(tmp_path, {"sta_fast.rpt": lambda t: t.replace("== setup\n", "== setup\n" + found)})
    assert run(d) == 0
    assert judged(capsys.readouterr().out)["violations"] == 9     # 6 + 2 + 1


# ---- missing, empty and garbled reports fail, never read as zero

@pytest.mark.parametrize("name", ["sta_slow.rpt", "sta_fast.rpt", "route_drc.rpt", "route.log"])
def test_missing_report_fails(tmp_path, capsys, name):
    d = case(tmp_path)
    (d / name).unlink()
    assert run(d) == 1
    assert "violations" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["sta_slow.rpt", "sta_fast.rpt", "route.log"])
def test_empty_report_fails(tmp_path, capsys, name):
    d = case(tmp_path, {name: lambda t: ""})
    assert run(d) == 1
    assert "violations" not in capsys.readouterr().out


GARBLED = {
    "cut short": ("sta_slow.rpt", lambda t: t[: t.index("== power")]),
    "no hold slack": ("sta_fast.rpt", lambda t: t.replace("worst slack min 0.1250\n", "")),
    "slack not a number": ("sta_slow.rpt", lambda t: slack(t, "max", "78,25")),
    "unconstrained slack": ("sta_fast.rpt", lambda t: slack(t, "min", "INF")),
    "time in ps": ("sta_slow.rpt", lambda t: t.replace("time 1ns", "time 1ps")),
    "slow report at fast Liberty": (
        "sta_slow.rpt", lambda t: t.replace("slow_1p08V_125C", "fast_1p32V_m40C")),
    "slow report at min RC": ("sta_slow.rpt", lambda t: t.replace("rc_factor 1.11", "rc_factor 0.89")),
    "no RC factor": ("sta_fast.rpt", lambda t: t.replace(" rc_factor 0.89", "")),
    "other layout": ("sta_fast.rpt", lambda t: t.replace("cells 300", "cells 301")),
    "no total power": ("sta_slow.rpt", lambda t: t.replace("Total  ", "Sum  ")),
    "DRC report without entries": ("route_drc.rpt", lambda t: "binary junk \x00\x01\n"),
    "DRC report and log disagree": (
        "route.log", lambda t: t.replace("violations = 2.", "violations = 0.")),
    "routing not complete": (
        "route.log", lambda t: t.replace("Complete detail routing", "Detail routing stopped")),
    "check_setup text without a warning": (
        "sta_slow.rpt", lambda t: t.replace("== setup\n", "== setup\nsomething else\n")),
    "no antenna check": ("route.log", lambda t: t.replace("ANT-0002", "ANT-9999")),
    "report of another design": (
        "sta_fast.rpt", lambda t: t.replace("== col_bank routed timing", "== col_ctrl routed timing")),
}


@pytest.mark.parametrize("label", sorted(GARBLED))
def test_garbled_report_fails(tmp_path, capsys, label):
    name, change = GARBLED[label]
    d = case(tmp_path, {name: change})
    assert run(d) == 1
    captured = capsys.readouterr()
    assert "violations" not in captured.out
    assert "flow/report.py:" in captured.err
