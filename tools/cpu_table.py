#!/usr/bin/env python3
# =============================================================================
# cpu_table.py    CPU seconds of every bench run under a signoff folder
# =============================================================================
"""Reads the CPU seconds that each command bench printed (a line NAME_cpu_s
= X in its command.log) under a signoff run's folder, every corner, sample,
crossing and fault, and prints them by run and summed by bench.

    python3 tools/cpu_table.py build/signoff/sspll
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)_cpu_s = (\S+)\s*$", re.M)


def read_run(log: Path) -> tuple:
    """The bench's own CPU figure: the last NAME_cpu_s line of the log, or
    (None, None) for a run that stopped before it printed one."""
    found = FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        return None, None
    name, text = found[-1]
    try:
        seconds = float(text)
    except ValueError:
        raise ValueError(f"{log}: {name}_cpu_s is not a number: {text!r}") from None
    if not seconds >= 0:
        raise ValueError(f"{log}: {name}_cpu_s is {text}")
    return name, seconds


def collect(folder: Path) -> list:
    """(run, bench, seconds) of every command.log under the folder; a run
    that printed no CPU figure has bench and seconds None."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no folder {folder}")
    runs = []
    for log in sorted(folder.rglob("command.log")):
        bench, seconds = read_run(log)
        runs.append((str(log.parent.relative_to(folder)), bench, seconds))
    if not runs:
        raise ValueError(f"no command.log under {folder}")
    return runs


def summed(runs: list) -> dict:
    totals = defaultdict(lambda: [0, 0.0])
    for _, bench, seconds in runs:
        if bench is not None:
            totals[bench][0] += 1
            totals[bench][1] += seconds
    return dict(totals)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        runs = collect(args.folder)
    except (OSError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    for run, bench, seconds in runs:
        if bench is None:
            print(f"{run:60s} {'':12s} no CPU figure: the run stopped before it printed one")
        else:
            print(f"{run:60s} {bench:12s} {seconds:9.1f}")
    print()
    total, counted = 0.0, 0
    for bench, (count, seconds) in sorted(summed(runs).items()):
        print(f"{bench:12s} {count:3d} runs {seconds:9.1f} CPU-s")
        total += seconds
        counted += count
    print(f"{'all':12s} {counted:3d} runs {total:9.1f} CPU-s, {total / 60:.1f} CPU-minutes; "
          f"{len(runs) - counted} runs printed no CPU figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
