# =============================================================================
# test_measure.py    Known-answer tests of the bench measurements
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sspll.measure import (division_ratio, first_sampling_error_ps, pulse_count,
                           ring_frequency_hz, step_error_pct,
                           average_power_mw, crossings, edge_skew_ps, edge_skews_ps,
                           zone_margin_ps, helper_cycles, longest_quiet_run,
                           lock_figures)

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
PS     = 1e-12
NS     = 1e-9
VDD    = 1.8
LEVEL  = 0.9
F_REF  = 50e6
N_DIV  = 20
T_VCO  = 1 / (N_DIV * F_REF)


# =============================================================================
# Waveform builders
# =============================================================================

def pulses(rises, falls, ramp):
    """Breakpoints of a 0 to VDD wave whose level crossings are the given
    rising and falling times, with linear ramps `ramp` wide."""
    times, values = [], []
    for rise, fall in zip(rises, falls):
        times += [rise - ramp / 2, rise + ramp / 2,
                  fall - ramp / 2, fall + ramp / 2]
        values += [0.0, VDD, VDD, 0.0]
    times = np.array(times)
    assert np.all(np.diff(times) > 0), "ramps overlap"
    return times, np.array(values)


def ring_pulses(rises, ramp):
    falls = (rises[:-1] + rises[1:]) / 2
    return pulses(rises[:-1], falls, ramp)


def ref_pulses(count, period=1 / F_REF, first=2 * NS):
    # High for 9.75 ns, so a falling edge taken for a rising one moves the
    # ring offset by a quarter VCO period instead of a whole number of them.
    rises = first + period * np.arange(count)
    return rises, pulses(rises, rises + 9.75 * NS, 100 * PS)


def sample(*waves, stop):
    t = np.unique(np.concatenate([[0.0, stop]] + [w[0] for w in waves]))
    t = t[(t >= 0) & (t <= stop)]
    return t, [np.interp(t, *w) for w in waves]


def anchored_ring(ref_edges, offsets, extra=3):
    """Ring rising crossings at ref edge + offset every N_DIV cycles,
    evenly spaced between."""
    anchors = ref_edges + offsets
    index = np.arange(-extra, N_DIV * (ref_edges.size - 1) + extra + 1)
    rises = np.interp(index, N_DIV * np.arange(ref_edges.size), anchors)
    first_step = (anchors[1] - anchors[0]) / N_DIV
    last_step = (anchors[-1] - anchors[-2]) / N_DIV
    rises[index < 0] = anchors[0] + index[index < 0] * first_step
    beyond = index > N_DIV * (ref_edges.size - 1)
    rises[beyond] = (anchors[-1]
                     + (index[beyond] - N_DIV * (ref_edges.size - 1))
                     * last_step)
    return rises


def lock_record(ring_rises, count, ring_ramp=150 * PS, ref_period=1 / F_REF):
    ref_edges, ref = ref_pulses(count, ref_period)
    stop = ref_edges[-1] + 5 * NS
    t, (ref_v, ring_v) = sample(ref, ring_pulses(ring_rises, ring_ramp),
                                stop=stop)
    return ref_edges, t, ref_v, ring_v


def figures(t, ref_v, ring_v, **options):
    return lock_figures(t, ref_v, ring_v, ref_level=LEVEL, ring_level=LEVEL,
                        n_div=N_DIV, f_ref=F_REF, **options)


def drifting(f_ring, offset, count):
    """Free-running ring at f_ring against an exact 50 MHz reference."""
    ref_edges, _ = ref_pulses(count)
    rises = ref_edges[0] + offset + np.arange(-3, N_DIV * count + 3) / f_ring
    return lock_record(rises, count)


# =============================================================================
# Crossings
# =============================================================================

def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 2.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [0.25 * NS, 2.5 * NS],
                       rtol=0, atol=1e-6 * PS)
    assert np.allclose(crossings(t, v, 0.5, "fall"), [1.75 * NS, 3.5 * NS],
                       rtol=0, atol=1e-6 * PS)
    assert np.allclose(crossings(t, v, 0.5), crossings(t, v, 0.5, "rise"))


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(crossings(t, v, 1.0, "rise")) == [1.0]
    assert list(crossings(t, v, 1.0, "fall")) == [2.0]
    assert crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_reject_unknown_edge(edge):
    with pytest.raises(ValueError, match="edge"):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, edge)


