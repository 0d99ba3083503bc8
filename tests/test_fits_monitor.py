# =============================================================================
# test_fits_monitor.py    Window thresholds and delay from a record
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from fits import monitor  # noqa: E402

VDD = 1.8


def record(high=1.2605, low=0.5392, delay=4e-9):
    """The deck's staircases, and each output rising `delay` after the first
    clock edge at which its input has passed its threshold."""
    t = np.arange(0, monitor.FIRST_EDGE + 26 * monitor.T_REF, 0.05e-9)
    phase = (t - monitor.FIRST_EDGE) % monitor.T_REF
    refs = np.where((t >= monitor.FIRST_EDGE) & (phase < 10e-9), VDD, 0.0)
    steps = np.clip(np.floor((t - monitor.FIRST_EDGE + monitor.T_REF / 2) / monitor.T_REF),
                    0, 2 * monitor.SPAN)
    hc1 = 0.7 * VDD + (steps - monitor.SPAN) * monitor.STEP
    lc1 = 0.3 * VDD - (steps - monitor.SPAN) * monitor.STEP
    edges = monitor.FIRST_EDGE + np.arange(26) * monitor.T_REF
    data = {"time": t, "v(refs)": refs, "v(hc1)": hc1, "v(lc1)": lc1}
    for name, node, above in (("v(hvhi)", hc1, True), ("v(lvlo)", lc1, False)):
        levels = np.interp(edges, t, node)
        passed = levels > high if above else levels < low
        when = edges[np.argmax(passed)] + delay
        data[name] = np.where(t >= when, VDD, 0.0)
    return data


def test_thresholds_and_delay_known_answer():
    found = monitor.fit(record(), VDD)
    # 1.2605 lies between the steps at 1.260 and 1.261, 0.5392 between 0.539 and 0.540
    assert found["hi_v"] == pytest.approx(1.2605, abs=1e-6)
    assert found["lo_v"] == pytest.approx(0.5395, abs=1e-6)
    assert found["delay_s"] == pytest.approx(4e-9, abs=0.1e-9)


def test_the_slower_output_sets_the_delay():
    data = record(delay=2e-9)
    slow = record(delay=7e-9)
    data["v(lvlo)"] = slow["v(lvlo)"]
    assert monitor.fit(data, VDD)["delay_s"] == pytest.approx(7e-9, abs=0.1e-9)
    data = record(delay=7e-9)
    data["v(lvlo)"] = record(delay=2e-9)["v(lvlo)"]
    assert monitor.fit(data, VDD)["delay_s"] == pytest.approx(7e-9, abs=0.1e-9)


def test_an_output_that_never_rises_fails():
    data = record()
    data["v(hvhi)"][:] = 0.0
    with pytest.raises(ValueError, match="never rises"):
        monitor.fit(data, VDD)


def test_staircase_crosses_the_tap_at_mid_cycle():
    text = monitor.staircase(1.26, +1)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(1.26 - monitor.SPAN * monitor.STEP)
    assert levels[-1] == pytest.approx(1.26 + monitor.SPAN * monitor.STEP)
    assert times[2] == pytest.approx(monitor.FIRST_EDGE + monitor.T_REF / 2)
