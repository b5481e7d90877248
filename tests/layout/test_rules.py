"""Known answers for layout/rules.py: LU.b and wide-metal spacing, each just inside and just past."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(tmp_path, shapes, name="t.gds"):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um, in the order given."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    for (layer, dt), x1, y1, x2, y2 in shapes:
        top.shapes(ly.layer(layer, dt)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    ly.write(str(path))
    return path


def results(path):
    return {k: len(v) for k, v in rules.check(path).items()}


# ---- LU.b: N+ active outside a well within 20 um of a substrate tie

def tie(x, y):
    """A contacted substrate tie, 1 um square, left edge at x."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y, w=2.0):
    return [(ACTIV, x, y, x + w, y + 1)]


@pytest.mark.parametrize("gap, n", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_lub_tie_left_of_nplus(tmp_path, gap, n, tie_first):
    # far edge of the N+ 2 um wide at gap from the tie's edge
    a, b = tie(0, 0), nplus(1 + gap - 2.0, 0)
    path = gds(tmp_path, a + b if tie_first else b + a)
    assert results(path)["LU.b"] == n


@pytest.mark.parametrize("gap, n", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_lub_tie_right_of_nplus(tmp_path, gap, n, tie_first):
    a, b = tie(gap, 0), nplus(0, 0)
    path = gds(tmp_path, a + b if tie_first else b + a)
    assert results(path)["LU.b"] == n


def test_lub_every_part_of_a_long_strip(tmp_path):
    # a 30 um N+ strip abutting a tie (pSD to x = 1.1): its last 9.9 um lie past 21.1 um
    path = gds(tmp_path, tie(0, 0) + nplus(1.0, 0, w=30.0))
    far = rules.check(path)["LU.b"]
    assert len(far) == 1
    assert far[0].bbox().width() == pytest.approx(9900, abs=2)


def test_lub_nplus_in_a_well_is_not_judged(tmp_path):
    path = gds(tmp_path, tie(0, 0) + nplus(40, 0) + [(NWELL, 38, -2, 45, 3)])
    assert results(path)["LU.b"] == 0


def test_lub_tie_without_contact_does_not_count(tmp_path):
    shapes = [s for s in tie(0, 0) if s[0] != CONT] + nplus(5, 0)
    assert results(gds(tmp_path, shapes))["LU.b"] == 1


# ---- wide-metal spacing: (rule, layer, width of the wide line, its run, the neighbour's space)

CASES = [
    # rule, layer, wide width, run, space inside (passes), space past (fails)
    ("M1.wide", M1, 0.50, 5.0, 0.22, 0.21),
    ("Mx.wide", M2, 0.50, 5.0, 0.24, 0.23),
    ("Mx.wide", M3, 0.50, 5.0, 0.24, 0.23),
    ("Mx.wide10", M2, 11.0, 12.0, 0.60, 0.59),
    ("TM2.wide", TM2, 6.0, 60.0, 5.0, 4.95),
]


def pair(layer, width, run, space, narrow, below, wide_first):
    """A wide line 'width' wide and a neighbour 'narrow' wide, side by side over 'run'."""
    wide = (layer, 0, 0, run, width)
    y = -space - narrow if below else width + space
    other = (layer, 0, y, run, y + narrow)
    return [wide, other] if wide_first else [other, wide]


@pytest.mark.parametrize("rule, layer, width, run, ok, bad", CASES)
@pytest.mark.parametrize("below", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_space(tmp_path, rule, layer, width, run, ok, bad, below, wide_first):
    narrow = 0.3 if layer != TM2 else 1.7
    good = results(gds(tmp_path, pair(layer, width, run, ok, narrow, below, wide_first), "ok.gds"))
    fail = results(gds(tmp_path, pair(layer, width, run, bad, narrow, below, wide_first), "bad.gds"))
    assert good[rule] == 0
    assert fail[rule] == 1
    others = [k for k in fail if k not in (rule, "LU.b")]
    # a wide10 case is a wide case too; nothing else fires
    assert all(fail[k] == 0 for k in others if not (rule == "Mx.wide10" and k == "Mx.wide"))


@pytest.mark.parametrize("rule, layer, thin, wide, space", [
    ("M1.wide", M1, 0.30, 0.31, 0.20),
    ("Mx.wide", M2, 0.39, 0.40, 0.22),
    ("Mx.wide10", M3, 10.0, 10.01, 0.50),
    ("TM2.wide", TM2, 5.0, 5.01, 4.0),
])
def test_width_threshold(tmp_path, rule, layer, thin, wide, space):
    run = 60.0 if layer == TM2 else 12.0
    narrow = 1.7 if layer == TM2 else 0.3
    assert results(gds(tmp_path, pair(layer, thin, run, space, narrow, True, True), "a.gds"))[rule] == 0
    assert results(gds(tmp_path, pair(layer, wide, run, space, narrow, True, True), "b.gds"))[rule] == 1


@pytest.mark.parametrize("rule, layer, width, short, long, space", [
    ("M1.wide", M1, 0.5, 0.95, 1.05, 0.2),
    ("Mx.wide", M3, 0.5, 0.95, 1.05, 0.22),
    ("Mx.wide10", M2, 11.0, 9.9, 10.1, 0.5),
    ("TM2.wide", TM2, 6.0, 49.0, 51.0, 4.0),
])
def test_run_threshold(tmp_path, rule, layer, width, short, long, space):
    # the neighbour is the short line; the wide line runs on past it
    narrow = 1.7 if layer == TM2 else 0.3
    for run, n in [(short, 0), (long, 1)]:
        shapes = [(layer, -20, 0, 80, width), (layer, 0, width + space, run, width + space + narrow)]
        assert results(gds(tmp_path, shapes, "r%g.gds" % run))[rule] == n, run


def test_two_narrow_lines_are_not_judged(tmp_path):
    assert results(gds(tmp_path, pair(M1, 0.16, 5.0, 0.19, 0.16, True, True)))["M1.wide"] == 0


# ---- a missing or unreadable GDS fails

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.GdsError):
        rules.check(tmp_path / "none.gds")
    assert run_cli(tmp_path / "none.gds").returncode == 2


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 20)
    with pytest.raises(rules.GdsError):
        rules.check(bad)
    assert run_cli(bad).returncode == 2


def test_no_argument_fails():
    assert run_cli().returncode == 2


def test_clean_and_dirty_exit_codes(tmp_path):
    clean = gds(tmp_path, tie(0, 0) + nplus(3, 0), "clean.gds")
    dirty = gds(tmp_path, tie(0, 0) + nplus(30, 0), "dirty.gds")
    assert run_cli(clean).returncode == 0
    r = run_cli(clean, dirty)
    assert r.returncode == 1 and "dirty.gds LU.b: 1 violation" in r.stdout
