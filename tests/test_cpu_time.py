import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from cpu_time import LogError, cpu_seconds, main, run_seconds, totals  # noqa: E402

BANNER = "Circuit: * run at tt, 1.8 v, 27 c\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def write_log(path, *elapsed, banner=True):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [BANNER if banner else "figures only\n"]
    lines += [f"Total elapsed time (seconds) = {value} \nTotal analysis time (seconds) = 1.0\n" for value in elapsed]
    path.write_text("".join(lines))
    return path


def test_runs_add_up_by_bench(tmp_path):
    run = tmp_path / "vitra"
    write_log(run / "spec" / "convert" / "tt" / "run.log", "120.500")
    write_log(run / "spec" / "offset" / "tt_sample_1" / "run.log", "60.000")
    write_log(run / "spec" / "offset" / "tt_sample_2" / "run.log", "30.250")
    write_log(run / "spec" / "model" / "tt" / "convert" / "convert.log", "45.000")
    benches, total = totals([run])
    assert benches == {"vitra/spec/convert": (1, 120.5), "vitra/spec/offset": (2, 90.25), "vitra/spec/model": (1, 45.0)}
    assert total == pytest.approx(255.75)


def test_the_last_elapsed_line_of_a_run_counts(tmp_path):
    log = write_log(tmp_path / "drift.log", "10.000", "30.000")
    assert run_seconds(log) == 30.0
    log = write_log(tmp_path / "reverse.log", "30.000", "10.000")
    assert run_seconds(log) == 10.0


def test_logs_of_other_tools_are_left_out(tmp_path):
    write_log(tmp_path / "spec" / "sign" / "tt" / "run.log", "12.000")
    write_log(tmp_path / "spec" / "sign" / "tt" / "post.log", banner=False)
    (tmp_path / "cells" / "camp").mkdir(parents=True)
    (tmp_path / "cells" / "camp" / "extract.log").write_text("Magic 8.3 revision\n")
    benches, total = totals([tmp_path])
    assert total == 12.0 and list(benches.values()) == [(1, 12.0)]


def test_missing_or_garbled_time_fails(tmp_path):
    unfinished = write_log(tmp_path / "spec" / "linearity" / "tt" / "run.log")
    with pytest.raises(LogError, match="no elapsed-time line"):
        totals([tmp_path])
    unfinished.write_text(BANNER + "Total elapsed time (seconds) = 1.2.3\n")
    with pytest.raises(LogError, match="unreadable"):
        run_seconds(unfinished)
    with pytest.raises(LogError, match="no such log"):
        run_seconds(tmp_path / "absent.log")


def test_a_folder_without_simulations_fails(tmp_path, capsys):
    with pytest.raises(LogError, match="no such folder"):
        totals([tmp_path / "absent"])
    (tmp_path / "empty").mkdir()
    assert main([str(tmp_path / "empty")]) == 1
    assert "no ngspice log" in capsys.readouterr().err


def test_printed_total_is_in_minutes(tmp_path, capsys):
    write_log(tmp_path / "spec" / "convert" / "tt" / "run.log", "90.000")
    write_log(tmp_path / "spec" / "convert" / "ss_cold" / "run.log", "30.000")
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "simulation_runs = 2" in out and "simulation_minutes = 2.00" in out


def test_cpu_time_of_the_check_from_gnu_time(tmp_path, capsys):
    report = tmp_path / "time.txt"
    report.write_text("Command exited with non-zero status 1\n3000.50 59.50 900.00\n")
    assert cpu_seconds(report) == (3060.0, 900.0)
    write_log(tmp_path / "run" / "spec" / "power" / "tt" / "run.log", "42.000")
    assert main([str(tmp_path / "run"), "--time", str(report)]) == 0
    out = capsys.readouterr().out
    assert "signoff_cpu_minutes = 51.00" in out and "signoff_wall_minutes = 15.00" in out


def test_missing_or_garbled_time_report_fails(tmp_path):
    with pytest.raises(LogError, match="no such time report"):
        cpu_seconds(tmp_path / "absent.txt")
    for text in ("", "12.0 3.0\n", "12.0 x 3.0\n", "Command terminated by signal 9\n"):
        report = tmp_path / "time.txt"
        report.write_text(text)
        with pytest.raises(LogError, match="not a report"):
            cpu_seconds(report)
