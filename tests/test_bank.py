"""Known answers for the bank harness (model/bank_tb.sv) and its reader (sweeps/bank.py)."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import bank  # noqa: E402
from channel import SweepError  # noqa: E402

# two columns, three reads at gain 4 and VOUT0 0.9 V: x (uV) = 100 200 / 0 300 / 300 200
LOG = """model: gain = 4
bank: nb=2 reads=3 row_noise_v=1.000000e-04 seed=1
bank col=0 code=33 sat=0 res_v=1.400000e-03 step_v=1.000000e-03 cmp_os_v=0.000000e+00
bank col=1 code=63 sat=1 res_v=4.100000e-02 step_v=1.010000e-03 cmp_os_v=1.000000e-04
bank read=1 row_v=1.000000e-05 vout= 0.9004000 0.9008000
bank read=2 row_v=-2.000000e-05 vout= 0.9000000 0.9012000
bank read=3 row_v=3.000000e-05 vout= 0.9012000 0.9008000
bank.fpn_uv = 70.711
bank.banding_uv = 57.735
bank.mean_uv = 183.333
"""


def test_known_answer():
    run = bank.parse_bank(LOG)
    assert (run["nb"], run["reads"]) == (2, 3)
    assert [c["code"] for c in run["cols"]] == [33, 63]
    assert [c["sat"] for c in run["cols"]] == [0, 1]
    assert run["cols"][1]["step_v"] == 1.01e-3
    assert run["rows"][1]["vout"] == [0.9, 0.9012]
    f = bank.figures(run, 4.0, 0.9)
    assert f["fpn_uv"] == pytest.approx(100 / math.sqrt(2), abs=1e-6)   # column means 133.3, 233.3
    assert f["banding_uv"] == pytest.approx(math.sqrt(10000 / 3), abs=1e-6)   # rows 150 150 250
    assert f["mean_uv"] == pytest.approx(550 / 3, abs=1e-6)
    assert f["farthest"][0] == 0                          # equal distances: the first column
    bank.agree(f, run["figures"])


@pytest.mark.parametrize("xs, k", [
    ([0.0, 5.0, 1.0], 1),     # above the mean, in the middle
    ([5.0, 0.0, 1.0], 0),     # the same values, other order
    ([1.0, 0.0, -6.0], 2),    # below the mean
    ([-6.0, 0.0, 1.0], 0),
])
def test_farthest_both_orders(xs, k):
    assert bank.farthest(xs)[0] == k


def test_figures_disagreeing_with_the_harness_fail():
    run = bank.parse_bank(LOG.replace("fpn_uv = 70.711", "fpn_uv = 71.711"))
    with pytest.raises(SweepError):
        bank.agree(bank.figures(run, 4.0, 0.9), run["figures"])


GARBLED = {
    "no header": lambda t: t.replace("bank: nb=2", "bank nb=2"),
    "column missing": lambda t: t.replace(
        "bank col=1 code=63 sat=1 res_v=4.100000e-02 step_v=1.010000e-03 cmp_os_v=1.000000e-04\n", ""),
    "read missing": lambda t: t.replace("bank read=3 row_v=3.000000e-05 vout= 0.9012000 0.9008000\n", ""),
    "read out of order": lambda t: t.replace("read=2", "read=4"),
    "output missing": lambda t: t.replace("vout= 0.9000000 0.9012000", "vout= 0.9000000"),
    "output not a number": lambda t: t.replace("0.9012000 0.9008000", "0.9012000 x"),
    "output nan": lambda t: t.replace("0.9012000 0.9008000", "0.9012000 nan"),
    "figure missing": lambda t: t.replace("bank.banding_uv = 57.735\n", ""),
    "figure twice": lambda t: t + "bank.mean_uv = 1.0\n",
    "figure garbled": lambda t: t.replace("mean_uv = 183.333", "mean_uv = 18,3"),
    "unknown bank line": lambda t: t + "bank something else\n",
    "empty": lambda t: "",
}


@pytest.mark.parametrize("label", sorted(GARBLED))
def test_garbled_log_fails(label):
    with pytest.raises(SweepError):
        bank.parse_bank(GARBLED[label](LOG))


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(SweepError):
        bank.run_bank({"gain": 4.0}, 2, vvp=str(tmp_path / "none.vvp"))


# ---- the harness itself: three identical, quiet columns and a row noise

@pytest.fixture(scope="module")
def bank3_vvp(tmp_path_factory):
    vvp = str(tmp_path_factory.mktemp("bank") / "bank3.vvp")
    srcs = ["rtl/col_seq.sv", "rtl/col_sar.sv", "rtl/col_bank.sv", "model/col_model.sv",
            "model/bank_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "bank_tb", "-Pbank_tb.NB=3", "-o", vvp]
                   + [os.path.join(ROOT, s) for s in srcs], check=True)
    return vvp


P = {"gain": 4.0, "res_v": 1.4e-3, "step_v": 1e-3, "half_v": 0.5e-3, "vout0_v": 0.9,
     "noise_v": 0.0}


def test_row_noise_is_banding_not_fixed_pattern(bank3_vvp):
    run = bank.run_bank(P, 12, vvp=bank3_vvp, row_noise_v=1e-3, seed=3)
    f = bank.figures(run, 4.0, 0.9)
    bank.agree(f, run["figures"])
    row_uv = bank.spread([r["row_v"] * 1e6 for r in run["rows"]])
    assert row_uv > 300                                   # the draws moved
    assert f["banding_uv"] == pytest.approx(row_uv, abs=0.2)   # all of it in the row means
    assert f["fpn_uv"] < 0.1                              # none of it between columns


def test_column_mismatch_is_fixed_pattern(bank3_vvp):
    quiet = bank.run_bank(P, 2, vvp=bank3_vvp, seed=3)
    drawn = bank.run_bank(P, 2, vvp=bank3_vvp, seed=3, res_sd_v=3e-3)
    assert bank.figures(quiet, 4.0, 0.9)["fpn_uv"] < 0.1
    assert len({c["code"] for c in quiet["cols"]}) == 1
    assert len({c["res_v"] for c in drawn["cols"]}) == 3     # each column its own draw
    # each column trimmed by its own code: within half a step of the half cell's level
    for c, r in zip(drawn["cols"], drawn["rows"][0]["vout"]):
        x = (r - 0.9) / 4.0
        assert -0.5e-3 - 1e-6 <= x <= 0.5e-3 + 1e-6
        assert x == pytest.approx(c["res_v"] - 1e-3 * (c["code"] - 32) - 0.5e-3, abs=1e-6)


def test_trim_step_spread_scales_step_and_half_cell(bank3_vvp):
    run = bank.run_bank(P, 2, vvp=bank3_vvp, seed=3, res_sd_v=3e-3, step_sd=0.05)
    steps = [c["step_v"] for c in run["cols"]]
    assert len(set(steps)) == 3 and all(abs(s - 1e-3) < 0.25e-3 for s in steps)
    for c, r in zip(run["cols"], run["rows"][1]["vout"]):
        x = (r - 0.9) / 4.0                               # half cell: half this column's step
        assert x == pytest.approx(c["res_v"] - c["step_v"] * (c["code"] - 31.5), abs=1e-6)
