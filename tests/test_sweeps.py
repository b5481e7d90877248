"""Known answers for the model sweeps' readings and statistics (sweeps/: ptc, fpn, channel)."""
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import channel  # noqa: E402
import fpn  # noqa: E402
import ptc  # noqa: E402

ARGS = "// header\n+gain=3.99\n+res_v=2.8e-4\n+step_v=9.86e-4\n+half_v=4.97e-4\n" \
       "+noise_v=3.79e-4\n+tau_s=5.8e-8\n+cg_vpc=1.7e14\n"


def test_args_known_answer(tmp_path):
    f = tmp_path / "model.args"
    f.write_text(ARGS)
    p = channel.read_args(f)
    assert p["gain"] == 3.99 and p["step_v"] == 9.86e-4


def test_args_missing_file_and_key_and_garble_fail(tmp_path):
    with pytest.raises(channel.SweepError):
        channel.read_args(tmp_path / "none.args")
    f = tmp_path / "a.args"
    f.write_text(ARGS.replace("+gain=3.99\n", ""))
    with pytest.raises(channel.SweepError):
        channel.read_args(f)
    f.write_text(ARGS + "gain 4\n")
    with pytest.raises(channel.SweepError):
        channel.read_args(f)
    f.write_text(ARGS.replace("3.99", "3.9.9"))
    with pytest.raises(channel.SweepError):
        channel.read_args(f)


LOG = """model: gain = 3.99
model cal: code=33 sat=0 t_us=12.225
model frame=1 dark=0 vout=2.035690 vcol=1.516227 t_us=17.950 settle_us=1.004
model frame=2 dark=1 vout=0.899100 vcol=1.800400 t_us=21.850
"""


def test_frames_known_answer():
    cal, fr = channel.parse_frames(LOG, 2)
    assert cal == (33, 0)
    assert fr == [(0, 2.035690, 1.516227), (1, 0.8991, 1.8004)]


def test_frames_missing_or_garbled_fail():
    with pytest.raises(channel.SweepError):
        channel.parse_frames(LOG, 3)                                   # one missing
    with pytest.raises(channel.SweepError):
        channel.parse_frames(LOG.replace("model cal", "cal"), 2)       # no calibration
    with pytest.raises(channel.SweepError):
        channel.parse_frames(LOG.replace("vout=0.899100", "vout=x"), 2)
    with pytest.raises(channel.SweepError):
        channel.parse_frames(LOG.replace("frame=2", "frame=3"), 2)     # out of order


def synthetic_levels(k=100e-6, read=1.5e-3, n=4000, seed=3):
    """Frames whose light level is k x Poisson electrons plus Gaussian read noise."""
    rng = random.Random(seed)
    levels = []
    for e in (0, 100, 300, 1000, 3000, 10000):
        light = [0.9 + k * (e + math.sqrt(e) * rng.gauss(0, 1)) + rng.gauss(0, read) for _ in range(n)]
        dark = [0.9 + rng.gauss(0, read) for _ in range(n)]
        levels.append((1e-12 * e, light, dark))
    return levels


def test_ptc_recovers_conversion_gain_and_read_noise():
    rows, k, dvar, _ = ptc.ptc(synthetic_levels())
    assert k == pytest.approx(100e-6, rel=0.05)
    assert math.sqrt(dvar) == pytest.approx(1.5e-3, rel=0.03)
    assert rows[-1][1] == pytest.approx(100e-6 * 10000, rel=0.01)


def test_ptc_catches_a_factor_of_two():
    _, k, _, _ = ptc.ptc(synthetic_levels(k=200e-6))
    assert k == pytest.approx(200e-6, rel=0.05)


def test_ptc_needs_a_dark_first_level():
    lv = synthetic_levels()
    with pytest.raises(channel.SweepError):
        ptc.ptc(lv[1:])


def test_fit_line_known_answer():
    a, b = ptc.fit_line([0, 1, 2, 3], [1, 3, 5, 7])
    assert a == pytest.approx(2) and b == pytest.approx(1)


def test_fpn_sigma_takes_the_temporal_share_out():
    levels = [x * 0.5 for x in (-2, -1, 0, 1, 2)]          # sigma of the raw = 0.5*sqrt(2.5)
    m, s, raw = fpn.fpn_sigma(levels, 0.1)
    assert raw == pytest.approx(0.5 * math.sqrt(2.5))
    assert s == pytest.approx(math.sqrt(0.625 - 0.1))
    with pytest.raises(channel.SweepError):
        fpn.fpn_sigma(levels, 1.0)


def test_offset_runs_known_answer_and_missing(tmp_path):
    for i, (u, t) in enumerate([(2.0, -0.4), (1.0, 0.2)]):
        d = tmp_path / f"ff_cold_sample_{i + 1}"
        d.mkdir()
        (d / "run.log").write_text(f"untrimmed_mv = {u:.6e}\ntrimmed_mv = {t:.6e}\n")
    d = tmp_path / "ff_cold_sample_3"
    d.mkdir()
    (d / "run.log").write_text("Error: timestep too small\n")
    unt, trm, missing = fpn.read_offset_runs(str(tmp_path / "ff_cold_sample_*" / "run.log"))
    assert unt == [2.0, 1.0] and trm == [-0.4, 0.2] and len(missing) == 1
    with pytest.raises(channel.SweepError):
        fpn.read_offset_runs(str(tmp_path / "nothing_*" / "run.log"))


def test_offset_runs_garbled_fails(tmp_path):
    for i in range(2):
        d = tmp_path / f"s{i}"
        d.mkdir()
        (d / "run.log").write_text("untrimmed_mv = 1.0\ntrimmed_mv = 0.x\n")
    with pytest.raises(channel.SweepError):
        fpn.read_offset_runs(str(tmp_path / "s*" / "run.log"))


def test_ptc_takes_the_no_light_drop_out():
    lv = [(i, [x + 0.05 for x in light], dark) for i, light, dark in synthetic_levels()]
    rows, k, _, _ = ptc.ptc(lv)
    assert rows[-1][1] == pytest.approx(100e-6 * 10000, rel=0.01)
    assert k == pytest.approx(100e-6, rel=0.05)


import pixel_check  # noqa: E402


def test_pixel_check_reads_the_column_run(tmp_path):
    d = tmp_path / "tt_iph_150p_tclk_125n"
    d.mkdir()
    (d / "run.log").write_text("swing_mv = 1.1897e+02\ngain = 3.9922\ncal_cycles = 111.21\n")
    t = pixel_check.transistor_swing(str(tmp_path), "150p", "125n")
    assert t == {"swing_mv": 118.97, "gain": 3.9922, "cal_cycles": 111.21}
    assert pixel_check.value("150p") == pytest.approx(1.5e-10)
    assert pixel_check.value("125n") == pytest.approx(1.25e-7)


def test_pixel_check_missing_or_garbled_fails(tmp_path):
    with pytest.raises(channel.SweepError):
        pixel_check.transistor_swing(str(tmp_path), "150p", "125n")
    d = tmp_path / "tt_iph_150p_tclk_125n"
    d.mkdir()
    (d / "run.log").write_text("swing_mv = 1.1x\ngain = 3.9922\ncal_cycles = 111.21\n")
    with pytest.raises(channel.SweepError):
        pixel_check.transistor_swing(str(tmp_path), "150p", "125n")
    (d / "run.log").write_text("gain = 3.9922\ncal_cycles = 111.21\n")
    with pytest.raises(channel.SweepError):
        pixel_check.transistor_swing(str(tmp_path), "150p", "125n")
    with pytest.raises(channel.SweepError):
        pixel_check.value("150")
