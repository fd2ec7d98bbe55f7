"""Tests of the CPU-time table"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cputime.py"


def table(tmp_path, text):
    path = tmp_path / "times.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_user_and_system_add_up(tmp_path):
    print("lock at tt: 500 s user and 6 s system; sleep at fast: 2.5 and 0.25 s")
    done = table(tmp_path, "lock tt 500.00 6.00 140.2\nsleep fast 2.50 0.25 2.9\n")
    assert done.returncode == 0
    assert "| lock | 506 | not run |" in done.stdout
    assert "| sleep | not run | 3 |" in done.stdout
    assert "CPU seconds in all: 509" in done.stdout


def test_garbled_line_fails(tmp_path):
    done = table(tmp_path, "lock tt 500.00 6.00 140.2\nCommand exited with non-zero status 1\n")
    assert done.returncode != 0
    assert "unreadable line" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode != 0
