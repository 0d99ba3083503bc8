# =============================================================================
# test_model.py    Loop gain and the edge-by-edge loop model
# =============================================================================
import json
import math

import numpy as np
import pytest

from sspll.loopgain import LoopGain
from sspll.model import (Controls, Detector, Loop, Tuning, check_params, load_params,
                         loop_gain, nominal_params, save_params)

# the plan's loop, continuous with the sampling as a hold's lag
NOMINAL = LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12, sampled=False)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
def test_nominal_loop_matches_the_plan():
    # SSPLL architecture, section 4: 2.05 MHz crossover, 3.35 MHz, 63 degrees
    assert NOMINAL.crossover_hz() == pytest.approx(2.05e6, rel=0.01)
    assert NOMINAL.bandwidth_hz() == pytest.approx(3.35e6, rel=0.01)
    assert NOMINAL.phase_margin_deg() == pytest.approx(63.5, abs=0.5)
    assert NOMINAL.peaking_db() == pytest.approx(1.2, abs=0.1)


@pytest.mark.parametrize("gain, bandwidth", [(0.64, 2.02e6), (1.39, 5.06e6)])
def test_gain_spread_moves_bandwidth(gain, bandwidth):
    loop = LoopGain(0.45e-6 * gain, 250e6, 18.7e3, 24e-12, 0.7e-12, sampled=False)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=0.01)


def test_sampling_lag_costs_margin():
    # e^(-sT/2) at 2.05 MHz is 7.4 degrees
    slow = LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12, f_ref_hz=5e9, sampled=False)
    assert slow.phase_margin_deg() - NOMINAL.phase_margin_deg() == pytest.approx(7.4, abs=0.2)


def test_gain_too_low_has_no_crossover():
    with pytest.raises(ValueError, match="does not fall"):
        LoopGain(1e-15, 250e6, 18.7e3, 24e-12, 0.7e-12).crossover_hz()


# -----------------------------------------------------------------------------
# Tuning and detector tables
# -----------------------------------------------------------------------------
def test_tuning_fit_and_slope():
    params = nominal_params()
    tuning = Tuning(params["ring"])
    assert tuning.freq(8, 0.9) == pytest.approx(1.0e9, rel=1e-9)
    assert tuning.freq(7, 0.9) == pytest.approx(1.06e9, rel=1e-9)
    assert tuning.kvco(8, 0.9) == pytest.approx(250e6, rel=1e-6)
    # beyond the table the end slope continues
    assert tuning.freq(8, 2.0) - tuning.freq(8, 1.62) == pytest.approx(0.38 * 250e6, rel=1e-6)
    # half a band is the geometric mean
    assert tuning.freq(7.5, 0.9) == pytest.approx(1e9 * math.sqrt(1.06), rel=1e-9)
    assert tuning.vctrl_for(8, 1.05e9) == pytest.approx(1.1, abs=1e-6)
    assert tuning.vctrl_for(8, 2e9) is None


def test_detector_lock_offset_and_slope():
    params = nominal_params()
    shift = 0.1
    det = dict(params["detector"])
    offsets = np.asarray(det["offset_s"])
    period = det["period_s"]
    det["charge_c"] = list(1e-15 * np.sin(2 * np.pi * (offsets / period - shift)))
    detector = Detector(det)
    assert detector.lock_offset() == pytest.approx(shift, abs=2e-3)
    # slope of 1 fC sin(2 pi x) is 2 pi fC a period
    assert detector.slope(period, det["trim_units"]) == pytest.approx(
        2 * np.pi * 1e-15 / period, rel=0.01, abs=0)
    # twice the units give twice the charge, a longer period a longer pulse
    assert detector.charge_at(0.35e-9, period, 48) == pytest.approx(
        2 * detector.charge_at(0.35e-9, period, 24), rel=1e-9, abs=0)
    assert detector.charge_at(0.35e-9 * 1.1, period * 1.1, 24) == pytest.approx(
        1.1 * detector.charge_at(0.35e-9, period, 24), rel=1e-9, abs=0)


def test_detector_without_rising_crossing_fails():
    det = dict(nominal_params()["detector"])
    det["charge_c"] = [1e-15] * len(det["offset_s"])
    with pytest.raises(ValueError, match="zero crossing"):
        Detector(det).lock_offset()


def test_nominal_params_give_the_plan_gain():
    gain = loop_gain(nominal_params(), band=8, vctrl=0.9, n_div=20, units=24)
    assert gain.kd_a_per_rad == pytest.approx(0.45e-6, rel=0.01, abs=0)
    assert gain.pulse_s == pytest.approx(2e-9 / 3, rel=1e-9)
    # the sampled loop of the plan's values, the pulse 20 ps after the sample
    # and 0.67 ns long: 2.05 MHz crossover, 2.95 MHz, 69 degrees
    assert gain.crossover_hz() == pytest.approx(2.054e6, rel=0.005)
    assert gain.bandwidth_hz() == pytest.approx(2.954e6, rel=0.005)
    assert gain.phase_margin_deg() == pytest.approx(69.0, abs=0.3)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------
