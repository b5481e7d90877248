"""Known answers for tools/datasheet.py: values per row and corner, limits and sources."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CSV = """row,where,value,unit,netlist
noise,tt,379.12,uV rms,schematic
noise,ss_hot,430.42,uV rms,schematic
offset_trimmed,tt sample 1,-0.05,mV,schematic
offset_trimmed,tt sample 2,0.98,mV,schematic
calibration_sign,tt resid=-0.012,0.0102,mV,schematic
calibration_sign,tt resid=0.012,0.7659,mV,schematic
comparator_offset_sigma,"tt, sigma of 12 samples",0.80074,mV,schematic
"""


def test_values_by_row_and_corner(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(CSV)
    v = datasheet.read_values(f)
    assert v["noise"] == {"tt": [379.12], "ss_hot": [430.42]}
    assert v["offset_trimmed"]["tt"] == [-0.05, 0.98]
    assert v["calibration_sign"]["tt"] == [0.0102, 0.7659]
    assert v["comparator_offset_sigma"] == {"tt": [0.80074]}
    assert datasheet.cell(v["offset_trimmed"]["tt"]) == "-0.0500..0.9800"


def test_values_missing_and_garbled_fail(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(tmp_path / "none.csv")
    f = tmp_path / "values.csv"
    f.write_text(CSV.replace("379.12", "3x9"))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(f)
    f.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(f)


def test_limits_in_words():
    assert datasheet.limit({"min": -2, "max": 2}) == ">= -2.000, <= 2.000"
    assert datasheet.limit({"max": 1, "statistic": "sigma"}) == "<= 1.000 (sigma)"
    assert datasheet.limit({"stretch": True}) == "reported"


def test_source_follows_the_deck(tmp_path):
    core = tmp_path / "a.sp"
    core.write_text("t\n.include rig.spi\n")
    (tmp_path / "rig.spi").write_text("XO a b c cds_ota\n")
    plain = tmp_path / "b.sp"
    plain.write_text("t\nXP a b pixel\n")
    row = {"figure": "x.y"}
    assert datasheet.source(row, {"deck": str(core)}, "colreadout") == "transistors, core extracted"
    assert datasheet.source(row, {"deck": str(plain)}, "colreadout") == "transistors, schematic"
    assert datasheet.source({"figure": "model.ramp_error_pct"}, None, "colreadout").startswith("model against")
    assert datasheet.source({"figure": "model.noise_ratio"}, None, "colreadout") == "model"
    assert datasheet.source(row, {"deck": str(plain)}, "core") == "extracted layout (core alone)"
