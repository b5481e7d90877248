"""Known answers for benches/bank_post.py: the bank bench's figures from its raw samples."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bank_post  # noqa: E402


def samples():
    """A run log's raw lines with known values, {key tuple: text}."""
    s = {("tclk",): "1e-07", ("t_up",): "1.1e-06", ("t_rel",): "1.1125e-05",
         ("t_done",): "2.2255e-05", ("i_vdda",): "-0.0064", ("vddd",): "1.2"}
    for k, v in enumerate(("0", "1.2", "0", "0")):
        s[("cal_sat", str(k))] = v
    for b, t in zip(bank_post.BRANCHES, (1.5e-6, 2.0e-6, 2.5e-6, 3.1e-6, 1.2e-6)):
        s[("t90", b)] = repr(t)
        s[("i_end", b)] = "1e-4"
    for j in range(1, 7):
        s[("t_lat", str(j))] = repr(1.5e-5 + j * 1e-6)
        s[("vdda_max", str(j))] = "3.3"
        s[("vdda_min", str(j))] = repr(3.3 - 0.001 * j)
        s[("vss_max", str(j))] = repr(0.0005 * j)
        s[("vss_min", str(j))] = "0"
        for k in range(4):
            s[("col_dec", str(j), str(k))] = repr(1.5 + (j - 1) * 1e-5 * (k - 1))
            s[("kick", str(j), str(k))] = repr(1e-5 * j + 1e-6 * k)
            s[("vkick", str(j), str(k))] = repr(1e-6 * j + 1e-7 * (3 - k))
    for f in "abcd":
        s[("t_valid", f)] = "3e-05"
        s[("t_s1", f)] = "2.8e-05"
        s[("s1_t90", f)] = "2.8e-05"
        s[("s1_t10", f)] = "2.8002e-05" if f == "b" else "2.8001e-05"
        s[("s1_near", f)] = "2.8e-05"
        s[("s1_far", f)] = "2.80005e-05" if f == "d" else "2.80002e-05"
        for k in range(4):
            s[("vout0", f, str(k))] = "0.9"
            s[("colr", f, str(k))] = "1.5"
            s[("cols", f, str(k))] = "1.5"
            s[("out", f, str(k))] = "0.9"
    # dark frame: offsets +0.2, -0.4, +0.1, +0.3 mV input-referred
    for k, mv in enumerate((0.2, -0.4, 0.1, 0.3)):
        s[("out", "a", str(k))] = repr(0.9 + 4 * mv * 1e-3)
    # light frame: far column swings 280 mV with gain 3.99; dark column moves 0.05 mV
    s[("cols", "c", "3")] = repr(1.5 - 0.28)
    s[("out", "c", "3")] = repr(0.9 + 3.99 * 0.28)
    s[("cols", "c", "0")] = repr(1.5 - 0.28)
    s[("out", "c", "2")] = repr(0.9 + 4 * 0.05e-3)
    return s


def log(s):
    return "\n".join(["noise before", "rep_swing_mv = 280"] +
                     ["raw " + " ".join(k) + " " + v for k, v in s.items()]) + "\n"


def figures(s):
    return bank_post.figures(bank_post.read_raw(log(s)))


def test_known_answer():
    f = figures(samples())
    assert f["cal_cycles_max"] == pytest.approx(111.3)
    assert f["offset_max_mv"] == pytest.approx(-0.4)
    assert f["crosstalk_mv"] == pytest.approx(0.05)
    assert f["startup_us"] == pytest.approx(2.0)             # 3.1 us less the ramp's 1.1 us
    assert f["drift_mv"] == pytest.approx(0.1)              # column 3: +2e-5 V a decision, 5 steps
    assert f["gain_far"] == pytest.approx(3.99)
    assert f["idd_ua_per_column"] == pytest.approx(100.0)   # 6.4 mA over 64 columns
    assert f["kick_mv"] == pytest.approx(0.063)             # decision 6, column 3
    assert f["vout0_kick_mv"] == pytest.approx(0.0063)      # decision 6, column 0
    assert f["vdda_pp_mv"] == pytest.approx(6.0)
    assert f["vss_pp_mv"] == pytest.approx(3.0)
    assert f["swing_far_mv"] == pytest.approx(280.0)
    assert f["cal_sat_columns"] == 1
    assert f["s1_edge_ns"] == pytest.approx(2.0)
    assert f["s1_skew_ns"] == pytest.approx(0.5)


