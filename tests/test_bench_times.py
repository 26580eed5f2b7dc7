"""Known-answer tests of scripts/bench_times.py on run folders made here."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times  # noqa: E402


def make_run(folder, start, seconds, ended=True, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if ended:
        log = folder / name
        log.write_text("No. of Data Rows : 10\n")
        os.utime(log, (start + seconds, start + seconds))


def test_runs_add_up_by_bench_and_fault(tmp_path):
    make_run(tmp_path / "jarlin" / "spec" / "chop" / "tt", 1000, 60)
    make_run(tmp_path / "jarlin" / "spec" / "chop" / "tt_sample_1", 1000, 90)
    make_run(tmp_path / "jarlin" / "spec" / "hd3" / "ss_cold", 2000, 300)
    make_run(tmp_path / "jarlin" / "faults" / "ch3_static" / "run" / "spec" / "chop" / "tt_sample_1", 3000, 45)
    make_run(tmp_path / "jarlin" / "faults" / "ch3_static", 2990, 100)
    make_run(tmp_path / "jarlin" / "spec" / "model" / "tt", 4000, 120, name="command.log")

    times = bench_times.bench_times(tmp_path)
    assert times == {
        ("jarlin", "chop"): (2, pytest.approx(150)),
        ("jarlin", "hd3"): (1, pytest.approx(300)),
        ("jarlin", "fault ch3_static"): (1, pytest.approx(45)),
        ("jarlin", "model"): (1, pytest.approx(120)),
    }


def test_unfinished_run_fails(tmp_path, capsys):
    make_run(tmp_path / "jarlin" / "spec" / "chop" / "tt", 1000, 60, ended=False)
    assert bench_times.main([str(tmp_path)]) == 1
    assert "did not end" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().out
