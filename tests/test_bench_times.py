import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_times


def make_run(folder, start, end, command=False):
    folder.mkdir(parents=True)
    cmd = folder / ("command.log.cmd" if command else "run.log.cmd")
    log = folder / ("command.log" if command else "run.log")
    cmd.write_text("x")
    log.write_text("x")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_times_per_bench(tmp_path):
    make_run(tmp_path / "noise" / "tt_a", 1000, 1090)
    make_run(tmp_path / "noise" / "tt_b", 1000, 1030)
    make_run(tmp_path / "model" / "tt", 1000, 1600, command=True)
    times = bench_times.bench_times(tmp_path)
    assert sorted(times["noise"]) == [30, 90]
    assert times["model"] == [600]
    text = bench_times.table(times)
    assert "60.0" in text and "90.0" in text and "12.0" in text


def test_missing_log_or_folder_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log.cmd").write_text("x")
    with pytest.raises(bench_times.RunFolderError):
        bench_times.bench_times(tmp_path)
    with pytest.raises(bench_times.RunFolderError):
        bench_times.bench_times(tmp_path / "nothing")
    assert bench_times.main([str(tmp_path / "nothing")]) == 2


def test_log_older_than_its_command_fails(tmp_path):
    make_run(tmp_path / "noise" / "tt", 1000, 900)
    with pytest.raises(bench_times.RunFolderError):
        bench_times.bench_times(tmp_path)
