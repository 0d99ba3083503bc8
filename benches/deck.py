#!/usr/bin/env python3
# =============================================================================
# deck.py    Runs a plain bench deck as a command bench
# =============================================================================
"""Usage: python3 benches/deck.py NAME [BLOCK ...]. Runs benches/NAME.sp on
the corner's header and netlist, with the schematics spice/BLOCK.spice of
blocks that the configuration does not supply, repeats its figures and adds
NAME_cpu_s."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


def figures(log: str) -> list:
    """(name, value) of every figure line, in order; a line that names a
    figure but holds no number is an error."""
    found = []
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {text!r}")
        found.append((name, value))
    if not found:
        raise ValueError("the deck printed no figure")
    return found


def main(name: str, blocks: list) -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    schematics = [ROOT / "spice" / f"{block}.spice" for block in blocks]
    for path in schematics:
        if not path.is_file():
            raise OSError(f"no schematic {path}")
    deck = work / f"{name}.sp"
    deck.write_text(ngspice.deck_head(f"{name} bench", *schematics)
                    + "\n".join(body) + "\n")
    for label, value in figures(ngspice.run(deck)):
        print(f"{label} = {value:.6g}")
    print(f"{name}_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: deck.py NAME [BLOCK ...]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2:]))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"deck {sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
