# =============================================================================
# test_ring.py    Ring bench and ring fit measurements
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import ring  # noqa: E402
from fits import ring as ring_fit  # noqa: E402

VDD = 1.8


def curves(step=1.06, span=1.17, top=1.5e9, bend=0.0):
    """16 bands, each 6% below the one before, spanning 17% over the window;
    bend adds a parabola that is zero at both window ends."""
    low = top / span / step ** np.arange(16)
    shares = np.array(ring.LEVELS)
    x = (shares - 0.3) / 0.4
    rows = low[:, None] * (1 + (span - 1) * x[None, :] + bend * x * (1 - x))
    return rows


# -----------------------------------------------------------------------------
# Local gain
# -----------------------------------------------------------------------------
def test_local_kvco_of_a_parabola():
    # f = a + b v + c v^2 has slope b + 2 c v, which the differences give exactly
    volts = np.array(ring.LEVELS) * VDD
    a, b, c = 0.5e9, 300e6, -40e6
    freqs = np.tile(a + b * volts + c * volts ** 2, (16, 1))
    local = ring.local_kvco(freqs, VDD)
    expected = b + 2 * c * np.array([0.3, 0.5, 0.7]) * VDD
    assert np.allclose(local, expected[None, :], rtol=1e-9)


def test_spread_of_a_straight_line_is_zero():
    freqs = np.tile(np.linspace(0.95e9, 1.05e9, len(ring.LEVELS)), (16, 1))
    spread, _ = ring.kvco_spread(freqs, VDD)
    assert spread == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.1, 0.2), (0.2, 0.1)])
def test_spread_is_the_worse_lockable_band(first, second):
    freqs = curves(top=1.3e9)
    lockable = np.flatnonzero(ring.lockable(freqs))
    assert lockable.size >= 2
    one, two = lockable[0], lockable[1]
    freqs[one] = curves(top=1.3e9, bend=first)[one]
    freqs[two] = curves(top=1.3e9, bend=second)[two]
    spread, band = ring.kvco_spread(freqs, VDD)
    # a bend of k moves each end slope by k times the mean slope
    assert spread == pytest.approx(max(first, second) / 0.17 * 100, rel=1e-6)
    assert band == (one if first > second else two)


def test_spread_ignores_bands_the_loop_cannot_lock():
    freqs = curves(top=1.3e9)
    fast = 0
    assert not ring.lockable(freqs)[fast]
    freqs[fast] = curves(top=1.3e9, bend=0.5)[fast]
    spread, _ = ring.kvco_spread(freqs, VDD)
    assert spread == pytest.approx(0, abs=1e-6)


def test_spread_without_a_lockable_band_fails():
    with pytest.raises(RuntimeError, match="no band"):
        ring.kvco_spread(curves(top=6e9), VDD)


# -----------------------------------------------------------------------------
# Range and overlap
# -----------------------------------------------------------------------------
def test_figures_known_answer():
    freqs = curves()
    result = ring.figures(freqs, VDD)
    assert result["low_ghz"] == pytest.approx(freqs[15, 0] / 1e9)
    assert result["high_ghz"] == pytest.approx(1.5)
    assert result["overlap_pct"] == pytest.approx((1.17 / 1.06 - 1) * 100)
    nearest = result["kvco_band"]
    middle = ring.LEVELS.index(0.5)
    assert abs(freqs[nearest, middle] - 1e9) == np.min(np.abs(freqs[:, middle] - 1e9))
    assert result["kvco_mhz_per_v"] == pytest.approx(
        (freqs[nearest, -1] - freqs[nearest, 0]) / (0.4 * VDD) / 1e6)


@pytest.mark.parametrize("band", [0, 14])
def test_smallest_overlap_found_anywhere(band):
    freqs = curves()
    freqs[band + 1] *= 0.95
    result = ring.figures(freqs, VDD)
    assert result["overlap_band"] == band
    expected = (freqs[band + 1, -1] - freqs[band, 0]) / freqs[band, 0] * 100
    assert result["overlap_pct"] == pytest.approx(expected)


