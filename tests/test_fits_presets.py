# =============================================================================
# test_fits_presets.py    Preset levels and time constant from the settle deck
# =============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from fits import presets  # noqa: E402

VDD = 1.8


def printed(lo_hi=37.4, hi_lo=32.6, mid=37.6):
    return (f"settle_lo_hi_ns = {lo_hi}\nsettle_hi_lo_ns = {hi_lo}\nsettle_mid_ns = {mid}\n"
            "preset_lo_ratio = 0.3\npreset_mid_ratio = 0.5\npreset_hi_ratio = 0.7\n")


def test_time_constant_known_answer():
    # 0.72 V to 1 mV is ln(720) time constants
    tau = 10e-9
    found = presets.fit(presets.figures(printed(lo_hi=tau * math.log(720) * 1e9, hi_lo=1,
                                                mid=1)), VDD)
    assert found["tau_s"] == pytest.approx(tau, rel=1e-6)
    assert found["lo_v"] == pytest.approx(0.54)
    assert found["hi_v"] == pytest.approx(1.26)


def test_slowest_step_sets_the_time_constant():
    # the mid step is half the size, so 30 ns there is the slower preset
    slow_mid = presets.fit(presets.figures(printed(lo_hi=30, hi_lo=20, mid=30)), VDD)
    assert slow_mid["tau_s"] == pytest.approx(30e-9 / math.log(360), rel=1e-6)
    slow_hi_lo = presets.fit(presets.figures(printed(lo_hi=20, hi_lo=40, mid=10)), VDD)
    assert slow_hi_lo["tau_s"] == pytest.approx(40e-9 / math.log(720), rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("settle_lo_hi_ns = 30\n", "printed no"),
    (printed().replace("37.4", "nonsense"), "printed settle_lo_hi_ns"),
    (printed().replace("preset_mid_ratio = 0.5", "preset_mid_ratio = 0.8"), "out of order"),
    (printed(lo_hi=0), "cannot give"),
])
def test_garbled_deck_output_fails(text, message):
    with pytest.raises(RuntimeError, match=message):
        presets.fit(presets.figures(text), VDD)
