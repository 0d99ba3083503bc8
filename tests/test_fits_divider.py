# =============================================================================
# test_fits_divider.py    Divider delay from a record
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from fits import divider  # noqa: E402

VDD = 1.8
PERIOD = 1e-9


def record(delay, threshold=0.9):
    """A ring of linear 300 ps edges and DIV rising `delay` after the ring's
    crossing of the threshold, every 20 ring edges."""
    t = np.arange(0, 45e-9, 2e-12)
    phase = (t % PERIOD) / PERIOD
    ring = np.clip(phase / 0.3, 0, 1) * VDD
    ring[phase > 0.5] = np.clip(1 - (phase[phase > 0.5] - 0.5) / 0.3, 0, 1) * VDD
    crossing = 0.3 * threshold / VDD * PERIOD
    div = np.zeros_like(t)
    for k in (3, 23):
        rise = k * PERIOD + crossing + delay
        div[(t > rise) & (t < rise + 10e-9)] = VDD
    return {"time": t, "v(ring)": ring, "v(div)": div, "v(vth)": np.full_like(t, threshold)}


@pytest.mark.parametrize("delay", [150e-12, 390e-12, 700e-12])
def test_delay_known_answer(delay):
    assert divider.delay_s(record(delay), VDD) == pytest.approx(delay, abs=3e-12)


def test_delay_is_read_at_the_threshold_copy():
    # at 1.2 V the ring crosses 50 ps later than at half the supply
    assert divider.delay_s(record(400e-12, 1.2), VDD) == pytest.approx(400e-12, abs=3e-12)


def test_delay_refuses_a_bad_record():
    data = record(400e-12)
    data["v(div)"][:] = 0.0
    with pytest.raises(ValueError, match="never rises"):
        divider.delay_s(data, VDD)
    data = record(400e-12)
    data["v(vth)"][:] = 0.05
    with pytest.raises(ValueError, match="threshold"):
        divider.delay_s(data, VDD)
