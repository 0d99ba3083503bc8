#!/usr/bin/env python3
# =============================================================================
# isfcheck.py    Seeded white noise on RING against the ring's ISF
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.fits import noise as noise_fit  # noqa: E402
from sspll import ngspice  # noqa: E402
from sspll.phasenoise import periodic_interp  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
BAND         = 7            # N = 20 lock state at tt
VCTRL        = 0.95         # V
N_DIV        = 20
SEEDS        = tuple(range(1, 10))
CYCLES       = 300          # ring periods of noise in each run
NOISE_START  = noise_fit.KICK_START
SAMPLE_STEPS = 4            # time steps from one noise sample to the next
DENSITY      = 1.6e-22      # A^2/Hz two-sided, about 2 ps of spread after 300 cycles
LAGS         = (3, 15)      # ring periods, shortest and longest lag of the fit
TOLERANCE    = 0.3
PHASE_POINTS = 2000


# =============================================================================
# Noise source
# =============================================================================
def noise_samples(seed: int, count: int, density: float, interval: float) -> np.ndarray:
    """Current samples whose linear interpolation has the two-sided density
    `density` at low frequency: variance times interval equals density."""
    if count < 1 or not density >= 0 or not interval > 0:
        raise ValueError(f"no noise of {count} samples, {density} A^2/Hz, {interval} s")
    return np.random.default_rng(seed).standard_normal(count) * np.sqrt(density / interval)


def pwl_lines(name: str, node: str, start: float, interval: float, values) -> list:
    """A current source into node, zero until start, then the values at
    the given interval, six points a line."""
    values = np.asarray(values, dtype=float)
    times = start + interval * np.arange(values.size)
    points = [f"{t:.9e} {v:.6e}" for t, v in zip(times, values)]
    lines = [f"{name} 0 {node} pwl(0 0 {start - interval:.9e} 0"]
    lines += ["+ " + " ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    lines[-1] += ")"
    return lines


# =============================================================================
# Spread
# =============================================================================
def displacements(runs, reference, start: float, t_period: float):
    """Edge times of the noiseless run after start, and each seeded run's
    edge delays against them (seeds by edges). Every run must match the
    noiseless one before start, where the noise is zero."""
    reference = noise_fit.edge_list(reference, "noiseless run")
    if len(runs) < 2:
        raise RuntimeError(f"{len(runs)} seeded runs, not two or more")
    first, last, delays = 0, reference.size, []
    for edges in runs:
        at, delay = noise_fit.edge_delays(edges, reference, t_period)
        early = at < start
        if early.sum() < 2:
            raise RuntimeError("a seeded run has too few edges before the noise starts")
        if np.max(np.abs(delay[early])) > noise_fit.MATCH_LIMIT:
            raise RuntimeError("a seeded run differs from the noiseless run before the noise "
                               "starts, so the reference is not the same deck")
        index = np.searchsorted(reference, at)
        first = max(first, int(np.searchsorted(reference, start)), int(index[0]))
        last = min(last, int(index[-1]) + 1)
        delays.append((index, delay))
    if last - first < 2:
        raise RuntimeError("the runs share fewer than two edges after the noise starts")
    matrix = np.array([delay[(index >= first) & (index < last)] for index, delay in delays])
    return reference[first:last], matrix


def _fit(times, displacement, lags):
    seeds = displacement.shape[0]
    centred = displacement - displacement.mean(axis=0)
    spans, spreads = [], []
    for lag in range(lags[0], lags[1] + 1):
        spans.append(np.mean(times[lag:] - times[:-lag]))
        gathered = centred[:, lag:] - centred[:, :-lag]
        spreads.append(np.mean(gathered ** 2) * seeds / (seeds - 1))
    slope, intercept = np.polyfit(spans, spreads, 1)
    return float(slope), float(intercept), np.array(spans), np.array(spreads)


