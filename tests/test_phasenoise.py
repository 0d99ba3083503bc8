# =============================================================================
# test_phasenoise.py    Phase-noise arithmetic and noise-bench readings
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from benches.fits import noise
from sspll import phasenoise

CASES   = Path(__file__).resolve().parent / "cases"
F_OSC   = 1e9
F_REF   = 50e6
N_DIV   = 20
BAND    = phasenoise.BAND_HZ
H0      = 2e3          # s/C, 2 ps/fC
TUNE_P  = -0.07
TUNE_N  = 0.05
K_P     = -2e9         # Hz/V
K_N     = 3e9


# =============================================================================
# Synthetic inputs
# =============================================================================
class Loop:
    """Stand-in loop with chosen transfers."""

    def __init__(self, error=lambda f: np.ones_like(f), closed=lambda f: np.zeros_like(f),
                 impedance=lambda f: np.zeros_like(f), kvco=250e6):
        self.error, self.closed_loop, self.impedance = error, closed, impedance
        self.kvco_hz_per_v = kvco


def synthetic(**changes):
    f_hz = np.logspace(3, 8, 41)
    instants = 12
    grid = (instants, f_hz.size)
    measured = {"f_hz": f_hz, "f_osc_hz": F_OSC, "nodes": 3,
                "isf_phase": np.arange(24) / 24, "isf_s_per_c": np.full(24, H0),
                "noise_phase": np.arange(instants) / instants,
                "ring_thermal_a2_per_hz": np.zeros(grid),
                "ring_flicker_a2_per_hz": {"m.xring.x3.xns": np.zeros(grid)},
                "bias_kp_hz_per_v": K_P, "bias_kn_hz_per_v": K_N,
                "bias_p_v2_per_hz": np.zeros(f_hz.size),
                "bias_n_v2_per_hz": np.zeros(f_hz.size),
                "bias_cross_v2_per_hz": np.zeros(f_hz.size),
                "bias_tuning_v_per_v": np.array([TUNE_P, TUNE_N]),
                "kvco_hz_per_v": K_P * TUNE_P + K_N * TUNE_N,
                "pump_thermal_a2_per_hz": np.zeros(f_hz.size),
                "pump_flicker_a2_per_hz": np.zeros(f_hz.size),
                "pump_duty": 1 / 30,
                "filter_v2_per_hz": np.zeros(f_hz.size)}
    measured.update(changes)
    return measured


def jitter_of(result, name):
    return result["by_source"][name] * 1e-12


# =============================================================================
# Closed forms
# =============================================================================
def test_white_frequency_noise_over_the_band():
    level = 1e-23
    measured = synthetic(ring_thermal_a2_per_hz=np.full((12, 41), level))
    result = phasenoise.estimate(measured, Loop(), N_DIV, F_REF)
    rate = 3 * H0 ** 2 * level
    expected = math.sqrt(rate * (1 / BAND[0] - 1 / BAND[1])) / (2 * math.pi)
    assert jitter_of(result, "ring_thermal") == pytest.approx(expected, rel=2e-3, abs=0)
    assert result["by_source"]["ring_flicker"] < 1e-6 * result["by_source"]["ring_thermal"]


def test_flat_noise_through_first_order_high_pass():
    corner, kvco, level = 2e6, 250e6, 1e-30
    f_hz = np.logspace(3, 8, 41)
    loop = Loop(error=lambda f: 1j * f / (1j * f + corner), kvco=kvco)
    result = phasenoise.estimate(synthetic(filter_v2_per_hz=level * f_hz ** 2), loop, N_DIV, F_REF)
    ssb = level * kvco ** 2 / 2
    low, high = BAND
    area = ssb * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    expected = math.sqrt(2 * area) / (2 * math.pi * N_DIV * F_REF)
    assert jitter_of(result, "resistor") == pytest.approx(expected, rel=2e-3, abs=0)


