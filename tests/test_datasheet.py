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


def test_put_between_markers_and_missing_markers():
    text = "a\n<!-- x -->\nold\n<!-- /x -->\nb\n"
    assert datasheet.put(text, ("<!-- x -->", "<!-- /x -->"), "new") == \
        "a\n<!-- x -->\nnew\n<!-- /x -->\nb\n"
    with pytest.raises(datasheet.SheetError):
        datasheet.put("no markers", ("<!-- x -->", "<!-- /x -->"), "new")


def model_logs(tmp_path, drop=None, garble=None):
    for c in datasheet.CORNERS:
        d = tmp_path / "signoff" / "colreadout" / "spec" / "model" / c
        d.mkdir(parents=True)
        lines = []
        for i, (name, _) in enumerate(datasheet.MODEL_FIGURES):
            if name == drop and c == "ss_cold":
                continue
            v = "x.y" if (name == garble and c == "ff_cold") else f"{i + 1}.5"
            lines.append(f"{name} = {v}")
        (d / "command.log").write_text("model parameters\n" + "\n".join(lines) + "\n")


def test_model_table_known_answer(tmp_path):
    model_logs(tmp_path)
    t = datasheet.model_table(str(tmp_path), "run")
    assert "| gain | V/V | 1.500 | 1.500 | 1.500 | 1.500 |" in t


def test_model_table_missing_or_garbled_fails(tmp_path):
    model_logs(tmp_path / "a", drop="tau_ns")
    with pytest.raises(datasheet.SheetError):
        datasheet.model_table(str(tmp_path / "a"), "run")
    model_logs(tmp_path / "b", garble="gain")
    with pytest.raises(datasheet.SheetError):
        datasheet.model_table(str(tmp_path / "b"), "run")
    with pytest.raises(datasheet.SheetError):
        datasheet.model_table(str(tmp_path / "none"), "run")
