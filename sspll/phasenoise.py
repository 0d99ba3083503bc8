# =============================================================================
# phasenoise.py    Locked phase noise and jitter by source
# =============================================================================
"""Estimate of the locked output's phase noise from a ring's impulse
sensitivity and frozen-operating-point device noise (see benches/fits/noise.py).

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate from simulated sensitivities
and device noise, never a measured random jitter. Densities are one-sided.
L(f) is half the one-sided phase density, so the rms phase is the square root
of twice the integral of L.
"""

import math

import numpy as np

SOURCES = ("ring_thermal", "ring_flicker", "bias", "pump", "resistor", "reference")

# -----------------------------------------------------------------------------
# Reference and band
# -----------------------------------------------------------------------------
REFERENCE_AT_10K  = -140.0     # dBc/Hz
REFERENCE_FLOOR   = -155.0     # dBc/Hz
REFERENCE_PROFILE = ("50 MHz crystal oscillator, -140 dBc/Hz at 10 kHz falling "
                     "10 dB a decade to a -155 dBc/Hz floor")
BAND_HZ           = (10e3, 25e6)
POINTS            = 800
MIN_KICKS         = 20

REQUIRED = ("f_hz", "f_osc_hz", "nodes", "isf_phase", "isf_s_per_c", "noise_phase",
            "ring_thermal_a2_per_hz", "ring_flicker_a2_per_hz",
            "bias_kp_hz_per_v", "bias_kn_hz_per_v", "bias_p_v2_per_hz", "bias_n_v2_per_hz",
            "bias_cross_v2_per_hz", "bias_tuning_v_per_v", "kvco_hz_per_v",
            "pump_thermal_a2_per_hz", "pump_flicker_a2_per_hz",
            "pump_duty", "filter_v2_per_hz")


# =============================================================================
# Checks
# =============================================================================
def _array(measured, key, ndim=1):
    try:
        value = np.asarray(measured[key], dtype=float)
    except KeyError:
        raise ValueError(f"measured data lacks {key}") from None
    except (TypeError, ValueError):
        raise ValueError(f"{key} is not numeric") from None
    if value.ndim != ndim or value.size == 0:
        raise ValueError(f"{key} must be a non-empty {ndim}-D array, not shape {value.shape}")
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{key} holds values that are not finite")
    return value


def _scalar(measured, key):
    value = _array(measured, key, ndim=0)
    if value <= 0:
        raise ValueError(f"{key} must be positive, not {float(value)}")
    return float(value)


def _density(measured, key, shape):
    value = _array(measured, key, ndim=len(shape))
    if value.shape != shape:
        raise ValueError(f"{key} has shape {value.shape}, not {shape}")
    if np.any(value < 0):
        raise ValueError(f"{key} holds negative densities")
    return value


