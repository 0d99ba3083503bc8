# =============================================================================
# test_deck.py    Figure lines of a plain deck run as a command bench
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402


def test_figures_in_order():
    log = ("Doing analysis at TEMP = 27.000000\n"
           "leak_vctrl_na = 0.0788394\n"
           "i_up_ua = 547.47\n"
           "leak_vctrl_na = -1.5E+01\n")
    assert deck.figures(log) == [("leak_vctrl_na", 0.0788394), ("i_up_ua", 547.47),
                                 ("leak_vctrl_na", -15.0)]


@pytest.mark.parametrize("text", ["nan_value", "nan", "inf"])
def test_figure_without_number_fails(text):
    with pytest.raises(ValueError, match="i_up_ua"):
        deck.figures(f"i_up_ua = {text}\n")


def test_no_figure_fails():
    with pytest.raises(ValueError):
        deck.figures("Note: Simulation executed from .control section\n")


def test_unknown_block_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(OSError, match="nosuchblock"):
        deck.main("sampler", ["pump", "nosuchblock"])
    assert not (tmp_path / "sampler.sp").exists()
