"""Plumbing shared by the bench post scripts."""

import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

from . import MeasureError
from .waveform import read_table

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


@contextmanager
def reading(name):
    """Load NAME from the run folder, and tag any fault raised while it is analysed with the file."""
    path = run_folder() / name
    table = read_table(path)
    try:
        yield table
    except MeasureError as error:
        if str(path) in str(error):
            raise
        raise MeasureError(f"{path}: {error}") from None


def attempt(function, *args, **kwargs):
    """The function's value, or None where the figure can't be measured."""
    try:
        return function(*args, **kwargs)
    except MeasureError:
        return None


def scaled(value, factor):
    return None if value is None else value * factor


def printed(text):
    """Every 'name = number' line of a log as run() prints it, in order, as (name, value); 'failed' is left out."""
    values = []
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values.append((match[1], float(match[2])))
            except ValueError:
                pass
    return values


def run(bench, measure):
    """Print measure()'s (name, value) pairs, or exit 1 with a one-line reason."""
    try:
        figures = measure()
    except MeasureError as error:
        reason = " ".join(str(error).split())
        print(f"measure.{bench}: {reason}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures:
        if value is None or not math.isfinite(value):
            print(f"{name} = failed")
        else:
            print(f"{name} = {value:.6g}")
