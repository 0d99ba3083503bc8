# =============================================================================
# spur.py    Reference tone, FM sideband and phase-kick spur
# =============================================================================
"""The ripple's tone is read from a record of a whole number of reference
periods. The linear drift is the line through the record's two ends, one
record length apart, which no tone periodic in the record moves. The
record is resampled uniformly and transformed with a rectangular window, so
each harmonic of f_ref falls exactly on a bin of width 1 / (periods * T_ref).

A ripple of amplitude A on VCTRL frequency-modulates the ring with index
beta = K_vco * A / f_ref, and each first sideband is beta / 2 of the carrier.
A phase kick phi repeated every reference cycle is removed by the loop on
average, leaving a sawtooth of peak-to-peak phi, whose fundamental has the
amplitude phi / pi, so each sideband is phi / (2 pi) of the carrier."""

import math

import numpy as np

POINTS_PERIOD = 2048


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and waveform must be one-dimensional and of equal length")
    if t.size < 4:
        raise ValueError("record holds fewer than four samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    return t, v


def tone(t, v, f_ref: float, start: float, periods: int, harmonics: int = 3) -> dict:
    """Peak amplitudes of the first `harmonics` multiples of f_ref in v over
    `periods` reference periods from `start`, with the linear drift removed,
    and the largest bin between them (the floor), which a waveform periodic
    at f_ref leaves empty."""
    t, v = _record(t, v)
    if not f_ref > 0 or not math.isfinite(f_ref):
        raise ValueError(f"reference frequency {f_ref} is not positive")
    if int(periods) != periods or periods < 2:
        raise ValueError(f"need a whole number of periods, at least two, not {periods}")
    periods = int(periods)
    if int(harmonics) != harmonics or not 1 <= harmonics < POINTS_PERIOD // 2:
        raise ValueError(f"harmonics {harmonics} out of range")
    length = periods / f_ref
    if start < t[0] or start + length > t[-1]:
        raise ValueError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not hold "
                         f"{periods} periods from {start:.4g} s")
    steps = np.diff(t[(t >= start) & (t <= start + length)])
    if steps.size and steps.max() > 0.05 / f_ref:
        raise ValueError("record is too coarse for the reference period")

    count = periods * POINTS_PERIOD
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, t, v)
    level = float(np.mean(samples))
    slope = (np.interp(start + length, t, v) - samples[0]) / length
    samples = samples - slope * (grid - start)

    spectrum = np.fft.rfft(samples) / count
    bins = periods * np.arange(1, harmonics + 1)
    between = [index for index in range(1, bins[-1] + periods) if index % periods]
    return {"amplitudes": 2 * np.abs(spectrum[bins]),
            "phases": np.angle(spectrum[bins]),
            "floor": float(2 * np.max(np.abs(spectrum[between]))),
            "drift": float(slope),
            "mean": level,
            "bin_hz": f_ref / periods}


def fm_sideband(kvco: float, amplitude: float, f_ref: float) -> float:
    """First FM sideband relative to the carrier, beta / 2."""
    if not kvco > 0:
        raise ValueError(f"ring gain {kvco} Hz/V is not positive")
    if not amplitude >= 0 or not math.isfinite(amplitude):
        raise ValueError(f"ripple amplitude {amplitude} is not a finite magnitude")
    if not f_ref > 0:
        raise ValueError(f"reference frequency {f_ref} is not positive")
    return kvco * amplitude / f_ref / 2


def residual_ripple(charge: float, capacitance: float) -> float:
    """Largest fundamental that a net charge repeated every reference cycle
    leaves on a node of at least `capacitance` to ground in an RC network:
    |Z| <= 1 / (w C), so the amplitude is at most charge / (pi C)."""
    if not math.isfinite(charge):
        raise ValueError("charge is not finite")
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance} F is not positive")
    return abs(charge) / (math.pi * capacitance)


def kick_sideband(kick_rad: float) -> float:
    """Fundamental sideband of the sawtooth left by a kick repeated every
    reference cycle; the sign of the kick does not matter."""
    if not math.isfinite(kick_rad):
        raise ValueError("kick is not finite")
    return abs(kick_rad) / (2 * math.pi)


def dbc(*sidebands: float) -> float:
    """Sidebands added in amplitude, the worst phase, in dBc."""
    if not sidebands:
        raise ValueError("no sideband to add")
    total = 0.0
    for sideband in sidebands:
        if not sideband >= 0 or not math.isfinite(sideband):
            raise ValueError(f"sideband {sideband} is not a finite magnitude")
        total += sideband
    if total == 0:
        raise ValueError("all sidebands are zero")
    return 20 * math.log10(total)


def edge_kick(free, kicked, aperture: float, period: float, skip: int = 3,
              count: int = 4, agree: float = 0.2e-12) -> dict:
    """Phase kick in radians from the rising edges of the same ring run
    without and with the aperture: the mean shift of edges skip to
    skip + count - 1 after the aperture. A later edge is a negative kick.
    The edges before the aperture must agree within `agree`."""
    free = np.asarray(free, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    for name, edges in (("free", free), ("kicked", kicked)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise ValueError(f"{name} edges must be finite times")
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges do not rise strictly")
    before = free[free < aperture - period / 2]
    if before.size == 0:
        raise ValueError("no free edge before the aperture")
    pairs = []
    for edge in free:
        near = kicked[np.abs(kicked - edge) < period / 2]
        if near.size != 1:
            raise ValueError(f"free edge at {edge:.4g} s has {near.size} kicked edges "
                             f"within half a period")
        pairs.append(near[0] - edge)
    shifts = np.asarray(pairs)
    early = shifts[free < aperture - period / 2]
    if np.max(np.abs(early)) > agree:
        raise ValueError(f"runs differ by {np.max(np.abs(early)) * 1e12:.3f} ps before "
                         "the aperture")
    after = shifts[free > aperture]
    if after.size < skip + count:
        raise ValueError(f"{after.size} edges after the aperture, need {skip + count}")
    used = after[skip:skip + count]
    shift = float(np.mean(used))
    return {"shift_s": shift,
            "spread_s": float(np.ptp(used)),
            "kick_rad": -2 * math.pi * shift / period}
