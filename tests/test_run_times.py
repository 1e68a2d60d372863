"""Tests of scripts/run_times.py on run folders written here with set times."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_times  # noqa: E402


def make_run(folder, bench, run, start, end, log=True, files=("run.sp", "run.log")):
    d = folder / "spec" / bench / run
    d.mkdir(parents=True)
    (d / files[0]).write_text("* deck\n")
    os.utime(d / files[0], (start, start))
    if log:
        (d / files[1]).write_text("done\n")
        os.utime(d / files[1], (end, end))


def test_known_times_per_bench(tmp_path):
    make_run(tmp_path, "decision", "tt", 1000, 1012)
    make_run(tmp_path, "decision", "ss", 1000, 1030)
    make_run(tmp_path, "conv", "tt", 2000, 2400)
    times = run_times.bench_times(tmp_path)
    assert sorted(times["decision"]) == [12, 30]
    assert times["conv"] == [400]
    text = run_times.table("x", times)
    assert "decision" in text and "12.0" in text and "30.0" in text and "42.0" in text


def test_longest_and_shortest_either_order(tmp_path):
    make_run(tmp_path, "offset", "a", 0, 50)
    make_run(tmp_path, "offset", "b", 0, 20)
    line = [ln for ln in run_times.table("x", run_times.bench_times(tmp_path)).splitlines() if "offset" in ln][0]
    assert line.split()[1:4] == ["2", "20.0", "50.0"]


def test_missing_log_or_folder_fails(tmp_path):
    make_run(tmp_path, "track", "tt", 0, 10, log=False)
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path / "nothing")
    assert run_times.main([str(tmp_path)]) == 1


def test_a_log_older_than_its_deck_fails(tmp_path):
    make_run(tmp_path, "dacw", "tt", 100, 50)
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)


def make_command_run(folder, bench, run, start, end, log=True):
    make_run(folder, bench, run, start, end, log, files=("command.log.cmd", "command.log"))


def test_command_bench_times(tmp_path):
    make_command_run(tmp_path, "linearity", "tt_sample_1", 500, 525)
    make_command_run(tmp_path, "linearity", "tt_sample_2", 500, 522)
    make_run(tmp_path, "decision", "tt", 0, 12)
    times = run_times.bench_times(tmp_path)
    assert sorted(times["linearity"]) == [22, 25]
    assert times["decision"] == [12]


def test_command_run_without_its_log_fails(tmp_path):
    make_command_run(tmp_path, "conv", "tt", 0, 10, log=False)
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)
