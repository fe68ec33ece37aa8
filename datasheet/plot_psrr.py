#!/usr/bin/env python3
"""Supply rejection through the mux against frequency, the worst of the levels and temperatures of each corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from datasheet.curves import CurveError, read_columns, save  # noqa: E402

CORNERS = ("typ", "slow", "fast")
LEVELS = ("0.2", "0.8", "1.4")
LIMIT_DB = 60.0
LIMIT_HZ = 100e3
TARGET_DB = 50.0
TARGET_HZ = 1e6


def worst(*runs):
    """Frequency and the lowest rejection at each frequency over the levels of every run."""
    curves = [read_columns(run / f"psrr_{level}.txt", ["frequency", "rejection"])
              for run in runs for level in LEVELS]
    frequency = curves[0]["frequency"]
    if any(not np.array_equal(curve["frequency"], frequency) for curve in curves):
        raise CurveError(f"{runs[0]}: the levels were swept at different frequencies")
    return frequency, np.min([curve["rejection"] for curve in curves], axis=0)


def corner_runs(bench, corner):
    """The run folders of one corner: CORNER, or CORNER_temp_T for each temperature."""
    runs = sorted(path for path in bench.glob(f"{corner}_temp_*") if path.is_dir())
    if (bench / corner).is_dir():
        runs.insert(0, bench / corner)
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", type=Path, help="the psrr_mux bench's folder, spec/psrr_mux under signoff's --out")
    parser.add_argument("out", type=Path)
    options = parser.parse_args()

    runs = [(corner, corner_runs(options.bench, corner)) for corner in CORNERS]
    runs = [(corner, folders) for corner, folders in runs if folders]
    if not runs or runs[0][0] != "typ":
        print(f"plot_psrr: no typ run in {options.bench}", file=sys.stderr)
        return 1
    try:
        curves = [(corner, *worst(*folders)) for corner, folders in runs]
    except CurveError as error:
        print(f"plot_psrr: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, frequency, rejection in curves:
        axes.semilogx(frequency, rejection, label=corner)
    axes.plot([frequency[0], LIMIT_HZ], [LIMIT_DB, LIMIT_DB], "k--", linewidth=1, label="psrr_mux, to 100 kHz")
    axes.plot([TARGET_HZ], [TARGET_DB], "kv", label="psrr_1mhz, at 1 MHz")
    axes.set_xlim(10, frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection through mux8 (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, options.out, __file__, options.bench)
    return 0


if __name__ == "__main__":
    sys.exit(main())
