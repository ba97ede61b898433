# ----------------------------------------------------------------------------
# runfile.py : run-folder reading and printing shared by the scripts
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np


class BadRun(Exception):
    """A run folder whose file is missing, empty or garbled."""


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    return path.read_text()


def data_rows(path, columns):
    """The split rows of a deck's table, less blank and '*' comment lines. Each
    row must hold the named columns, and at least one row must be there."""
    rows = []
    for line in text_of(path).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != len(columns):
            raise BadRun(f"{path}: a row must hold {', '.join(columns)}: {line!r}")
        rows.append(fields)
    return rows


def wrdata_columns(path):
    """{lower-case vector name: column} of an ngspice wrdata file written with
    wr_vecnames and wr_singlescale. Every row must be finite and as wide as the
    header, and at least one row must be there."""
    lines = [line.split() for line in text_of(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise BadRun(f"{path} holds no table")
    names = lines[0]
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise BadRun(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise BadRun(f"{path}: rows do not match the header")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def report(name, measure):
    """Run measure(folder) on $SIGNOFF_DIR and print its figures as 'name = number'.
    Returns the exit code: 0, 1 for a bad run, 2 without a run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(Path(folder))
    except BadRun as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0
