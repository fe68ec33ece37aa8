#!/usr/bin/env python3
"""Trim transfer: offset against trim code, and the step error of each code, from trim/sweep.py's runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from datasheet.curves import save  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
CODES = 64


class SweepDataError(Exception):
    pass


def offsets(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise SweepDataError(f"{path}: {error}") from error
    if not rows or rows[0] != ["code", "offset_mv"] or len(rows) != CODES + 1:
        raise SweepDataError(f"{path}: not a sweep of {CODES} codes")
    try:
        table = [(int(code), float(value)) for code, value in rows[1:]]
    except ValueError as error:
        raise SweepDataError(f"{path}: {error}") from error
    if [code for code, _ in table] != list(range(CODES)) or not all(math.isfinite(v) for _, v in table):
        raise SweepDataError(f"{path}: codes out of order or offsets not finite")
    return np.array([value for _, value in table])


def dnl(offsets):
    lsb = (offsets[0] - offsets[-1]) / (CODES - 1)
    return (offsets[:-1] - offsets[1:]) / lsb - 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="trim/sweep.py's --work folder")
    parser.add_argument("out", type=Path)
    options = parser.parse_args()

    runs = {}
    for folder in sorted(options.work.iterdir()) if options.work.is_dir() else []:
        match = re.fullmatch(r"(tt|ss|ff)_(\d+)", folder.name)
        if match:
            runs[(match.group(1), int(match.group(2)))] = folder / "offsets.csv"
    if not any((process, 0) in runs for process in PROCESSES):
        print(f"plot_trim: no nominal sweep in {options.work}", file=sys.stderr)
        return 1
    try:
        curves = {key: offsets(path) for key, path in runs.items()}
    except SweepDataError as error:
        print(f"plot_trim: {error}", file=sys.stderr)
        return 1

    figure, (transfer, steps) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                             gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(CODES)
    samples = sorted(key for key in curves if key[1])
    for index, key in enumerate(samples):
        transfer.plot(codes, curves[key], color="0.7", linewidth=0.8,
                      label=f"{len(samples)} mismatch samples" if index == 0 else None)
        steps.plot(codes[1:], dnl(curves[key]), color="0.7", linewidth=0.8)
    for process in PROCESSES:
        if (process, 0) in curves:
            transfer.plot(codes, curves[(process, 0)], label=f"{process} nominal")
            steps.plot(codes[1:], dnl(curves[(process, 0)]), linewidth=1)
    transfer.axhline(0, color="k", linewidth=0.8)
    transfer.set_ylabel("offset (mV)")
    transfer.legend(fontsize=8)
    steps.set_ylabel("DNL (LSB)")
    steps.set_xlabel("trim code")
    steps.set_xlim(0, CODES - 1)
    for axes in (transfer, steps):
        axes.grid(True, alpha=0.3)
    save(figure, options.out, __file__, options.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
