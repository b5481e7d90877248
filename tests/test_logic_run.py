"""Tests of tests/logic/run.py: reading the benches' counts and the plusarg file."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("logic_run", os.path.join(HERE, "logic", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

LOG = """logic check cal_pos_code: PASS (code 37, expected 37 +-1 from r 5.50 mV)
logic check frame_dark_out: FAIL (OUT 0.90081 V at VALID, expected 0.90381 +-1.0 mV)
logic.checks = 56
logic.failures = 3
"""


def test_known_answer():
    assert run.read_count(LOG, "logic.failures") == 3
    assert run.read_count(LOG, "logic.checks") == 56


def test_zero_is_read_as_zero():
    assert run.read_count("logic.reset_unknown = 0\n", "logic.reset_unknown") == 0


def test_other_count_not_taken():
    # a count of another name must not stand in for the one asked for
    with pytest.raises(ValueError):
        run.read_count("logic.reset_edges = 800\n", "logic.reset_unknown")


def test_missing_line_fails():
    with pytest.raises(ValueError):
        run.read_count(LOG.replace("logic.failures = 3\n", ""), "logic.failures")


@pytest.mark.parametrize("value", ["", "abc", "-1", "2.5", "3 4", "nan"])
def test_garbled_count_fails(value):
    with pytest.raises(ValueError):
        run.read_count(f"logic.failures = {value}\n", "logic.failures")


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        run.read_count("logic.failures = 0\nlogic.failures = 2\n", "logic.failures")


def test_args_file(tmp_path):
    p = tmp_path / "a.args"
    p.write_text("# comment\n+gain=3.992   # CDS gain\n\n+seed=1\n")
    assert run.read_args(str(p)) == ["+gain=3.992", "+seed=1"]


def test_args_file_garbled_fails(tmp_path):
    p = tmp_path / "a.args"
    p.write_text("+gain=3.992\ngain 3.992\n")
    with pytest.raises(ValueError):
        run.read_args(str(p))


def test_committed_args_file_reads():
    args = run.read_args(run.ARGS)
    assert "+gain=3.992" in args and len(args) >= 10


def _bench(tmp_path, monkeypatch, body):
    """A one-file Icarus bench in place of the logic bench."""
    src = tmp_path / "t.sv"
    src.write_text("module t; initial begin " + body + " end endmodule\n")
    monkeypatch.setitem(run.BENCHES, "logic", ("t", [str(src)], None, ["logic.failures"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return run.main(["run.py", "logic"])


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    assert _bench(tmp_path, monkeypatch, '$display("logic.failures = 2");') == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 2"


def test_main_missing_count_fails(tmp_path, monkeypatch):
    assert _bench(tmp_path, monkeypatch, '$display("logic.checks = 5");') == 1


def test_main_garbled_count_fails(tmp_path, monkeypatch):
    assert _bench(tmp_path, monkeypatch, '$display("logic.failures = x");') == 1


def test_main_compile_error_fails(tmp_path, monkeypatch):
    assert _bench(tmp_path, monkeypatch, "this is not verilog;") == 1


def test_main_run_error_fails(tmp_path, monkeypatch):
    assert _bench(tmp_path, monkeypatch, '$display("logic.failures = 0"); $fatal(1);') == 1
