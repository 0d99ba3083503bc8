# =============================================================================
# test_detector.py    Detector curve, lock point, skew and pump figures
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "fits"))

import detector  # noqa: E402
import pump  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
VDD = 1.8


def sine_curve(lock=-20e-12, amplitude=4e-15, points=16):
    """Charge of a detector whose stable point is at `lock`."""
    offsets = np.arange(points) * PERIOD / points - PERIOD / 2
    charges = amplitude * np.sin(2 * np.pi * (offsets - lock) / PERIOD)
    return offsets, charges


# -----------------------------------------------------------------------------
# Lock point
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("lock", [-180e-12, -20e-12, 0.0, 75e-12, 310e-12])
def test_lock_point_known_answer(lock):
    offsets, charges = sine_curve(lock, points=64)
    found, slope = detector.lock_point(offsets, charges, PERIOD)
    assert found == pytest.approx(lock, abs=1e-12)
    assert slope == pytest.approx(2 * np.pi * 4e-15 / PERIOD, rel=0.01)


def test_lock_point_ignores_the_falling_crossing():
    # the unstable crossing sits half a period away and has negative slope
    offsets, charges = sine_curve(-20e-12)
    found, slope = detector.lock_point(offsets, charges, PERIOD)
    assert found == pytest.approx(-20e-12, abs=5e-12)
    assert slope > 0
    found, slope = detector.lock_point(offsets, -charges, PERIOD)
    assert found == pytest.approx(480e-12, abs=5e-12)


def test_lock_point_across_the_wrap():
    offsets, charges = sine_curve(490e-12, points=32)
    found, _ = detector.lock_point(offsets, charges, PERIOD)
    assert abs(detector.wrap(found - 490e-12, PERIOD)) < 1e-12


def test_lock_point_needs_exactly_one_rising_crossing():
    offsets, charges = sine_curve()
    with pytest.raises(ValueError):
        detector.lock_point(offsets, np.abs(charges) + 1e-16, PERIOD)
    twice = 4e-15 * np.sin(4 * np.pi * offsets / PERIOD)
    with pytest.raises(ValueError):
        detector.lock_point(offsets, twice, PERIOD)


@pytest.mark.parametrize("damage", ["nan", "order", "short", "span"])
def test_lock_point_refuses_garbled_input(damage):
    offsets, charges = sine_curve()
    if damage == "nan":
        charges[3] = np.nan
    elif damage == "order":
        offsets[[2, 5]] = offsets[[5, 2]]
    elif damage == "short":
        offsets, charges = offsets[:3], charges[:3]
    else:
        offsets = offsets * 2.5
    with pytest.raises(ValueError):
        detector.lock_point(offsets, charges, PERIOD)


# -----------------------------------------------------------------------------
# Record parsing
# -----------------------------------------------------------------------------
def synthetic_record(offsets, charge_per_cycle, kick=0.0):
    """Sampling edges, ring edges at the given offsets, one 10 uA pump
    pulse a cycle carrying the charge, and a kick only in the sampled period."""
    step = 2e-12
    cycles = len(offsets) + 1
    t = np.arange(0.0, detector.FIRST_EDGE + cycles * detector.T_REF, step)
    smp = np.zeros_like(t)
    pmp = np.zeros_like(t)
    ring = np.zeros_like(t)
    lock = np.zeros_like(t)
    kicks = np.zeros_like(t)
    for cycle in range(cycles):
        sample = detector.FIRST_EDGE + cycle * detector.T_REF + 0.3e-9
        smp[(t > sample - 0.25e-9) & (t < sample)] = VDD
        pmp[(t > sample + 0.05e-9) & (t < sample + 0.75e-9)] = VDD
        width = 0.7e-9
        current = charge_per_cycle[max(cycle - 1, 0)] / width
        lock[(t > sample + 0.05e-9) & (t < sample + 0.05e-9 + width)] = current
        offset = offsets[max(cycle - 1, 0)]
        for edge in range(-3, 2):
            rise = sample + offset + edge * PERIOD
            ring += VDD / (1 + np.exp(np.clip(-(t - rise) / 20e-12, -50, 50)))
            ring -= VDD / (1 + np.exp(np.clip(-(t - rise - PERIOD / 2) / 20e-12, -50, 50)))
        inside = (t > sample - 0.2e-9) & (t < sample - 0.1e-9)
        kicks[inside] = kick / 0.1e-9
    return {"time": t, "v(ring)": ring, "v(vref)": np.full_like(t, VDD / 2),
            "v(smp)": smp, "v(pmp)": pmp, "i(vlock)": lock, "i(vkick)": kicks}