def check(measured: dict) -> None:
    """Fails on a missing, misshapen or non-physical input."""
    if not isinstance(measured, dict):
        raise ValueError("measured data must be a dict")
    missing = [key for key in REQUIRED if key not in measured]
    if missing:
        raise ValueError(f"measured data lacks {', '.join(missing)}")
    f_hz = _array(measured, "f_hz")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise ValueError("f_hz must be positive and rising")
    if f_hz[0] > BAND_HZ[0] or f_hz[-1] < BAND_HZ[1]:
        raise ValueError(f"noise sweep {f_hz[0]:.3g} to {f_hz[-1]:.3g} Hz does not "
                         f"cover {BAND_HZ[0]:.3g} to {BAND_HZ[1]:.3g} Hz")
    phase = _array(measured, "isf_phase")
    isf = _array(measured, "isf_s_per_c")
    if isf.shape != phase.shape or phase.size < MIN_KICKS:
        raise ValueError(f"ISF needs {MIN_KICKS} kicks with a phase each, "
                         f"got {isf.size} values and {phase.size} phases")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise ValueError("ISF phases must lie in [0, 1)")
    noise_phase = _array(measured, "noise_phase")
    if np.any(noise_phase < 0) or np.any(noise_phase >= 1):
        raise ValueError("noise phases must lie in [0, 1)")
    grid = (noise_phase.size, f_hz.size)
    _density(measured, "ring_thermal_a2_per_hz", grid)
    flicker = measured["ring_flicker_a2_per_hz"]
    if not isinstance(flicker, dict) or not flicker:
        raise ValueError("ring_flicker_a2_per_hz must map devices to densities")
    for device in flicker:
        _density(flicker, device, grid)
    for key in ("bias_p_v2_per_hz", "bias_n_v2_per_hz", "pump_thermal_a2_per_hz",
                "pump_flicker_a2_per_hz", "filter_v2_per_hz"):
        _density(measured, key, f_hz.shape)
    for key in ("bias_kp_hz_per_v", "bias_kn_hz_per_v"):
        _array(measured, key, ndim=0)
    cross = _array(measured, "bias_cross_v2_per_hz")
    bound = np.sqrt(measured["bias_p_v2_per_hz"] * np.asarray(measured["bias_n_v2_per_hz"]))
    if cross.shape != f_hz.shape or np.any(np.abs(cross) > bound * (1 + 1e-3) + 1e-300):
        raise ValueError("bias_cross_v2_per_hz exceeds the bound of its two spectra")
    _scalar(measured, "f_osc_hz")
    _scalar(measured, "kvco_hz_per_v")
    if _array(measured, "bias_tuning_v_per_v").shape != (2,):
        raise ValueError("bias_tuning_v_per_v needs the VCTRL gain to VBP and to VBN")
    _scalar(measured, "nodes")
    duty = _scalar(measured, "pump_duty")
    if duty > 1:
        raise ValueError(f"pump_duty must not exceed 1, not {duty}")


# =============================================================================
# Ring
# =============================================================================
def periodic_interp(phase, values, at):
    """Linear interpolation over one period of phase in [0, 1)."""
    order = np.argsort(phase)
    phase, values = np.asarray(phase)[order], np.asarray(values)[order]
    wrapped = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    padded = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at) % 1.0, wrapped, padded)


def _log_interp(f_from, values, f_to):
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(floor)))


def bias_weights(measured: dict) -> tuple:
    """Fractional frequency change per volt on VBP and on VBN, and the ratio
    of the measured K_vco to the one these gains give through VCTRL's gains
    to the two lines. A ratio outside 0.5 to 2 means that the bias lines are
    not the ring's tuning path the bench takes them for."""
    f_osc = float(measured["f_osc_hz"])
    gain_p, gain_n = float(measured["bias_kp_hz_per_v"]), float(measured["bias_kn_hz_per_v"])
    tune_p, tune_n = np.asarray(measured["bias_tuning_v_per_v"], dtype=float)
    predicted = gain_p * tune_p + gain_n * tune_n
    if predicted <= 0:
        raise ValueError(f"bias gains give K_vco {predicted / 1e6:.1f} MHz/V through VCTRL")
    ratio = float(measured["kvco_hz_per_v"]) / predicted
    if not 0.5 <= ratio <= 2:
        raise ValueError(f"K_vco through the bias lines ({predicted / 1e6:.1f} MHz/V) is off "
                         f"the measured {measured['kvco_hz_per_v'] / 1e6:.1f} MHz/V "
                         "by more than 2:1")
    return gain_p / f_osc, gain_n / f_osc, ratio


def timing_noise(measured: dict, f_hz: np.ndarray) -> dict:
    """One-sided density of the ring's timing-error rate (fractional
    frequency, 1/Hz) for its thermal, flicker and bias-path sources.

    White noise sums over every harmonic of the ISF, which is the cycle mean
    of h^2 S. Slow noise sees only the ISF's mean, so each device's flicker is
    weighted by the mean of h times its transfer, taken as one sign through
    the cycle. The three stages are taken alike and their devices independent."""
    f_measured = np.asarray(measured["f_hz"], dtype=float)
    nodes = float(measured["nodes"])
    h = periodic_interp(measured["isf_phase"], measured["isf_s_per_c"],
                        measured["noise_phase"])

    thermal_top = np.asarray(measured["ring_thermal_a2_per_hz"])[:, -1]
    thermal = nodes * np.mean(h ** 2 * thermal_top) * np.ones_like(f_hz)

    flicker = np.zeros_like(f_measured)
    for density in measured["ring_flicker_a2_per_hz"].values():
        weighted = np.mean(h[:, None] * np.sqrt(np.asarray(density)), axis=0)
        flicker += nodes * weighted ** 2
    flicker = _log_interp(f_measured, flicker, f_hz)

    weight_p, weight_n, _ = bias_weights(measured)
    bias = (weight_p ** 2 * np.asarray(measured["bias_p_v2_per_hz"])
            + weight_n ** 2 * np.asarray(measured["bias_n_v2_per_hz"])
            + 2 * weight_p * weight_n * np.asarray(measured["bias_cross_v2_per_hz"]))
    bias = _log_interp(f_measured, np.maximum(bias, 0.0), f_hz)
    return {"ring_thermal": thermal, "ring_flicker": flicker, "bias": bias}