def test_crossings_reject_bad_samples():
    t = np.arange(4.0)
    with pytest.raises(ValueError, match="NaN"):
        crossings(t, np.array([0.0, np.nan, 1.0, 0.0]), 0.5)
    with pytest.raises(ValueError, match="lengths differ"):
        crossings(t, np.arange(3.0), 0.5)
    with pytest.raises(ValueError, match="increasing"):
        crossings(np.array([0.0, 1.0, 1.0, 2.0]), t, 0.5)


# =============================================================================
# Lock figures
# =============================================================================

def test_locked_ring_100_ppm_fast():
    # Reference 100 ppm fast against its nominal 50 MHz, ring locked to it.
    count = 14
    ref_period = 1 / (F_REF * 1.0001)
    ref_edges, _ = ref_pulses(count, ref_period)
    rises = (ref_edges[0] + 37 * PS
             + np.arange(-3, N_DIV * count + 3) * ref_period / N_DIV)
    _, t, ref_v, ring_v = lock_record(rises, count, ring_ramp=450 * PS,
                                      ref_period=ref_period)

    result = figures(t, ref_v, ring_v)
    assert result["offsets_ps"].size == count
    assert np.allclose(result["offsets_ps"], 37.0, rtol=0, atol=1e-6)
    assert result["lock_freq_ppm"] == pytest.approx(100.0, abs=1.0)
    assert result["start_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["lock_wander_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("f_ring, step_sign", [(1.0001e9, -1), (0.9999e9, +1)])
def test_free_ring_drift_direction(f_ring, step_sign):
    count = 14
    _, t, ref_v, ring_v = drifting(f_ring, 40 * PS, count)
    step = N_DIV * (1 / f_ring - T_VCO) / PS

    result = figures(t, ref_v, ring_v)
    assert step_sign * step > 1.99
    assert np.allclose(np.diff(result["offsets_ps"]), step, rtol=0, atol=1e-6)
    assert result["offsets_ps"][0] == pytest.approx(40.0, abs=1e-6)
    assert result["lock_freq_ppm"] == pytest.approx(100.0, abs=1.0)
    assert result["lock_wander_ps"] == pytest.approx(9 * abs(step), abs=1e-6)
    assert result["start_error_ps"] == pytest.approx((count - 5.5) * abs(step),
                                                     abs=1e-6)


def test_drift_through_half_period_is_unwrapped():
    # The offset passes -T/2 inside the last 10 cycles and the nearest
    # crossing jumps to the next ring edge.
    count = 14
    _, t, ref_v, ring_v = drifting(1.0001e9, -485.5 * PS, count)
    step = N_DIV * (1 / 1.0001e9 - T_VCO) / PS

    result = figures(t, ref_v, ring_v)
    offsets = result["offsets_ps"]
    assert offsets[7] < -499 and offsets[8] > 498
    assert result["lock_wander_ps"] == pytest.approx(9 * abs(step), abs=1e-6)
    assert result["start_error_ps"] == pytest.approx((count - 5.5) * abs(step),
                                                     abs=1e-6)


@pytest.mark.parametrize("first, settled", [(450.0, -450.0), (-450.0, 450.0)])
def test_start_error_wraps_at_half_period(first, settled):
    count = 14
    offsets = np.full(count, settled)
    offsets[0] = first
    ref_edges, _ = ref_pulses(count)
    rises = anchored_ring(ref_edges, offsets * PS)
    _, t, ref_v, ring_v = lock_record(rises, count)

    result = figures(t, ref_v, ring_v)
    assert np.allclose(result["offsets_ps"], offsets, rtol=0, atol=1e-6)
    assert result["start_error_ps"] == pytest.approx(100.0, abs=1e-6)
    assert result["lock_wander_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["lock_freq_ppm"] == pytest.approx(0.0, abs=1e-3)


def settling_offsets(kind, count):
    k = np.arange(count)
    return {
        "decaying": 3 + 60 * np.exp(-k / 4),
        "growing":  3 - 60 * np.exp(-k / 4),
        "ringing":  5 + 80 * np.exp(-k / 6) * np.cos(1.9 * k),
    }[kind]


@pytest.mark.parametrize("kind", ["decaying", "growing", "ringing"])
def test_settling_offsets(kind):
    count = 16
    offsets = settling_offsets(kind, count)
    ref_edges, _ = ref_pulses(count)
    rises = anchored_ring(ref_edges, offsets * PS)
    _, t, ref_v, ring_v = lock_record(rises, count)

    # the ring's phase at the two window edges, counted in whole periods
    # from the ring's first rise and interpolated in between
    phase = np.interp([ref_edges[-11], ref_edges[-1]], rises, np.arange(rises.size))
    frequency = (phase[1] - phase[0]) / (ref_edges[-1] - ref_edges[-11])
    settled = offsets[-10:]
    wander = settled.max() - settled.min()
    if kind == "ringing":
        assert wander > abs(settled[-1] - settled[0]) + 5
    else:
        assert wander > 10

    result = figures(t, ref_v, ring_v)
    assert np.allclose(result["offsets_ps"], offsets, rtol=0, atol=1e-6)
    assert result["lock_wander_ps"] == pytest.approx(wander, abs=1e-6)
    assert result["start_error_ps"] == pytest.approx(
        abs(offsets[0] - settled.mean()), abs=1e-6)
    assert result["lock_freq_ppm"] == pytest.approx(
        abs(frequency * T_VCO - 1) * 1e6, abs=1e-3)


def test_period_modulated_within_a_cycle_reads_zero_ppm():
    # Locked ring whose period alternates within each reference cycle, as a
    # pump kick makes it: 10 short then 10 long periods, exactly 20 in all.
    count = 14
    ref_edges, _ = ref_pulses(count)
    short, long = 0.99 * T_VCO, 1.01 * T_VCO
    cycle = np.cumsum([0.0] + [short] * 10 + [long] * 9)
    rises = np.concatenate([edge + 30 * PS + cycle for edge in ref_edges])
    rises = np.concatenate([ref_edges[0] + 30 * PS - T_VCO * np.arange(3, 0, -1), rises,
                            ref_edges[-1] + 30 * PS + 20 * T_VCO + T_VCO * np.arange(3)])
    _, t, ref_v, ring_v = lock_record(rises, count)

    result = figures(t, ref_v, ring_v)
    assert result["lock_freq_ppm"] == pytest.approx(0.0, abs=0.01)
    assert result["lock_wander_ps"] == pytest.approx(0.0, abs=1e-6)
    # whole crossings alone would read one long period short of the window
    window = rises[(rises >= ref_edges[-11]) & (rises <= ref_edges[-1])]
    whole = (window.size - 1) / (window[-1] - window[0])
    assert abs(whole * T_VCO - 1) * 1e6 > 40


def test_last_sets_the_window():
    count = 16
    offsets = settling_offsets("decaying", count)
    ref_edges, _ = ref_pulses(count)
    _, t, ref_v, ring_v = lock_record(
        anchored_ring(ref_edges, offsets * PS), count)

    result = figures(t, ref_v, ring_v, last=4)
    assert result["lock_wander_ps"] == pytest.approx(
        offsets[-4] - offsets[-1], abs=1e-6)
    assert result["start_error_ps"] == pytest.approx(
        offsets[0] - offsets[-4:].mean(), abs=1e-6)


@pytest.mark.parametrize("last, count", [(10, 11), (4, 5)])
def test_record_too_short_raises(last, count):
    _, t, ref_v, ring_v = drifting(1e9, 20 * PS, count)
    with pytest.raises(ValueError, match="reference rising edges"):
        figures(t, ref_v, ring_v, last=last)
    _, t, ref_v, ring_v = drifting(1e9, 20 * PS, count + 1)
    assert figures(t, ref_v, ring_v, last=last)["offsets_ps"].size == count + 1


def test_stopped_ring_raises():
    count = 14
    _, t, ref_v, ring_v = drifting(1e9, 20 * PS, count)
    ring_v = np.where(t > 150 * NS, 0.0, ring_v)
    with pytest.raises(ValueError, match="no ring rising crossing"):
        figures(t, ref_v, ring_v)
    with pytest.raises(ValueError, match="no rising crossing"):
        figures(t, ref_v, np.zeros_like(t))


def test_slow_ring_past_half_period_is_kept():
    # 0.8 GHz: every nearest crossing sits 560 ps after its edge, which is
    # still the nearest one because the ring's own period is 1250 ps.
    _, t, ref_v, ring_v = drifting(0.8e9, 560 * PS, 14)
    assert np.allclose(figures(t, ref_v, ring_v)["offsets_ps"], 560.0,
                       rtol=0, atol=1e-6)
    _, t, ref_v, ring_v = drifting(0.8e9, 490 * PS, 14)
    assert np.allclose(figures(t, ref_v, ring_v)["offsets_ps"], 490.0,
                       rtol=0, atol=1e-6)


def test_missing_ring_edges_raise():
    # two ring cycles missing around one reference edge
    _, t, ref_v, ring_v = drifting(1e9, 20 * PS, 14)
    hole = (t > 99.5 * NS) & (t < 101.6 * NS)
    ring_v = np.where(hole, 0.0, ring_v)
    with pytest.raises(ValueError, match="no ring rising crossing on both sides"):
        figures(t, ref_v, ring_v)


def test_bad_lock_input_raises():
    _, t, ref_v, ring_v = drifting(1e9, 20 * PS, 14)
    ring_nan = ring_v.copy()
    ring_nan[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        figures(t, ref_v, ring_nan)
    with pytest.raises(ValueError, match="lengths differ"):
        figures(t, ref_v, ring_v[:-1])
    with pytest.raises(ValueError, match="last"):
        figures(t, ref_v, ring_v, last=0)


# =============================================================================
# Edge skew
# =============================================================================

def skew_record(skews):
    count = skews.size
    a_rises = 1 * NS + np.arange(count) * NS
    a = pulses(a_rises, a_rises + 350 * PS, 50 * PS)
    b_rises = a_rises + skews
    b = pulses(b_rises, b_rises + 300 * PS, 50 * PS)
    return sample(a, b, stop=a_rises[-1] + 2 * NS)


@pytest.mark.parametrize("window", [
    np.arange(10, 101, 10.0),
    np.arange(100, 9, -10.0),
    -np.arange(10, 101, 10.0),
])
def test_edge_skew_mean_of_last_edges(window):
    skews = np.concatenate(([300.0, 300.0], window)) * PS
    t, (a, b) = skew_record(skews)
    assert edge_skew_ps(t, a, b, LEVEL) == pytest.approx(window.mean(),
                                                         abs=1e-6)
    assert edge_skew_ps(t, b, a, LEVEL) == pytest.approx(-window.mean(),
                                                         abs=1e-6)


def test_edge_skew_too_short_or_lost_raises():
    t, (a, b) = skew_record(np.full(11, 20 * PS))
    with pytest.raises(ValueError, match="rising edges"):
        edge_skew_ps(t, a, b, LEVEL)
    assert edge_skew_ps(t, a, b, LEVEL, last=9) == pytest.approx(20.0,
                                                                abs=1e-6)

    t, (a, b) = skew_record(np.full(12, 20 * PS))
    with pytest.raises(ValueError, match="no second signal rising crossing"):
        edge_skew_ps(t, a, np.where(t > 8 * NS, 0.0, b), LEVEL)
    with pytest.raises(ValueError, match="lengths differ"):
        edge_skew_ps(t, a, b[1:], LEVEL)


def test_edge_skews_each_edge_in_order():
    window = np.array([-40.0, -20.0, 0.0, 25.0, 60.0, 30.0, -10.0, 5.0, 15.0, 45.0])
    skews = np.concatenate(([300.0, 300.0], window)) * PS
    t, (a, b) = skew_record(skews)
    assert edge_skews_ps(t, a, b, LEVEL) == pytest.approx(window, abs=1e-6)
    assert edge_skews_ps(t, b, a, LEVEL) == pytest.approx(-window, abs=1e-6)


# =============================================================================
# Dead zone against the lock point
# =============================================================================

def test_zone_margin_known_answers():
    # zone from -90 ps (DIV leads) to +150 ps (REFD leads)
    assert zone_margin_ps(150.0, 90.0, 0.0) == pytest.approx(90.0)
    assert zone_margin_ps(150.0, 90.0, -50.0) == pytest.approx(40.0)
    assert zone_margin_ps(150.0, 90.0, 100.0) == pytest.approx(50.0)
    assert zone_margin_ps(150.0, 90.0, -120.0) == pytest.approx(-30.0)


def test_zone_margin_sign_of_the_skew():
    # a lock point 60 ps to REFD's side nears the up edge, not the down one
    assert zone_margin_ps(100.0, 200.0, 60.0) == pytest.approx(40.0)
    assert zone_margin_ps(100.0, 200.0, -60.0) == pytest.approx(40.0 + 100.0)
    assert zone_margin_ps(200.0, 100.0, -60.0) == pytest.approx(40.0)


@pytest.mark.parametrize("skews", [[-80.0, 10.0, 20.0], [20.0, 10.0, -80.0]])
def test_zone_margin_worst_skew_in_either_order(skews):
    assert zone_margin_ps(150.0, 100.0, skews) == pytest.approx(20.0)


@pytest.mark.parametrize("up, down, skews", [
    (150.0, 100.0, []),
    (150.0, 100.0, [float("nan")]),
    (float("nan"), 100.0, 0.0),
    (0.0, 100.0, 0.0),
    (150.0, -10.0, 0.0),
])
def test_zone_margin_refuses_bad_input(up, down, skews):
    with pytest.raises(ValueError):
        zone_margin_ps(up, down, skews)


# =============================================================================
# Supply power
# =============================================================================

@pytest.mark.parametrize("times, current", [
    ([0, 1, 4, 10], [0, 6, 0, 3]),
    ([0, 6, 9, 10], [3, 0, 6, 0]),
])
def test_power_is_trapezoid_mean(times, current):
    t = np.array(times) * NS
    i = np.array(current) * 1e-3
    assert average_power_mw(t, i, VDD, 0, 10 * NS) == pytest.approx(
        VDD * 2.1, abs=1e-9)


def test_power_window_between_samples():
    t = np.array([0, 1, 4, 10]) * NS
    i = np.array([0, 6, 0, 3]) * 1e-3
    assert average_power_mw(t, i, VDD, 0.5 * NS, 7 * NS) == pytest.approx(
        VDD * 13.5 / 6.5, abs=1e-9)
    assert average_power_mw(t, -i, VDD, 0.5 * NS, 7 * NS) < 0


@pytest.mark.parametrize("start, stop", [
    (-1 * NS, 5 * NS), (1 * NS, 11 * NS), (5 * NS, 5 * NS), (6 * NS, 5 * NS),
])
def test_power_window_outside_raises(start, stop):
    t = np.array([0, 1, 4, 10]) * NS
    i = np.array([0, 6, 0, 3]) * 1e-3
    with pytest.raises(ValueError, match="window"):
        average_power_mw(t, i, VDD, start, stop)


# =============================================================================
# Command line
# =============================================================================

def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "sspll.measure", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<20}" for name in names)
    np.savetxt(path, table, fmt="% .12e", header=header, comments="")


LOCK_OPTIONS = ("--ref", "v(ref)", "--ring", "v(ring)", "--ref-level", LEVEL,
                "--ring-level", LEVEL, "--n-div", N_DIV, "--f-ref", F_REF)


def fast_ring_file(folder, name):
    _, t, ref_v, ring_v = drifting(1.0001e9, 40 * PS, 14)
    path = folder / name
    write_wrdata(path, {"time": t, "v(ref)": ref_v, "v(ring)": ring_v})
    return path


def test_cli_lock_prints_figures(tmp_path):
    path = fast_ring_file(tmp_path, "lock_fast_ring.txt")
    step = N_DIV * (T_VCO - 1 / 1.0001e9) / PS

    done = run("lock", path, *LOCK_OPTIONS)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "start_error_ps", "lock_freq_ppm", "lock_wander_ps"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(8.5 * step, abs=1e-3)
    assert values[1] == pytest.approx(100.0, abs=1.0)
    assert values[2] == pytest.approx(9 * step, abs=1e-3)


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-", "x-", 1), "is not a finite number"),
    (lambda line: line.rsplit(None, 1)[0], "2 fields, header has 3"),
])
def test_cli_lock_fails_on_garbled_row(garble, message, tmp_path):
    path = fast_ring_file(tmp_path, "lock_garbled.txt")
    lines = path.read_text().splitlines()
    lines[39] = garble(lines[39])
    path.write_text("\n".join(lines) + "\n")

    done = run("lock", path, *LOCK_OPTIONS)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "lock_garbled.txt:40: " in done.stderr
    assert message in done.stderr


