# =============================================================================
# test_isfcheck.py    Seeded-noise spread and its ISF prediction
# =============================================================================

import numpy as np
import pytest

from benches import isfcheck
from sspll import phasenoise

PERIOD  = 1e-9
DENSITY = 1e-22        # A^2/Hz two-sided
PHASE   = np.arange(40) / 40
ISF     = 300 * np.sin(2 * np.pi * PHASE) + 120 * np.cos(4 * np.pi * PHASE) + 40   # s/C


# =============================================================================
# Synthetic runs
# =============================================================================
def random_walk(slope, seeds, edges, reading=0.0, seed=3):
    """Edge times one period apart and displacements that gather `slope`
    s^2/s of variance, read with a white error of `reading` s rms."""
    rng = np.random.default_rng(seed)
    times = PERIOD * np.arange(edges)
    steps = rng.standard_normal((seeds, edges)) * np.sqrt(slope * PERIOD)
    return times, np.cumsum(steps, axis=1) + reading * rng.standard_normal((seeds, edges))


def isf_walk(seeds, cycles, samples_per_cycle, fine=8, seed=11):
    """Edge displacements of a linear ring driven by the bench's own PWL
    samples, upsampled with the PWL's linear interpolation and weighted by
    the ISF on a fine grid."""
    interval = PERIOD / samples_per_cycle
    count = cycles * samples_per_cycle
    t_fine = interval * np.arange((count - 1) * fine + 1) / fine
    h = phasenoise.periodic_interp(PHASE, ISF, (t_fine / PERIOD) % 1.0)
    rows = []
    for k in range(seeds):
        current = isfcheck.noise_samples(seed + k, count, DENSITY, interval)
        drive = np.interp(t_fine, interval * np.arange(count), current) * h
        gathered = np.concatenate([[0], np.cumsum((drive[1:] + drive[:-1]) / 2 * np.diff(t_fine))])
        rows.append(gathered[::fine * samples_per_cycle])
    return PERIOD * np.arange(cycles), np.array(rows)


# =============================================================================
# Known answers
# =============================================================================
def test_spread_slope_of_a_random_walk():
    slope = 2e-15
    times, walk = random_walk(slope, 200, 300, reading=1e-12)
    result = isfcheck.spread_slope(times, walk)
    assert result["slope"] == pytest.approx(slope, rel=0.06, abs=0)
    assert result["intercept"] == pytest.approx(2 * 1e-12 ** 2, rel=0.3, abs=0)
    assert result["error"] < 0.06 * slope
    doubled = isfcheck.spread_slope(times, np.sqrt(2) * walk)["slope"]
    assert doubled == pytest.approx(2 * result["slope"], rel=1e-9, abs=0)


def test_spread_slope_ignores_a_drift_common_to_all_seeds():
    times, walk = random_walk(1e-15, 50, 300)
    drifted = walk + 1e-3 * times
    assert isfcheck.spread_slope(times, drifted)["slope"] == pytest.approx(
        isfcheck.spread_slope(times, walk)["slope"], rel=1e-9, abs=0)


def test_nine_seeds_give_an_error_near_the_spread_of_slopes():
    slopes = [isfcheck.spread_slope(*random_walk(1e-15, 9, 300, seed=k))["slope"]
              for k in range(40)]
    error = isfcheck.spread_slope(*random_walk(1e-15, 9, 300, seed=99))["error"]
    assert np.mean(slopes) == pytest.approx(1e-15, rel=0.06, abs=0)
    assert 0.5 < error / np.std(slopes) < 2


def test_white_current_through_the_isf():
    samples = 50
    times, walk = isf_walk(200, 100, samples)
    measured = isfcheck.spread_slope(times, walk)["slope"]
    predicted = isfcheck.predicted_slope(PHASE, ISF, DENSITY, 1 / samples)
    assert measured == pytest.approx(predicted, rel=0.08, abs=0)
    white = isfcheck.predicted_slope(PHASE, ISF, DENSITY)
    assert white == pytest.approx(DENSITY * (300 ** 2 / 2 + 120 ** 2 / 2 + 40 ** 2), rel=1e-2, abs=0)
    assert 0.98 < predicted / white < 1