# =============================================================================
# Loop shaping
# =============================================================================
def reference_dbc(f_hz):
    f_hz = np.asarray(f_hz, dtype=float)
    near = 10 ** (REFERENCE_AT_10K / 10) * (10e3 / f_hz)
    return 10 * np.log10(near + 10 ** (REFERENCE_FLOOR / 10))


def integrated_jitter_s(f_hz, ssb, f_out_hz, band=BAND_HZ):
    """rms jitter from L(f) (ratio, not dB) over the band, trapezoidal in f."""
    f_hz, ssb = np.asarray(f_hz, dtype=float), np.asarray(ssb, dtype=float)
    inside = (f_hz >= band[0] * (1 - 1e-9)) & (f_hz <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("fewer than two points inside the integration band")
    f, s = f_hz[inside], ssb[inside]
    area = np.sum((s[1:] + s[:-1]) / 2 * np.diff(f))
    return math.sqrt(2 * area) / (2 * math.pi * f_out_hz)


def shaped(measured: dict, loop, n_div: int, f_ref_hz: float, f_hz: np.ndarray) -> dict:
    """L(f) at the output for every source, as ratios."""
    f_out = n_div * f_ref_hz
    error = np.abs(loop.error(f_hz)) ** 2
    vco_gain = (loop.kvco_hz_per_v / f_hz) ** 2

    ssb = {}
    for name, rate in timing_noise(measured, f_hz).items():
        ssb[name] = (f_out / f_hz) ** 2 * rate / 2 * error

    duty = float(measured["pump_duty"])
    f_measured = np.asarray(measured["f_hz"], dtype=float)
    current = (duty * _log_interp(f_measured, measured["pump_thermal_a2_per_hz"], f_hz)
               + duty ** 2 * _log_interp(f_measured, measured["pump_flicker_a2_per_hz"], f_hz))
    ssb["pump"] = current * np.abs(loop.impedance(f_hz)) ** 2 * vco_gain / 2 * error
    voltage = _log_interp(f_measured, measured["filter_v2_per_hz"], f_hz)
    ssb["resistor"] = voltage * vco_gain / 2 * error

    reference = 10 ** (reference_dbc(f_hz) / 10)
    ssb["reference"] = reference * n_div ** 2 * np.abs(loop.closed_loop(f_hz)) ** 2
    return ssb


# =============================================================================
# Estimate
# =============================================================================
def estimate(measured: dict, loop, n_div: int, f_ref_hz: float = 50e6) -> dict:
    """Integrated jitter, total and by source, from 10 kHz to 25 MHz."""
    check(measured)
    if int(n_div) != n_div or n_div < 1:
        raise ValueError(f"n_div must be a positive whole number, not {n_div}")
    f_out = n_div * f_ref_hz
    f_hz = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), POINTS)
    ssb = shaped(measured, loop, n_div, f_ref_hz, f_hz)
    total = sum(ssb.values())
    by_source = {name: integrated_jitter_s(f_hz, ssb[name], f_out) * 1e12 for name in SOURCES}
    return {"jitter_ps": integrated_jitter_s(f_hz, total, f_out) * 1e12,
            "by_source": by_source,
            "f_hz": f_hz,
            "psd_dbc_hz": {name: 10 * np.log10(np.maximum(ssb[name], 1e-300))
                           for name in SOURCES},
            "total_dbc_hz": 10 * np.log10(total),
            "f_out_hz": f_out,
            "kvco_ratio": bias_weights(measured)[2],
            "reference_profile": REFERENCE_PROFILE,
            "kind": "estimate from ISF and .noise at frozen operating points"}
