import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from bench_times import bench_times  # noqa: E402


def run(folder, bench, where, start, end):
    path = folder / "spec" / bench / where
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("cmd")
    (path / "command.log").write_text("log")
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
