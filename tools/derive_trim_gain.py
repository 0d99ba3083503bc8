#!/usr/bin/env python3
# =============================================================================
# derive_trim_gain.py    The trim rule's constant from the model's corner fits
# =============================================================================
"""For each TRIM_GAIN asked, the trim that the logic's rule picks from exact
calibration counts at every corner's fitted ring, N = 18, 20 and 22 on the
band the cold start chose, and the loop bandwidth and phase margin at both
window ends with that trim held. Reads the params.json that the model bench
writes at each corner (benches/model.py).

    python3 tools/derive_trim_gain.py RUN/params.json ... --gain 40 42 44
"""
import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from logic.checks import CAL_CYCLES, TAP, trim_index, trim_units  # noqa: E402
from sspll.model import BANDS, Tuning, check_params, loop_gain  # noqa: E402

DIVIDERS = (18, 20, 22)
WINDOW = (0.3, 0.7)


def calibration_counts(tuning: Tuning, band: int, vdd: float, f_ref: float) -> tuple:
    """DIV8 edges counted over the calibration's cycles at both presets."""
    cycles = CAL_CYCLES / f_ref
    return tuple(math.floor(tuning.freq(band, share * vdd) * cycles / TAP) for share in WINDOW)


def lock_band(tuning: Tuning, n_div: int, vdd: float, f_ref: float) -> int:
    """Band whose mid-window frequency lies nearest N f_ref, as the search keeps it."""
    target = n_div * f_ref
    return min(range(BANDS), key=lambda band: abs(tuning.freq(band, 0.5 * vdd) - target))


def states(params: dict, gain: int) -> list:
    tuning = Tuning(params["ring"])
    vdd = float(params["vdd"])
    f_ref = float(params["f_ref_hz"])
    rows = []
    for n_div in DIVIDERS:
        band = lock_band(tuning, n_div, vdd, f_ref)
        low, high = calibration_counts(tuning, band, vdd, f_ref)
        units = trim_units(trim_index(low, high, n_div, gain))
        for share in WINDOW:
            loop = loop_gain(params, band, share * vdd, n_div, units)
            rows.append((n_div, band, units, share, loop.bandwidth_hz() / 1e6,
                         loop.phase_margin_deg()))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params", nargs="+", type=Path)
    parser.add_argument("--gain", nargs="+", type=int, required=True)
    args = parser.parse_args(argv)
    fits = []
    for path in args.params:
        params = json.loads(path.read_text())
        check_params(params, str(path))
        fits.append(params)
    for gain in args.gain:
        every = []
        for params in fits:
            rows = states(params, gain)
            every += rows
            for n_div, band, units, share, bandwidth, margin in rows:
                print(f"gain {gain} {params['name']}: N = {n_div}, band {band}, {units} units, "
                      f"{share:.1f} VDD: {bandwidth:.3f} MHz, {margin:.1f} deg")
        print(f"gain {gain}: bandwidth {min(r[4] for r in every):.3f} to "
              f"{max(r[4] for r in every):.3f} MHz, margin at least "
              f"{min(r[5] for r in every):.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
