# =============================================================================
# test_loopgain.py    Sampled loop gain against known answers
# =============================================================================
import math

import numpy as np
import pytest

from sspll.loopgain import LoopGain

T_REF = 20e-9
R, KVCO = 18.7e3, 250e6


def first_order(gain, **options):
    """C1 so large and C2 so small that Z is R: the loop is L(z) = K / (z - 1)
    with K = K_d 2 pi R K_vco T."""
    kd = gain / (2 * math.pi * R * KVCO * T_REF)
    return LoopGain(kd, KVCO, R, 1e-6, 1e-18, **options)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_first_order_sampled_loop():
    loop = first_order(0.5)
    # |K / (e^(j theta) - 1)| = 1 at 2 sin(theta / 2) = K, and the angle is
    # -(90 deg + theta / 2)
    theta = 2 * math.asin(0.25)
    assert loop.crossover_hz() == pytest.approx(theta / (2 * math.pi) * 50e6, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(90 - math.degrees(theta / 2), abs=0.01)
    # H = K / (z - 1 + K): |H|^2 = 1/2 at cos(theta) = 0.75
    assert loop.bandwidth_hz() == pytest.approx(math.acos(0.75) / (2 * math.pi) * 50e6,
                                                rel=1e-4)


def test_first_order_with_the_holds_lag():
    loop = first_order(0.5, sampled=False)
    # K / (s T) e^(-s T / 2): crossover at omega T = K, margin 90 deg - K / 2
    assert loop.crossover_hz() == pytest.approx(0.5 / (2 * math.pi) * 50e6, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(90 - math.degrees(0.25), abs=0.01)
    # the hold's lag puts the crossover 1.1% low against the sampled loop
    ratio = loop.crossover_hz() / first_order(0.5).crossover_hz()
    assert ratio == pytest.approx(0.9894, abs=1e-3)


def test_slow_loop_is_the_continuous_one():
    # with f_ref far above the crossover the sampling vanishes
    fast = dict(f_ref_hz=5e9)
    sampled = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12, **fast)
    continuous = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12, sampled=False, **fast)
    assert sampled.crossover_hz() == pytest.approx(continuous.crossover_hz(), rel=2e-3)
    assert sampled.phase_margin_deg() == pytest.approx(continuous.phase_margin_deg(), abs=0.2)
    assert sampled.bandwidth_hz() == pytest.approx(continuous.bandwidth_hz(), rel=2e-3)


def test_plan_loop_sampled_against_held():
    # the plan's 2.05 MHz loop: the hold's lag overstates the bandwidth by
    # 13% and understates the margin by 5.6 degrees
    sampled = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12)
    held = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12, sampled=False)
    assert held.bandwidth_hz() / sampled.bandwidth_hz() == pytest.approx(1.126, abs=0.005)
    assert sampled.phase_margin_deg() - held.phase_margin_deg() == pytest.approx(5.6, abs=0.2)


def test_closed_form_matches_the_series():
    delay, width = 0.3e-9, 0.84e-9
    loop = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12, pulse_delay_s=delay, pulse_s=width)
    total = 24.7e-12
    zero, pole = R * 24e-12, R * 24e-12 * 0.7e-12 / total

    def integral(t):
        return (t + (zero - pole) * (1 - np.exp(-t / pole))) / total

    z = 1.02 * np.exp(0.3j)
    inside = np.linspace(delay, delay + width, 2001)
    series = sum(np.mean(integral(n * T_REF - inside)) * z ** -n for n in range(1, 3000))
    assert loop.sampled_response(z) == pytest.approx(series, rel=1e-6)


def test_pulse_delay_costs_margin():
    prompt = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12)
    late = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12, pulse_delay_s=4e-9, pulse_s=2e-9)
    # the ramp of the integral path comes d + w / 2 later, while the step of
    # the proportional path is already complete at the next sample, so the
    # loss is under a pure delay's 360 f_c (d + w / 2) = 3.7 degrees
    loss = prompt.phase_margin_deg() - late.phase_margin_deg()
    assert 1.0 < loss < 3.7


def test_memory_costs_margin_not_gain():
    prompt = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12)
    lagging = LoopGain(0.45e-6, KVCO, R, 24e-12, 0.7e-12, memory=0.5)
    assert abs(lagging.open_loop(1e3)) == pytest.approx(abs(prompt.open_loop(1e3)), rel=1e-3)
    assert prompt.phase_margin_deg() - lagging.phase_margin_deg() > 4


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("options", [dict(r_ohm=0), dict(c2_f=-1e-12),
                                     dict(pulse_delay_s=19e-9, pulse_s=2e-9),
                                     dict(pulse_s=-1e-9), dict(memory=1.0)])
def test_unusable_loop_fails(options):
    values = dict(kd_a_per_rad=0.45e-6, kvco_hz_per_v=KVCO, r_ohm=R, c1_f=24e-12, c2_f=0.7e-12)
    values.update(options)
    with pytest.raises(ValueError):
        LoopGain(**values)


def test_gain_too_low_has_no_crossover():
    with pytest.raises(ValueError, match="does not fall"):
        LoopGain(1e-15, KVCO, R, 24e-12, 0.7e-12).crossover_hz()
