"""Import paths and a post-script runner for the measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]


def parse_figures(text):
    figures = []
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures.append((name, None if value == "failed" else float(value)))
    return figures


@pytest.fixture
def post():
    """Run `python3 -m measure.BENCH` on a run folder; returns (process, figures)."""

    def run(bench, folder, temp="27"):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2")
        environment.pop("SIGNOFF_TEMP", None)
        if temp is not None:
            environment["SIGNOFF_TEMP"] = temp
        process = subprocess.run([sys.executable, "-m", f"measure.{bench}"], cwd=ROOT, env=environment,
                                 capture_output=True, text=True, timeout=120)
        figures = parse_figures(process.stdout) if process.returncode == 0 else None
        return process, figures

    return run
