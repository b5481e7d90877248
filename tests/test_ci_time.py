"""Known answers for tools/ci_time.py: seconds per bench from run folders."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ci_time  # noqa: E402


def folder(root, rel, start, end, log=True):
    d = root / rel
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* run\n")
    os.utime(d / "run.sp", (start, start))
    if log:
        (d / "run.log").write_text("done\n")
        os.utime(d / "run.log", (end, end))
    return d


def test_sums_per_bench_and_in_all(tmp_path, capsys):
    folder(tmp_path, "colreadout/spec/offset/tt_sample_1", 1000, 1100)
    folder(tmp_path, "colreadout/spec/offset/tt_sample_2", 1000, 1050)
    folder(tmp_path, "colreadout/spec/ota/tt", 2000, 2002)
    assert ci_time.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| colreadout | spec | offset | 2 | 150 |" in out
    assert "| colreadout | spec | ota | 1 | 2 |" in out
    assert "| all | | | 3 | 152 |" in out
    # largest first, whichever order the folders were made in
    assert out.index("offset") < out.index("| ota")


def test_largest_first_in_the_other_order(tmp_path, capsys):
    folder(tmp_path, "colreadout/spec/ota/tt", 2000, 2300)
    folder(tmp_path, "colreadout/spec/offset/tt", 1000, 1100)
    assert ci_time.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.index("| ota") < out.index("offset")


def test_run_without_log_fails(tmp_path):
    folder(tmp_path, "colreadout/spec/ota/tt", 2000, 2002, log=False)
    assert ci_time.main([str(tmp_path)]) == 1


def test_end_before_start_fails(tmp_path):
    folder(tmp_path, "colreadout/spec/ota/tt", 2000, 1000)
    assert ci_time.main([str(tmp_path)]) == 1


def test_no_runs_fail(tmp_path):
    assert ci_time.main([str(tmp_path / "absent")]) == 1
    assert ci_time.main([str(tmp_path)]) == 1


def test_fault_reruns_count_under_the_fault(tmp_path, capsys):
    fault = tmp_path / "colreadout" / "faults" / "startup_slip"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff's own log\n")
    folder(tmp_path, "colreadout/faults/startup_slip/run/spec/startup/tt", 100, 130)
    folder(tmp_path, "colreadout/faults/startup_slip/run/spec/startup/ss_hot", 100, 110)
    folder(tmp_path, "colreadout/spec/startup/tt", 100, 105)
    assert ci_time.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| colreadout | faults | startup_slip | 2 | 40 |" in out
    assert "| colreadout | spec | startup | 1 | 5 |" in out
    assert "| all | | | 3 | 45 |" in out


def command_folder(root, rel, start, end, log=True):
    d = root / rel
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("python3 benches/model.py\n")
    os.utime(d / "command.log.cmd", (start, start))
    if log:
        (d / "command.log").write_text("gain = 3.99\n")
        os.utime(d / "command.log", (end, end))
    return d


def test_command_benches_count(tmp_path, capsys):
    command_folder(tmp_path, "colreadout/spec/model/tt", 1000, 1035)
    command_folder(tmp_path, "colreadout/spec/flow/tt", 1000, 1120)
    folder(tmp_path, "colreadout/spec/ota/tt", 2000, 2002)
    assert ci_time.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| colreadout | spec | model | 1 | 35 |" in out
    assert "| colreadout | spec | flow | 1 | 120 |" in out
    assert "| all | | | 3 | 157 |" in out


def test_command_bench_without_log_fails(tmp_path):
    command_folder(tmp_path, "colreadout/spec/model/tt", 1000, 1035, log=False)
    assert ci_time.main([str(tmp_path)]) == 1
