# =============================================================================
# ring.py    Ring frequency at chosen bands and control voltages
# =============================================================================
"""Each VCTRL level asked is one transient from its own operating point,
because after a VCTRL step the bias settles for longer than a point's window.
The corner's speed is not known beforehand, so each window is sized for the
slowest ring of the design and the time step for the fastest."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ring as bench  # noqa: E402

# ss, -40 C, 1.71 V at 0.3 VDD and ff, 125 C, 1.89 V at 0.7 VDD, each with
# 15% margin (ring bench, schematic)
SLOW_PERIODS = (1.25e-9, 3.73e-9)
FAST_PERIODS = (0.373e-9, 0.928e-9)
FIRST_SETTLE = 3e-9


def order(points: list, vdd: float) -> list:
    """Indices that run the points by VCTRL and then by band."""
    checked = []
    for band, vctrl in points:
        if int(band) != band or not 0 <= band < bench.BANDS:
            raise ValueError(f"band {band} is not an integer in 0..{bench.BANDS - 1}")
        if not np.isfinite(vctrl) or not 0 <= vctrl <= vdd:
            raise ValueError(f"VCTRL {vctrl} V is outside 0 to {vdd} V")
        checked.append((int(band), float(vctrl)))
    if not checked:
        raise ValueError("no points asked")
    return sorted(range(len(checked)), key=lambda index: (checked[index][1], checked[index][0]))


def windows_for(points: list, vdd: float) -> tuple:
    """Transients (lists of windows, one a VCTRL level), the run order of
    the points, and the time step."""
    sequence = order(points, vdd)
    slow = bench.band_periods(*SLOW_PERIODS) / 1.1
    fast = bench.band_periods(*FAST_PERIODS) / 1.1
    levels = {}
    for index in sequence:
        band, vctrl = int(points[index][0]), float(points[index][1])
        levels.setdefault(vctrl, []).append((band, vctrl))
    runs = [bench.plan(level, slow, first_settle=FIRST_SETTLE) for level in levels.values()]
    step = min(fast[band] for band, _ in (points[index] for index in sequence))
    return runs, sequence, step / (bench.STEPS_CYCLE + 5)


def frequencies(tables: list, runs: list, sequence: list, vdd: float) -> np.ndarray:
    """Measured frequencies in Hz, put back in the order the points were asked."""
    found = bench.measure_runs(tables, runs, vdd)
    result = np.full(len(sequence), np.nan)
    for (_, measured), index in zip(found, sequence):
        result[index] = measured["freq"]
    if np.isnan(result).any():
        raise RuntimeError("a point has no frequency")
    return result


def tuning(work: Path, vdd: float, points: list) -> np.ndarray:
    """f(band, VCTRL) in Hz for each (band, VCTRL in volts) point."""
    runs, sequence, step = windows_for(points, vdd)
    tables = bench.simulate(Path(work), "fit_ring", runs, vdd, step=step)
    return frequencies(tables, runs, sequence, vdd)