def test_cycle_figures_known_answer():
    offsets = [-300e-12, 120e-12, -40e-12]
    charges = [1e-15, -2e-15, 3e-15]
    data = synthetic_record(offsets, charges, kick=2e-15)
    result = detector.cycle_figures(data, VDD, PERIOD, len(offsets) + 1)
    # the square sampling edge is read to within half a time step
    assert result["offsets"] == pytest.approx(sorted(offsets), abs=2e-12)
    order = np.argsort(offsets)
    assert result["charges"] == pytest.approx(np.asarray(charges)[order], rel=0.01)
    assert result["cycle_offsets"] == pytest.approx(offsets, abs=2e-12)
    assert result["pulse_s"] == pytest.approx(0.7e-9, abs=5e-12)
    assert result["kicks"] == pytest.approx([2e-15] * 3, rel=0.02)


def timing_record(refd_lag=0.8e-9):
    """The synthetic record with REF 0.5 ns before each sampling instant and
    REFD refd_lag after REF, both square."""
    data = synthetic_record([-300e-12, 120e-12, -40e-12], [1e-15, -2e-15, 3e-15])
    t = data["time"]
    ref, refd = np.zeros_like(t), np.zeros_like(t)
    for cycle in range(4):
        edge = detector.FIRST_EDGE + cycle * detector.T_REF + 0.3e-9 - 0.5e-9
        ref[(t > edge) & (t < edge + 10e-9)] = VDD
        refd[(t > edge + refd_lag) & (t < edge + refd_lag + 5e-9)] = VDD
    return {**data, "v(ref)": ref, "v(refd)": refd}


def test_timing_known_answer():
    found = detector.timing(timing_record(), VDD, 4)
    assert found["sample_delay_s"] == pytest.approx(0.5e-9, abs=3e-12)
    assert found["pulse_delay_s"] == pytest.approx(0.05e-9, abs=3e-12)
    assert found["refd_delay_s"] == pytest.approx(0.8e-9, abs=3e-12)
    # a later REFD reads later, not earlier
    assert detector.timing(timing_record(1.1e-9), VDD, 4)["refd_delay_s"] == pytest.approx(
        1.1e-9, abs=3e-12)


def test_timing_refuses_missing_edges():
    data = timing_record()
    data["v(refd)"][:] = 0.0
    with pytest.raises(ValueError, match="refd"):
        detector.timing(data, VDD, 4)
    data = timing_record()
    data["v(ref)"][:] = 0.0
    with pytest.raises(ValueError, match="REF edges"):
        detector.timing(data, VDD, 4)


@pytest.mark.parametrize("share", [0.4, 1.2])
def test_first_share_known_answer(share):
    data = synthetic_record([100e-12, -50e-12], [3e-15, -1e-15])
    t = data["time"]
    first_cycle = t < detector.FIRST_EDGE + detector.T_REF - 1e-9
    data["i(vlock)"] = np.where(first_cycle, share * data["i(vlock)"], data["i(vlock)"])
    assert detector.cycle_charge(data, 1) == pytest.approx(3e-15, rel=0.01)
    assert detector.first_share(data, VDD, PERIOD) == pytest.approx(share, rel=0.01)


def test_first_share_needs_a_charge_to_read():
    data = synthetic_record([100e-12, -50e-12], [0.2e-15, -1e-15])
    with pytest.raises(ValueError, match="too small"):
        detector.first_share(data, VDD, PERIOD)
    data = synthetic_record([100e-12], [3e-15])
    short = {name: values[data["time"] < 20e-9] for name, values in data.items()}
    with pytest.raises(ValueError, match="does not hold"):
        detector.first_share(short, VDD, PERIOD)


def test_cycle_figures_refuse_a_missing_sampling_edge():
    data = synthetic_record([0.0, 100e-12], [1e-15, 1e-15])
    data["v(smp)"][:] = 0.0
    with pytest.raises(ValueError):
        detector.cycle_figures(data, VDD, PERIOD, 3)


def test_curve_reads_a_written_table(tmp_path):
    source = CASES / "detector_curve.txt"
    data = detector.read_wrdata(source, detector.VECTORS)
    result = detector.cycle_figures(data, VDD, PERIOD, 3)
    assert result["offsets"] == pytest.approx([-250e-12, 150e-12], abs=6e-12)
    assert result["charges"] == pytest.approx([-2e-15, 3e-15], rel=0.01)
    bad = tmp_path / "garbled.txt"
    bad.write_text(source.read_text().replace("\n", "\nnot a number\n", 1))
    with pytest.raises(ValueError):
        detector.read_wrdata(bad, detector.VECTORS)