@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt",
                                  "missing.txt"])
def test_cli_lock_fails_on_bad_file(case):
    done = run("lock", CASES / case, *LOCK_OPTIONS)
    assert done.returncode != 0
    assert case in done.stderr
    assert done.stdout == ""


def test_cli_lock_fails_on_missing_vector(tables):
    done = run("lock", tables / "rc_wrdata.txt", *LOCK_OPTIONS)
    assert done.returncode != 0
    assert "v(ref)" in done.stderr


def test_cli_power_negates_source_current(tables):
    done = run("power", tables / "rc_wrdata.txt", "--current", "i(vdd)",
               "--vdd", VDD, "--from", 2e-9, "--to", 8e-9)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("power_mw = ")
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(1.8, abs=1e-6)

    done = run("power", tables / "rc_wrdata.txt", "--current", "i(vdd)",
               "--vdd", VDD, "--from", 2e-9, "--to", 20e-9)
    assert done.returncode != 0
    assert "window" in done.stderr


# =============================================================================
# Model against transistors
# =============================================================================

def test_step_error_known_answer():
    transistor = 130.0 * 0.8 ** np.arange(30)
    model = transistor.copy()
    # one increment 13 ps off: the transistors' largest increment is 26 ps
    model[7:] += 13.0
    assert step_error_pct(model, transistor, 20) == pytest.approx(50.0)
    # the same offset past the compared cycles is not seen
    model = transistor.copy()
    model[25:] += 13.0
    assert step_error_pct(model, transistor, 20) == pytest.approx(0.0)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("scale, expected", [(1.3, 30.0), (0.7, 30.0), (2.0, 100.0)])
