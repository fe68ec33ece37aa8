#!/usr/bin/env python3
"""Least, typical and greatest figure of each row at each corner, from a signoff values.csv."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL_CORNER = "typ"
NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
WHERE = re.compile(rf"^(\w+)(?:\s+temp=({NUMBER}))?(?:[\s,]|$)")
RUN_FOLDER = re.compile(rf"^(\w+?)(?:_temp_({NUMBER}))?(?:_sample_\d+)?$")


class FiguresError(Exception):
    pass


def corner_temperatures(config):
    """Corner name to temperature, from the [[corner]] tables of a signoff configuration."""
    try:
        corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FiguresError(f"{config}: {error}") from error
    temperatures = {corner.get("name"): corner.get("temp") for corner in corners}
    if not temperatures or None in temperatures or None in temperatures.values():
        raise FiguresError(f"{config}: no corner with a name and a temperature")
    return temperatures


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FiguresError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FiguresError(f"{where}: '{text}' is not a finite number")
    return value


def place(corner, temp, temperatures, where):
    if corner not in temperatures:
        raise FiguresError(f"{where}: unknown corner '{corner}'")
    return corner, temperatures[corner] if temp is None else number(temp, where)


def read_values(path, temperatures):
    """Records (row, unit, corner, temperature, value) of a values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise FiguresError(f"{path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise FiguresError(f"{path}: the first line is not {','.join(COLUMNS)}")

    records = []
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(fields) != len(COLUMNS):
            raise FiguresError(f"{where}: {len(fields)} fields instead of {len(COLUMNS)}")
        row, location, value, unit, _ = fields
        match = WHERE.match(location)
        if not row or not match:
            raise FiguresError(f"{where}: cannot read row '{row}' at '{location}'")
        corner, temp = place(match.group(1), match.group(2), temperatures, where)
        records.append((row, unit, corner, temp, number(value, where)))
    if not records:
        raise FiguresError(f"{path}: no figures")
    return records


def read_printed(folder, figure, temperatures):
    """Every value printed under a figure's name in each run folder CORNER[_temp_T][_sample_N] of a bench."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise FiguresError(f"{folder}: no run folders")
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    records = []
    for run in runs:
        # a deck's run writes run.log, a command bench's command.log
        log = run / "run.log" if (run / "run.log").exists() else run / "command.log"
        match = RUN_FOLDER.match(run.name)
        if not log.exists() and not (match and match.group(1) in temperatures):
            continue  # not a run, such as the offset bench's shared results
        if not match:
            raise FiguresError(f"{run}: cannot read the corner from the folder's name")
        corner, temp = place(match.group(1), match.group(2), temperatures, str(run))
        try:
            lines = log.read_text().splitlines()
        except OSError as error:
            raise FiguresError(f"{run}: {error}") from error
        values = [number(found.group(1), str(log)) for found in map(pattern.match, lines) if found]
        if not values:
            raise FiguresError(f"{log}: {figure} is not printed")
        records += [(figure, "", corner, temp, value) for value in values]
    return records


def summarise(records, temperatures):
    """Per row: its unit, (least, greatest, count) at each corner, and least, typical, greatest."""
    rows = {}
    for row, unit, corner, temp, value in records:
        entry = rows.setdefault(row, {"unit": unit, "corners": {}, "typical": []})
        if entry["unit"] != unit:
            raise FiguresError(f"row {row} is given in both {entry['unit']} and {unit}")
        entry["corners"].setdefault(corner, []).append(value)
        if corner == TYPICAL_CORNER and temp == temperatures.get(TYPICAL_CORNER):
            entry["typical"].append(value)

    # typical is the typ corner at its own temperature, both ends where a row prints several there
    summary = {}
    for row, entry in rows.items():
        every = [value for values in entry["corners"].values() for value in values]
        typical = entry["typical"]
        summary[row] = {
            "unit": entry["unit"],
            "corners": {corner: (min(values), max(values), len(values))
                        for corner, values in entry["corners"].items()},
            "least": min(every),
            "typical": (min(typical), max(typical)) if typical else None,
            "greatest": max(every),
        }
    return summary


def text(value):
    return f"{value:.5g}"


def span(pair):
    if pair is None:
        return "-"
    low, high = pair
    return text(low) if low == high else f"{text(low)} to {text(high)}"


def table(summary, corners):
    lines = [f"{'row':<18} {'unit':<5} {'corner':<7} {'count':>5} {'min':>11} {'typ':>22} {'max':>11}"]
    for row, entry in summary.items():
        for corner in corners:
            if corner in entry["corners"]:
                low, high, count = entry["corners"][corner]
                lines.append(f"{row:<18} {entry['unit']:<5} {corner:<7} {count:>5} {text(low):>11} "
                             f"{'':>22} {text(high):>11}")
        count = sum(count for _, _, count in entry["corners"].values())
        lines.append(f"{row:<18} {entry['unit']:<5} {'all':<7} {count:>5} {text(entry['least']):>11} "
                     f"{span(entry['typical']):>22} {text(entry['greatest']):>11}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv, or a bench's run folder with --printed")
    parser.add_argument("--printed", metavar="FIGURE",
                        help="a figure that the bench prints but no row judges, from each run's log")
    parser.add_argument("--corners", type=Path, default=ROOT / "signoff" / "akamux.limits.toml",
                        help="configuration that holds the corners")
    parser.add_argument("--row", action="append", help="only this row (repeatable)")
    options = parser.parse_args(arguments)

    try:
        temperatures = corner_temperatures(options.corners)
        if options.printed:
            records = read_printed(options.values, options.printed, temperatures)
        else:
            records = read_values(options.values, temperatures)
        summary = summarise(records, temperatures)
        if options.row:
            missing = [row for row in options.row if row not in summary]
            if missing:
                raise FiguresError(f"{options.values}: no row {', '.join(missing)}")
            summary = {row: summary[row] for row in options.row}
    except FiguresError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(table(summary, list(temperatures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