def test_reference_through_unity_transfer():
    loop = Loop(error=lambda f: np.zeros_like(f), closed=lambda f: np.ones_like(f))
    low, high = BAND
    area = 10 ** -15.5 * (high - low) + 10 ** -14 * 1e4 * math.log(high / low)
    expected = math.sqrt(2 * area) / (2 * math.pi * F_REF)
    for n_div in (18, 20, 22):
        result = phasenoise.estimate(synthetic(), loop, n_div, F_REF)
        assert jitter_of(result, "reference") == pytest.approx(expected, rel=2e-3, abs=0)
    fine = phasenoise.estimate(synthetic(), loop, 20, F_REF)["psd_dbc_hz"]["reference"]
    coarse = phasenoise.estimate(synthetic(), loop, 10, F_REF)["psd_dbc_hz"]["reference"]
    assert fine - coarse == pytest.approx(np.full_like(fine, 20 * math.log10(2)), rel=1e-9, abs=0)
    assert phasenoise.reference_dbc(10e3) == pytest.approx(-140 + 10 * math.log10(1 + 10 ** -1.5), rel=1e-9, abs=0)
    assert phasenoise.reference_dbc(1e9) == pytest.approx(-155, abs=0.01)


def test_jitter_adds_as_root_sum_of_squares():
    loop = Loop(closed=lambda f: 0.5 * np.ones_like(f))
    measured = synthetic(ring_thermal_a2_per_hz=np.full((12, 41), 1e-23))
    result = phasenoise.estimate(measured, loop, N_DIV, F_REF)
    total = math.sqrt(sum(value ** 2 for value in result["by_source"].values()))
    assert result["jitter_ps"] == pytest.approx(total, rel=1e-9, abs=0)


# =============================================================================
# ISF weighting
# =============================================================================
def test_flicker_sees_the_isf_mean_and_thermal_its_square():
    isf = np.where(np.arange(24) < 12, H0, -H0)
    level = np.full((12, 41), 1e-20)
    half = np.where(np.arange(12)[:, None] < 6, 1e-20, 0.0) * np.ones((1, 41))
    f_hz = np.array([1e6])

    even = synthetic(isf_s_per_c=isf, ring_flicker_a2_per_hz={"a": level},
                     ring_thermal_a2_per_hz=level)
    rates = phasenoise.timing_noise(even, f_hz)
    assert rates["ring_flicker"][0] < 1e-12 * rates["ring_thermal"][0]
    assert rates["ring_thermal"][0] == pytest.approx(3 * H0 ** 2 * 1e-20, rel=1e-9, abs=0)

    first_half = synthetic(isf_s_per_c=isf, ring_flicker_a2_per_hz={"a": half})
    mean = H0 * math.sqrt(1e-20) / 2
    assert phasenoise.timing_noise(first_half, f_hz)["ring_flicker"][0] == pytest.approx(
        3 * mean ** 2, rel=1e-6, abs=0)

    second_half = synthetic(isf_s_per_c=-isf, ring_flicker_a2_per_hz={"a": half})
    assert phasenoise.timing_noise(second_half, f_hz)["ring_flicker"][0] == pytest.approx(
        3 * mean ** 2, rel=1e-6, abs=0)


def test_devices_add_in_power():
    one = np.full((12, 41), 1e-20)
    single = synthetic(ring_flicker_a2_per_hz={"a": one})
    double = synthetic(ring_flicker_a2_per_hz={"a": one, "b": one})
    merged = synthetic(ring_flicker_a2_per_hz={"a": 4 * one})
    f_hz = np.array([1e5])
    rate = phasenoise.timing_noise(single, f_hz)["ring_flicker"][0]
    assert phasenoise.timing_noise(double, f_hz)["ring_flicker"][0] == pytest.approx(2 * rate, rel=1e-9, abs=0)
    assert phasenoise.timing_noise(merged, f_hz)["ring_flicker"][0] == pytest.approx(4 * rate, rel=1e-9, abs=0)


