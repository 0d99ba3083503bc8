#!/usr/bin/env python3
# =============================================================================
# plot_phase_noise.py    Locked phase noise by source, from a noise run
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll.model import check_params, loop_gain  # noqa: E402
from sspll.phasenoise import SOURCES, estimate  # noqa: E402

LABELS = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker",
          "bias": "ring bias path", "pump": "pump", "resistor": "filter resistor",
          "reference": "reference"}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path,
                        help="the model bench's folder at one corner, with params.json "
                             "and noise/noise_measured.npy and noise/state.json")
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = json.loads((args.run / "params.json").read_text())
    check_params(params, str(args.run / "params.json"))
    state = json.loads((args.run / "noise" / "state.json").read_text())
    measured = np.load(args.run / "noise" / "noise_measured.npy", allow_pickle=True).item()
    loop = loop_gain(params, state["band"], state["share"] * params["vdd"], state["n_div"],
                     state["units"])
    result = estimate(measured, loop, state["n_div"], params["f_ref_hz"])

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for name in SOURCES:
        axes.semilogx(result["f_hz"], result["psd_dbc_hz"][name],
                      label=f"{LABELS[name]} ({result['by_source'][name]:.2f} ps)")
    axes.semilogx(result["f_hz"], result["total_dbc_hz"], "k", linewidth=2,
                  label=f"total ({result['jitter_ps']:.2f} ps rms)")
    carrier = state["n_div"] * params["f_ref_hz"] / 1e9
    axes.set_xlabel(f"offset from the {carrier:.2f} GHz carrier (Hz)")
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
