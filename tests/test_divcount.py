# =============================================================================
# test_divcount.py    Counting code of the divider ratio bench
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divcount  # noqa: E402

from sspll.waves import read_wrdata  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------
def pulses(t, edges, widths):
    """High from each edge for its width, else low."""
    high = np.zeros_like(t)
    for edge, width in zip(edges, widths):
        high[(t >= edge) & (t < edge + width)] = VDD
    return high


def record(periods, refd=2.2, delay=0.4, tap=8):
    """Ring of PERIOD rising at a quarter cycle, REFD at `refd` cycles, the
    first DIV edge 16 cycles after the next ring rise and the others
    `periods` ring cycles apart, each `delay` cycles after a ring rise, DIV8
    every `tap` cycles, and P1, P2 stepping N from 16 to 22, 20 and 18 in the
    middle of the release and of the first two DIV periods."""
    rises = np.ceil(refd) + 16.25 + np.concatenate([[0], np.cumsum(periods)])
    stop = rises[-1] + 3
    t = np.arange(0, stop * PERIOD, PERIOD / 40)
    ring = VDD / 2 * (1 - np.cos(2 * np.pi * t / PERIOD))
    ring = np.where(t < 0.5 * PERIOD, 0.0, ring)
    div = pulses(t, (rises + delay) * PERIOD, [(1 + k) * PERIOD for k in range(rises.size)])
    taps = np.arange(2.25, stop, tap) + delay
    div8 = pulses(t, taps * PERIOD, [tap / 2 * PERIOD] * taps.size)
    changes = [(refd + 8) * PERIOD] + [(rises[k] + periods[k] / 2) * PERIOD for k in (0, 1)]
    p1 = np.where((t >= changes[0]) & (t < changes[1]) | (t >= changes[2]), VDD, 0.0)
    p2 = np.where((t >= changes[0]) & (t < changes[2]), VDD, 0.0)
    return {"time": t, "ring": ring, "div": div, "div8": div8,
            "refd": pulses(t, [refd * PERIOD], [stop * PERIOD]), "p1": p1, "p2": p2}


GOOD = [22, 20, 18]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_divisor_from_p_bits():
    t = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, VDD), np.zeros(3)
    assert divcount.divisor_at(t, high, high, VDD / 2, 1.0) == 22
    assert divcount.divisor_at(t, low, high, VDD / 2, 1.0) == 20
    assert divcount.divisor_at(t, high, low, VDD / 2, 1.0) == 18
    assert divcount.divisor_at(t, low, low, VDD / 2, 1.0) == 16


def test_pwl_steps_through_the_divisors():
    p1, p2 = divcount.levels(VDD, ("a", "b", "c"))
    assert p1[1::2] == [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD]
    assert p2[1::2] == [0.0, 0.0, VDD, VDD, VDD, VDD, 0.0]
    assert p1[2::2] == ["$&a", "$&a_end", "$&b", "$&b_end", "$&c", "$&c_end"]
    assert len(p1) == len(divcount.IDLE.split())


def test_periods_grouped_by_divisor():
    table = record(GOOD)
    found = divcount.periods_by_divisor(table["time"], table["ring"], table["div"],
                                        table["p1"], table["p2"], VDD / 2, 2.2 * PERIOD)
    assert {n: list(c) for n, c in found.items()} == {22: [22], 20: [20], 18: [18]}


def test_band_counts_exactly_and_release():
    results = divcount.count_band(record(GOOD), VDD)
    assert results["div"] == {22: 22, 20: 20, 18: 18}
    assert results["div8"] == 8
    # first DIV edge 16.4 cycles after a ring rise 1.05 cycles after REFD
    assert results["release"] == pytest.approx(1.05 + 0.4, abs=0.05)
    assert divcount.count_errors({15: results}) == 0


def test_wrong_ratios_are_caught():
    results = divcount.count_band(record([14, 12, 10]), VDD)
    assert results["div"] == {22: 14, 20: 12, 18: 10}
    assert divcount.count_errors({0: results}) == 3


def test_one_ratio_off_by_one_is_caught():
    results = divcount.count_band(record([22, 21, 18]), VDD)
    assert results["div"] == {22: 22, 20: 21, 18: 18}
    assert divcount.count_errors({0: results}) == 1


def test_record_ending_early_is_an_error():
    table = record(GOOD)
    end = table["time"] < (3 + 16 + 22 + 20 + 10) * PERIOD
    short = {name: values[end] for name, values in table.items()}
    results = divcount.count_band(short, VDD)
    assert results["div"][18] == 0
    assert divcount.count_errors({0: results}) == 1


def test_tap_at_twice_the_rate_is_caught():
    results = divcount.count_band(record(GOOD, tap=4), VDD)
    assert results["div8"] == 4
    assert divcount.count_errors({0: results, 15: results}) == 2


def test_tap_at_half_the_rate_is_caught():
    results = divcount.count_band(record(GOOD, tap=16), VDD)
    assert results["div8"] != 8


def test_falling_edges_are_not_counted():
    # DIV's high time grows a cycle each period, so falling-edge periods are N + 1
    table = record(GOOD)
    flipped = dict(table, div=VDD - table["div"])
    results = divcount.count_band(flipped, VDD)
    assert any(results["div"][n] != n for n in (18, 20, 22))


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("counts", [[20, 12], [12, 20]])
def test_worst_in_either_order(counts):
    assert divcount.worst(counts, 20, 1) == 12


@pytest.mark.parametrize("counts", [[19, 22], [22, 19]])
def test_worst_is_furthest_either_side(counts):
    assert divcount.worst(counts, 20, 1) == 22


def test_too_few_periods_is_an_error():
    assert divcount.worst([], 20, 1) == 0
    assert divcount.worst(None, 20, 1) == 0
    assert divcount.worst([8, 8, 8], 8, 4) == 0


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
def test_stopped_ring_fails():
    table = record(GOOD)
    with pytest.raises(ValueError, match="oscillate"):
        divcount.count_band(dict(table, ring=np.zeros_like(table["ring"])), VDD)


def test_missing_refd_fails():
    table = record(GOOD)
    with pytest.raises(ValueError, match="REFD"):
        divcount.count_band(dict(table, refd=np.zeros_like(table["refd"])), VDD)


def test_missing_probe_fails():
    with pytest.raises(RuntimeError, match="band"):
        divcount.probed_periods("probe band 15 period 1.5e-09\n")
    with pytest.raises(RuntimeError, match="period"):
        divcount.probed_periods("probe band 15 period nan\nprobe band 0 period 5e-10\n")


@pytest.mark.parametrize("name", ["empty.txt", "short_row.txt", "non_number.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, divcount.VECTORS)