def test_step_error_scaled_slope(sign, scale, expected):
    # a first-order decay whose first increment is its largest
    transistor = sign * 100.0 * 0.7 ** np.arange(25)
    model = sign * 100.0 * (1 - 0.3 * scale) ** np.arange(25)
    assert step_error_pct(model, transistor, 15) == pytest.approx(expected, rel=1e-9)


def test_step_error_worst_in_either_order():
    transistor = 100.0 - np.arange(20.0)
    model = transistor.copy()
    model[3:] += 0.3
    model[6:] -= 0.6
    assert step_error_pct(model, transistor, 10) == pytest.approx(60.0)
    model = transistor.copy()
    model[3:] -= 0.6
    model[6:] += 0.3
    assert step_error_pct(model, transistor, 10) == pytest.approx(60.0)


def test_step_error_refuses_an_unfair_start():
    transistor = 130.0 * 0.8 ** np.arange(30)
    with pytest.raises(ValueError, match="starts at"):
        step_error_pct(transistor - 1.0, transistor, 10)


def test_step_error_short_or_garbled_records_fail():
    transistor = 100.0 * 0.8 ** np.arange(12)
    with pytest.raises(ValueError, match="shorter"):
        step_error_pct(transistor, transistor, 12)
    with pytest.raises(ValueError, match="shorter"):
        step_error_pct(transistor[:5], transistor, 10)
    with pytest.raises(ValueError, match="NaN"):
        step_error_pct(np.where(np.arange(12) == 4, np.nan, transistor), transistor, 10)
    with pytest.raises(ValueError, match="does not move"):
        step_error_pct(np.full(12, 5.0), np.full(12, 5.0), 10)
    with pytest.raises(ValueError, match="whole number"):
        step_error_pct(transistor, transistor, 0)


