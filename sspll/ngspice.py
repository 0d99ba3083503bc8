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
SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", re.M | re.S | re.I)
KIT_CELL = "sky130_fd_sc_hd__"
JUNCTION = re.compile(r"\bad\s*=", re.I)


def plain_kit_cells(netlist: str) -> list:
    """Kit cells whose first definition, the one ngspice keeps, carries no
    junction areas: the kit's schematic netlist rather than its extracted
    layout. A .subckt without its .ends is an error."""
    if len(re.findall(r"^\.subckt\b", netlist, re.M | re.I)) != \
            len(re.findall(r"^\.ends\b", netlist, re.M | re.I)):
        raise ValueError("the netlist's .subckt and .ends lines do not pair")
    seen, plain = set(), []
    for match in SUBCKT.finditer(netlist):
        name = match.group(1).lower()
        if name in seen or not name.startswith(KIT_CELL):
            continue
        seen.add(name)
        if not JUNCTION.search(match.group(2)):
            plain.append(name)
    return plain


def deck_head(title: str, *includes: Path) -> str:
    """Title line, the corner's models and cells, then the given files. The
    bench's kit cells must be the extracted ones, which its configuration
    lists."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if netlist.is_file():
        plain = plain_kit_cells(netlist.read_text(errors="replace"))
        if plain:
            raise RuntimeError("kit cells without junction areas in the bench's netlist "
                               f"(not listed extracted for the bench): {', '.join(plain)}")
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
