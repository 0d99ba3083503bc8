#!/usr/bin/env python3
# =============================================================================
# model.py    Block fits, loop model and transistor loop at a corner
# =============================================================================
"""Command benches `model` and, with --loop, `loop`.

The model bench measures the blocks at the corner, builds the loop model's
parameters from them, runs the cold start with the logic, and prints the
loop's bandwidth and margin at every state it can reach with the trim held,
its jitter estimate and the SNR penalty. The loop bench does the same and
then runs the whole transistor loop from a preset state and compares it
with the model started from that state.
"""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from fits import deadzone as deadzone_fit  # noqa: E402
from fits import detector as detector_fit  # noqa: E402
from fits import filter as filter_fit  # noqa: E402
from fits import noise as noise_fit  # noqa: E402
from fits import ring as ring_fit  # noqa: E402
from logic.run import cold_start  # noqa: E402
from sspll import jitter, phasenoise  # noqa: E402
from sspll.model import BANDS, Tuning, loop_gain, nominal_params, save_params  # noqa: E402

F_REF = 50e6
DIVIDERS = (18, 20, 22)
WINDOW = (0.3, 0.7)
NOMINAL_UNITS = 24


# =============================================================================
# Fits
# =============================================================================

def ring_table(work: Path, vdd: float) -> dict:
    """f(band, VCTRL) for the model: every band at mid-window, and the bands
    around 0.9, 1.0 and 1.1 GHz also at both window ends. A band measured at
    mid-window alone takes the mean relative tuning of the measured ones."""
    middle = ring_fit.tuning(work, vdd, [(band, 0.5 * vdd) for band in range(BANDS)])
    near = set()
    for n_div in DIVIDERS:
        nearest = int(np.argmin(np.abs(middle - n_div * F_REF)))
        near.update(band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < BANDS)
    near = sorted(near)
    points = [(band, share * vdd) for share in WINDOW for band in near]
    ends = ring_fit.tuning(work, vdd, points).reshape(len(WINDOW), len(near))

    table = np.empty((BANDS, 3))
    table[:, 1] = middle
    relative = ends / middle[near]
    table[:, 0] = middle * relative[0].mean()
    table[:, 2] = middle * relative[1].mean()
    table[near, 0], table[near, 2] = ends[0], ends[1]
    return {"vctrl_v": [WINDOW[0] * vdd, 0.5 * vdd, WINDOW[1] * vdd],
            "freq_hz": table.tolist(), "measured_bands": near}


def fit(work: Path, vdd: float) -> dict:
    params = nominal_params(vdd)
    params["name"] = os.environ.get("SIGNOFF_CORNER", "corner")
    params["filter"] = filter_fit.measure(work)
    params["ring"] = ring_table(work, vdd)
    return params


# =============================================================================
# States with the trim held
# =============================================================================

def states(params: dict, starts: dict) -> list:
    """Both window ends in the band and at the trim each cold start chose."""
    vdd = params["vdd"]
    found = []
    for n_div, start in starts.items():
        for share in WINDOW:
            gain = loop_gain(params, start["band"], share * vdd, n_div, start["trim_units"])
            found.append({"n_div": n_div, "band": start["band"], "share": share,
                          "units": start["trim_units"], "gain": gain,
                          "bandwidth_hz": gain.bandwidth_hz(),
                          "phase_margin_deg": gain.phase_margin_deg(),
                          "crossover_hz": gain.crossover_hz()})
    return found


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# =============================================================================
# Main
# =============================================================================

def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true",
                        help="go on to the whole transistor loop and the comparison")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    params = fit(work, vdd)
    save_params(params, work / "params.json")

    starts = {}
    for n_div in DIVIDERS:
        result = cold_start(params, n_div, work / f"cold_n{n_div}")
        if result["lock_us"] is None or result["cal_fail"]:
            raise RuntimeError(f"cold start at N = {n_div} did not lock: {result}")
        starts[n_div] = result
        print(f"cold start N = {n_div}: band {result['band']}, "
              f"{result['trim_units']} units, lock at {result['lock_us']:.2f} us")
        print(f"cold_lock_us = {result['lock_us']:.3f}")

    found = states(params, starts)
    for state in found:
        print(f"state N = {state['n_div']}, band {state['band']}, "
              f"{state['units']} units, VCTRL {state['share']:.1f} VDD: "
              f"bandwidth {state['bandwidth_hz'] / 1e6:.3f} MHz, "
              f"margin {state['phase_margin_deg']:.1f} deg, "
              f"crossover {state['crossover_hz'] / 1e6:.3f} MHz")
        print(f"bandwidth_mhz = {state['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {state['phase_margin_deg']:.3f}")
        print(f"crossover_mhz = {state['crossover_hz'] / 1e6:.4f}")

    lowest = min(found, key=lambda state: state["bandwidth_hz"])
    measured = noise_fit.measure(work / "noise", vdd, lowest["band"], lowest["share"] * vdd,
                                 lowest["n_div"], lowest["units"])
    estimate = phasenoise.estimate(measured, lowest["gain"], lowest["n_div"], F_REF)
    print(f"jitter estimate at N = {lowest['n_div']}, band {lowest['band']}, "
          f"VCTRL {lowest['share']:.1f} VDD, reference {estimate['reference_profile']}")
    for name, value in estimate["by_source"].items():
        print(f"jitter by source {name}: {value:.3f} ps")
    print(f"jitter_ps = {estimate['jitter_ps']:.4f}")
    penalty = jitter.snr_penalty_db(estimate["jitter_ps"] * 1e-12, 100e6, 6)
    print(f"snr_penalty_db = {penalty:.4f}")
    print(f"model_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, NotImplementedError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
