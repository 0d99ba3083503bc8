#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py    Tuning curves of every band, from the ring bench
# =============================================================================
"""Usage: plot_tuning.py TUNING.txt OUT.png [--vdd 1.8]"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402



def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tuning")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Ring tuning curves, tt_27c_1v80, schematic")
    args = parser.parse_args()

    try:
        freqs = np.loadtxt(args.tuning, ndmin=2)
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {args.tuning}: {error}", file=sys.stderr)
        return 1
    if freqs.shape[0] != 16 or freqs.shape[1] < 2 or not np.all(np.isfinite(freqs)):
        print(f"plot_tuning: {args.tuning} holds {freqs.shape}, not 16 bands of points "
              f"from 0.3 to 0.7 VDD", file=sys.stderr)
        return 1
    vctrl = np.linspace(0.3, 0.7, freqs.shape[1]) * args.vdd
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=100)
    for band, row in enumerate(freqs):
        axes.plot(vctrl, row, marker="o", markersize=3, linewidth=1,
                  color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (vctrl[-1], row[-1]), fontsize=6,
                      xytext=(3, -2), textcoords="offset points")
    axes.axhspan(0.9, 1.1, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
