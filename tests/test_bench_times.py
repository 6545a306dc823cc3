"""Short tests of scripts/bench_times.py: a known answer and a folder with no runs."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bench_times.py"


def make_run(folder, bench, where, seconds, points=None):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("cd x && ngspice -b run.sp\n")
    usage = f"Transient timepoints = {points}\n\nTransient iterations = {3 * points}\n" if points else ""
    (run / "run.log").write_text("done\n" + usage)
    os.utime(run / "run.log.cmd", (1000, 1000))
    os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


def test_known_answer(tmp_path):
    make_run(tmp_path / "a", "macro", "tt", 300, points=1000)
    make_run(tmp_path / "a", "macro", "ss_cold", 500, points=2000)
    make_run(tmp_path / "a", "write", "tt", 20)
    make_run(tmp_path / "b", "colread", "tt", 40, points=100)
    res = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "a"), str(tmp_path / "b")],
                         capture_output=True, text=True)
    assert res.returncode == 0
    assert "bench macro: 2 runs, 800 s in all, longest 500 s (ss_cold), 3000 time points, 9000 iterations\n" in res.stdout
    assert "bench write: 1 runs, 20 s in all, longest 20 s (tt), 0 time points, 0 iterations, 1 without a rusage line" in res.stdout
    assert "all benches: 860 s in all, 14 core-minutes" in res.stdout


def test_command_bench_sums_its_decks(tmp_path):
    """A command bench (model): command.log.cmd to command.log, with the time points of every deck log beside it."""
    run = tmp_path / "a" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("cd x && python3 model/bench.py\n")
    (run / "command.log").write_text("access_error_pct = 1\n")
    (run / "column.log").write_text("Transient timepoints = 400\n\nTransient iterations = 1000\n")
    (run / "transistors.log").write_text("Transient timepoints = 2000\n\nTransient iterations = 7000\n")
    os.utime(run / "command.log.cmd", (1000, 1000))
    os.utime(run / "command.log", (1240, 1240))
    make_run(tmp_path / "a", "write", "tt", 60, points=10)
    res = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "a")], capture_output=True, text=True)
    assert res.returncode == 0
    assert "bench model: 1 runs, 240 s in all, longest 240 s (tt), 2400 time points, 8000 iterations\n" in res.stdout
    assert "all benches: 300 s in all, 5 core-minutes" in res.stdout


def test_no_runs_fails(tmp_path):
    res = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert res.returncode == 1
    make_run(tmp_path / "a", "write", "tt", 20)
    res = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "a"), str(tmp_path / "empty")],
                         capture_output=True, text=True)
    assert res.returncode == 1
