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


# -----------------------------------------------------------------------------
# Whole top: impedance at VCTRL and its fit
# -----------------------------------------------------------------------------
import numpy as np  # noqa: E402

F_HZ = np.logspace(5, np.log10(5e7), 28)


def loaded(f_hz, branch_ohm, branch_f):
    """The filter with an RC branch to ground on VCTRL."""
    s = 2j * np.pi * f_hz
    branch = branch_ohm + 1 / (s * branch_f)
    return 1 / (1 / filter_fit.network(f_hz, 18.7e3, 24e-12, 0.7e-12) + 1 / branch)


def test_fit_known_network():
    z = filter_fit.network(F_HZ, 18.7e3, 24e-12, 0.7e-12)
    values = filter_fit.fit(F_HZ, z)
    assert values["r_ohm"] == pytest.approx(18.7e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(24e-12, rel=1e-6, abs=0)
    assert values["c2_f"] == pytest.approx(0.7e-12, rel=1e-6, abs=0)
    assert values["misfit"] < 1e-6


def test_fit_other_values_not_swapped():
    z = filter_fit.network(F_HZ, 9e3, 50e-12, 2e-12)
    values = filter_fit.fit(F_HZ, z)
    assert values["r_ohm"] == pytest.approx(9e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert values["c2_f"] == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_fit_shows_a_loading_branch():
    # two 80 kOhm plus 2 pF branches on VCTRL: no R, C1, C2 stands for them
    values = filter_fit.fit(F_HZ, loaded(F_HZ, 40e3, 4e-12))
    assert values["misfit"] > filter_fit.MISFIT
    # a branch of 10 MOhm leaves the fit within it
    values = filter_fit.fit(F_HZ, loaded(F_HZ, 10e6, 4e-12))
    assert values["misfit"] < filter_fit.MISFIT


@pytest.mark.parametrize("change, message", [
    (lambda f, z: (f[:5], z[:5]), "six or more"),
    (lambda f, z: (f, np.where(np.arange(z.size) == 3, np.nan, z)), "finite"),
    (lambda f, z: (f[::-1], z), "rise"),
    (lambda f, z: (f, -z), "positive"),
    (lambda f, z: (f, np.where(np.arange(z.size) == 0, 0, z)), "zero"),
])
def test_fit_unusable_input_fails(change, message):
    f, z = change(F_HZ, filter_fit.network(F_HZ, 18.7e3, 24e-12, 0.7e-12))
    with pytest.raises(ValueError, match=message):
        filter_fit.fit(f, z)


def test_impedance_table(tmp_path):
    table = tmp_path / "z.txt"
    table.write_text(" frequency fre zre zim\n"
                     " 1.0e5 1.0e5 1.3e4 -5.4e4\n"
                     " 2.0e5 2.0e5 1.2e4 -2.7e4\n")
    f, z = filter_fit.read_impedance(table)
    assert list(f) == [1e5, 2e5]
    assert z[1] == complex(1.2e4, -2.7e4)
    table.write_text(" frequency fre zre zim\n 1.0e5 1.0e5 1.3e4 nonsense\n")
    with pytest.raises(RuntimeError, match="text"):
        filter_fit.read_impedance(table)
    table.write_text(" frequency fre zre zim\n")
    with pytest.raises(RuntimeError, match="no impedance"):
        filter_fit.read_impedance(table)
    with pytest.raises(RuntimeError, match="no impedance table"):
        filter_fit.read_impedance(tmp_path / "missing.txt")


def test_open_top_adds_the_filter_nodes():
    text = (".subckt sspll VDD VSS\n+ REF CLK\nXf VCTRL VC1 VSS filter\n.ends sspll\n")
    opened = filter_fit.open_top(text)
    assert ".subckt sspll_ac VDD VSS\n+ REF CLK VCTRL VC1\n" in opened
    assert ".ends sspll_ac" in opened
    with pytest.raises(ValueError, match="no subcircuit"):
        filter_fit.open_top(".subckt other A\n.ends other\n")


def test_pumps_must_be_idle():
    filter_fit.check_idle("idle upz 1.2e-08 dnz 3.0e-09 pmp 1.1e-08\n", 1.71)
    with pytest.raises(RuntimeError, match="DNZ sits at 1.710"):
        filter_fit.check_idle("idle upz 1.2e-08 dnz 1.71 pmp 1.1e-08\n", 1.71)
    with pytest.raises(RuntimeError, match="no levels"):
        filter_fit.check_idle("idle upz 1.2e-08\n", 1.71)