def test_bias_weights_and_tuning_check():
    weight_p, weight_n, ratio = phasenoise.bias_weights(synthetic())
    assert (weight_p, weight_n) == pytest.approx((K_P / F_OSC, K_N / F_OSC), rel=1e-12, abs=0)
    assert ratio == pytest.approx(1.0, rel=1e-12, abs=0)
    measured = K_P * TUNE_P + K_N * TUNE_N
    assert phasenoise.bias_weights(synthetic(kvco_hz_per_v=1.5 * measured))[2] == pytest.approx(
        1.5, rel=1e-12, abs=0)
    for kvco in (0.4 * measured, 2.5 * measured):
        with pytest.raises(ValueError):
            phasenoise.bias_weights(synthetic(kvco_hz_per_v=kvco))
    with pytest.raises(ValueError):
        phasenoise.bias_weights(synthetic(bias_tuning_v_per_v=np.array([-TUNE_P, -TUNE_N])))


def test_bias_lines_with_their_cross_spectrum():
    level = np.full(41, 1e-14)
    weight_p, weight_n = K_P / F_OSC, K_N / F_OSC
    f_hz = np.array([1e5])
    alone = phasenoise.timing_noise(
        synthetic(bias_p_v2_per_hz=level, bias_n_v2_per_hz=level), f_hz)["bias"][0]
    assert alone == pytest.approx((weight_p ** 2 + weight_n ** 2) * 1e-14, rel=1e-9, abs=0)
    linked = phasenoise.timing_noise(
        synthetic(bias_p_v2_per_hz=level, bias_n_v2_per_hz=level,
                  bias_cross_v2_per_hz=-level), f_hz)["bias"][0]
    assert linked == pytest.approx((abs(weight_p) + abs(weight_n)) ** 2 * 1e-14, rel=1e-9, abs=0)
    only_n = phasenoise.timing_noise(synthetic(bias_n_v2_per_hz=level), f_hz)["bias"][0]
    assert only_n == pytest.approx(weight_n ** 2 * 1e-14, rel=1e-9, abs=0)


def test_pump_duty_scales_thermal_and_flicker_differently():
    capacitance = 25e-12
    loop = Loop(impedance=lambda f: 1 / (2j * math.pi * f * capacitance))
    level = np.full(41, 1e-22)

    def pump_jitter(duty, **densities):
        result = phasenoise.estimate(synthetic(pump_duty=duty, **densities), loop, N_DIV, F_REF)
        return jitter_of(result, "pump")

    thermal = pump_jitter(0.02, pump_thermal_a2_per_hz=level)
    assert pump_jitter(0.04, pump_thermal_a2_per_hz=level) == pytest.approx(
        math.sqrt(2) * thermal, rel=1e-6, abs=0)
    flicker = pump_jitter(0.02, pump_flicker_a2_per_hz=level)
    assert pump_jitter(0.04, pump_flicker_a2_per_hz=level) == pytest.approx(2 * flicker, rel=1e-6, abs=0)

    kvco = loop.kvco_hz_per_v
    low, high = BAND
    area = 0.02 * 1e-22 / 2 * (kvco / (2 * math.pi * capacitance)) ** 2 * (
        (1 / low ** 3 - 1 / high ** 3) / 3)
    assert thermal == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * N_DIV * F_REF), rel=5e-3, abs=0)


def test_periodic_interpolation_wraps():
    values = phasenoise.periodic_interp([0.1, 0.5, 0.9], [1.0, 5.0, 3.0], [0.0, 0.3, 1.1])
    assert values == pytest.approx([2.0, 3.0, 1.0], rel=1e-9, abs=0)


# =============================================================================
# Bad inputs
# =============================================================================
@pytest.mark.parametrize("changes", [
    {"f_hz": None},
    {"isf_s_per_c": np.full(24, np.nan)},
    {"isf_phase": np.arange(10) / 10, "isf_s_per_c": np.ones(10)},
    {"isf_phase": np.arange(24) / 20},
    {"ring_thermal_a2_per_hz": -np.ones((12, 41))},
    {"ring_thermal_a2_per_hz": np.ones((11, 41))},
    {"ring_flicker_a2_per_hz": {}},
    {"f_hz": np.logspace(4.5, 8, 41)},
    {"bias_cross_v2_per_hz": np.ones(41)},
    {"kvco_hz_per_v": -250e6},
    {"kvco_hz_per_v": 1e12},
    {"pump_duty": 2.0},
    {"filter_v2_per_hz": "garbled"},
])
def test_bad_measurement_fails(changes):
    measured = synthetic(**changes)
    if changes.get("f_hz", 0) is None:
        del measured["f_hz"]
    with pytest.raises(ValueError):
        phasenoise.estimate(measured, Loop(), N_DIV, F_REF)