# -----------------------------------------------------------------------------
# Skew, driver delay and band pick
# -----------------------------------------------------------------------------
def test_skew_sign_and_wrap():
    t = np.arange(0, 70e-9, 2e-12)
    refd = np.zeros_like(t)
    div = np.zeros_like(t)
    smp = np.zeros_like(t)
    for cycle in range(3):
        edge = detector.FIRST_EDGE + cycle * detector.T_REF + 0.7e-9
        refd[t > edge] = VDD
        refd[t > edge + 10e-9] = 0.0
        smp[(t > edge - 0.7e-9) & (t < edge - 0.4e-9)] = VDD
        # DIV fires 2 ring periods and 30 ps after REFD
        later = edge + 2 * PERIOD + 30e-12
        div[(t > later) & (t < later + 5e-9)] = VDD
    ring = VDD / 2 + 0.5 * np.sin(2 * np.pi * t / PERIOD)
    data = {"time": t, "v(refd)": refd, "v(div)": div, "v(smp)": smp,
            "v(ring)": ring, "v(vref)": np.full_like(t, VDD / 2)}
    result = detector.skew_figures(data, VDD, PERIOD)
    assert result["skews"] == pytest.approx([30e-12, 30e-12], abs=1e-12)
    data["v(div)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        detector.skew_figures(data, VDD, PERIOD)


@pytest.mark.parametrize("shift", [-420e-12, 35e-12, 480e-12])
def test_drive_shift(shift):
    requested = np.asarray(detector.requested_offsets(PERIOD, 16))
    measured = detector.wrap(requested + shift + 1e-12 * np.cos(np.arange(16)), PERIOD)
    assert detector.drive_shift(measured, PERIOD) == pytest.approx(shift, abs=2e-12)
    measured[4] += 300e-12
    with pytest.raises(ValueError):
        detector.drive_shift(measured, PERIOD)


def test_ring_period_needs_four_edges():
    t = np.arange(0, 9e-9, 5e-12)
    data = {"time": t, "v(ring)": VDD / 2 + np.sin(2 * np.pi * t / 1.25e-9)}
    assert detector.ring_period(data, VDD) == pytest.approx(1.25e-9, rel=1e-3)
    slow = {"time": t, "v(ring)": VDD / 2 + np.sin(2 * np.pi * t / 4e-9)}
    assert np.isnan(detector.ring_period(slow, VDD))


def test_levels():
    assert detector.trim_levels(26) == [0, 1, 0, 1, 1, 0]
    assert detector.band_levels(3)[:4] == [1, 1, 1, 0]
    with pytest.raises(ValueError):
        detector.trim_levels(64)
    with pytest.raises(ValueError):
        detector.band_levels(16)


# -----------------------------------------------------------------------------
# Pump figures
# -----------------------------------------------------------------------------
def test_pump_settled_takes_the_second_cycle():
    steps = pump.STEPS[pump.NOMINAL_TRIM]
    charges = np.arange(1, len(steps)) * 1e-15
    found = pump.settled(charges, steps)
    assert found[-pump.SMALL] == pytest.approx(2e-15)
    assert found[pump.LARGE] == pytest.approx(8e-15)
    with pytest.raises(ValueError):
        pump.settled(charges[:-1], steps)


def test_pump_gain_known_answer():
    pulse = 0.8e-9
    gm = 20e-6
    found = {-pump.SMALL: gm * pump.SMALL * pulse, pump.SMALL: -gm * pump.SMALL * pulse,
             -pump.LARGE: 5e-15, pump.LARGE: -7e-15}
    result = pump.gain_figures(found, pulse, 26)
    assert result["gm"] == pytest.approx(gm)
    assert result["gm_unit"] == pytest.approx(gm / 26)
    assert result["charge_unit"] == pytest.approx(6e-15 / 26)
    # the larger of the two saturated charges sets the helper's sizing
    assert result["average_max"] == pytest.approx(7e-15 / pump.T_REF)
    found[-pump.LARGE], found[pump.LARGE] = 7e-15, -5e-15
    assert pump.gain_figures(found, pulse, 26)["average_max"] == pytest.approx(7e-15 / pump.T_REF)


def test_pump_gain_refuses_a_wrong_sign():
    found = {-pump.SMALL: -1e-15, pump.SMALL: 1e-15, -pump.LARGE: 5e-15, pump.LARGE: -5e-15}
    with pytest.raises(ValueError):
        pump.gain_figures(found, 1e-9, 26)
    with pytest.raises(ValueError):
        pump.gain_figures({-pump.LARGE: -5e-15, pump.LARGE: 5e-15}, 1e-9, 26)


# -----------------------------------------------------------------------------
# Pump memory
# -----------------------------------------------------------------------------
def remembered(settled, share):
    """Charges a pump with the given memory share delivers, cycle by cycle."""
    charges = [settled[0]]
    for before, after in zip(settled, settled[1:]):
        charges.append((1 - share) * after + share * before)
    return np.asarray(charges)


def test_memory_offsets_hold_then_jump():
    offsets = detector.memory_offsets(PERIOD, 16)
    step = PERIOD / 16
    assert offsets == pytest.approx([15 * step, 7 * step, 7 * step, 11 * step, 11 * step])


@pytest.mark.parametrize("sign", [1, -1])
def test_memory_shares_known_answer_both_ways(sign):
    settled = sign * np.array([3e-15, 3e-15, -4e-15, -4e-15, 1e-15, 1e-15])
    charges = remembered(settled, 0.35)
    shares = detector.memory_shares(charges[1:])
    assert shares == pytest.approx([0.35, 0.35])


def test_memory_shares_skip_a_small_jump():
    settled = np.array([2e-15, 2e-15, 2.1e-15, 2.1e-15, -3e-15, -3e-15])
    shares = detector.memory_shares(remembered(settled, 0.2)[1:])
    assert np.isnan(shares[0])
    assert shares[1] == pytest.approx(0.2)


@pytest.mark.parametrize("damage", ["nan", "short", "flat"])
def test_memory_shares_refuse_garbled_input(damage):
    charges = np.array([1e-15, -2e-15, -3e-15, 0.0, 1e-15])
    if damage == "nan":
        charges[2] = np.nan
    elif damage == "short":
        charges = charges[:4]
    else:
        charges = np.full(5, 1e-15)
    with pytest.raises(ValueError):
        detector.memory_shares(charges)


@pytest.mark.parametrize("share", [0.2, 0.6])
def test_settled_charges_undo_the_memory(share):
    # a slow sine swept a sixteenth of a period a cycle: the estimate comes
    # within a quarter of the raw charges' distance from the settled curve
    settled = 5e-15 * np.sin(np.linspace(0, 2 * np.pi, 17)[:-1])
    charges = remembered(settled, share)
    estimate = detector.settled_charges(charges, share)
    raw = np.max(np.abs(charges - settled))
    assert raw > 0.3e-15
    assert np.max(np.abs(estimate - settled)) < raw / 4
    # undoing the memory in the wrong cycle order lands farther off than raw
    assert np.max(np.abs(detector.settled_charges(charges[::-1], share)[::-1]
                         - settled)) > raw


def test_settled_charges_refuse_garbled_input():
    charges = remembered(np.array([1e-15, 2e-15, -1e-15, 4e-15]), 0.4)
    with pytest.raises(ValueError):
        detector.settled_charges(charges, 1.0)
    with pytest.raises(ValueError):
        detector.settled_charges(charges[:2], 0.4)
    with pytest.raises(ValueError):
        detector.settled_charges(np.append(charges, np.nan), 0.4)


@pytest.mark.parametrize("shares", [[-0.22, 0.2], [0.2, -0.22]])
def test_small_signal_share_small_negative_mean_is_none(shares):
    assert detector.small_signal_share(shares) == 0.0


@pytest.mark.parametrize("shares", [[-0.4, 0.2], [0.2, -0.4]])
def test_small_signal_share_large_negative_mean_stays(shares):
    assert detector.small_signal_share(shares) == pytest.approx(-0.1)
    with pytest.raises(ValueError, match="memory share"):
        detector.settled_charges([1.0, 2.0, 3.0], detector.small_signal_share(shares))


def test_small_signal_share_is_the_mean_of_finite_shares():
    assert detector.small_signal_share([0.6, 0.2]) == pytest.approx(0.4)
    assert detector.small_signal_share([0.2, 0.6]) == pytest.approx(0.4)
    assert detector.small_signal_share([float("nan"), 0.3]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        detector.small_signal_share([float("nan")])


def step_charges(steps, values, share):
    """Charges of the cycles after the first for a pump with the given share."""
    return [(1 - share) * values[steps[index]] + share * values[steps[index - 1]]
            for index in range(1, len(steps))]


@pytest.mark.parametrize("share", [0.0, 0.3, 0.6])
def test_pump_step_shares_known_answer(share):
    steps = pump.STEPS[pump.NOMINAL_TRIM]
    values = {0.0: 0.3e-15, -pump.SMALL: 0.8e-15, pump.SMALL: -0.2e-15,
              -pump.LARGE: 5e-15, pump.LARGE: -6e-15}
    shares = pump.step_shares(step_charges(steps, values, share), steps)
    # both ways for the small and the large steps
    assert (-pump.SMALL, pump.SMALL) in shares and (pump.SMALL, -pump.SMALL) in shares
    assert (-pump.LARGE, pump.LARGE) in shares and (pump.LARGE, -pump.LARGE) in shares
    assert list(shares.values()) == pytest.approx([share] * len(shares))


def test_pump_step_shares_refuse_garbled_input():
    steps = pump.STEPS[pump.NOMINAL_TRIM]
    charges = np.ones(len(steps) - 1) * 1e-15
    with pytest.raises(ValueError):
        pump.step_shares(charges[:-1], steps)
    charges[3] = np.inf
    with pytest.raises(ValueError):
        pump.step_shares(charges, steps)