# =============================================================================
# Helper pulses, division ratio and start values
# =============================================================================

def test_pulse_count_window_and_level():
    rises = np.array([5, 25, 45, 65]) * NS
    t, (v,) = sample(pulses(rises, rises + 0.2 * NS, 20 * PS), stop=80 * NS)
    assert pulse_count(t, v, LEVEL, 0.0, 80 * NS) == 4
    assert pulse_count(t, v, LEVEL, 20 * NS, 60 * NS) == 2
    # a runt that stays under the level is no pulse
    assert pulse_count(t, v * 0.4, LEVEL, 0.0, 80 * NS) == 0
    # a pulse high at the window's start counts
    assert pulse_count(t, v, LEVEL, 5.1 * NS, 20 * NS) == 1


def test_pulse_count_window_outside_fails():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError, match="outside"):
        pulse_count(t, np.zeros(11), LEVEL, 0.0, 20 * NS)


@pytest.mark.parametrize("n_div", [18, 20, 22])
def test_division_ratio_counts_ring_edges(n_div):
    ring_rises = 1 * NS + np.arange(12 * n_div + 5) * T_VCO
    div_rises = ring_rises[3::n_div] + 0.3 * NS
    stop = ring_rises[-1] + 2 * NS
    t, (ring, div) = sample(ring_pulses(ring_rises, 100 * PS),
                            pulses(div_rises, div_rises + 5 * NS, 100 * PS), stop=stop)
    counts = division_ratio(t, ring, div, ring_level=LEVEL, div_level=LEVEL)
    assert counts.size == 10
    assert np.all(counts == n_div)


