# =============================================================================
# ngspice.py    Batch ngspice runs for the command benches
# =============================================================================
"""Deck heads from signoff's environment and batch runs that fail loudly."""

import os
import re
import resource
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^Error|simulation\(s\) aborted|Timestep too small|meas.* failed",
                     re.M | re.I)


def deck_head(title: str, *includes: Path) -> str:
    """Title line, the corner's models and cells, then the given files."""
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n"


def run(deck: Path) -> str:
    """Runs ngspice in batch mode beside the deck and returns its log."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", str(deck)], stdout=out,
                               stderr=subprocess.STDOUT, cwd=deck.parent)
    text = log.read_text(errors="replace")
    match = FAILURE.search(text)
    if code != 0 or match:
        reason = match.group(0) if match else f"exit code {code}"
        raise RuntimeError(f"ngspice failed on {deck.name} ({reason}), see {log}")
    return text


def cpu_seconds() -> float:
    """User and system time of every ngspice run this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