def spread_slope(times, displacement, lags=LAGS) -> dict:
    """Growth in s^2/s of the variance across seeds of the edge displacement
    gathered over a lag, from a straight line over the lags. The intercept
    takes the reading error and the ring's recovery from each disturbance.
    The error is the jackknife's over the seeds."""
    try:
        times = np.asarray(times, dtype=float)
        displacement = np.asarray(displacement, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("edge times and displacements must be numbers") from None
    low, high = lags
    if not 1 <= low < high:
        raise ValueError(f"lags {lags} must rise from 1")
    if times.ndim != 1 or displacement.ndim != 2 or displacement.shape[1] != times.size:
        raise ValueError(f"{displacement.shape} displacements do not fit {times.shape} edges")
    if displacement.shape[0] < 3:
        raise ValueError(f"{displacement.shape[0]} seeds, not three or more")
    if times.size < 4 * high:
        raise ValueError(f"{times.size} edges are too few for a lag of {high}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(displacement))):
        raise ValueError("edge times or displacements are not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times do not rise")

    slope, intercept, spans, spreads = _fit(times, displacement, lags)
    seeds = displacement.shape[0]
    leave_out = [_fit(times, np.delete(displacement, k, axis=0), lags)[0] for k in range(seeds)]
    error = np.sqrt((seeds - 1) / seeds * np.sum((np.array(leave_out) - np.mean(leave_out)) ** 2))
    return {"slope": slope, "intercept": intercept, "spans": spans, "spreads": spreads,
            "error": float(error)}


def predicted_slope(isf_phase, isf_s_per_c, density: float, sample_fraction: float = 0.0,
                    points: int = PHASE_POINTS) -> float:
    """Growth in s^2/s of the edge variance for a white current of two-sided
    density `density` into the node: density times the cycle mean of h^2.
    The PWL source interpolates linearly between samples, a triangle filter
    of half-width sample_fraction of a period, which h is first smoothed by."""
    if not density >= 0 or not 0 <= sample_fraction < 0.5:
        raise ValueError(f"no prediction for {density} A^2/Hz and samples "
                         f"{sample_fraction} of a period apart")
    phase, h = np.asarray(isf_phase, dtype=float), np.asarray(isf_s_per_c, dtype=float)
    if phase.shape != h.shape or phase.size < 2 or not np.all(np.isfinite(h)):
        raise ValueError("ISF needs a finite value at each of two or more phases")
    curve = periodic_interp(phase, h, np.arange(points) / points)
    width = int(round(sample_fraction * points))
    if width:
        shifts = np.arange(-width, width + 1)
        weights = 1 - np.abs(shifts) / width
        weights /= weights.sum()
        curve = sum(weight * np.roll(curve, shift) for shift, weight in zip(shifts, weights))
    return float(density * np.mean(curve ** 2))


# =============================================================================
# Runs
# =============================================================================
def isf_run(work: Path, netlist: str, vdd: float, t_period: float) -> dict:
    extra, control, kicks = noise_fit.kick_lines(work, t_period)
    deck = work / "isfcheck_kicks.sp"
    deck.write_text(noise_fit.ring_deck(netlist, vdd, BAND, VCTRL, N_DIV, extra, control))
    ngspice.run(deck)
    return noise_fit.kick_reading(work, vdd, kicks, t_period)


def noise_timing(t_period: float):
    """Time step, sample interval, first sample on the step grid, sample
    count, and the onset, one interval before the first sample."""
    step = t_period / noise_fit.STEPS
    interval = SAMPLE_STEPS * step
    start = step * round(NOISE_START * t_period / step)
    count = int(np.ceil((CYCLES + 1) * t_period / interval))
    return step, interval, start, count, start - interval


def seeded_run(work: Path, netlist: str, vdd: float, t_period: float, seed: int) -> np.ndarray:
    """Rising edges of RING with the seeded noise, or with none for seed 0.
    The noiseless run keeps the source's breakpoints at zero amplitude, so
    both take the same time steps until the noise starts. The waveform is
    removed once read."""
    step, interval, start, count, _ = noise_timing(t_period)
    values = noise_samples(seed, count, DENSITY, interval) if seed else np.zeros(count)
    stop = start + count * interval
    wave = work / f"isfcheck_seed{seed}.txt"
    control = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {wave} v(ring)"]
    deck = work / f"isfcheck_seed{seed}.sp"
    deck.write_text(noise_fit.ring_deck(netlist, vdd, BAND, VCTRL, N_DIV,
                                        pwl_lines("INOISE", "ring", start, interval, values),
                                        control))
    ngspice.run(deck)
    rise, _ = noise_fit.edges(read_wrdata(wave), vdd)
    wave.unlink()
    return rise


# =============================================================================
# Command bench
# =============================================================================
def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    clean = noise_fit.clean_run(work, netlist, vdd, BAND, VCTRL, N_DIV)
    t_period = clean["period_s"]
    isf = isf_run(work, netlist, vdd, t_period)
    print(f"isfcheck {os.environ.get('SIGNOFF_CORNER', '')}: band {BAND}, VCTRL {VCTRL:.3f} V, "
          f"f_osc {1 / t_period / 1e9:.4f} GHz")
    settle_p, settle_n = isf["kick_start_bias_v"] * 1e3
    print(f"ISF from {len(isf['isf_phase'])} kicks of {noise_fit.KICK_CHARGE * 1e15:g} fC, "
          f"{noise_fit.KICK_CYCLES} periods apart, scatter {isf['isf_residual_s'] * 1e15:.2f} fs; "
          f"VBP {settle_p:+.3f} mV, VBN {settle_n:+.3f} mV, period "
          f"{isf['kick_start_period'] * 1e6:+.0f} ppm from the first kick to the end")
    print(f"isf_rms_s_per_c = {np.sqrt(np.mean(isf['isf_s_per_c'] ** 2)):.2f}")

    reference = seeded_run(work, netlist, vdd, t_period, 0)
    runs = [seeded_run(work, netlist, vdd, t_period, seed) for seed in SEEDS]
    onset = noise_timing(t_period)[-1]
    times, displacement = displacements(runs, reference, onset, t_period)
    np.savez(work / "isfcheck_edges.npz", reference=reference, times=times,
             displacement=displacement, isf_phase=isf["isf_phase"],
             isf_s_per_c=isf["isf_s_per_c"])

    spread = spread_slope(times, displacement)
    fraction = SAMPLE_STEPS / noise_fit.STEPS
    predicted = predicted_slope(isf["isf_phase"], isf["isf_s_per_c"], DENSITY, fraction)
    white = predicted_slope(isf["isf_phase"], isf["isf_s_per_c"], DENSITY)
    ratio = spread["slope"] / predicted
    print(f"noise {DENSITY:.3g} A^2/Hz two-sided, a sample every {fraction:g} period, "
          f"{len(SEEDS)} seeds of {displacement.shape[1]} edges")
    for span, value in zip(spread["spans"][::4], spread["spreads"][::4]):
        print(f"spread over {span * 1e9:6.2f} ns: {np.sqrt(value) * 1e12:.3f} ps rms")
    print(f"spread at the last edge {np.sqrt(np.var(displacement[:, -1], ddof=1)) * 1e12:.3f} ps, "
          f"predicted {np.sqrt(predicted * (times[-1] - onset)) * 1e12:.3f} ps")
    print(f"spread_measured_ps2_per_ns = {spread['slope'] * 1e15:.5f}")
    print(f"spread_error_ps2_per_ns = {spread['error'] * 1e15:.5f}")
    print(f"spread_predicted_ps2_per_ns = {predicted * 1e15:.5f}")
    print(f"spread_white_ps2_per_ns = {white * 1e15:.5f}")
    print(f"spread_ratio = {ratio:.4f}")
    print(f"isfcheck_cpu_s = {ngspice.cpu_seconds():.1f}")
    if abs(ratio - 1) > TOLERANCE:
        print(f"isfcheck: measured spread is {ratio:.3f} times the ISF's, outside "
              f"{TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"isfcheck: {error}", file=sys.stderr)
        sys.exit(1)