def test_division_ratio_sees_a_miscount():
    ring_rises = 1 * NS + np.arange(260) * T_VCO
    picks = np.cumsum([3] + [20] * 6 + [12, 21] + [20] * 4)
    div_rises = ring_rises[picks] + 0.3 * NS
    t, (ring, div) = sample(ring_pulses(ring_rises, 100 * PS),
                            pulses(div_rises, div_rises + 5 * NS, 100 * PS),
                            stop=ring_rises[-1] + 2 * NS)
    counts = division_ratio(t, ring, div, ring_level=LEVEL, div_level=LEVEL)
    assert sorted(set(counts)) == [12, 20, 21]
    with pytest.raises(ValueError, match="need 31"):
        division_ratio(t, ring, div, ring_level=LEVEL, div_level=LEVEL, last=30)


@pytest.mark.parametrize("offset", [+130 * PS, -130 * PS])
def test_first_sampling_error_sign(offset):
    instant = 10 * NS
    ring_rises = instant + offset + (np.arange(60) - 20) * T_VCO
    smp_fall = np.array([instant, instant + 20 * NS])
    t, (ring, smp) = sample(ring_pulses(ring_rises, 100 * PS),
                            pulses(smp_fall - 0.25 * NS, smp_fall, 30 * PS), stop=45 * NS)
    error = first_sampling_error_ps(t, ring, smp, ring_level=LEVEL, smp_level=LEVEL)
    assert error == pytest.approx(offset / PS, abs=0.5)
    later = first_sampling_error_ps(t, ring, smp, ring_level=LEVEL, smp_level=LEVEL,
                                    t_after=15 * NS)
    assert later == pytest.approx(offset / PS, abs=0.5)
    with pytest.raises(ValueError, match="no sampling instant"):
        first_sampling_error_ps(t, ring, smp, ring_level=LEVEL, smp_level=LEVEL,
                                t_after=40 * NS)


