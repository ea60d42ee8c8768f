import os
import subprocess
import sys
from pathlib import Path

import pytest

from benzol import cputable

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cputable"


def run(folder):
    return subprocess.run([sys.executable, "-m", "benzol.cputable", str(folder)], cwd=ROOT,
                          env=dict(os.environ), capture_output=True, text=True)


def cells(text):
    """{row label: {column: cell text}} of the printed table."""
    rows = [line.strip("|").split("|") for line in text.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in rows[0]]
    return {row[0].strip(): dict(zip(header[1:], (cell.strip() for cell in row[1:]))) for row in rows[2:]}


def test_whole_run_known_total():
    result = run(CASES / "whole")
    assert result.returncode == 0, result.stderr
    table = cells(result.stdout)
    # 100 + 250 + 1000 + (1400 + 1500 + 1300) + 40
    assert table["Total"]["Total"] == "5,590"
    assert table["ratio"] == {"typ": "100", "slow": "250", "typ samples": "", "Total": "350"}
    assert table["testmode"]["typ samples"] == "4,200 (3)"
    assert table["testmode"]["typ"] == "1,000"
    assert table["ratio (faults/a_driver_unsized)"]["typ"] == "40"
    assert "spec 5,160" in result.stdout


def test_corners_in_the_other_order():
    # the sim case has the larger time at typ, the whole case at slow
    result = run(CASES / "sim")
    assert result.returncode == 0, result.stderr
    table = cells(result.stdout)
    assert table["jitter"] == {"typ": "70", "slow": "12", "Total": "82"}
    assert list(table["jitter"])[:2] == ["typ", "slow"]


def test_last_time_line_counts():
    assert cputable.cpu_seconds(CASES / "sim" / "spec" / "jitter" / "typ" / "run.log") == 70


@pytest.mark.parametrize("case, says", [
    ("missing", "slow/run.log is missing"),
    ("garbled", "is not a number"),
    ("noline", "no 'cpu_seconds = N' line"),
    ("badreport", "report.json cannot be read"),
])
def test_unreadable_run_fails(case, says):
    result = run(CASES / case)
    assert result.returncode != 0
    assert says in result.stderr
    assert "Total" not in result.stdout


def test_command_bench_runs_count():
    # a command bench keeps its time in command.log; the last line counts (fast: 250, not 150)
    result = run(CASES / "command")
    assert result.returncode == 0, result.stderr
    table = cells(result.stdout)
    assert table["model"] == {"typ": "200", "fast": "250", "Total": "450"}
    assert table["logic"]["typ"] == "30"
    assert table["ratio"]["typ"] == "100"
    # 100 + 200 + 250 + 30.4
    assert table["Total"]["Total"] == "580"


def test_command_bench_without_time_fails():
    result = run(CASES / "commandnoline")
    assert result.returncode != 0
    assert "command.log has no 'cpu_seconds = N' line" in result.stderr


def test_folder_without_runs_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_place_of_sample_and_fault_runs():
    root = Path("/b")
    assert cputable.place(root / "spec/testmode/typ_sample_12", root) == ("", "testmode", "typ samples", True)
    assert cputable.place(root / "faults/f1/run/spec/ratio/slow", root) == ("faults/f1", "ratio", "slow", False)
