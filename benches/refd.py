#!/usr/bin/env python3
# =============================================================================
# refd.py    REFD to DIV skew with the ring edge at the lock offset
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fits.detector import NOMINAL_TRIM, charge_curve, pick_band, refd_skew  # noqa: E402
from sspll import ngspice  # noqa: E402


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = pick_band(work, vdd, 1e-9)
    print(f"band = {band}")
    before = ngspice.cpu_seconds()
    curve = charge_curve(work, vdd, 1e-9, NOMINAL_TRIM, band=band)
    print(f"detector_cpu_s = {ngspice.cpu_seconds() - before:.1f}")
    for offset, charge in zip(curve["offsets"], curve["charges"]):
        print(f"point offset_ps {offset * 1e12:8.2f} charge_fc {charge * 1e15:9.4f}")
    print(f"lock_offset_ps = {curve['lock_offset_s'] * 1e12:.2f}")
    print(f"slope_fc_per_ps = {curve['slope_c_per_s'] * 1e3:.5f}")
    print(f"pulse_ps = {curve['pulse_s'] * 1e12:.1f}")
    print(f"ring_charge_fc = {np.max(curve['kicks']) * 1e15:.3f}")
    print(f"memory_share = {curve['memory_share']:.3f}")
    result = refd_skew(work, vdd, curve, band=band)
    for skew in result["skews"]:
        print(f"edge skew_ps {skew * 1e12:.2f}")
    held = float(np.mean(result["offsets"]))
    print(f"refd_held_offset_ps = {held * 1e12:.2f}")
    # DIV follows the ring's edge one for one, so the skew is moved from the
    # offset the continuous driver held to the curve's lock offset.
    skew = float(np.mean(result["skews"])) + curve["lock_offset_s"] - held
    print(f"refd_div_skew_ps = {skew * 1e12:.2f}")
    print(f"refd_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"refd: {error}", file=sys.stderr)
        sys.exit(1)
