# =============================================================================
# test_deck.py    Figure lines of a plain deck run as a command bench
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
from sspll import ngspice  # noqa: E402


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


# -----------------------------------------------------------------------------
# Kit cells must be the extracted ones
# -----------------------------------------------------------------------------
EXTRACTED = """* sky130_fd_sc_hd__buf_1, extracted by Magic
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.9 as=0.1 ps=1.2 w=0.64 l=0.15
C0 A VGND 0.1f
.ends
"""
PLAIN = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends sky130_fd_sc_hd__buf_1
"""
BLOCK = """.subckt pfd VDD VSS A
Xb A VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_1
.ends pfd
"""


def test_extracted_cell_first_passes():
    assert ngspice.plain_kit_cells(EXTRACTED + BLOCK + PLAIN) == []


def test_plain_cell_first_is_found():
    assert ngspice.plain_kit_cells(PLAIN + BLOCK + EXTRACTED) == ["sky130_fd_sc_hd__buf_1"]
    assert ngspice.plain_kit_cells(BLOCK + PLAIN) == ["sky130_fd_sc_hd__buf_1"]


def test_no_kit_cell_passes():
    assert ngspice.plain_kit_cells(BLOCK) == []


def test_unpaired_subckt_fails():
    with pytest.raises(ValueError):
        ngspice.plain_kit_cells(EXTRACTED + ".subckt half A\nR1 A 0 1k\n")


def test_deck_head_refuses_plain_cells(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PLAIN + BLOCK)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(RuntimeError, match="buf_1"):
        ngspice.deck_head("test")
    netlist.write_text(EXTRACTED + BLOCK + PLAIN)
    assert str(netlist) in ngspice.deck_head("test")