@pytest.mark.parametrize("f_hz", [0.997e9, 1.0034e9])
def test_ring_frequency_known_answer(f_hz):
    period = 1 / f_hz
    ring_rises = 0.3 * NS + np.arange(30) * period
    t, (ring,) = sample(ring_pulses(ring_rises, 100 * PS), stop=ring_rises[-1] + 1 * NS)
    found = ring_frequency_hz(t, ring, ring_level=LEVEL, t_start=8 * NS)
    assert found == pytest.approx(f_hz, rel=20e-6)
    # half the period read as the period would double it
    assert abs(found / 1e9 - 1) < 0.01


def test_ring_frequency_refuses_a_short_record():
    ring_rises = 0.3 * NS + np.arange(30) * NS
    t, (ring,) = sample(ring_pulses(ring_rises, 100 * PS), stop=ring_rises[-1] + 1 * NS)
    with pytest.raises(ValueError, match="need 8"):
        ring_frequency_hz(t, ring, ring_level=LEVEL, t_start=25 * NS)
    with pytest.raises(ValueError):
        ring_frequency_hz(t, ring[:-3], ring_level=LEVEL, t_start=8 * NS)


# -----------------------------------------------------------------------------
# Helper cycles
# -----------------------------------------------------------------------------
def helper_waves(skew, up_width, down_width, cycles=5, t_ref=20 * NS):
    """REFD every t_ref from 5 ns, DIV `skew` after it, and one UPZ and one
    DNZ pulse of the given widths in each cycle, around REFD."""
    t = np.arange(0.0, (cycles + 1) * t_ref, 1 * PS)
    phase = (t - 5 * NS) % t_ref
    refd = np.where((t >= 5 * NS) & (phase < t_ref / 2), VDD, 0.0)
    div = np.where((t >= 5 * NS + skew) & ((t - 5 * NS - skew) % t_ref < t_ref / 2), VDD, 0.0)
    upz = np.where((t >= 5 * NS) & (phase < up_width), VDD, 0.0)
    dnz = np.where((t >= 5 * NS) & ((t - 5 * NS + 1 * NS) % t_ref < down_width), VDD, 0.0)
    return t, refd, div, upz, dnz


