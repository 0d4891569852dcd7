"""The elm_drive library in KLayout itself, loaded the way the README tells a layout engineer."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "src" / "elm_drive" / "klayout_library.py"
CASE = ROOT / "tests" / "cases" / "klayout" / "pulldown2.py"


def test_klayout_draws_pulldown2_from_the_library():
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    command = [klayout, "-b", "-rm", str(SCRIPT), "-r", str(CASE)]
    print("running:", " ".join(command))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    print(run.stderr)

    # KLayout exits 0 after a start-up script that failed, so its output is read as well
    assert run.returncode == 0, f"klayout exited {run.returncode}"
    assert "ERROR" not in run.stdout + run.stderr
    registered = [line for line in run.stdout.splitlines() if line.startswith("elm_drive: ")]
    assert registered and {"PullDown2", "PullUp3"} <= set(registered[0].split(": ")[1].split(", ")), run.stdout
    assert "klayout library: PASS" in run.stdout
