#!/usr/bin/env python3
"""Pad against time for the channel switch 0.2 V to 1.4 V and back, with the 1 mV band."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from datasheet.curves import CurveError, printed, read_columns, save  # noqa: E402

WINDOW_US = (-0.2, 2.0)
BAND_MV = 1.0
ERROR_SPAN_MV = 5.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="one run folder of the settle bench")
    parser.add_argument("out", type=Path)
    options = parser.parse_args()

    try:
        curve = read_columns(options.run / "settle.txt", ["time", "v(pad)"])
        switches = [(name, printed(options.run, f"edge_{name}"), printed(options.run, f"final_{name}_v"),
                     printed(options.run, f"settle_{name}_us")) for name in ("rise", "fall")]
    except CurveError as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(6, 4), dpi=100)
    for column, (name, edge, final, settle_us) in enumerate(switches):
        since_us = (curve["time"] - edge) * 1e6
        shown = (since_us >= WINDOW_US[0]) & (since_us <= WINDOW_US[1])
        if np.count_nonzero(shown) < 2:
            print(f"plot_settle: no points near the {name} edge", file=sys.stderr)
            return 1
        pad, error = axes[0][column], axes[1][column]
        pad.plot(since_us[shown], curve["v(pad)"][shown])
        pad.set_title("0.2 V to 1.4 V" if name == "rise" else "1.4 V to 0.2 V", fontsize=10)
        error.plot(since_us[shown], np.clip((curve["v(pad)"][shown] - final) * 1e3, -ERROR_SPAN_MV,
                                            ERROR_SPAN_MV))
        error.axhspan(-BAND_MV, BAND_MV, color="green", alpha=0.15)
        error.set_ylim(-ERROR_SPAN_MV, ERROR_SPAN_MV)
        error.set_xlabel("time from the sel0 edge (us)")
        for panel in (pad, error):
            panel.axvline(settle_us, color="gray", linestyle="--", linewidth=1)
            panel.grid(True, alpha=0.3)
        error.annotate(f"{settle_us:.2f} us", (settle_us, -ERROR_SPAN_MV), xytext=(4, 4),
                       textcoords="offset points")
    axes[0][0].set_ylabel("pad (V)")
    axes[1][0].set_ylabel("error (mV)")
    axes[0][0].set_xlim(*WINDOW_US)
    save(figure, options.out, __file__, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
