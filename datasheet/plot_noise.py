#!/usr/bin/env python3
"""Output noise density of the buffer, with and without the mux, from the noise bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from datasheet.curves import CurveError, read_columns, save  # noqa: E402

CURVES = (("noise.txt", "mux and buffer"), ("noise_direct.txt", "buffer alone"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="one run folder of the noise bench")
    parser.add_argument("out", type=Path)
    options = parser.parse_args()

    try:
        curves = [(label, read_columns(options.run / name, ["frequency", "onoise_spectrum"]))
                  for name, label in CURVES]
    except CurveError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (label, curve), style in zip(curves, ("-", "--")):
        axes.loglog(curve["frequency"], curve["onoise_spectrum"] * 1e9, style, label=label)
    axes.set_xlim(curves[0][1]["frequency"][0], curves[0][1]["frequency"][-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, options.out, __file__, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