@pytest.mark.parametrize("near,far,worst", [(-0.9, 0.5, -0.9), (0.5, -0.9, -0.9),
                                            (1.2, -0.3, 1.2), (-0.3, 1.2, 1.2)])
def test_offset_worst_of_near_and_far_in_both_orders(near, far, worst):
    s = samples()
    s[("out", "a", "0")] = repr(0.9 + 4 * near * 1e-3)
    s[("out", "a", "3")] = repr(0.9 + 4 * far * 1e-3)
    s[("out", "a", "1")] = s[("out", "a", "2")] = "0.9"
    assert figures(s)["offset_max_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("d0,d3,worst", [(0.08, -0.02, 0.08), (-0.02, 0.08, 0.08),
                                         (-0.07, 0.03, -0.07), (0.03, -0.07, -0.07)])
def test_drift_worst_in_both_orders(d0, d3, worst):
    s = samples()
    for k in range(4):
        s[("col_dec", "1", str(k))] = "1.5"
        s[("col_dec", "6", str(k))] = "1.5"
    s[("col_dec", "6", "0")] = repr(1.5 + d0 * 1e-3)
    s[("col_dec", "6", "3")] = repr(1.5 + d3 * 1e-3)
    assert figures(s)["drift_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("first,last", [(2e-4, 1e-5), (1e-5, 2e-4)])
def test_kick_largest_in_both_orders(first, last):
    s = samples()
    s[("kick", "1", "0")] = repr(first)
    s[("kick", "6", "3")] = repr(last)
    assert figures(s)["kick_mv"] == pytest.approx(0.2)


def test_startup_latest_branch_in_both_orders():
    s = samples()
    s[("t90", "vm_s")] = "9.1e-06"
    assert figures(s)["startup_us"] == pytest.approx(8.0)
    s[("t90", "vm_s")] = "1e-06"
    s[("t90", "vm_c3")] = "9.1e-06"
    assert figures(s)["startup_us"] == pytest.approx(8.0)


def test_missing_sample_fails():
    s = samples()
    del s[("out", "c", "2")]
    with pytest.raises(bank_post.PostError, match="no sample"):
        figures(s)


def test_failed_measure_fails():
    s = samples()
    s[("t_done",)] = "9.99e99"
    with pytest.raises(bank_post.PostError, match="failed"):
        figures(s)


def test_garbled_value_fails():
    s = samples()
    s[("kick", "3", "1")] = "1.2e-5x"
    with pytest.raises(bank_post.PostError, match="not a number"):
        figures(s)


def test_repeated_sample_fails():
    text = log(samples()) + "raw t_done 2.3e-05\n"
    with pytest.raises(bank_post.PostError, match="twice"):
        bank_post.figures(bank_post.read_raw(text))


def test_no_light_swing_fails():
    s = samples()
    s[("cols", "c", "3")] = "1.5"
    with pytest.raises(bank_post.PostError, match="no gain"):
        figures(s)


def test_main_exit_codes(tmp_path, capsys):
    good = tmp_path / "run.log"
    good.write_text(log(samples()))
    assert bank_post.main(["x", str(good)]) == 0
    assert "crosstalk_mv = 0.05" in capsys.readouterr().out
    bad = tmp_path / "bad.log"
    bad.write_text("raw\n")
    assert bank_post.main(["x", str(bad)]) == 1
    assert bank_post.main(["x", str(tmp_path / "none.log")]) == 1


def test_crosstalk_reads_frames_c_and_d_not_b():
    s = samples()
    s[("out", "b", "2")] = repr(0.9 + 4 * 2e-3)        # the pixel's history moves frame b only
    assert figures(s)["crosstalk_mv"] == pytest.approx(0.05)
    s[("out", "d", "2")] = repr(0.9 + 4 * 0.08e-3)
    assert figures(s)["crosstalk_mv"] == pytest.approx(-0.03)
