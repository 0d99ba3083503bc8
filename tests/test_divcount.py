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


def record(periods, refd=3.2, delay=0.4, tap=8):
    """Ring of PERIOD rising at a quarter cycle, REFD at `refd` cycles, DIV
    edges `delay` cycles after a ring rise and then `periods` ring cycles
    apart, DIV8 every `tap` cycles, and P1, P2 stepping N from 22 to 20 to 18
    in the middle of the second and fourth DIV periods."""
    stop = refd + 22 + sum(periods) + 6
    t = np.arange(0, stop * PERIOD, PERIOD / 40)
    ring = VDD / 2 * (1 - np.cos(2 * np.pi * t / PERIOD))
    ring = np.where(t < 0.5 * PERIOD, 0.0, ring)
    rises = np.ceil(refd) + 22.25 + np.concatenate([[0], np.cumsum(periods)])
    div = pulses(t, (rises + delay) * PERIOD, [(2 + k) * PERIOD for k in range(rises.size)])
    taps = np.arange(2.25, stop, tap) + delay
    div8 = pulses(t, taps * PERIOD, [tap / 2 * PERIOD] * taps.size)
    first = (rises[1] + periods[1] / 2) * PERIOD
    second = (rises[3] + periods[3] / 2) * PERIOD
    p1 = np.where((t >= first) & (t < second), 0.0, VDD)
    p2 = np.where(t >= second, 0.0, VDD)
    return {"time": t, "ring": ring, "div": div, "div8": div8,
            "refd": pulses(t, [refd * PERIOD], [stop * PERIOD]), "p1": p1, "p2": p2}


GOOD = [22, 22, 20, 20, 18, 18]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_divisor_from_p_bits():
    t = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, VDD), np.zeros(3)
    assert divcount.divisor_at(t, high, high, VDD / 2, 1.0) == 22
    assert divcount.divisor_at(t, low, high, VDD / 2, 1.0) == 20
    assert divcount.divisor_at(t, high, low, VDD / 2, 1.0) == 18


def test_periods_grouped_by_divisor():
    table = record(GOOD)
    found = divcount.periods_by_divisor(table["time"], table["ring"], table["div"],
                                        table["p1"], table["p2"], VDD / 2, 3.2 * PERIOD)
    assert {n: list(c) for n, c in found.items()} == {22: [22, 22], 20: [20, 20], 18: [18, 18]}


def test_band_counts_exactly_and_release():
    results = divcount.count_band(record(GOOD), VDD)
    for n in (18, 20, 22):
        assert results[n]["div"] == n
        assert results[n]["div8"] == 8
    # first DIV edge 22.4 cycles after a ring rise 1.05 cycles after REFD
    assert results[22]["release"] == pytest.approx(1.05 + 0.4, abs=0.05)
    assert divcount.count_errors({15: results}) == 0


def test_alternating_miscount_is_caught():
    results = divcount.count_band(record([22, 14, 20, 12, 18, 10]), VDD)
    assert [results[n]["div"] for n in (22, 20, 18)] == [14, 12, 10]
    assert divcount.count_errors({0: results}) == 3


def test_tap_at_twice_the_rate_is_caught():
    results = divcount.count_band(record(GOOD, tap=4), VDD)
    assert all(results[n]["div8"] == 4 for n in (18, 20, 22))
    assert divcount.count_errors({0: results, 15: results}) == 6


def test_tap_at_half_the_rate_is_caught():
    results = divcount.count_band(record(GOOD, tap=16), VDD)
    assert all(results[n]["div8"] != 8 for n in (18, 20, 22))


def test_falling_edges_are_not_counted():
    # DIV's high time grows a cycle each period, so falling-edge periods are N + 1
    table = record(GOOD)
    flipped = dict(table, div=VDD - table["div"])
    results = divcount.count_band(flipped, VDD)
    assert any(results[n]["div"] != n for n in (18, 20, 22))


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("counts", [[20, 12], [12, 20]])
def test_worst_in_either_order(counts):
    assert divcount.worst(counts, 20, 2) == 12


@pytest.mark.parametrize("counts", [[19, 22], [22, 19]])
def test_worst_is_furthest_either_side(counts):
    assert divcount.worst(counts, 20, 2) == 22


def test_too_few_periods_is_an_error():
    assert divcount.worst([20], 20, 2) == 0
    assert divcount.worst(None, 20, 2) == 0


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
