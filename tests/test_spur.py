# =============================================================================
# test_spur.py    Reference tone, sideband and kick conversions
# =============================================================================
import math

import numpy as np
import pytest

from sspll import spur

F_REF = 50e6
T_REF = 1 / F_REF


def record(*tones, drift=0.0, periods=4, offset=0.7):
    """Uneven time steps, as ngspice writes them, over more than the record."""
    rng = np.random.default_rng(3)
    steps = rng.uniform(5e-12, 20e-12, size=int((periods + 2) * T_REF / 12e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    v = offset + drift * t
    for amplitude, frequency, phase in tones:
        v = v + amplitude * np.cos(2 * math.pi * frequency * t + phase)
    return t, v


# -----------------------------------------------------------------------------
# Tone
# -----------------------------------------------------------------------------
def test_reference_tone_amplitude():
    t, v = record((2e-3, F_REF, 0.4), (0.5e-3, 2 * F_REF, 1.0))
    found = spur.tone(t, v, F_REF, 5e-9, 4, 3)
    assert found["amplitudes"][0] == pytest.approx(2e-3, rel=0.01)
    assert found["amplitudes"][1] == pytest.approx(0.5e-3, rel=0.01)
    assert found["amplitudes"][2] < 1e-5
    assert found["floor"] < 1e-5
    assert found["mean"] == pytest.approx(0.7, abs=1e-5)
    assert found["bin_hz"] == pytest.approx(F_REF / 4)


def test_amplitude_is_peak_not_peak_to_peak():
    t, v = record((1e-3, F_REF, 0.0))
    amplitude = spur.tone(t, v, F_REF, 3e-9, 2)["amplitudes"][0]
    assert 0.99e-3 < amplitude < 1.01e-3


@pytest.mark.parametrize("frequency", [F_REF / 2, 2 * F_REF, 3 * F_REF / 2])
def test_other_tone_does_not_read_as_reference(frequency):
    t, v = record((5e-3, frequency, 0.3))
    found = spur.tone(t, v, F_REF, 2e-9, 4)
    assert found["amplitudes"][0] < 0.01 * 5e-3
    if frequency % F_REF:
        assert found["floor"] == pytest.approx(5e-3, rel=0.01)


def test_drift_alone_reads_near_zero():
    drift = 50e-6 / T_REF
    t, v = record(drift=drift)
    found = spur.tone(t, v, F_REF, 4e-9, 2)
    assert np.all(found["amplitudes"] < 1e-7)
    assert found["floor"] < 1e-7
    assert found["drift"] == pytest.approx(drift, rel=1e-3)


def test_drift_does_not_change_the_tone():
    t, v = record((1e-3, F_REF, 1.2), drift=-2e-3 / T_REF)
    assert spur.tone(t, v, F_REF, 1e-9, 3)["amplitudes"][0] == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("start, periods", [(0.0, 7), (-1e-9, 2), (50e-9, 4)])
def test_short_record_raises(start, periods):
    t, v = record((1e-3, F_REF, 0.0), periods=4)
    with pytest.raises(ValueError):
        spur.tone(t, v, F_REF, start, periods)


@pytest.mark.parametrize("periods", [1, 2.5, 0])
def test_record_needs_whole_periods(periods):
    t, v = record((1e-3, F_REF, 0.0))
    with pytest.raises(ValueError):
        spur.tone(t, v, F_REF, 0.0, periods)


def test_garbled_records_raise():
    t, v = record((1e-3, F_REF, 0.0))
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        spur.tone(t, bad, F_REF, 0.0, 2)
    backwards = t.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    with pytest.raises(ValueError):
        spur.tone(backwards, v, F_REF, 0.0, 2)
    with pytest.raises(ValueError):
        spur.tone(t, v[:-1], F_REF, 0.0, 2)
    with pytest.raises(ValueError):
        spur.tone([], [], F_REF, 0.0, 2)
    with pytest.raises(ValueError):
        spur.tone(t[::200], v[::200], F_REF, 0.0, 2)


# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------
def test_fm_sideband():
    # 400 MHz/V and 3 mV at 50 MHz: beta 0.024, sideband 0.012, -38.4 dBc
    side = spur.fm_sideband(400e6, 3e-3, F_REF)
    assert side == pytest.approx(0.012)
    assert spur.dbc(side) == pytest.approx(-38.42, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(-400e6, 3e-3), (0.0, 3e-3),
                                             (400e6, -3e-3), (400e6, float("nan"))])
def test_fm_sideband_rejects_wrong_sign(kvco, amplitude):
    with pytest.raises(ValueError):
        spur.fm_sideband(kvco, amplitude, F_REF)


def test_kick_sideband():
    # 10 ps at 1 GHz is 62.8 mrad, and the sawtooth gives -40 dBc
    kick = 2 * math.pi * 10e-12 / 1e-9
    assert spur.kick_sideband(kick) == pytest.approx(0.01)
    assert spur.kick_sideband(-kick) == pytest.approx(0.01)
    assert spur.dbc(spur.kick_sideband(kick)) == pytest.approx(-40.0)


def test_sidebands_add_in_amplitude():
    assert spur.dbc(0.01, 0.01) == pytest.approx(-40 + 20 * math.log10(2))
    assert spur.dbc(0.003, 0.01) == pytest.approx(spur.dbc(0.01, 0.003))
    with pytest.raises(ValueError):
        spur.dbc(0.01, -0.001)
    with pytest.raises(ValueError):
        spur.dbc()


# -----------------------------------------------------------------------------
# Edge kick
# -----------------------------------------------------------------------------
def edges(shift, aperture=5.3e-9, period=1e-9, count=12):
    free = 0.4e-9 + period * np.arange(count)
    kicked = np.where(free > aperture, free + shift, free)
    return free, kicked


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_edge_kick_sign(shift):
    free, kicked = edges(shift)
    found = spur.edge_kick(free, kicked, 5.3e-9, 1e-9)
    assert found["shift_s"] == pytest.approx(shift)
    assert found["kick_rad"] == pytest.approx(-2 * math.pi * shift / 1e-9)


def test_edge_kick_uses_edges_after_the_settling():
    free, kicked = edges(2e-12)
    kicked[6] += 5e-12
    found = spur.edge_kick(free, kicked, 5.3e-9, 1e-9, skip=3, count=4)
    assert found["shift_s"] == pytest.approx(2e-12)


def test_edge_kick_needs_matching_runs():
    free, kicked = edges(2e-12)
    kicked[1] += 1e-12
    with pytest.raises(ValueError):
        spur.edge_kick(free, kicked, 5.3e-9, 1e-9)
    free, kicked = edges(2e-12, count=8)
    with pytest.raises(ValueError):
        spur.edge_kick(free, kicked, 5.3e-9, 1e-9)
    with pytest.raises(ValueError):
        spur.edge_kick(free, np.delete(kicked, 7), 5.3e-9, 1e-9)
    with pytest.raises(ValueError):
        spur.edge_kick(free[::-1], kicked, 5.3e-9, 1e-9)


def test_residual_ripple_bound():
    # 0.5 fC a cycle on 0.7 pF: at most 0.227 mV at f_ref, either sign
    assert spur.residual_ripple(0.5e-15, 0.7e-12) == pytest.approx(0.2274e-3, rel=1e-3)
    assert spur.residual_ripple(-0.5e-15, 0.7e-12) == pytest.approx(0.2274e-3, rel=1e-3)
    with pytest.raises(ValueError):
        spur.residual_ripple(0.5e-15, 0.0)


def test_residual_ripple_holds_for_a_charge_train():
    # 0.5 fC in 1 ns every cycle into 0.7 pF beside 18.7 kOhm and 24 pF
    steps = 2000
    dt = T_REF / steps
    c2, resistor, c1 = 0.7e-12, 18.7e3, 24e-12
    v2 = v1 = 0.0
    trace = []
    for cycle in range(40):
        for step in range(steps):
            current = 0.5e-15 / 1e-9 if step < steps // 20 else 0.0
            flow = (v2 - v1) / resistor
            v2 += (current - flow) * dt / c2
            v1 += flow * dt / c1
            if cycle >= 37:
                trace.append(v2)
    t = np.arange(len(trace)) * dt
    amplitude = spur.tone(t, np.asarray(trace), F_REF, 0.0, 2)["amplitudes"][0]
    bound = spur.residual_ripple(0.5e-15, c2)
    assert 0.9 * bound < amplitude <= bound
