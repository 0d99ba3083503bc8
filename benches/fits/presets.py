# =============================================================================
# presets.py    Preset levels and settling of VCTRL at the corner
# =============================================================================
"""The settle bench's deck (benches/settle.sp: vcmon's presets into the loop
filter) at the corner, and the model's preset as an exponential: the levels
the presets reach, and the time constant that takes the slowest of the three
steps to 1 mV in the time the deck measured."""

import math
import re
from pathlib import Path

from sspll import ngspice

DECK = Path(__file__).resolve().parents[1] / "settle.sp"
TOLERANCE = 1e-3          # the deck times each step to 1 mV
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)
STEPS = {"settle_lo_hi_ns": ("lo", "hi"), "settle_hi_lo_ns": ("hi", "lo"),
         "settle_mid_ns": ("lo", "mid")}


def figures(log: str) -> dict:
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise RuntimeError(f"settle deck printed {name} = {text!r}") from None
    return found


def fit(found: dict, vdd: float) -> dict:
    """Levels in volts and the largest time constant of the three steps."""
    names = list(STEPS) + [f"preset_{level}_ratio" for level in ("lo", "mid", "hi")]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"settle deck printed no {', '.join(missing)}")
    levels = {level: found[f"preset_{level}_ratio"] * vdd for level in ("lo", "mid", "hi")}
    if not levels["lo"] < levels["mid"] < levels["hi"]:
        raise RuntimeError(f"preset levels are out of order: {levels}")
    taus = []
    for name, (start, end) in STEPS.items():
        settle = found[name] * 1e-9
        step = abs(levels[end] - levels[start])
        if settle <= 0 or step <= TOLERANCE:
            raise RuntimeError(f"{name} of {found[name]} ns cannot give a time constant")
        taus.append(settle / math.log(step / TOLERANCE))
    return {"lo_v": levels["lo"], "mid_v": levels["mid"], "hi_v": levels["hi"],
            "tau_s": max(taus)}


def measure(work: Path, vdd: float) -> dict:
    body = DECK.read_text().splitlines()[1:]
    deck = Path(work) / "presets.sp"
    deck.write_text(ngspice.deck_head("preset settling") + "\n".join(body) + "\n")
    return fit(figures(ngspice.run(deck)), vdd)
