# =============================================================================
# test_settle_measure.py    Known answers of the edge shape and delay measures
# =============================================================================
"""The settling run's oscillator takes the ring node's rising swing, and its
replicas take the transistor replicas' delays; both are measured here on
signals whose answers are known."""

import numpy as np
import pytest

from sspll.measure import edge_delay_ps, rising_shape

PS = 1e-12
NS = 1e-9


def skewed_wave(period, rise_share, t_stop, step=1 * PS, low=0.1, high=1.7):
    """Triangle from `low` to `high`, rising over rise_share of the period,
    with its minima at whole periods."""
    t = np.arange(0, t_stop, step)
    phase = (t / period) % 1
    rising = phase < rise_share
    v = np.where(rising, low + (high - low) * phase / rise_share,
                 high - (high - low) * (phase - rise_share) / (1 - rise_share))
    return t, v


@pytest.mark.parametrize("rise_share", [0.3, 0.7])
def test_rising_shape_known_triangle(rise_share):
    period = 1 * NS
    t, v = skewed_wave(period, rise_share, 10 * NS)
    shape = rising_shape(t, v, ring_level=0.9, t_start=1 * NS, points=5)
    assert shape["period_s"] == pytest.approx(period, rel=1e-4)
    assert shape["span_s"] == pytest.approx(rise_share * period, abs=2 * PS)
    # 0.9 V is half way up a 0.1 to 1.7 V swing
    assert shape["to_crossing_s"] == pytest.approx(rise_share * period / 2, abs=2 * PS)
    assert np.allclose(shape["volts"], np.linspace(0.1, 1.7, 5), atol=0.01)


def test_rising_shape_needs_whole_periods():
    t, v = skewed_wave(1 * NS, 0.5, 2.2 * NS)
    with pytest.raises(ValueError, match="crossings"):
        rising_shape(t, v, ring_level=0.9, t_start=0.0)
    flat = np.full_like(t, 0.5)
    with pytest.raises(ValueError, match="crossings"):
        rising_shape(t, flat, ring_level=0.9, t_start=0.0)


def test_rising_shape_refuses_garbled_input():
    t, v = skewed_wave(1 * NS, 0.5, 10 * NS)
    v[500] = np.nan
    with pytest.raises(ValueError):
        rising_shape(t, v, ring_level=0.9, t_start=0.0)
    with pytest.raises(ValueError, match="points"):
        rising_shape(t, np.nan_to_num(v), ring_level=0.9, t_start=0.0, points=2)


def ramp(t, at, width, rising=True, vdd=1.8):
    v = np.clip((t - at) / width + 0.5, 0, 1) * vdd
    return v if rising else vdd - v


@pytest.mark.parametrize("delay_ps", [40.0, 170.0, 770.0])
def test_edge_delay_known_answer_inverting(delay_ps):
    t = np.arange(0, 4 * NS, 1 * PS)
    a = ramp(t, 1 * NS, 60 * PS)
    b = ramp(t, 1 * NS + delay_ps * PS, 150 * PS, rising=False)
    measured = edge_delay_ps(t, a, b, 0.9, edge_a="rise", edge_b="fall", t_start=0.5 * NS)
    assert measured == pytest.approx(delay_ps, abs=1.0)
    # the wrong edge of b is not the answer
    with pytest.raises(ValueError, match="no rise edge"):
        edge_delay_ps(t, a, b, 0.9, edge_a="rise", edge_b="rise", t_start=0.5 * NS)


def test_edge_delay_mean_of_edges():
    t = np.arange(0, 8 * NS, 1 * PS)
    a = ramp(t, 1 * NS, 60 * PS) - ramp(t, 4 * NS, 60 * PS) + ramp(t, 5 * NS, 60 * PS)
    b = (ramp(t, 1.1 * NS, 60 * PS) - ramp(t, 4.2 * NS, 60 * PS)
         + ramp(t, 5.3 * NS, 60 * PS))
    assert edge_delay_ps(t, a, b, 0.9) == pytest.approx(200.0, abs=1.0)


def test_edge_delay_fails_without_edges():
    t = np.arange(0, 4 * NS, 1 * PS)
    a = ramp(t, 1 * NS, 60 * PS)
    with pytest.raises(ValueError, match="no rise edge on the first"):
        edge_delay_ps(t, a, a, 0.9, t_start=2 * NS)
    with pytest.raises(ValueError):
        edge_delay_ps(t, a, np.zeros_like(t), 0.9)


def square(t, rises, width, vdd=1.8, edge=20 * PS):
    v = np.zeros_like(t)
    for rise in rises:
        v += ramp(t, rise, edge, vdd=vdd) - ramp(t, rise + width, edge, vdd=vdd)
    return v


@pytest.mark.parametrize("offset_ps", [-84.0, 23.0])
def test_sampling_offsets_known_answer(offset_ps):
    from sspll.measure import sampling_offsets_ps
    t = np.arange(0, 60 * NS, 2 * PS)
    period = 1 * NS
    ring = square(t, np.arange(0.3, 59, 1.0) * NS, period / 2)
    # the ring crosses offset_ps after the switch opens (SMP falls)
    instants = np.array([10.3, 30.3, 50.3]) * NS - offset_ps * PS
    smp = square(t, instants - 0.25 * NS, 0.25 * NS)
    found = sampling_offsets_ps(t, ring, smp, ring_level=0.9, smp_level=0.9, t_after=5 * NS)
    assert np.allclose(found, offset_ps, atol=1.0)
    later = sampling_offsets_ps(t, ring, smp, ring_level=0.9, smp_level=0.9, t_after=20 * NS)
    assert later.size == 2


def test_sampling_offsets_fail_without_instants_or_ring():
    from sspll.measure import sampling_offsets_ps
    t = np.arange(0, 20 * NS, 2 * PS)
    ring = square(t, np.arange(0.3, 19, 1.0) * NS, 0.5 * NS)
    with pytest.raises(ValueError, match="sampling instant"):
        sampling_offsets_ps(t, ring, np.zeros_like(t), ring_level=0.9, smp_level=0.9)
    smp = square(t, [5 * NS], 0.25 * NS)
    with pytest.raises(ValueError, match="ring"):
        sampling_offsets_ps(t, np.zeros_like(t), smp, ring_level=0.9, smp_level=0.9)
