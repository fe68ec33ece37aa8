#!/usr/bin/env python3
"""Loop gain and phase of the buffer loop, with the crossover and the phase margin marked."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from datasheet.curves import CurveError, printed, read_columns, save  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="one run folder of the loop bench")
    parser.add_argument("out", type=Path)
    options = parser.parse_args()

    try:
        curve = read_columns(options.run / "loop.txt", ["frequency", "gain_db", "phase_deg"])
        crossover = printed(options.run, "ugf_hz")
        margin = printed(options.run, "pm_deg")
    except CurveError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    gain.semilogx(curve["frequency"], curve["gain_db"])
    gain.axhline(0, color="k", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.semilogx(curve["frequency"], curve["phase_deg"])
    phase.axhline(-180, color="k", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(curve["frequency"][0], curve["frequency"][-1])
    for axes in (gain, phase):
        axes.axvline(crossover, color="gray", linestyle="--", linewidth=1)
        axes.grid(True, which="both", alpha=0.3)
    gain.annotate(f"{crossover / 1e6:.2f} MHz", (crossover, 0), xytext=(8, 10), textcoords="offset points")
    phase.annotate(f"margin {margin:.1f} deg", (crossover, margin - 180), xytext=(8, -4),
                   textcoords="offset points")
    save(figure, options.out, __file__, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
