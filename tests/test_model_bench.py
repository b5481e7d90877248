"""Known answers for benches/model.py: the channel model bench's readings and comparison."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def write_table(path, names, rows):
    text = " ".join(["time"] + names) + "\n"
    text += "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in rows)
    path.write_text(text)
    return path


# ---- reading ----
def test_table_known_answer(tmp_path):
    p = write_table(tmp_path / "d.txt", ["v(out)", "v(col)"], [(0, 0.9, 1.7), (1e-9, 0.91, 1.69)])
    d = model.read_table(p, ["v(out)", "v(col)"])
    assert d["time"] == [0, 1e-9]
    assert d["v(col)"] == [1.7, 1.69]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_table(tmp_path / "none.txt", ["v(out)"])


def test_table_missing_column_fails(tmp_path):
    p = write_table(tmp_path / "d.txt", ["v(col)"], [(0, 1.7), (1e-9, 1.69)])
    with pytest.raises(model.BenchError):
        model.read_table(p, ["v(out)"])


def test_table_garbled_row_fails(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text("time v(out)\n0 0.9\n1e-9 nan-ish\n")
    with pytest.raises(model.BenchError):
        model.read_table(p, ["v(out)"])


def test_table_short_row_fails(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text("time v(out)\n0 0.9\n1e-9\n")
    with pytest.raises(model.BenchError):
        model.read_table(p, ["v(out)"])


def test_figures_known_answer_last_wins():
    log = "input_uv = 12\nnoise\ninput_uv = 379.122\ngain_full = 27.25\n"
    f = model.read_figures(log, ["input_uv", "gain_full"])
    assert f == {"input_uv": 379.122, "gain_full": 27.25}


def test_figures_missing_fails():
    with pytest.raises(model.BenchError):
        model.read_figures("gain_full = 27.25\n", ["input_uv"])


def test_figures_garbled_fails():
    with pytest.raises(model.BenchError):
        model.read_figures("input_uv = 3.7.9\n", ["input_uv"])
    with pytest.raises(model.BenchError):
        model.read_figures("input_uv = nan\n", ["input_uv"])


# ---- measuring ----
def exp_step(tau, t0=1e-6, v0=0.0, v1=1.0, dt=1e-9, n=3000):
    t = [k * dt for k in range(n)]
    v = [v0 if x < t0 else v1 + (v0 - v1) * math.exp(-(x - t0) / tau) for x in t]
    return t, v


def test_first_moment_is_tau_of_a_single_pole():
    t, v = exp_step(100e-9)
    assert model.first_moment(t, v, 1e-6, 2.9e-6) == pytest.approx(100e-9, rel=0.01)


def test_first_moment_falling_step_and_other_tau():
    t, v = exp_step(50e-9, v0=2.0, v1=1.6)
    assert model.first_moment(t, v, 1e-6, 2.9e-6) == pytest.approx(50e-9, rel=0.01)


def test_first_moment_of_no_step_fails():
    t = [k * 1e-9 for k in range(100)]
    with pytest.raises(model.BenchError):
        model.first_moment(t, [1.0] * 100, 10e-9, 90e-9)


def test_max_slope_known_answer():
    t = [k * 1e-9 for k in range(200)]
    v = [min(1.0, 0.01 * k) for k in range(200)]          # 10 V/us, then flat
    assert model.max_slope(t, v, 0, 199e-9) == pytest.approx(1e7, rel=1e-9)


def stage_record(gain=4.0, res=0.3e-3, step=1.0e-3, half=0.5e-3, tau=60e-9):
    """A synthetic stage.sp record with known parameters (settled levels, one-pole steps)."""
    v0 = 0.9
    dt = 1e-9
    t, out, col, vo = [], [], [], []
    for k in range(int(19.5e-6 / dt) + 1):
        x = k * dt
        c = 1.7 if x < model.T_BIG else (1.4 if x < model.T_SMALL else 1.41)
        code = 32 if x < 4e-6 else (0 if x < 6e-6 else (63 if x < 8e-6 else 32))
        h = 1 if x >= 10e-6 else 0
        o = v0 + gain * (1.7 - c + res - step * (code - 32) - half * h)
        if x < 1.0e-6:
            o = 1.5
        if model.T_BIG <= x < model.T_SMALL:         # the big step slews at 10 V/us
            o_half = v0 + gain * (res - half)
            o = min(o, o_half + 1e7 * (x - model.T_BIG))
        if x >= model.T_SMALL:                       # the small step settles with tau
            o_before = v0 + gain * (0.3 + res - half)
            o = o + (o_before - o) * math.exp(-(x - model.T_SMALL) / tau)
        t.append(x)
        out.append(o)
        col.append(c)
        vo.append(v0)
    return {"time": t, "v(out)": out, "v(col)": col, "v(vout0)": vo}


def test_stage_params_known_answer():
    p = model.stage_params(stage_record())
    assert p["gain"] == pytest.approx(4.0, rel=1e-6)
    assert p["res_v"] == pytest.approx(0.3e-3, rel=1e-4)
    assert p["step_v"] == pytest.approx(1.0e-3, rel=1e-4)
    assert p["half_v"] == pytest.approx(0.5e-3, rel=1e-4)
    assert p["tau_s"] == pytest.approx(60e-9, rel=0.02)
    assert p["vx_v"] == pytest.approx(1.5)
    assert p["slew_vps"] == pytest.approx(1e7, rel=1e-6)


def test_stage_params_signs_follow_the_circuit():
    # a negative residual and a trim that raises OUT with the code come out negative
    p = model.stage_params(stage_record(res=-2e-3, step=-1.2e-3))
    assert p["res_v"] == pytest.approx(-2e-3, rel=1e-4)
    assert p["step_v"] == pytest.approx(-1.2e-3, rel=1e-4)


def test_stage_params_without_column_step_fails():
    d = stage_record()
    d["v(col)"] = [1.7] * len(d["time"])
    with pytest.raises(model.BenchError):
        model.stage_params(d)


# ---- the comparison ----
def ramp_pair(err_at=None, err=0.0):
    t = [k * 0.1e-6 for k in range(351)]
    out = [0.9 + 4 * 0.01e6 * max(0.0, x - 4e-6) for x in t]
    m = list(out)
    for i, x in enumerate(t):
        if err_at is not None and abs(x - err_at) < 1e-9:
            m[i] += err
    return t, out, t, m


def test_ramp_error_known_answer():
    t, o, tm, om = ramp_pair(err_at=20e-6, err=6e-3)          # 6 mV of 1.2 V: 0.5 %
    e, tw = model.ramp_error_pct(t, o, tm, om, 4.0)
    assert e == pytest.approx(0.5, rel=1e-6)
    assert tw == pytest.approx(20e-6)


def test_ramp_error_picks_the_largest_in_both_orders():
    t, o, tm, om = ramp_pair()
    om = list(om)
    om[60] += 2e-3       # 6 us: +2 mV
    om[300] -= 5e-3      # 30 us: -5 mV
    e, tw = model.ramp_error_pct(t, o, tm, om, 4.0)
    assert e == pytest.approx(100 * 5e-3 / 1.2) and tw == pytest.approx(30e-6)
    om2 = list(o)
    om2[60] -= 5e-3      # now the earlier one is larger
    om2[300] += 2e-3
    e, tw = model.ramp_error_pct(t, o, tm, om2, 4.0)
    assert e == pytest.approx(100 * 5e-3 / 1.2) and tw == pytest.approx(6e-6)


def test_ramp_error_ignores_the_time_before_the_ramp():
    t, o, tm, om = ramp_pair(err_at=2e-6, err=0.1)
    e, _ = model.ramp_error_pct(t, o, tm, om, 4.0)
    assert e == pytest.approx(0.0, abs=1e-12)


def test_ramp_error_needs_the_whole_ramp():
    t, o, tm, om = ramp_pair()
    with pytest.raises(model.BenchError):
        model.ramp_error_pct(t, o, tm[:200], om[:200], 4.0)
