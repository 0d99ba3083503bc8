# =============================================================================
# test_helper_bench.py    Placing the first DIV of the helper bench's release
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import helper  # noqa: E402

PERIOD = 1000e-12


def skew_after(shift, calibration):
    """The first DIV's skew once REF moves `shift` later: the latency plus
    the wait from REFD to the ring's next edge, which shrinks by the shift."""
    wait = (calibration["wait_s"] - shift) % PERIOD
    return calibration["latency_s"] + wait


@pytest.mark.parametrize("wait", [100e-12, 500e-12, 900e-12])
@pytest.mark.parametrize("target", [450e-12, -450e-12, 300e-12, -300e-12])
def test_aim_places_the_first_div(wait, target):
    calibration = {"first_edge_s": 15e-9, "period_s": PERIOD, "wait_s": wait,
                   "latency_s": -536e-12}
    first_edge = helper.aim(target, calibration)
    shift = first_edge - calibration["first_edge_s"]
    assert abs(shift) <= PERIOD / 2
    assert skew_after(shift, calibration) == pytest.approx(target, abs=1e-15)
