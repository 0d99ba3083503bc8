# =============================================================================
# checks.py    Expected values and checks of the logic bench
# =============================================================================
import math

import numpy as np

from sspll.model import BANDS, Tuning

TRIM_GAIN   = 51
TRIM_STEPS  = 29
TRIM_BASE   = 12
SEARCH_CYCLES = 32
CAL_CYCLES  = 96
TAP         = 8
RESIDUAL    = 0.08
SETTLE_PS   = 10.0
SETTLE_PPM  = 100.0
LAST_CYCLES = 10

# Output word of logic_tb, bit 0 first
FIELDS = (("bias_en", 1), ("pre_en", 1), ("pre_mid", 1), ("pre_lo", 1), ("pre_hi", 1),
          ("cnt_en", 1), ("band_t", 15), ("band_slow", 1), ("sspd_en", 1), ("fll_en", 1),
          ("trim", 6), ("div_p", 4), ("div_rstb", 1), ("lock", 1), ("lock_lost", 1),
          ("cal_fail", 1), ("reg_rdata", 8))
WIDTH = sum(width for _, width in FIELDS)


# =============================================================================
# Trim rule
# =============================================================================

def trim_units(index: int) -> int:
    if not 0 <= index < TRIM_STEPS:
        raise ValueError(f"trim index {index} outside 0..{TRIM_STEPS - 1}")
    return round(TRIM_BASE * 2 ** (index / 12))


TRIM_BOUNDS = [math.ceil(16 * TRIM_BASE * 2 ** ((k - 0.5) / 12)) for k in range(1, TRIM_STEPS)]


def trim_index(count_lo: int, count_hi: int, n_div: int, gain: int = TRIM_GAIN) -> int:
    """Table step for units = gain * N / (count_hi - count_lo), in the logic's
    own integer arithmetic: the quotient in sixteenths of a unit, floored, is
    placed between the geometric mid-points of the table."""
    for name, value in (("count_lo", count_lo), ("count_hi", count_hi), ("n_div", n_div)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{name} must be a count, not {value!r}")
    span = int(count_hi) - int(count_lo)
    if span <= 0:
        return TRIM_STEPS - 1
    quotient = (16 * gain * int(n_div)) // span
    return sum(quotient >= bound for bound in TRIM_BOUNDS)


def ideal_units(params: dict, band: int, n_div: int, gain: int = TRIM_GAIN) -> float:
    """Units that the rule asks for with exact counts on this band."""
    tuning = Tuning(params["ring"])
    vdd = float(params["vdd"])
    t_ref = 1 / float(params["f_ref_hz"])
    span = (tuning.freq(band, 0.7 * vdd) - tuning.freq(band, 0.3 * vdd)) * CAL_CYCLES * t_ref / TAP
    if span <= 0:
        raise ValueError(f"band {band} does not tune upwards")
    return gain * n_div / span


def residual(units: int, ideal: float) -> float:
    if ideal <= 0 or units <= 0:
        raise ValueError("units must be positive")
    return units / ideal - 1


# =============================================================================
# Band choice
# =============================================================================

def band_counts(params: dict, share: float = 0.5) -> list:
    """DIV8 counts of a search window on every band, unrounded."""
    tuning = Tuning(params["ring"])
    vdd = float(params["vdd"])
    t_ref = 1 / float(params["f_ref_hz"])
    return [tuning.freq(band, share * vdd) * SEARCH_CYCLES * t_ref / TAP for band in range(BANDS)]


def acceptable_bands(params: dict, n_div: int, slack: float = 2.0) -> set:
    """Bands whose search count misses the target by no more than the
    nearest band's miss plus `slack` counts, since each count is whole."""
    target = 4 * n_div
    misses = [abs(count - target) for count in band_counts(params)]
    best = min(misses)
    return {band for band, miss in enumerate(misses) if miss <= best + slack}


# =============================================================================
# Outputs and records
# =============================================================================

def decode(word: int) -> dict:
    if not isinstance(word, (int, np.integer)) or word < 0 or word >> WIDTH:
        raise ValueError(f"output word {word!r} is not {WIDTH} bits")
    fields, shift = {}, 0
    for name, width in FIELDS:
        fields[name] = (int(word) >> shift) & ((1 << width) - 1)
        shift += width
    return fields


def encode(**values) -> int:
    """Output word from named fields, the others zero."""
    word, shift = 0, 0
    widths = dict(FIELDS)
    for name in values:
        if name not in widths:
            raise KeyError(name)
    for name, width in FIELDS:
        value = int(values.get(name, 0))
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        word |= value << shift
        shift += width
    return word


def thermometer_code(bits: int) -> int:
    """Number of ones, which must fill the word from bit 0."""
    if bits < 0 or bits >> 15:
        raise ValueError(f"band_t {bits:#x} is not 15 bits")
    ones = bin(bits).count("1")
    if bits != (1 << ones) - 1:
        raise ValueError(f"band_t {bits:015b} is not a thermometer code")
    return ones


def windows(gate: list) -> list:
    """(first cycle, length) of every run of high values."""
    runs, start = [], None
    for cycle, level in enumerate(list(gate) + [0]):
        if level and start is None:
            start = cycle
        elif not level and start is not None:
            runs.append((start, cycle - start))
            start = None
    return runs


def settled(errors_s: list, freqs_hz: list, n_div: int, f_ref: float) -> tuple:
    """Peak-to-peak phase error in ps and mean frequency error in ppm over
    the last ten cycles."""
    if len(errors_s) < LAST_CYCLES or len(freqs_hz) < LAST_CYCLES:
        raise ValueError(f"need {LAST_CYCLES} cycles, have {min(len(errors_s), len(freqs_hz))}")
    errors = np.asarray(errors_s[-LAST_CYCLES:], dtype=float)
    freqs = np.asarray(freqs_hz[-LAST_CYCLES:], dtype=float)
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(freqs))):
        raise ValueError("phase error or frequency is not finite")
    wander = (errors.max() - errors.min()) * 1e12
    ppm = abs(freqs.mean() / (n_div * f_ref) - 1) * 1e6
    return wander, ppm


def sequence_faults(words: list, start: int = 0) -> list:
    """Cycles where the outputs break the sequencing rules: presets one at a
    time and never against a pump, the counting gate only under a preset,
    the SSPD pump only with the helper armed, and the divider released at
    least one cycle before the helper's detector is enabled."""
    faults = []
    previous = None
    for cycle, word in enumerate(words[start:], start):
        out = decode(word)
        presets = out["pre_lo"] + out["pre_mid"] + out["pre_hi"]
        if out["pre_en"] and presets != 1 or not out["pre_en"] and presets:
            faults.append(f"cycle {cycle}: {presets} preset levels with pre_en {out['pre_en']}")
        if out["pre_en"] and (out["fll_en"] or out["sspd_en"]):
            faults.append(f"cycle {cycle}: preset against a pump")
        if out["cnt_en"] and not out["pre_en"]:
            faults.append(f"cycle {cycle}: counting without a preset")
        if out["sspd_en"] and not out["fll_en"]:
            faults.append(f"cycle {cycle}: SSPD pump without the helper")
        if (out["pre_en"] or out["fll_en"]) and not out["bias_en"]:
            faults.append(f"cycle {cycle}: preset or pump without bias")
        if out["fll_en"] and previous is not None and not previous["fll_en"] \
                and not previous["div_rstb"]:
            faults.append(f"cycle {cycle}: helper enabled with the divider still in reset")
        if out["fll_en"] and not out["div_rstb"]:
            faults.append(f"cycle {cycle}: helper enabled with the divider in reset")
        previous = out
    return faults