def test_bad_divider_and_band_fail():
    with pytest.raises(ValueError):
        phasenoise.estimate(synthetic(), Loop(), 20.5, F_REF)
    with pytest.raises(ValueError):
        phasenoise.integrated_jitter_s([1e3, 2e3], [1.0, 1.0], 1e9)


# =============================================================================
# Noise bench readings
# =============================================================================
def edge_runs(shifts, period=1e-9, drift=1e-15, duty=5e-12, ringing=0.4e-12):
    """Edges of a ring whose period and duty cycle creep, without kicks and
    with kicks of the given delays stepping through the cycle. The first
    edge after each kick rings by a further delay that the reading skips."""
    first = noise.KICK_START * period
    spacing = (noise.KICK_CYCLES + 1 / len(shifts)) * period
    kicks = first + spacing * np.arange(len(shifts))
    cycles = np.arange(int(kicks[-1] / period) + noise.KICK_CYCLES + 1)
    rise = (cycles + 0.32) * period + drift * cycles ** 2
    fall = rise + 0.47 * period + duty * (cycles / cycles[-1]) ** 2
    reference = (rise.copy(), fall.copy())
    for t, shift in zip(kicks, shifts):
        for series in (rise, fall):
            series[series > t] += shift
            after = np.flatnonzero(series > t)
            if after.size:
                series[after[0]] += ringing
    return (rise, fall), reference, kicks


def read_kicks(kicked, reference, kicks, period=1e-9):
    return noise.kick_shifts(kicked[0], kicked[1], reference[0], reference[1], kicks, period)


def test_kick_shifts_recovers_known_delays():
    shifts = np.tile([1.5e-12, -0.8e-12, 0.3e-12, -2.1e-12], 5)
    kicked, reference, kicks = edge_runs(shifts)
    phases, found, scatter = read_kicks(kicked, reference, kicks)
    expected = (kicks - kicked[0][np.searchsorted(kicked[0], kicks) - 1]) / 1e-9
    order = np.argsort(expected)
    assert phases == pytest.approx(expected[order], abs=2e-3)
    assert found == pytest.approx(shifts[order], rel=0, abs=1e-18)
    assert scatter < 1e-18


def test_kick_delay_sign_follows_the_edges():
    shifts = np.where(np.arange(20) % 2, 0.5e-12, -0.5e-12)
    kicked, reference, kicks = edge_runs(shifts, ringing=0.0)
    _, found, _ = read_kicks(kicked, reference, kicks)
    order = np.argsort((kicks / 1e-9 - 0.32) % 1)
    assert found == pytest.approx(shifts[order], rel=0, abs=1e-18)
    _, swapped, _ = read_kicks(reference, kicked, kicks)
    assert swapped == pytest.approx(-found, rel=0, abs=1e-18)


def test_kick_scatter_is_the_worst_window():
    shifts = np.full(20, 1e-12)
    for worst, other in ((3, 15), (15, 3)):
        kicked, reference, kicks = edge_runs(shifts)
        for index, wobble in ((worst, 40e-15), (other, 10e-15)):
            for series in kicked:
                read = np.flatnonzero((series > kicks[index] + noise.RECOVERY * 1e-9)
                                      & (series < kicks[index + 1]))
                series[read] += wobble * np.where(np.arange(read.size) % 2, 1, -1)
        scatter = read_kicks(kicked, reference, kicks)[2]
        assert 30e-15 < scatter <= 40e-15


