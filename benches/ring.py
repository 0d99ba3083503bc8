#!/usr/bin/env python3
# =============================================================================
# ring.py    Ring tuning range and band overlap at one corner
# =============================================================================
"""Command bench: runs benches/ring.sp in one ngspice process and prints the
tuning range and the smallest band overlap."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
BANDS = 16
SHARES = (0.3, 0.5, 0.7)


# -----------------------------------------------------------------------------
# Tuning curves
# -----------------------------------------------------------------------------
def parse_points(text: str) -> np.ndarray:
    """Frequencies in Hz, one row a band, one column a control level."""
    freqs = np.full((BANDS, len(SHARES)), np.nan)
    pattern = r"^point band (\d+) share (\S+) f_ghz (\S+)\s*$"
    for band, share, value in re.findall(pattern, text, re.M):
        column = SHARES.index(float(share))
        freqs[int(band), column] = float(value) * 1e9
    if np.isnan(freqs).any():
        missing = int(np.isnan(freqs).sum())
        raise RuntimeError(f"ring sweep is missing {missing} of {freqs.size} points")
    return freqs


def sweep(work: Path) -> np.ndarray:
    body = (ROOT / "benches" / "ring.sp").read_text().splitlines()[1:]
    deck = work / "ring_sweep.sp"
    deck.write_text(ngspice.deck_head("ring sweep") + "\n".join(body) + "\n")
    return parse_points(ngspice.run(deck))


def figures(freqs: np.ndarray, vdd: float) -> dict:
    """Window ends are the 0.3 and 0.7 VDD columns; band b+1 is the slower."""
    low, high = freqs[:, 0], freqs[:, -1]
    overlap = (high[1:] - low[:-1]) / low[:-1] * 100
    span = (SHARES[-1] - SHARES[0]) * vdd
    kvco = (high - low) / span
    nearest = int(np.argmin(np.abs(freqs[:, 1] - 1e9)))
    return {"low_ghz": low.min() / 1e9,
            "high_ghz": high.max() / 1e9,
            "overlap_pct": overlap.min(),
            "overlaps_pct": overlap,
            "overlap_band": int(np.argmin(overlap)),
            "kvco_mhz_per_v": kvco[nearest] / 1e6,
            "kvco_band": nearest}


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    freqs = sweep(work)
    np.savetxt(work / "tuning.txt", freqs / 1e9, fmt="%.5f",
               header="GHz; rows band 0..15; columns VCTRL 0.3, 0.5, 0.7 VDD")
    for band, row in enumerate(freqs / 1e9):
        print(f"band {band:2d}: " + " ".join(f"{f:.4f}" for f in row) + " GHz")
    result = figures(freqs, vdd)
    for band, overlap in enumerate(result["overlaps_pct"]):
        print(f"overlap of bands {band} and {band + 1}: {overlap:.2f} %")
    print(f"low_ghz = {result['low_ghz']:.4f}")
    print(f"high_ghz = {result['high_ghz']:.4f}")
    print(f"overlap_pct = {result['overlap_pct']:.3f}")
    print(f"overlap_worst_band = {result['overlap_band']}")
    print(f"kvco_mhz_per_v = {result['kvco_mhz_per_v']:.1f}")
    print(f"kvco_band = {result['kvco_band']}")
    print(f"ring_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
