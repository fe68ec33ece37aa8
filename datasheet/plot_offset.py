#!/usr/bin/env python3
"""Histograms of the offset before and after trim at each corner, from a signoff values.csv."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet.curves import save  # noqa: E402
from datasheet.figures import FiguresError, corner_temperatures, read_values  # noqa: E402

ROWS = (("offset_untrimmed", "before trim (mid code)", 0.2), ("offset_trimmed", "after trim", 0.025))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--corners", type=Path, default=ROOT / "signoff" / "akamux.limits.toml")
    options = parser.parse_args()

    try:
        temperatures = corner_temperatures(options.corners)
        records = read_values(options.values, temperatures)
    except FiguresError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for panel, (row, title, width) in zip(axes, ROWS):
        offsets = {corner: [value for name, _, place, _, value in records if name == row and place == corner]
                   for corner in temperatures}
        every = [value for values in offsets.values() for value in values]
        if not every:
            print(f"plot_offset: no {row} in {options.values}", file=sys.stderr)
            return 1
        edges = np.arange(np.floor(min(every) / width), np.ceil(max(every) / width) + 1) * width
        for corner, values in offsets.items():
            if values:
                panel.hist(values, bins=edges, histtype="step", linewidth=1.5, label=f"{corner} ({len(values)})")
        panel.set_title(title, fontsize=10)
        panel.set_xlabel("offset (mV)")
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8)
    axes[0].set_ylabel("figures")
    save(figure, options.out, __file__, options.values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
