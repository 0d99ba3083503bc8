# =============================================================================
# filter.py    Loop filter R, C1 and C2 at the corner
# =============================================================================
"""Two copies of the filter, each driven at one node with the other node
grounded. At 1 MHz the drive current is 1/R + j*2*pi*f*C of the driven
node, so one AC point gives R and the node's capacitance."""

import math
import re
from pathlib import Path

from sspll import ngspice

FREQUENCY = 1e6

DECK = """\
.option num_threads=1
VA   vctrl_a 0 dc 0 ac 1
VA1  vc1_a   0 dc 0
VB   vc1_b   0 dc 0 ac 1
VB2  vctrl_b 0 dc 0
XA   vctrl_a vc1_a 0 filter
XB   vctrl_b vc1_b 0 filter
.control
set num_threads=1
ac lin 1 {f:.6e} {f:.6e}
let ia_re = real(-i(va))
let ia_im = imag(-i(va))
let ib_re = real(-i(vb))
let ib_im = imag(-i(vb))
echo "filter ia_re $&ia_re ia_im $&ia_im"
echo "filter ib_re $&ib_re ib_im $&ib_im"
.endc
.end
"""


def parse(text: str) -> dict:
    """R from both drives' real parts, which must agree, and each node's C."""
    values = {}
    for side in ("a", "b"):
        number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
        match = re.search(rf"^filter i{side}_re {number} i{side}_im {number}\s*$", text, re.M)
        if not match:
            raise RuntimeError(f"filter run printed no current for drive {side}")
        values[side] = complex(float(match.group(1)), float(match.group(2)))
    conductance = [values[side].real for side in ("a", "b")]
    if min(conductance) <= 0:
        raise RuntimeError(f"filter conductance is not positive: {conductance}")
    if abs(conductance[0] - conductance[1]) > 1e-3 * max(conductance):
        raise RuntimeError(f"filter R differs between its two ends: {conductance}")
    omega = 2 * math.pi * FREQUENCY
    c2, c1 = values["a"].imag / omega, values["b"].imag / omega
    if c1 <= 0 or c2 <= 0:
        raise RuntimeError(f"filter capacitance is not positive: C1 {c1}, C2 {c2}")
    return {"r_ohm": 2 / sum(conductance), "c1_f": c1, "c2_f": c2}


def measure(work: Path) -> dict:
    deck = work / "filter_fit.sp"
    deck.write_text(ngspice.deck_head("filter values") + DECK.format(f=FREQUENCY))
    return parse(ngspice.run(deck))
