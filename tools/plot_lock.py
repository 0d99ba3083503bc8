#!/usr/bin/env python3
# =============================================================================
# plot_lock.py    Lock transient of the closed transistor loop
# =============================================================================
"""Usage: plot_lock.py LOOP.txt OUT.png [--vdd 1.8]"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sspll.measure import crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--period", type=float, default=1e-9, help="VCO period, s")
    parser.add_argument("--title", default="Closed transistor loop, tt_27c_1v80, schematic")
    args = parser.parse_args()

    try:
        data = read_wrdata(args.data, names=["v(ref)", "v(xpll.ring)", "v(xpll.vref)",
                                            "v(xpll.vctrl)"])
    except ValueError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    t = data["time"]
    vref = float(np.median(data["v(xpll.vref)"]))
    ref = crossings(t, data["v(ref)"], args.vdd / 2, "rise")
    ring = crossings(t, data["v(xpll.ring)"], vref, "rise")
    offsets = np.array([ring[np.argmin(np.abs(ring - edge))] - edge for edge in ref])
    offsets = np.unwrap(offsets, period=args.period)
    error = offsets - offsets[-10:].mean()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=100, sharex=True)
    top.plot(ref * 1e6, error * 1e12, marker=".", markersize=3, linewidth=0.8)
    top.set_ylabel("ring edge to REF,\nfrom lock (ps)")
    top.set_title(args.title, fontsize=9)
    top.grid(linewidth=0.3)
    bottom.plot(t * 1e6, data["v(xpll.vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