def test_params_round_trip(tmp_path):
    path = tmp_path / "p.json"
    save_params(nominal_params(), path)
    assert load_params(path)["filter"]["r_ohm"] == 18.7e3


@pytest.mark.parametrize("damage", ["missing_group", "missing_key", "short_ring", "bad_offsets"])
def test_garbled_params_fail(damage, tmp_path):
    params = nominal_params()
    if damage == "missing_group":
        del params["filter"]
    elif damage == "missing_key":
        del params["helper"]["zone_up_s"]
    elif damage == "short_ring":
        params["ring"]["freq_hz"] = params["ring"]["freq_hz"][:15]
    else:
        params["detector"]["offset_s"] = params["detector"]["offset_s"][::-1]
    with pytest.raises(ValueError):
        check_params(params)
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError, match="not JSON"):
        load_params(path)
    with pytest.raises(ValueError, match="no such file"):
        load_params(tmp_path / "absent.json")


# -----------------------------------------------------------------------------
# Edge-by-edge loop
# -----------------------------------------------------------------------------
LOCKED = Controls(sspd_en=True, fll_en=True, trim=24)


@pytest.mark.parametrize("sign", [+1, -1])
def test_phase_step_settles_with_the_right_sign(sign):
    loop = Loop(nominal_params(), vctrl=0.9, phase_error_s=sign * 120e-12)
    first = loop.step(LOCKED)
    assert first.phase_error_s == pytest.approx(sign * 120e-12, abs=1e-13)
    # a late edge gives charge that raises VCTRL, which speeds the ring
    assert math.copysign(1, first.charge_c) == sign
    assert math.copysign(1, first.vctrl_v - 0.9) == sign
    errors = [loop.step(LOCKED).phase_error_s for _ in range(60)]
    assert abs(errors[5]) < 0.5 * 120e-12
    assert abs(errors[-1]) < 3e-12
    assert not any(c for c in (loop.step(LOCKED).upz, loop.step(LOCKED).dnz))


@pytest.mark.parametrize("vctrl, helper", [(0.75, "upz"), (1.05, "dnz")])
def test_helper_pulls_frequency_error(vctrl, helper):
    # 6% off in frequency: the dead zone lets the helper through
    loop = Loop(nominal_params(), vctrl=vctrl, phase_error_s=0.0)
    ctl = Controls(sspd_en=False, fll_en=True, trim=24)
    cycles = [loop.step(ctl) for _ in range(8)]
    assert any(getattr(c, helper) for c in cycles)
    other = "dnz" if helper == "upz" else "upz"
    assert not any(getattr(c, other) for c in cycles[:3])
    before = abs(cycles[0].freq_hz - 1e9)
    after = abs(loop.step(ctl).freq_hz - 1e9)
    assert after < before


@pytest.mark.parametrize("vctrl, helper, key, sign",
                         [(0.75, "upz", "fixed_up_c", 1), (1.05, "dnz", "fixed_down_c", -1)])
def test_helper_fixed_charge_adds_once_a_pulse(vctrl, helper, key, sign):
    # the same cycles with and without 20 fC a pulse differ by 20 fC a pulse
    charges = []
    for fixed in (0.0, sign * 20e-15):
        params = nominal_params()
        params["helper"][key] = fixed
        loop = Loop(params, vctrl=vctrl, phase_error_s=0.0)
        ctl = Controls(sspd_en=False, fll_en=True, trim=24)
        pulses = sum(len(getattr(loop.step(ctl), helper)) for _ in range(2))
        charges.append(loop.charge)
    assert pulses >= 1
    assert charges[1] - charges[0] == pytest.approx(sign * 20e-15 * pulses, rel=1e-6)


@pytest.mark.parametrize("vctrl, helper, key, sign",
                         [(0.75, "upz", "least_up_c", 1), (1.05, "dnz", "least_down_c", -1)])
def test_helper_least_charge_tops_up_only_a_short_pulse(vctrl, helper, key, sign):
    # a whole pulse delivers at least its least charge, and a larger one its own
    def first_pulse(least):
        """Charge into the filter over the cycle of the first pulse."""
        params = nominal_params()
        params["leak_a"] = 0.0
        params["helper"][key] = least
        loop = Loop(params, vctrl=vctrl, phase_error_s=0.0)
        ctl = Controls(sspd_en=False, fll_en=True, trim=24)
        for _ in range(8):
            before = loop.charge
            if getattr(loop.step(ctl), helper):
                return loop.charge - before
        raise AssertionError("no helper pulse in eight cycles")
    own = first_pulse(0.0)
    assert math.copysign(1, own) == sign
    assert first_pulse(sign * 1e-12) == pytest.approx(sign * 1e-12, rel=1e-9)
    assert first_pulse(own / 2) == pytest.approx(own, rel=1e-9)


