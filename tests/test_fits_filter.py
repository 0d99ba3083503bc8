# =============================================================================
# test_fits_filter.py    Filter values from the two-drive AC point
# =============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from fits import filter as filter_fit  # noqa: E402

OMEGA = 2 * math.pi * filter_fit.FREQUENCY


def printed(r, c1, c2, r_b=None):
    r_b = r if r_b is None else r_b
    return (f"filter ia_re {1 / r:.9e} ia_im {OMEGA * c2:.9e}\n"
            f"filter ib_re {1 / r_b:.9e} ib_im {OMEGA * c1:.9e}\n")


def test_values_known_answer():
    values = filter_fit.parse(printed(18.7e3, 24e-12, 0.7e-12))
    assert values["r_ohm"] == pytest.approx(18.7e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(24e-12, rel=1e-6, abs=0)
    assert values["c2_f"] == pytest.approx(0.7e-12, rel=1e-6, abs=0)


def test_capacitors_not_swapped():
    values = filter_fit.parse(printed(10e3, 30e-12, 1e-12))
    assert values["c1_f"] > values["c2_f"]


@pytest.mark.parametrize("text, message", [
    ("", "no current"),
    ("filter ia_re 1e-4 ia_im 1e-5\n", "no current"),
    ("filter ia_re x ia_im 1e-5\nfilter ib_re 1e-4 ib_im 1e-4\n", "no current"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(RuntimeError, match=message):
        filter_fit.parse(text)


def test_unequal_ends_fail():
    with pytest.raises(RuntimeError, match="differs"):
        filter_fit.parse(printed(18.7e3, 24e-12, 0.7e-12, r_b=19.7e3))
    with pytest.raises(RuntimeError, match="not positive"):
        filter_fit.parse(printed(-18.7e3, 24e-12, 0.7e-12))