@pytest.mark.parametrize("skew", [300 * PS, -450 * PS])
def test_helper_cycles_known_answer(skew):
    t, refd, div, upz, dnz = helper_waves(skew, 150 * PS, 40 * PS)
    found = helper_cycles(t, refd, div, upz, dnz, VDD, t_after=1 * NS)
    assert found["skews_ps"] == pytest.approx(skew / PS, abs=1.5)
    assert found["upz_ps"] == pytest.approx(150.0, abs=1.5)
    assert found["dnz_ps"] == pytest.approx(40.0, abs=1.5)
    assert found["refd_s"].size >= 3


def test_helper_cycles_tell_up_from_down():
    t, refd, div, upz, dnz = helper_waves(200 * PS, 0.0, 120 * PS)
    found = helper_cycles(t, refd, div, upz, dnz, VDD, t_after=1 * NS)
    assert np.all(found["upz_ps"] < 1.0)
    assert found["dnz_ps"] == pytest.approx(120.0, abs=1.5)


@pytest.mark.parametrize("damage", ["nan", "short", "few"])
def test_helper_cycles_reject_bad_input(damage):
    t, refd, div, upz, dnz = helper_waves(300 * PS, 150 * PS, 0.0)
    if damage == "nan":
        upz = upz.copy()
        upz[100] = np.nan
    elif damage == "short":
        div = div[:-1]
    with pytest.raises(ValueError):
        helper_cycles(t, refd, div, upz, dnz, VDD,
                      t_after=90 * NS if damage == "few" else 1 * NS)


def test_longest_quiet_run():
    assert longest_quiet_run(np.array([True, False, False, True, False])) == 2
    assert longest_quiet_run(np.array([False, False, False, True, False])) == 3
    assert longest_quiet_run(np.array([True, True])) == 0
    with pytest.raises(ValueError):
        longest_quiet_run(np.array([1, 0]))
    with pytest.raises(ValueError):
        longest_quiet_run(np.array([], dtype=bool))
