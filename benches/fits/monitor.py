# =============================================================================
# monitor.py    Window comparators' thresholds and delay at the corner
# =============================================================================
"""Two copies of vcmon, their VC1 and VCTRL stepped by 1 mV a reference cycle
through each threshold, upwards through the high one and downwards through
the low one, each step half a cycle before the comparators' clock edge. A
threshold is the middle of the last step that left the output low and the
first that set it; the delay runs from the deciding clock edge to the
output's rise."""

from pathlib import Path

import numpy as np

from sspll import ngspice
from sspll.measure import crossings
from sspll.waves import read_wrdata

T_REF = 20e-9
FIRST_EDGE = 10e-9         # REFS's first rise
STEP = 1e-3                # V a reference cycle
SPAN = 12                  # steps on each side of the ladder's tap
VECTORS = ["v(refs)", "v(hc1)", "v(lc1)", "v(hvhi)", "v(lvlo)"]


def staircase(centre: float, sign: int) -> str:
    """PWL from centre - sign * SPAN * STEP, one step a cycle, each at the
    middle of a cycle between two clock edges."""
    points = []
    for k in range(2 * SPAN + 1):
        level = centre + sign * (k - SPAN) * STEP
        start = FIRST_EDGE - T_REF / 2 + k * T_REF
        points += [(max(start, 0.0), level), (start + T_REF - 100e-12, level)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def deck(vdd: float, data: Path) -> str:
    stop = FIRST_EDGE + (2 * SPAN + 1.5) * T_REF
    lines = [ngspice.deck_head("window comparators' thresholds"),
             ".option num_threads=1",
             ".options method=trap",
             f"VDD   vdd 0 {vdd}",
             f"VREFS src 0 pulse(0 {vdd} {FIRST_EDGE:.3e} 100p 100p 9.9n 20n)",
             "RREFS src refs 50",
             "VLOW  low 0 0",
             f"VH1   hc1   0 {staircase(0.7 * vdd, +1)}",
             f"VHC   hctrl 0 {staircase(0.7 * vdd, +1)}",
             f"VL1   lc1   0 {staircase(0.3 * vdd, -1)}",
             f"VLC   lctrl 0 {staircase(0.3 * vdd, -1)}",
             "XHI   vdd 0 refs hctrl hc1 low low low low hvhi hvlo vcmon",
             "XLO   vdd 0 refs lctrl lc1 low low low low lvhi lvlo vcmon",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.1n {stop:.4e}",
             f"wrdata {data} {' '.join(VECTORS)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip(data: dict, vdd: float, node: str, output: str) -> tuple:
    """The threshold at which `output` first rises and its delay after the
    deciding clock edge."""
    t = data["time"]
    clocks = crossings(t, data["v(refs)"], vdd / 2, "rise")
    rises = crossings(t, data[output], vdd / 2, "rise")
    rises = rises[rises > clocks[0]] if clocks.size else rises
    if clocks.size < 2 or rises.size == 0:
        raise ValueError(f"{output} never rises after a clock edge")
    deciding = clocks[clocks < rises[0]]
    if deciding.size < 2:
        raise ValueError(f"{output} rises before its second clock edge")
    now, before = (float(np.interp(edge, t, data[node])) for edge in deciding[-1:-3:-1])
    return (now + before) / 2, float(rises[0] - deciding[-1])


def fit(data: dict, vdd: float) -> dict:
    high, high_delay = trip(data, vdd, "v(hc1)", "v(hvhi)")
    low, low_delay = trip(data, vdd, "v(lc1)", "v(lvlo)")
    if not low < high:
        raise ValueError(f"thresholds out of order: low {low:.4f} V, high {high:.4f} V")
    return {"lo_v": low, "hi_v": high, "delay_s": max(high_delay, low_delay)}


def measure(work: Path, vdd: float) -> dict:
    table = Path(work) / "monitor.txt"
    path = Path(work) / "monitor.sp"
    path.write_text(deck(vdd, table))
    ngspice.run(path)
    return fit(read_wrdata(table, VECTORS), vdd)
