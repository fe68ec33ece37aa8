"""Curves that the datasheet decks write with wrdata, and figures printed in a run's log."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"


class CurveError(Exception):
    pass


def read_columns(path, names):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise CurveError(f"{path}: fewer than two points")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        table = np.array([[float(field) for field in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from error
    if len(table) != len(rows) or not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: a line that is short or not finite")
    return {name: table[:, header.index(name)] for name in names}


def printed(run, name):
    """The last value that a run printed as 'name = value' in its run.log."""
    log = Path(run) / "run.log"
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{log}: {error}") from error
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    values = [float(match.group(1)) for match in map(pattern.match, lines) if match]
    if not values or not math.isfinite(values[-1]):
        raise CurveError(f"{log}: {name} is not printed")
    return values[-1]
