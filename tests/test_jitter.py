# =============================================================================
# test_jitter.py    Known answers of the jitter and SNR relations
# =============================================================================

import math

import pytest

from sspll import jitter

FS = 1e-15
PS = 1e-12


# =============================================================================
# Jitter noise equal to quantisation noise, input at the clock rate
# =============================================================================
@pytest.mark.parametrize("bits, f_ck, expected_fs", [(12, 10e9, 3.17), (7, 112e9, 9.06)])
def test_jitter_at_quantisation(bits, f_ck, expected_fs):
    value = jitter.jitter_at_quantisation_s(bits, f_ck) / FS
    assert value == pytest.approx(expected_fs, rel=0.01, abs=0)


@pytest.mark.parametrize("bits, f_ck", [(12, 10e9), (7, 112e9)])
def test_jitter_at_quantisation_costs_three_db(bits, f_ck):
    sigma = jitter.jitter_at_quantisation_s(bits, f_ck)
    assert jitter.snr_penalty_db(sigma, f_ck, bits) == pytest.approx(10 * math.log10(2), rel=1e-9, abs=0)


# =============================================================================
# One dB penalty, input at half the clock rate
# =============================================================================
@pytest.mark.parametrize("bits, f_ck, expected_fs", [(12, 10e9, 3.23), (7, 112e9, 9.22)])
def test_one_db_at_half_clock(bits, f_ck, expected_fs):
    value = jitter.jitter_for_penalty_s(1.0, bits, f_ck / 2) / FS
    assert value == pytest.approx(expected_fs, rel=0.01, abs=0)


def test_conditions_are_not_interchangeable():
    crossed = jitter.jitter_for_penalty_s(1.0, 12, 10e9) / FS
    assert abs(crossed / 3.17 - 1) > 0.4


@pytest.mark.parametrize("bits, f_in", [(6, 100e6), (12, 5e9), (7, 56e9)])
def test_penalty_inverts(bits, f_in):
    sigma = jitter.jitter_for_penalty_s(1.0, bits, f_in)
    assert jitter.snr_penalty_db(sigma, f_in, bits) == pytest.approx(1.0, rel=1e-9, abs=0)


# =============================================================================
# This converter
# =============================================================================
def test_product_penalty():
    assert jitter.snr_penalty_db(9 * PS) == pytest.approx(0.779, abs=0.005)
    assert jitter.snr_penalty_db(9 * PS, 100e6, 6) == jitter.snr_penalty_db(9 * PS)


def test_penalty_grows_with_jitter_and_frequency():
    assert jitter.snr_penalty_db(7 * PS) < jitter.snr_penalty_db(9 * PS)
    assert jitter.snr_penalty_db(9 * PS, 50e6) < jitter.snr_penalty_db(9 * PS, 100e6)
    assert jitter.snr_penalty_db(0.0) == 0.0


def test_snr_terms():
    assert jitter.ideal_snr_db(6) == pytest.approx(37.88, abs=0.01)
    assert jitter.jitter_snr_db(9 * PS, 100e6) == pytest.approx(44.95, abs=0.01)
    ideal = 10 ** (-jitter.ideal_snr_db(6) / 10)
    jittered = 10 ** (-jitter.jitter_snr_db(9 * PS, 100e6) / 10)
    combined = -10 * math.log10(ideal + jittered)
    assert jitter.ideal_snr_db(6) - combined == pytest.approx(jitter.snr_penalty_db(9 * PS), rel=1e-9, abs=0)


# =============================================================================
# Oscillator, reference and pump examples of the paper
# =============================================================================
def test_vco_power_example():
    assert jitter.vco_power_w(10 * FS, 10, 10e6) == pytest.approx(26.4e-3, rel=0.01, abs=0)


def test_reference_limited_examples():
    s_ref = 10 ** (-170 / 10)
    assert jitter.vco_power_with_reference_w(10 * FS, 10, 100e6, s_ref) == pytest.approx(
        0.839, rel=0.01, abs=0)
    assert jitter.reference_bandwidth_hz(10 * FS, 100e6, s_ref) == pytest.approx(628e3, rel=0.01, abs=0)
    doubled = jitter.vco_power_with_reference_w(10 * FS, 10, 100e6, s_ref, s_cp=s_ref)
    assert doubled == pytest.approx(1.68, rel=0.01, abs=0)


def test_optimum_bandwidth_balances_sources():
    alpha, n_div, s_ref = 1e-4, 20, 10 ** (-150 / 10)
    f2 = jitter.optimum_bandwidth_hz(alpha, n_div, s_ref)
    assert f2 == pytest.approx(math.sqrt(4e-4 / (math.pi * 400 * 1e-15)), rel=1e-12, abs=0)
    assert 4 * alpha / f2 == pytest.approx(math.pi * n_div ** 2 * s_ref * f2, rel=1e-12, abs=0)
    assert jitter.optimum_bandwidth_hz(4 * alpha, n_div, s_ref) == pytest.approx(2 * f2, rel=1e-9, abs=0)


def test_vco_and_reference_jitter():
    assert jitter.vco_jitter_s(1e-12, 1e6, 1e9) == pytest.approx(
        math.sqrt(4e-6) / (2 * math.pi * 1e9), rel=1e-12, abs=0)
    assert jitter.reference_jitter_s(1e-15, 20, 3e6, 1e9) == pytest.approx(
        math.sqrt(math.pi * 400 * 1e-15 * 3e6) / (2 * math.pi * 1e9), rel=1e-12, abs=0)


def test_pump_example():
    s_cp = 10 ** (-170 / 10)
    i_p = jitter.pump_current_for_noise_a(s_cp, 50e-12, 10e-9, 0.1)
    assert i_p == pytest.approx(13.07e-3, rel=0.01, abs=0)
    noise = 4 * jitter.BOLTZMANN * 300 * 2 * i_p / 0.1
    assert jitter.pump_phase_noise(noise, 50e-12, 10e-9, i_p) == pytest.approx(s_cp, rel=1e-9, abs=0)


def test_transconductor_matches_pump_form():
    i_p, noise, duty = 100e-6, 1e-22, 0.05
    general = jitter.transconductor_phase_noise(2 * noise, duty, i_p / (2 * math.pi))
    assert general == pytest.approx(jitter.pump_phase_noise(noise, duty, 1.0, i_p), rel=1e-12, abs=0)


# =============================================================================
# Bad inputs
# =============================================================================
@pytest.mark.parametrize("call", [
    lambda: jitter.snr_penalty_db(-1 * PS),
    lambda: jitter.snr_penalty_db(float("nan")),
    lambda: jitter.snr_penalty_db(9 * PS, 0.0),
    lambda: jitter.snr_penalty_db(9 * PS, 100e6, 6.5),
    lambda: jitter.snr_penalty_db(9 * PS, 100e6, 0),
    lambda: jitter.jitter_for_penalty_s(0.0, 6, 100e6),
    lambda: jitter.jitter_at_quantisation_s(6, float("inf")),
    lambda: jitter.transconductor_phase_noise(1e-22, 1.5, 1e-6),
    lambda: jitter.optimum_bandwidth_hz(1e-4, 20, 0.0),
    lambda: jitter.snr_penalty_db("9p"),
])
def test_bad_input_fails(call):
    with pytest.raises((ValueError, TypeError)):
        call()
