#!/usr/bin/env python3
# =============================================================================
# plot_phase_noise.py    Locked phase noise by source, from a noise run
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll.loopgain import LoopGain  # noqa: E402
from sspll.phasenoise import SOURCES, estimate  # noqa: E402

LABELS = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker",
          "bias": "ring bias path", "pump": "pump", "resistor": "filter resistor",
          "reference": "reference"}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measured", type=Path, help="noise_measured.npy of a noise run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--n-div", type=int, default=20)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    measured = np.load(args.measured, allow_pickle=True).item()
    loop = LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12)
    result = estimate(measured, loop, args.n_div)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for name in SOURCES:
        axes.semilogx(result["f_hz"], result["psd_dbc_hz"][name],
                      label=f"{LABELS[name]} ({result['by_source'][name]:.2f} ps)")
    axes.semilogx(result["f_hz"], result["total_dbc_hz"], "k", linewidth=2,
                  label=f"total ({result['jitter_ps']:.2f} ps rms)")
    axes.set_xlabel("offset from 1 GHz carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-160, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"{measured['corner']} locked phase noise, estimate "
                   "from ISF and .noise", fontsize=9)
    figure.text(0.01, 0.01, f"Reference: {result['reference_profile']}.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
