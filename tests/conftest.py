"""Import paths and a post-script runner for the measurement tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]

import make_cases as cases  # noqa: E402
from measure.waveform import read_table  # noqa: E402


def values(figures, name):
    return [value for key, value in figures if key == name]


def rewrite(path, **changes):
    """Rewrite a table with some columns replaced."""
    table = dict(read_table(path))
    table.update(changes)
    cases.write_table(path, table)


def refused(post, bench, folder, path, text):
    """Replace path's text (None removes the file) and check that the post refuses the run in one line."""
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    process, _ = post(bench, folder)
    assert process.returncode != 0
    assert process.stdout == ""
    assert len(process.stderr.strip().splitlines()) == 1
    assert str(path) in process.stderr


def copy_case(bench, tmp_path):
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    return folder


def parse_figures(text):
    figures = []
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures.append((name, None if value == "failed" else float(value)))
    return figures


@pytest.fixture
def post():
    """Run `python3 -m measure.BENCH` on a run folder; returns (process, figures)."""

    def run(bench, folder, temp="27", args=()):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2")
        environment.pop("SIGNOFF_TEMP", None)
        if temp is not None:
            environment["SIGNOFF_TEMP"] = temp
        process = subprocess.run([sys.executable, "-m", f"measure.{bench}", *args], cwd=ROOT, env=environment,
                                 capture_output=True, text=True, timeout=120)
        figures = parse_figures(process.stdout) if process.returncode == 0 else None
        return process, figures

    return run
