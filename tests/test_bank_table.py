"""Known answers for tools/bank_table.py: the bank record's tables."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bank_table  # noqa: E402


def run(tmp_path, name, figures):
    d = tmp_path / "spec" / "bank" / name
    d.mkdir(parents=True)
    (d / "run.log").write_text("raw t_done 2e-05\nrep_swing_mv = 280\n")
    (d / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return tmp_path


def test_corner_table_known_answer(tmp_path):
    run(tmp_path, "ss_hot", {"crosstalk_mv": 0.02, "gain_far": 3.99})
    run(tmp_path, "tt", {"crosstalk_mv": -0.01, "gain_far": 3.991})
    t = bank_table.corner_table(tmp_path)
    assert "| figure | tt | ss_hot |" in t               # corners in the locked order
    assert "| crosstalk_mv | -0.01 | 0.02 |" in t
    assert "| kick_mv | - | - |" in t


@pytest.mark.parametrize("a,b", [(-0.6, 0.4), (0.4, -0.6)])
def test_sample_worst_in_both_orders(tmp_path, a, b):
    run(tmp_path, "ff_hot_sample_1", {"offset_max_mv": a})
    run(tmp_path, "ff_hot_sample_2", {"offset_max_mv": b})
    t = bank_table.sample_table(tmp_path)
    assert "| offset_max_mv | -0.6 | 0.4 | -0.6 |" in t


def test_garbled_figure_fails(tmp_path):
    run(tmp_path, "tt", {"gain_far": "3.9x"})
    with pytest.raises(bank_table.TableError, match="not a number"):
        bank_table.corner_table(tmp_path)


def test_run_without_figures_fails(tmp_path, capsys):
    d = tmp_path / "spec" / "bank" / "tt"
    d.mkdir(parents=True)
    (d / "post.log").write_text("bank_post: ERROR no sample 'cal_sat 0'\n")
    assert bank_table.main(["x", str(tmp_path)]) == 1
    assert bank_table.main(["x", str(tmp_path / "none")]) == 1


def test_run_without_post_fails(tmp_path):
    run(tmp_path, "tt", {"gain_far": 3.99})
    d = tmp_path / "spec" / "bank" / "ss_hot"
    d.mkdir(parents=True)
    (d / "run.log").write_text("ngspice had not finished\n")
    with pytest.raises(bank_table.TableError, match="no post.log"):
        bank_table.corner_table(tmp_path)
