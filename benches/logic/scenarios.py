# =============================================================================
# scenarios.py    Cold start and shared steps of the logic cases
# =============================================================================
import json
import os
from pathlib import Path

from checks import (CAL_CYCLES, RESIDUAL, SEARCH_CYCLES, SETTLE_PPM, SETTLE_PS, acceptable_bands,
                    ideal_units, residual, sequence_faults, settled, trim_index, trim_units,
                    windows)
from harness import Harness

ROOT       = Path(__file__).resolve().parents[2]
CASES      = ROOT / "tests" / "cases"
CYCLE_US   = 0.02
COLD_LIMIT = 1000
REG_CTRL   = 0
REG_DIVN   = 1
REG_BAND   = 2


class Record:
    """Checks and figures of one case, appended to the results file."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, what, ok, detail=""):
        self.checks.append({"check": what, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    def crashed(self, error):
        self.check("case ran to its end", False, f"{type(error).__name__}: {error}")

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        line = json.dumps({"case": self.name, "checks": self.checks, "figures": self.figures})
        with open(path, "a") as results:
            results.write(line + "\n")


def plant(name):
    from sspll.model import load_params
    return load_params(CASES / f"logic_{name}.json")


def is_locked(fields):
    return fields["lock"] == 1


async def start(dut, params, n_div=20, seed=1, manual_band=None):
    bench = Harness(dut, params, seed=seed)
    await bench.reset()
    # the first cycles after rst_n rises are still held by the reset synchroniser
    if n_div != 20:
        bench.write(2, REG_DIVN, n_div - 16)
    if manual_band is not None:
        bench.write(2, REG_BAND, manual_band)
        bench.write(3, REG_CTRL, 0b101)
    return bench


# =============================================================================
# Cold start
# =============================================================================

def calibration_counts(bench, start=0, stop=None):
    """Counts of the last two calibration windows between two cycles."""
    gate = bench.series("cnt_en")[start:stop]
    runs = [(first + start, length) for first, length in windows(gate) if length == CAL_CYCLES]
    if len(runs) < 2:
        return None
    return [sum(bench.edges[first:first + length]) for first, length in runs[-2:]]


def searches(bench, start=0, stop=None):
    gate = bench.series("cnt_en")[start:stop]
    return sum(1 for _, length in windows(gate) if length == SEARCH_CYCLES)


def cold_checks(record, bench, params, n_div, start=0, limit=COLD_LIMIT):
    """Checks of a start from `start` to the lock flag, and its figures."""
    drop = bench.first("lock", value=0, start=start)
    lock_at = None if drop is None else bench.first("lock", start=drop)
    locked = lock_at is not None and lock_at - start <= limit
    record.check(f"lock flag within {limit * CYCLE_US:.0f} us", locked,
                 "never" if lock_at is None else f"{(lock_at - start) * CYCLE_US:.2f} us")
    faults = sequence_faults(bench.outputs, start)
    record.check("output sequence", not faults and bench.bad_codes == 0,
                 "; ".join(faults[:3]) or f"{bench.bad_codes} bad band codes")
    if lock_at is None:
        return None

    errors = [row[0] for row in bench.model[start:lock_at + 1]]
    freqs = [row[1] for row in bench.model[start:lock_at + 1]]
    wander, ppm = settled(errors, freqs, n_div, float(params["f_ref_hz"]))
    record.check("phase settled at lock", wander < SETTLE_PS and ppm < SETTLE_PPM,
                 f"{wander:.2f} ps peak to peak, {ppm:.1f} ppm")

    vdd = float(params["vdd"])
    vctrl = bench.model[lock_at][2]
    record.check("VCTRL inside the window at lock", 0.3 * vdd < vctrl < 0.7 * vdd, f"{vctrl:.3f} V")

    band = bin(bench.series("band_t")[lock_at]).count("1")
    allowed = acceptable_bands(params, n_div)
    record.check("band nearest the target", band in allowed, f"band {band}, nearest {sorted(allowed)}")

    counts = calibration_counts(bench, start, lock_at)
    units = bench.series("trim")[lock_at]
    if record.check("calibration counts seen", counts is not None):
        cal_band = bin(bench.series("band_t")[_last_cal_cycle(bench, start, lock_at)]).count("1")
        index = min(max(trim_index(counts[0], counts[1], n_div) + band - cal_band, 0), 28)
        record.check("trim from the counts", units == trim_units(index),
                     f"{units} units, rule {trim_units(index)} from {counts[0]} and {counts[1]}")
        error = residual(units, ideal_units(params, band, n_div))
        record.check(f"trim residual within {RESIDUAL:.0%}", abs(error) <= RESIDUAL, f"{error * 100:+.1f}%")
        record.figures["trim_residual_pct"] = round(error * 100, 2)

    flags = bench.series("cal_fail")[lock_at], bench.series("lock_lost")[lock_at]
    record.check("no cal_fail or lock_lost", flags == (0, 0), f"cal_fail {flags[0]}, lock_lost {flags[1]}")
    record.figures.update(lock_us=round((lock_at - start) * CYCLE_US, 2), band=band, trim_units=units,
                          phase_error_ps=round(bench.model[lock_at][0] * 1e12, 2),
                          vctrl_v=round(vctrl, 4), wander_ps=round(wander, 3), freq_ppm=round(ppm, 2))
    return lock_at


def _last_cal_cycle(bench, start, stop):
    gate = bench.series("cnt_en")[start:stop]
    runs = [first + start for first, length in windows(gate) if length == CAL_CYCLES]
    return runs[-1]


async def hold_checks(record, bench, cycles=50):
    """The lock flag stays and the helper stays silent after lock."""
    first = bench.cycle + 1
    await bench.run(cycles)
    locks = bench.series("lock")[first:]
    pulses = sum(row[4] + row[5] for row in bench.model[first:])
    record.check(f"lock held for {cycles} cycles, no dead-zone pulse",
                 all(locks) and pulses == 0, f"{pulses} pulses")


async def cold_start(dut, record, params, n_div, seed=1):
    bench = await start(dut, params, n_div, seed)
    await bench.run(COLD_LIMIT + 100, until=is_locked)
    lock_at = cold_checks(record, bench, params, n_div)
    if lock_at is not None:
        await hold_checks(record, bench)
    record.figures["cycles"] = bench.cycle + 1
    record.figures["cal_fail"] = bench.series("cal_fail")[-1]
    return bench, lock_at
