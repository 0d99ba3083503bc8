# =============================================================================
# test_logic.py    Known-answer tests of the logic bench and its RTL
# =============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
sys.path.insert(0, str(LOGIC))

from benches.logic import run  # noqa: E402
from checks import (TRIM_BOUNDS, acceptable_bands, decode, encode, ideal_units,  # noqa: E402
                    residual, sequence_faults, settled, thermometer_code, trim_index,
                    trim_units, windows)
from sspll.model import load_params, nominal_params  # noqa: E402

CASES = ROOT / "tests" / "cases"


# =============================================================================
# Trim rule
# =============================================================================

def test_trim_table_ends_and_nominal():
    assert [trim_units(k) for k in (0, 12, 24, 28)] == [12, 24, 48, 60]
    assert all(trim_units(k + 1) >= trim_units(k) for k in range(28))


@pytest.mark.parametrize("index", [-1, 29])
def test_trim_table_refuses_outside(index):
    with pytest.raises(ValueError):
        trim_units(index)


def test_trim_nominal_counts_give_24_units():
    # 1.0 GHz band at 250 MHz/V and 1.8 V: counts 218 and 262 in 96 cycles;
    # 52 * 20 / 44 = 23.6 units at a gain of 52, 42 * 20 / 44 = 19.1 at 42
    assert trim_units(trim_index(218, 262, 20, gain=52)) == 24
    assert trim_units(trim_index(218, 262, 20, gain=42)) == 19


def test_trim_counts_one_apart_across_a_step():
    # 16 * 52 * 20 = 16640; the bound of step 12 is 374, so a span of 44
    # (quotient 378) is step 12 and a span of 45 (quotient 369) is step 11
    assert trim_index(200, 244, 20, gain=52) == 12
    assert trim_index(200, 245, 20, gain=52) == 11
    assert trim_index(200, 243, 20, gain=52) == 12


def test_trim_scales_with_n():
    assert (trim_units(trim_index(218, 262, 18, gain=52)) < 24
            < trim_units(trim_index(218, 262, 22, gain=52)))


def test_trim_span_not_positive_gives_top_step():
    assert trim_index(262, 262, 20) == 28
    assert trim_index(262, 218, 20) == 28


@pytest.mark.parametrize("counts", [(-1, 200), (200.5, 262), (None, 262), (True, 262)])
def test_trim_refuses_garbled_counts(counts):
    with pytest.raises(ValueError):
        trim_index(*counts, 20)


def test_trim_bounds_are_geometric_midpoints():
    for k, bound in enumerate(TRIM_BOUNDS, 1):
        assert bound == math.ceil(192 * 2 ** ((k - 0.5) / 12))


def test_rtl_trim_matches_rule(tmp_path):
    """The RTL's trim module against the rule, every N and spans -3 to 400."""
    image = tmp_path / "trim.vvp"
    sources = [str(path) for path in run.RTL[:1]] + [str(ROOT / "rtl" / "sspll_ctrl_trim.sv"),
                                                     str(LOGIC / "trim_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "trim_tb", *sources],
                   check=True, capture_output=True, timeout=120)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                         text=True, timeout=120).stdout
    rows = re.findall(r"^trim (\d+) (-?\d+) (\d+)$", out, re.M)
    assert "trim test done" in out and len(rows) == 16 * 404
    wrong = [(n, span, index) for n, span, index in rows
             if trim_index(300, 300 + int(span), int(n)) != int(index)]
    assert wrong == []


# =============================================================================
# Plant figures
# =============================================================================

def test_ideal_units_nominal():
    # 180 MHz over the window, 43.2 counts, 52 * 20 / 43.2 = 24.07
    assert ideal_units(nominal_params(), 8, 20, gain=52) == pytest.approx(24.07, abs=0.01)


def test_residual_sign():
    assert residual(26, 24.0) == pytest.approx(2 / 24)
    assert residual(22, 24.0) == pytest.approx(-2 / 24)
    with pytest.raises(ValueError):
        residual(0, 24.0)


def test_acceptable_bands_nominal():
    params = nominal_params()
    assert acceptable_bands(params, 20) == {8}
    # 1.1 GHz lies between bands 6 (1.124) and 7 (1.06) on the nominal ring
    assert acceptable_bands(params, 22) == {6, 7}


def test_acceptable_bands_follow_the_ring():
    slow = load_params(CASES / "logic_slow.json")
    fast = load_params(CASES / "logic_fast.json")
    assert acceptable_bands(slow, 20) == {2}
    assert acceptable_bands(fast, 20) == {13}


