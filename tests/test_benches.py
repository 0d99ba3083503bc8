# =============================================================================
# test_benches.py    Ring-bench figures, point parsing and band pick
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import ring  # noqa: E402

VDD = 1.8


def curves(step=1.06, span=1.17, top=1.5e9):
    """16 bands, each 6% below the one before, spanning 17% over the window."""
    low = top / span / step ** np.arange(16)
    return np.column_stack([low, low * (1 + span) / 2, low * span])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_figures_known_answer():
    freqs = curves()
    result = ring.figures(freqs, VDD)
    assert result["low_ghz"] == pytest.approx(freqs[15, 0] / 1e9)
    assert result["high_ghz"] == pytest.approx(1.5)
    # high(b+1) / low(b) = 1.17 / 1.06
    assert result["overlap_pct"] == pytest.approx((1.17 / 1.06 - 1) * 100)
    span = 0.4 * VDD
    nearest = result["kvco_band"]
    assert abs(freqs[nearest, 1] - 1e9) == np.min(np.abs(freqs[:, 1] - 1e9))
    assert result["kvco_mhz_per_v"] == pytest.approx(
        (freqs[nearest, 2] - freqs[nearest, 0]) / span / 1e6)


@pytest.mark.parametrize("band", [0, 14])
def test_smallest_overlap_found_anywhere(band):
    freqs = curves()
    freqs[band + 1] *= 0.95
    result = ring.figures(freqs, VDD)
    assert result["overlap_band"] == band
    expected = (freqs[band + 1, 2] - freqs[band, 0]) / freqs[band, 0] * 100
    assert result["overlap_pct"] == pytest.approx(expected)
    assert result["overlap_pct"] < (1.17 / 1.06 - 1) * 100 - 3


def test_overlap_sign_and_ends():
    # a gap between bands reads as a negative overlap, not as its size
    freqs = curves(step=1.25)
    assert ring.figures(freqs, VDD)["overlap_pct"] == pytest.approx((1.17 / 1.25 - 1) * 100)
    assert ring.figures(freqs, VDD)["overlap_pct"] < 0


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def points_text(freqs):
    lines = []
    for band in range(16):
        for column, share in enumerate(ring.SHARES):
            lines.append(f"point band {band} share {share} f_ghz {freqs[band, column] / 1e9:.6f}")
    return "\n".join(lines) + "\n"


def test_parse_round_trip():
    freqs = curves()
    parsed = ring.parse_points("ngspice chatter\n" + points_text(freqs))
    assert np.allclose(parsed, freqs, rtol=1e-6)


def test_parse_missing_point_fails():
    text = points_text(curves()).splitlines()
    del text[20]
    with pytest.raises(RuntimeError, match="missing 1 of 48"):
        ring.parse_points("\n".join(text))


def test_parse_failed_measure_fails():
    # a failed measure leaves the value empty, as ngspice printed it
    lines = points_text(curves()).splitlines()
    lines[7] = lines[7].rsplit(" ", 1)[0] + " "
    with pytest.raises(RuntimeError, match="missing 1 of 48"):
        ring.parse_points("\n".join(lines))


# -----------------------------------------------------------------------------
# Band pick
# -----------------------------------------------------------------------------
def test_pick_band_nearest_mid_and_vctrl():
    freqs = curves()
    band, vctrl = loop.pick_band(freqs, VDD, 1e9)
    assert band == int(np.argmin(np.abs(freqs[:, 1] - 1e9)))
    window = np.array(ring.SHARES) * VDD
    assert np.interp(vctrl, window, freqs[band]) == pytest.approx(1e9)


def test_pick_band_refuses_falling_curve():
    freqs = curves()
    band = int(np.argmin(np.abs(freqs[:, 1] - 1e9)))
    freqs[band] = freqs[band][::-1]
    with pytest.raises(RuntimeError, match="not monotonic"):
        loop.pick_band(freqs, VDD, 1e9)


# -----------------------------------------------------------------------------
# Phase set-up of the loop
# -----------------------------------------------------------------------------
def square(t, rises, width, edge=50e-12):
    """Square wave 0..VDD with linear edges, high for width after each rise."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge, 0, 1)
        down = np.clip((t - rise - width) / edge, 0, 1)
        v = np.maximum(v, (up - down) * VDD)
    return v


def setup_record(ring_phase):
    t = np.arange(0, loop.PRE_STOP, 5e-12)
    ring_rises = ring_phase + np.arange(0, 32) * 1e-9
    ref = loop.PRE_REF_EDGE
    sample, refd = ref + 465e-12, ref + 465e-12 + 390e-12
    div_clock = ring_rises[[6, 26]]                 # DIV follows these ring edges
    data = {"time": t,
            "v(ref)": square(t, [ref], 10e-9),
            "v(xpll.ring)": square(t, ring_rises, 0.5e-9),
            "v(xpll.vref)": np.full_like(t, VDD / 2),
            "v(xpll.smp)": square(t, [ref + 200e-12], sample - ref - 200e-12),
            "v(xpll.refd)": square(t, [refd], 5e-9),
            "v(xpll.div)": square(t, div_clock + 390e-12, 2e-9)}
    return data, ring_rises, sample


@pytest.mark.parametrize("ring_phase", [0.1e-9, 0.7e-9])
def test_phase_setup_aims_at_the_div_edge(ring_phase):
    data, ring_rises, sample = setup_record(ring_phase)
    shift = loop.phase_setup(data, VDD)
    # the sampling instant lands START_ERROR before the ring edge behind DIV
    # mid-levels of the 50 ps edges: the ring's rise and SMP's fall
    target = ring_rises[6] + 25e-12
    assert sample + 25e-12 + shift == pytest.approx(target - loop.START_ERROR, abs=1e-12)
    assert -20e-9 < shift < 0


def test_phase_setup_without_div_fails():
    data, _, _ = setup_record(0.1e-9)
    data["v(xpll.div)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError, match="no DIV edge"):
        loop.phase_setup(data, VDD)
