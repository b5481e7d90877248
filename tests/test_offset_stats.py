"""Known answers for benches/offset_stats.py: yield, mean, sigma and worst of a mismatch run."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset_stats  # noqa: E402


def run_folder(tmp_path, values, corner="ff_cold"):
    """One run log a sample; None writes a log with no figure, a string writes it as printed."""
    for k, v in enumerate(values, start=1):
        d = tmp_path / "spec" / "offset" / f"{corner}_sample_{k}"
        d.mkdir(parents=True)
        text = "untrimmed_mv = 1.5\n"
        if isinstance(v, str):
            text += f"trimmed_mv = {v}\n"
        elif v is not None:
            text += f"trimmed_mv = {v}\n"
        (d / "run.log").write_text(text)
    return tmp_path


def test_known_answer(tmp_path, capsys):
    run = run_folder(tmp_path, [1.0, -1.0, 3.0, 0.0])
    assert offset_stats.main([str(run), "--limit", "2"]) == 0
    out = capsys.readouterr().out
    assert "yield_pct = 75.0" in out
    assert "mean_mv = 0.7500" in out
    # sigma (n-1) of 1, -1, 3, 0: mean 0.75, squares 0.0625 3.0625 5.0625 0.5625 -> 8.75/3
    assert f"sigma_mv = {(8.75 / 3) ** 0.5:.4f}" in out
    assert "worst_mv = 3.0000   (sample 3)" in out


@pytest.mark.parametrize("values,worst,sample", [([-2.5, 2.4], -2.5, 1), ([2.4, -2.5], -2.5, 2),
                                                  ([0.1, -0.3], -0.3, 2), ([-0.3, 0.1], -0.3, 1)])
def test_worst_is_farthest_from_zero_in_either_order(tmp_path, values, worst, sample):
    s = offset_stats.stats(dict(enumerate(values, start=1)), 2.0)
    assert s["worst"] == (sample, worst)


def test_limit_is_two_sided_and_a_factor_of_two_shows(tmp_path):
    s = offset_stats.stats({1: 1.9, 2: -1.9, 3: 2.1, 4: -2.1}, 2.0)
    assert s["yield_pct"] == 50.0
    s = offset_stats.stats({1: 1.9, 2: -1.9, 3: 2.1, 4: -2.1}, 4.0)
    assert s["yield_pct"] == 100.0


def test_missing_figure_counts_as_failure(tmp_path, capsys):
    run = run_folder(tmp_path, [0.5, None, -0.5])
    assert offset_stats.main([str(run)]) == 1
    out = capsys.readouterr().out
    assert "sample 2: no value (failure)" in out
    assert "yield_pct = 66.7" in out


def test_garbled_figure_fails(tmp_path):
    run = run_folder(tmp_path, [0.5, "nan", "1.2.3"])
    assert offset_stats.main([str(run)]) == 1


def test_no_run_fails(tmp_path):
    assert offset_stats.main([str(tmp_path / "absent")]) == 1
