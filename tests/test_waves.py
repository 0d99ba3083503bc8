# =============================================================================
# test_waves.py    Tests of the ngspice wrdata reader
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sspll.waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# =============================================================================
# Table written by ngspice from cases/rc_wrdata.sp
# =============================================================================

def test_reads_ngspice_table(tables):
    waves = read_wrdata(tables / "rc_wrdata.txt")
    assert list(waves) == ["time", "v(in)", "v(out)", "i(vdd)"]
    assert all(wave.shape == (75,) for wave in waves.values())
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(10e-9)
    assert np.all(np.diff(waves["time"]) > 0)

    # 1.8 V across 1.8 kOhm, negative while the source delivers it
    assert np.allclose(waves["i(vdd)"], -1e-3)

    # pulse from 0 to 1.8 V starting at 1 ns
    early = waves["time"] <= 1e-9
    assert np.all(waves["v(in)"][early] == 0.0)
    assert waves["v(in)"].max() == pytest.approx(1.8)
    assert 0 < waves["v(out)"].max() < 1.8


def test_selects_names(tables):
    waves = read_wrdata(str(tables / "rc_wrdata.txt"), ["i(vdd)", "v(in)"])
    assert list(waves) == ["time", "i(vdd)", "v(in)"]
    assert np.allclose(waves["i(vdd)"], -1e-3)
    assert list(read_wrdata(tables / "rc_wrdata.txt", "v(out)")) == [
        "time", "v(out)"]


# =============================================================================
# Defects
# =============================================================================

@pytest.mark.parametrize("case, message", [
    ("missing.txt",               r"missing\.txt: no such file"),
    ("empty.txt",                 r"empty\.txt:1: empty file"),
    ("header_only.txt",           r"header_only\.txt:2: no data rows"),
    ("short_row.txt",             r"short_row\.txt:5: 3 fields, header has 4"),
    ("non_number.txt",            r"non_number\.txt:5: '0\.0000O000e\+00'"),
    ("not_finite.txt",            r"not_finite\.txt:5: 'nan'"),
    ("time_backwards.txt",        r"time_backwards\.txt:5: time 1e-12 s"),
    ("time_repeated.txt",         r"time_repeated\.txt:5: time 2e-12 s"),
    ("no_header.txt",             r"no_header\.txt:1: .*wr_vecnames"),
])
def test_defective_file_raises(case, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / case)


def test_multiscale_table_raises(tables):
    with pytest.raises(ValueError, match=r"multiscale\.txt:1: .*wr_singlescale"):
        read_wrdata(tables / "rc_wrdata_multiscale.txt")


def test_missing_name_raises(tables):
    with pytest.raises(ValueError, match=r"rc_wrdata\.txt:1: no vector "
                                         r"'v\(ring\)'"):
        read_wrdata(tables / "rc_wrdata.txt", ["v(in)", "v(ring)"])
    with pytest.raises(ValueError, match="no vector 'V\\(IN\\)'"):
        read_wrdata(tables / "rc_wrdata.txt", ["V(IN)"])


def test_directory_raises():
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(CASES)
