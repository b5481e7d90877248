"""benches/rig/bank_rig.py: the committed rig is the generator's output; its checks."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rig"))
import bank_rig  # noqa: E402


def test_committed_rig_is_the_generators_output():
    assert (ROOT / "benches" / "rig" / "bank_rig.spi").read_text() == bank_rig.netlist()
    assert bank_rig.main(["--check"]) == 0


def test_known_segments():
    text = bank_rig.netlist()
    # VDDA: shared tap at -1, column 0 at 0, column 1 at 21, the stand-in at 31.5
    assert "rb_vdda_c0 vdda_s vdda_c0 0.054\n" in text
    assert "rb_vdda_c1 vdda_c0 vdda_c1 1.134\n" in text
    assert "rb_vdda_g1 vdda_c1 vdda_g1 0.567\n" in text
    assert "standin n=60" in text
    # a switch line's wire: half of each neighbouring segment at column 3 (21 pitches on its left)
    assert "xw_s1_c3 s1_c3 vss_c3 cparasitic c=1.26e-13" in text


def test_column_count_must_be_64():
    with pytest.raises(ValueError, match="not 64"):
        bank_rig.taps(bank_rig.REAL, [(31.5, 59)])


def test_two_taps_at_one_position_fail():
    with pytest.raises(ValueError, match="two taps"):
        bank_rig.taps([0, 21, 42, 63], [(21, 60)])


def test_check_fails_on_a_stale_file(tmp_path):
    stale = tmp_path / "bank_rig.spi"
    stale.write_text(bank_rig.netlist().replace("0.054", "0.05"))
    assert bank_rig.main(["--out", str(stale), "--check"]) == 1
    assert bank_rig.main(["--out", str(tmp_path / "none.spi"), "--check"]) == 1