def test_helper_least_charge_must_be_finite():
    params = nominal_params()
    params["helper"]["least_down_c"] = float("inf")
    with pytest.raises(ValueError, match="least_down_c"):
        check_params(params)


def test_helper_fixed_charge_must_be_finite():
    params = nominal_params()
    params["helper"]["fixed_up_c"] = float("nan")
    with pytest.raises(ValueError, match="fixed_up_c"):
        check_params(params)


def test_divider_release_lands_on_next_refd():
    loop = Loop(nominal_params(), vctrl=0.9, divider_running=False)
    held = loop.step(Controls(div_rstb=False))
    assert held.div_s == []
    released = loop.step(Controls(div_rstb=True))
    following = loop.step(Controls(div_rstb=True))
    assert released.div_s == []
    assert len(following.div_s) == 1
    skew = following.div_s[0] - following.refd_s
    assert abs(skew) < 0.5e-9


def test_preset_and_monitor():
    params = nominal_params()
    params["monitor"]["lo_v"] = 0.6
    loop = Loop(params, vctrl=0.9)
    ctl = Controls(pre_en=True, pre_lo=True)
    for _ in range(4):
        cycle = loop.step(ctl)
    assert cycle.vctrl_v == pytest.approx(0.54, abs=1e-3)
    ctl = Controls(pre_en=False)
    cycle = loop.step(ctl)
    assert cycle.vlo and not cycle.vhi


def test_counting_tap_counts_eighths():
    loop = Loop(nominal_params(), vctrl=0.9)
    counts = [len(loop.step(Controls(cnt_en=True)).div8_s) for _ in range(40)]
    # 1 GHz over 20 ns is 20 cycles, 2.5 DIV8 edges a cycle
    assert sum(counts[1:]) == pytest.approx(39 * 2.5, abs=1)


def test_vctrl_stays_within_the_rails():
    # band 15 cannot reach 1 GHz, so the helper pumps VCTRL to the top
    loop = Loop(nominal_params(), n_div=20, band=15, vctrl=0.9)
    ctl = Controls(band=15, fll_en=True)
    for _ in range(300):
        cycle = loop.step(ctl)
    assert cycle.vctrl_v == pytest.approx(1.8, abs=1e-9)
    assert cycle.freq_hz < 0.9e9


@pytest.mark.parametrize("phase", [0, 5])
def test_counting_tap_phase(phase):
    loop = Loop(nominal_params(), vctrl=0.9)
    loop.div8_phase = phase
    start = loop.theta
    first = loop.step(Controls(cnt_en=True)).div8_s[0]
    # the first DIV8 edge comes `phase` ring edges after the first one
    assert first == pytest.approx((math.ceil(start) + phase - start) / 1e9, abs=2e-12)


def test_pump_memory_costs_margin_not_gain():
    # a = 0.5 at 2 MHz: half the charge a cycle late, about 0.5 * 0.25 rad of lag
    lagging = LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12, memory=0.5, sampled=False)
    assert abs(lagging.open_loop(1e3)) == pytest.approx(abs(NOMINAL.open_loop(1e3)), rel=1e-3)
    loss = NOMINAL.phase_margin_deg() - lagging.phase_margin_deg()
    assert loss == pytest.approx(7.0, abs=1.0)


def test_model_memory_delivers_a_share_late():
    params = nominal_params()
    params["detector"]["memory"] = 0.4
    params["detector"]["first_share"] = 0.3
    loop = Loop(params, vctrl=0.9, phase_error_s=100e-12)
    first = loop.step(LOCKED)
    second = loop.step(LOCKED)
    fresh = Loop(nominal_params(), vctrl=0.9, phase_error_s=100e-12)
    settled = [fresh.step(LOCKED).charge_c for _ in range(2)]
    # the first pulse from idle gives its own share of the settled charge
    assert first.charge_c == pytest.approx(0.3 * settled[0], rel=1e-9, abs=0)
    # the second takes 40% of its charge from the first cycle's error
    expected = 0.6 * fresh.detector.charge_at(second.phase_error_s, 1e-9, 24) \
        + 0.4 * fresh.detector.charge_at(first.phase_error_s, 1e-9, 24)
    assert second.charge_c == pytest.approx(expected, rel=1e-6)
    params["detector"]["memory"] = 1.2
    with pytest.raises(ValueError, match="memory"):
        Loop(params, vctrl=0.9)
    params["detector"]["memory"] = 0.4
    params["detector"]["first_share"] = -1.1
    with pytest.raises(ValueError, match="first pulse"):
        Loop(params, vctrl=0.9)


def test_model_first_pulse_of_the_other_sign():
    params = nominal_params()
    params["detector"]["first_share"] = -0.3
    first = Loop(params, vctrl=0.9, phase_error_s=100e-12).step(LOCKED)
    settled = Loop(nominal_params(), vctrl=0.9, phase_error_s=100e-12).step(LOCKED)
    assert settled.charge_c != 0
    assert first.charge_c == pytest.approx(-0.3 * settled.charge_c, rel=1e-9, abs=0)