def test_edge_delays_pair_the_runs_and_skip_the_ends():
    reference = np.arange(10) * 1e-9
    edges = np.append(reference[1:] + 0.2e-12, 10e-9 + 0.2e-9)
    at, delays = noise.edge_delays(edges, reference, 1e-9)
    assert at == pytest.approx(reference[1:], rel=0, abs=1e-21)
    assert delays == pytest.approx(np.full(9, 0.2e-12), rel=0, abs=1e-21)


@pytest.mark.parametrize("garble", ["empty", "dropped", "other run", "nan", "unsorted",
                                    "text", "extra"])
def test_missing_or_garbled_reference_fails(garble):
    kicked, reference, kicks = edge_runs(np.full(20, 1e-12))
    rise, fall = reference
    if garble == "empty":
        rise = np.array([])
    elif garble == "dropped":
        rise = np.delete(rise, 40)
    elif garble == "other run":
        rise, fall = rise + 3e-12, fall + 3e-12
    elif garble == "nan":
        rise = rise.copy()
        rise[12] = np.nan
    elif garble == "unsorted":
        rise = rise[::-1]
    elif garble == "text":
        rise = ["garbled"] * rise.size
    else:
        rise = np.sort(np.append(rise, rise[30] + 0.5e-9))
    with pytest.raises(RuntimeError):
        read_kicks(kicked, (rise, fall), kicks)


def test_kick_without_edges_after_its_recovery_fails():
    kicked, reference, kicks = edge_runs(np.full(20, 1e-12))
    cut = kicks[-1] + 1.2e-9
    kicked = tuple(series[series < cut] for series in kicked)
    reference = tuple(series[series < cut] for series in reference)
    with pytest.raises(RuntimeError):
        read_kicks(kicked, reference, kicks)


def test_raw_file_and_device_noise():
    vectors = noise.read_raw(CASES / "noise_small.txt")
    f_hz, total, flicker = noise.device_noise(vectors)
    assert f_hz == pytest.approx([1e4, 1e5], rel=1e-9, abs=0)
    assert set(total) == {"m.x1.m1", "r.x2.r1"}
    assert total["m.x1.m1"] == pytest.approx([25e-20, 13e-20], rel=1e-9, abs=0)
    assert flicker["m.x1.m1"] == pytest.approx([16e-20, 4e-20], rel=1e-9, abs=0)
    assert flicker["r.x2.r1"] == pytest.approx([0.0, 0.0], rel=1e-9, abs=0)


def test_nan_in_an_unused_part_is_kept():
    _, total, _ = noise.device_noise(noise.read_raw(CASES / "noise_nan_part.txt"))
    assert total["m.x1.m1"] == pytest.approx([25e-20, 13e-20], rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["noise_unbalanced.txt", "noise_garbled.txt",
                                  "noise_truncated.txt", "noise_nan_total.txt",
                                  "no_such_file.txt"])
def test_bad_raw_file_fails(name):
    with pytest.raises(RuntimeError):
        noise.device_noise(noise.read_raw(CASES / name))


def test_instances_wire_ports_by_name():
    netlist = (".subckt pump VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0 TRIM1 VCTRL\n.ends\n"
               ".subckt bias VDD VSS EN IB_SSPD IB_FLL\n.ends\n")
    nets = noise.port_nets({}, 20, 3)
    lines = noise.instances(netlist, ("pump", "bias"), nets)
    assert lines[0] == "XPUMP vdd 0 ib_sspd tail dp dn low high high high high vctrl pump"
    assert "RIB_FLL vdd ib_fll 10k" in lines
    assert not any(line.startswith("IIB_SSPD") for line in lines)
    alone = noise.instances(netlist, ("pump",), nets)
    assert "IIB_SSPD ib_sspd 0 1e-05" in alone


def test_unknown_port_or_cell_fails():
    netlist = ".subckt ring VDD VSS MYSTERY\n.ends\n"
    with pytest.raises(RuntimeError):
        noise.instances(netlist, ("ring",), noise.port_nets({}, 20, 3))
    with pytest.raises(RuntimeError):
        noise.instances(netlist, ("sampler",), noise.port_nets({}, 20, 3))
