import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from bench_times import bench_times  # noqa: E402


def run(folder, bench, where, start, end, log="log"):
    path = folder / "spec" / bench / where
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("cmd")
    (path / "command.log").write_text(log)
    os.utime(path / "command.log.cmd", (start, start))
    os.utime(path / "command.log", (end, end))


def test_times_from_the_command_files(tmp_path):
    run(tmp_path, "loop", "ss", 1000, 1900)
    run(tmp_path, "dco", "tt/sample2", 1000, 1090)
    assert bench_times(tmp_path) == [("dco", "tt/sample2", 90), ("loop", "ss", 900)]


def test_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
    path = tmp_path / "spec" / "tdc" / "tt"
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("cmd")
    with pytest.raises(SystemExit):
        bench_times(tmp_path)


def test_a_run_that_wrote_nothing_is_not_timed(tmp_path, capsys):
    # a bench stopped at its time-out leaves an empty command.log, written when it started
    run(tmp_path, "tdc", "ss", 1000, 1000, log="")
    run(tmp_path, "loop", "tt", 1000, 1600)
    assert bench_times(tmp_path) == [("loop", "tt", 600), ("tdc", "ss", None)]
    from bench_times import main
    main([str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].endswith("tdc ss: not finished (its command.log is empty: stopped at its "
                               "time-out or killed)")
    assert "0 s" not in printed[1]
    assert printed[2] == "sum of the bench wall times: 600 s (1 runs not finished, not counted)"


def test_the_sum_adds_every_finished_run(tmp_path, capsys):
    run(tmp_path, "loop", "ss", 1000, 1900)
    run(tmp_path, "dco", "tt", 1000, 1090)
    from bench_times import main
    main([str(tmp_path)])
    assert capsys.readouterr().out.splitlines()[-1] == "sum of the bench wall times: 990 s"
