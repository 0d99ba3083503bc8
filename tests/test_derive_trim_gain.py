# =============================================================================
# test_derive_trim_gain.py    Trim constant from the corner fits
# =============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import derive_trim_gain  # noqa: E402
from sspll.model import nominal_params  # noqa: E402


def test_nominal_ring_counts_and_trim():
    # band 8 at 250 MHz/V: 0.91 and 1.09 GHz at the window ends,
    # 218 and 261 counts of DIV8 in 96 cycles, 52 * 20 / 43 = 24.2 units
    params = nominal_params()
    assert derive_trim_gain.calibration_counts(
        derive_trim_gain.Tuning(params["ring"]), 8, 1.8, 50e6) == (218, 261)
    rows = derive_trim_gain.states(params, 52)
    middle = [row for row in rows if row[0] == 20]
    assert {row[1] for row in middle} == {8}
    assert {row[2] for row in middle} == {24}


def test_lower_gain_lowers_trim_and_bandwidth():
    params = nominal_params()
    high = derive_trim_gain.states(params, 52)
    low = derive_trim_gain.states(params, 42)
    for before, after in zip(high, low):
        assert after[2] < before[2]
        assert after[4] < before[4]


def test_garbled_params_refused(tmp_path):
    params = nominal_params()
    del params["filter"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError):
        derive_trim_gain.main([str(path), "--gain", "42"])
    with pytest.raises(FileNotFoundError):
        derive_trim_gain.main([str(tmp_path / "missing.json"), "--gain", "42"])
