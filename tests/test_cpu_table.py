# Bench seconds table

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_table.py"


def make_run(spec, bench, run, seconds, files=("run.sp", "run.log")):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    start, end = (folder / name for name in files)
    start.write_text("* deck\n")
    end.write_text("log\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(end, (1000.0 + seconds, 1000.0 + seconds))


def table(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


def test_sums_runs_by_corner(tmp_path):
    print("summing two samples at ss_cold and one run at ff_hot")
    make_run(tmp_path, "sense_offset", "ss_cold_sample_1", 10)
    make_run(tmp_path, "sense_offset", "ss_cold_sample_2", 30)
    make_run(tmp_path, "sense_offset", "ff_hot", 5)
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("| sense_offset"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells == ["sense_offset", "", "40 (2)", "5 (1)", "", "", "45"]


def test_command_bench_counts(tmp_path):
    print("a command bench's run at tt beside a deck's run")
    make_run(tmp_path, "yield_model", "tt", 240, ("command.log.cmd", "command.log"))
    make_run(tmp_path, "read_snm", "tt_vdda_1.08_sample_1", 2)
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("| yield_model"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells == ["yield_model", "240 (1)", "", "", "", "", "240"]


def test_unknown_corner_fails(tmp_path):
    print("a run folder that names no corner")
    make_run(tmp_path, "read_snm", "nokit_hot", 3)
    result = table(tmp_path)
    assert result.returncode != 0
    assert "names no corner" in result.stderr


def test_missing_log_fails(tmp_path):
    print("a run folder without its log")
    make_run(tmp_path, "read_snm", "tt", 3)
    (tmp_path / "read_snm" / "tt" / "run.log").unlink()
    assert table(tmp_path).returncode != 0


def test_empty_folder_fails(tmp_path):
    print("a spec folder with no runs")
    assert table(tmp_path).returncode != 0
