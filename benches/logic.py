#!/usr/bin/env python3
# =============================================================================
# logic.py    Reset test, synthesis and model-closed cases of sspll_ctrl
# =============================================================================
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic.run import CASES, RunError, bench, reset_test, synthesise  # noqa: E402


def cpu_seconds() -> float:
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def summary(record: dict) -> str:
    failed = [check for check in record["checks"] if not check["ok"]]
    figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
    if not failed:
        return f"case {record['case']}: pass ({figures})"
    reasons = "; ".join(f"{check['check']} ({check['detail']})" for check in failed)
    return f"case {record['case']}: FAIL {len(failed)}: {reasons}"


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    status = 0

    # Reset test
    try:
        print(f"unknown_outputs = {reset_test(work / 'reset')}")
    except RunError as error:
        print(f"reset test could not run: {error}")
        status = 1

    # Synthesis
    try:
        cells = synthesise(work / "synth")
        print(f"logic_cells = {cells['cells']}")
        print(f"logic_flops = {cells['flops']}")
    except RunError as error:
        print(f"synthesis could not run or left a latch: {error}")
        status = 1

    # Cases around the model
    try:
        records = bench(work / "cases")
    except RunError as error:
        print(f"cocotb bench could not run: {error}")
        records = None
        status = 1
    if records is not None:
        failures = 0
        seen = {record["case"] for record in records}
        for record in records:
            print(summary(record))
            failures += sum(not check["ok"] for check in record["checks"])
        for name in CASES:
            if name not in seen:
                print(f"case {name}: FAIL: no record")
                failures += 1
                status = 1
        print(f"failures = {failures}")

    print(f"logic_cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