def test_prediction_matches_the_estimate_convention():
    """The estimate takes one-sided densities and gives the one-sided
    density of the timing error's rate, whose random walk gathers half of
    it in variance per second."""
    grid = np.arange(isfcheck.PHASE_POINTS) / isfcheck.PHASE_POINTS
    f_hz = np.logspace(3, 8, 6)
    measured = {"f_hz": f_hz, "nodes": 1, "isf_phase": PHASE, "isf_s_per_c": ISF,
                "noise_phase": grid,
                "ring_thermal_a2_per_hz": np.full((grid.size, f_hz.size), 2 * DENSITY),
                "ring_flicker_a2_per_hz": {"m": np.zeros((grid.size, f_hz.size))},
                "f_osc_hz": 1e9, "bias_kp_hz_per_v": -1e9, "bias_kn_hz_per_v": 1e9,
                "bias_tuning_v_per_v": np.array([-0.1, 0.2]), "kvco_hz_per_v": 3e8,
                "bias_p_v2_per_hz": np.zeros(f_hz.size), "bias_n_v2_per_hz": np.zeros(f_hz.size),
                "bias_cross_v2_per_hz": np.zeros(f_hz.size)}
    rate = phasenoise.timing_noise(measured, np.array([1e6]))["ring_thermal"][0]
    assert isfcheck.predicted_slope(PHASE, ISF, DENSITY) == pytest.approx(rate / 2, rel=1e-9, abs=0)


def test_noise_samples_are_seeded_and_scaled():
    first = isfcheck.noise_samples(4, 200000, DENSITY, 20e-12)
    assert np.std(first) == pytest.approx(np.sqrt(DENSITY / 20e-12), rel=0.01, abs=0)
    assert np.array_equal(first, isfcheck.noise_samples(4, 200000, DENSITY, 20e-12))
    assert not np.array_equal(first[:100], isfcheck.noise_samples(5, 100, DENSITY, 20e-12))


def test_pwl_lines_hold_every_sample():
    values = np.arange(1, 14) * 1e-6
    lines = isfcheck.pwl_lines("INOISE", "ring", 6e-9, 20e-12, values)
    assert lines[0] == "INOISE 0 ring pwl(0 0 5.980000000e-09 0"
    numbers = np.array(" ".join(line.lstrip("+") for line in lines[1:]).rstrip(")").split(),
                       dtype=float).reshape(-1, 2)
    assert numbers[:, 0] == pytest.approx(6e-9 + 20e-12 * np.arange(13), rel=1e-9, abs=0)
    assert numbers[:, 1] == pytest.approx(values, rel=1e-6, abs=0)
    assert lines[-1].endswith(")") and all(line.startswith("+ ") for line in lines[1:])


def test_displacements_against_the_noiseless_run():
    reference = PERIOD * (np.arange(400) + 0.3)
    runs = [reference + np.where(reference > 50e-9, (reference - 50e-9) * k * 1e-4, 0)
            for k in (1, -2, 3)]
    runs[1] = runs[1][:-3]
    times, matrix = isfcheck.displacements(runs, reference, 50e-9, PERIOD)
    assert times[0] > 50e-9 and times.size == matrix.shape[1] == 400 - 50 - 3
    assert matrix[2] == pytest.approx((times - 50e-9) * 3e-4, rel=1e-9, abs=1e-21)


# =============================================================================
# Bad inputs
# =============================================================================
@pytest.mark.parametrize("garble", ["nan", "shape", "seeds", "short", "time", "text", "lags"])
def test_garbled_spread_input_fails(garble):
    times, walk = random_walk(1e-15, 9, 300)
    lags = isfcheck.LAGS
    if garble == "nan":
        walk[4, 100] = np.nan
    elif garble == "shape":
        walk = walk[:, :-1]
    elif garble == "seeds":
        walk = walk[:2]
    elif garble == "short":
        times, walk = times[:40], walk[:, :40]
    elif garble == "time":
        times = times[::-1]
    elif garble == "text":
        walk = [["garbled"] * 300] * 9
    else:
        lags = (15, 3)
    with pytest.raises(ValueError):
        isfcheck.spread_slope(times, walk, lags)


@pytest.mark.parametrize("garble", ["missing", "other run", "dropped", "one run"])
def test_missing_or_garbled_noiseless_run_fails(garble):
    reference = PERIOD * (np.arange(400) + 0.3)
    runs = [reference + np.where(reference > 50e-9, 1e-13, 0) for _ in range(3)]
    if garble == "missing":
        reference = np.array([])
    elif garble == "other run":
        reference = reference + 2e-12
    elif garble == "dropped":
        reference = np.delete(reference, 200)
    else:
        runs = runs[:1]
    with pytest.raises(RuntimeError):
        isfcheck.displacements(runs, reference, 50e-9, PERIOD)


def test_bad_prediction_input_fails():
    with pytest.raises(ValueError):
        isfcheck.predicted_slope(PHASE, ISF[:-1], DENSITY)
    with pytest.raises(ValueError):
        isfcheck.predicted_slope(PHASE, np.full(40, np.nan), DENSITY)
    with pytest.raises(ValueError):
        isfcheck.predicted_slope(PHASE, ISF, -DENSITY)