def test_unreachable_plant_tops_out_ten_percent_slow():
    params = load_params(CASES / "logic_unreachable.json")
    from sspll.model import Tuning
    tuning = Tuning(params["ring"])
    vdd = params["vdd"]
    fastest = [tuning.freq(0, share * vdd) for share in (0.7, 0.9, 1.0, 2.0)]
    assert max(fastest) == pytest.approx(0.9e9, rel=1e-6)
    assert fastest[0] < 0.9e9


# =============================================================================
# Outputs and records
# =============================================================================

def test_decode_round_trip():
    word = encode(band_t=0xFF, trim=24, div_p=4, lock=1, reg_rdata=0xA5)
    fields = decode(word)
    assert (fields["band_t"], fields["trim"], fields["div_p"], fields["lock"],
            fields["reg_rdata"], fields["cal_fail"]) == (0xFF, 24, 4, 1, 0xA5, 0)


@pytest.mark.parametrize("word", [-1, 1 << 46, 1.5, "7"])
def test_decode_refuses_garbled_words(word):
    with pytest.raises(ValueError):
        decode(word)


def test_thermometer():
    assert thermometer_code(0) == 0
    assert thermometer_code(0b111) == 3
    assert thermometer_code(0x7FFF) == 15
    for bits in (0b101, 0b110, 1 << 15):
        with pytest.raises(ValueError):
            thermometer_code(bits)


def test_windows():
    assert windows([0, 1, 1, 0, 0, 1, 1, 1]) == [(1, 2), (5, 3)]
    assert windows([]) == []


def test_settled_known_answer_both_orders():
    errors = [1e-12 * k for k in range(10)]
    freqs = [1e9 * (1 + 50e-6)] * 10
    for order in (errors, errors[::-1]):
        wander, ppm = settled(order, freqs, 20, 50e6)
        assert wander == pytest.approx(9.0)
        assert ppm == pytest.approx(50.0)


def test_settled_refuses_short_or_broken_records():
    with pytest.raises(ValueError):
        settled([0.0] * 9, [1e9] * 9, 20, 50e6)
    with pytest.raises(ValueError):
        settled([0.0] * 9 + [math.nan], [1e9] * 10, 20, 50e6)


def _sequence(*steps):
    return [encode(bias_en=1, **step) for step in steps]


def test_sequence_clean():
    words = _sequence(dict(pre_en=1, pre_mid=1), dict(pre_en=1, pre_lo=1, cnt_en=1),
                      dict(div_rstb=1), dict(div_rstb=1, fll_en=1),
                      dict(div_rstb=1, fll_en=1, sspd_en=1))
    assert sequence_faults(words) == []


def test_sequence_release_with_helper():
    words = _sequence(dict(pre_en=1, pre_mid=1), dict(div_rstb=1, fll_en=1))
    assert any("reset" in fault for fault in sequence_faults(words))


@pytest.mark.parametrize("step", [dict(pre_en=1, pre_mid=1, pre_hi=1),
                                  dict(pre_en=1, pre_mid=1, fll_en=1, div_rstb=1),
                                  dict(cnt_en=1), dict(sspd_en=1, div_rstb=1),
                                  dict(pre_lo=1)])
def test_sequence_faults_found(step):
    assert len(sequence_faults(_sequence(step))) >= 1


# =============================================================================
# Reset test and synthesis readers
# =============================================================================

def test_parse_unknowns():
    assert run.parse_unknowns("checks = 9\nunknown_outputs = 3\nreset test done\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = 0\n",
                                  "unknown_outputs = x\nreset test done\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\nreset test done\n"])
def test_parse_unknowns_refuses_garbled(text):
    with pytest.raises(run.RunError):
        run.parse_unknowns(text)


def test_reset_test_finds_an_unreset_output(tmp_path, monkeypatch):
    """The reset test passes the design and catches an output flop whose
    reset was left out."""
    assert run.reset_test(tmp_path / "clean") == 0
    source = (ROOT / "rtl" / "sspll_ctrl.sv").read_text()
    broken = source.replace("      cal_fail      <= 1'b0;\n", "", 1)
    assert broken != source
    copy = tmp_path / "sspll_ctrl.sv"
    copy.write_text(broken)
    monkeypatch.setattr(run, "RTL", run.RTL[:-1] + [copy])
    assert run.reset_test(tmp_path / "broken") == 1


def test_parse_stat():
    text = ("=== sspll_ctrl ===\n\n     1781 cells\n       98   $_DFFE_PN0P_\n"
            "      122   $_DFF_PN0_\n      429   $_NAND_\n")
    assert run.parse_stat(text) == {"cells": 1781, "flops": 220, "latches": 0}
    with pytest.raises(run.RunError):
        run.parse_stat("no statistics\n")