def test_gap_reads_negative():
    result = ring.figures(curves(step=1.25), VDD)
    assert result["overlap_pct"] == pytest.approx((1.17 / 1.25 - 1) * 100)


def test_figures_refuse_a_missing_point():
    freqs = curves()
    freqs[3, 2] = np.nan
    with pytest.raises(ValueError):
        ring.figures(freqs, VDD)


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------
def square(t, period, duty, delay=0.0, edge=20e-12):
    """0..VDD square wave with linear edges, rising at delay + k period."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - duty * period) / edge, 0, 1)
    return (up - down) * VDD


def record(period=1e-9, duty=0.4, stop=10e-9, current=3e-3):
    t = np.arange(0, stop, 2e-12)
    return {"time": t,
            "v(ring)": square(t, period, duty),
            "v(vref)": np.full_like(t, VDD / 2),
            "i(vddr)": np.full_like(t, -current)}


def window(start=0.0, measure=2e-9, stop=5e-9, band=3, vctrl=0.9, period=1e-9):
    return ring.Window(band, vctrl, period, start, measure, stop)


def test_frequency_duty_and_power_known_answer():
    found = ring.measure_window(record(period=0.8e-9, duty=0.4), window(), VDD)
    assert found["freq"] == pytest.approx(1.25e9, rel=1e-4)
    # high for 40% of the period, not the 60% of a swapped edge
    assert found["duty"] == pytest.approx(0.4, abs=2e-3)
    assert found["power_mw"] == pytest.approx(3e-3 * VDD * 1e3, rel=1e-6)


def test_window_without_a_whole_period_fails():
    with pytest.raises(RuntimeError, match="no whole period"):
        ring.measure_window(record(period=3e-9), window(measure=2e-9, stop=4e-9), VDD)


def test_stopped_ring_fails():
    data = record()
    data["v(ring)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError):
        ring.measure_window(data, window(), VDD)


@pytest.mark.parametrize("delay", [150e-12, 40e-12])
def test_stage_delay_known_answer(delay):
    t = np.arange(0, 5e-9, 1e-12)
    vin = square(t, 2e-9, 0.5, delay=2.2e-9)
    vout = VDD - square(t, 2e-9, 0.5, delay=2.2e-9 + delay)
    found = ring.stage_delays(t, vin, vout, VDD / 2, window(measure=2e-9, stop=4.5e-9))
    assert found == pytest.approx(delay, abs=1e-12)
    # the same edges read as non-inverting find the wrong edge
    other = ring.stage_delays(t, vin, VDD - vout, VDD / 2, window(measure=2e-9, stop=4.5e-9),
                              inverting=False)
    assert other == pytest.approx(delay, abs=1e-12)


@pytest.mark.parametrize("up,down", [(1.10, 0.95), (0.95, 1.10)])
def test_replica_error_is_the_worse_stage(up, down):
    period = 1e-9
    result = {"freq": 1 / period, "stage_up": up * period / 6, "stage_dn": down * period / 6,
              "pulse": 1.02 * 2 * period / 3}
    errors = ring.replica_errors([(window(), result)])
    assert errors["replica_stage_err_pct"] == pytest.approx(10.0)
    assert errors["replica_pulse_err_pct"] == pytest.approx(2.0)


def test_tables_refuse_a_missing_point():
    windows = [window(band=b, vctrl=0.3 * VDD) for b in range(16)]
    found = [(w, {"freq": 1e9, "duty": 0.5, "power_mw": 5.0}) for w in windows]
    with pytest.raises(RuntimeError, match="missing 32 of 48"):
        ring.tables(found, VDD)


# -----------------------------------------------------------------------------
# Schedule and deck
# -----------------------------------------------------------------------------
def test_plan_settles_by_kind_of_step():
    periods = np.full(16, 1e-9)
    windows = ring.plan([(0, 0.54), (1, 0.54), (1, 0.72)], periods)
    assert windows[0].measure - windows[0].start == pytest.approx(ring.FIRST_SETTLE)
    assert windows[1].measure - windows[1].start == pytest.approx(ring.BAND_SETTLE * 1e-9)
    assert windows[2].measure - windows[2].start == pytest.approx(ring.LEVEL_SETTLE)
    assert windows[1].start == pytest.approx(windows[0].stop)


def test_plan_refuses_a_bad_band():
    with pytest.raises(ValueError):
        ring.plan([(16, 0.54)], np.full(16, 1e-9))


def test_gate_steps_follow_the_band():
    periods = np.full(16, 1e-9)
    windows = ring.plan([(0, 0.54), (3, 0.54)], periods)
    sources = ring.stimulus(windows, VDD, replicas=False)
    assert sources["VG2"][0] == (0.0, 0.0)
    assert sources["VG2"][-1][1] == VDD
    assert sources["VG3"] == [(0.0, 0.0)]
    assert "VSDZU" not in sources


def test_replicas_pulse_once_inside_the_settle():
    periods = np.full(16, 1e-9)
    windows = ring.plan([(4, 0.9), (5, 0.9)], periods, span=2.2,
                        first_settle=ring.REPLICA_SETTLE)
    pairs = ring.stimulus(windows, VDD, replicas=True)["VSDZU"]
    highs = [time for (time, level), (_, before) in zip(pairs[1:], pairs) if level > before]
    assert len(highs) == 1 + len(windows)
    assert highs[0] < windows[0].measure
    for window, rise in zip(windows, highs[1:]):
        assert window.measure < rise < window.stop


def test_sampler_line_follows_the_port_list():
    netlist = ".subckt sampler VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD\n.ends\n"
    assert ring.sampler_line(netlist) == "XSAMP vdd 0 ring zero one vref tail dp dn ib sampler"
    with pytest.raises(RuntimeError, match="port BIAS"):
        ring.sampler_line(netlist.replace("IB_SSPD", "BIAS"))
    with pytest.raises(RuntimeError, match="no .subckt"):
        ring.sampler_line("* empty\n")


# -----------------------------------------------------------------------------
# Fit for the loop model
# -----------------------------------------------------------------------------
def fit_record(windows, freqs):
    """A ring record that runs at freqs[i] in windows[i], phase-continuous."""
    t = np.arange(0, windows[-1].stop, 2e-12)
    freq = np.zeros_like(t)
    for found, value in zip(windows, freqs):
        freq[(t >= found.start) & (t < found.stop + 1e-12)] = value
    phase = np.concatenate(([0], np.cumsum(freq[:-1] * np.diff(t))))
    return {"time": t, "v(ring)": square(phase, 1.0, 0.5, edge=0.02),
            "v(vref)": np.full_like(t, VDD / 2), "i(vddr)": np.full_like(t, -1e-3)}


def test_fit_runs_by_level_and_returns_in_asked_order():
    points = [(7, 1.2), (9, 0.6), (3, 0.6)]
    runs, sequence, step = ring_fit.windows_for(points, VDD)
    assert [[w.band for w in run] for run in runs] == [[3, 9], [7]]
    assert sequence == [2, 1, 0]
    assert step > 0
    tables = [fit_record(runs[0], (1.0e9, 0.8e9)), fit_record(runs[1], (0.6e9,))]
    freqs = ring_fit.frequencies(tables, runs, sequence, VDD)
    assert freqs == pytest.approx([0.6e9, 0.8e9, 1.0e9], rel=1e-3)


@pytest.mark.parametrize("points", [[(16, 0.9)], [(2.5, 0.9)], [(3, -0.1)],
                                    [(3, float("nan"))], []])
def test_fit_refuses_bad_points(points):
    with pytest.raises(ValueError):
        ring_fit.order(points, VDD)


def test_fit_fails_when_a_window_has_no_ring():
    runs, sequence, _ = ring_fit.windows_for([(3, 0.9), (4, 0.9)], VDD)
    data = fit_record(runs[0], (1.0e9, 0.9e9))
    data["v(ring)"][data["time"] >= runs[0][1].start] = 0.0
    with pytest.raises(RuntimeError, match="band 4"):
        ring_fit.frequencies([data], runs, sequence, VDD)
