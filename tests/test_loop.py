# =============================================================================
# test_loop.py    Phase set-up, settling and figures of the loop bench
# =============================================================================
import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from sspll.model import Controls, Detector, Loop, load_params, nominal_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
T_VCO = 1e-9


def square(t, rises, width, edge=50e-12):
    """Square wave 0..VDD with linear edges, high for width after each rise."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge, 0, 1)
        down = np.clip((t - rise - width) / edge, 0, 1)
        v = np.maximum(v, (up - down) * VDD)
    return v


# -----------------------------------------------------------------------------
# Phase set-up
# -----------------------------------------------------------------------------
def setup_record(ring_phase):
    t = np.arange(0, loop.PRE_STOP, 5e-12)
    ring_rises = ring_phase + np.arange(0, 32) * T_VCO
    ref = loop.PRE_REF_EDGE
    sample = ref + 465e-12
    data = {"time": t,
            "v(ref)": square(t, [ref], 10e-9),
            "v(xpll.ring)": square(t, ring_rises, 0.5e-9),
            "v(xpll.vref)": np.full_like(t, VDD / 2),
            "v(xpll.smp)": square(t, [ref + 200e-12], sample - ref - 200e-12)}
    return data, ring_rises, sample


@pytest.mark.parametrize("ring_phase, target", [(0.1e-9, 130e-12), (0.7e-9, 130e-12),
                                                (0.3e-9, -60e-12)])
def test_phase_setup_puts_the_edge_past_the_sampling_instant(ring_phase, target):
    data, ring_rises, sample = setup_record(ring_phase)
    shift = loop.phase_setup(data, VDD, target)
    # mid-levels of the 50 ps edges: the ring's rise and SMP's fall
    moved = sample + 25e-12 + shift
    edges = ring_rises + 25e-12
    assert np.min(np.abs(edges - (moved + target))) == pytest.approx(0.0, abs=1e-12)
    assert -2 * T_VCO < shift < 0


def test_phase_setup_without_sampling_fails():
    data, _, _ = setup_record(0.1e-9)
    data["v(xpll.smp)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError, match="no sampling instant"):
        loop.phase_setup(data, VDD, 130e-12)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_settled_after_finds_the_first_quiet_window():
    errors = np.concatenate((130e-12 * 0.5 ** np.arange(8), np.zeros(12)))
    start = loop.settled_after(errors, tolerance=5e-12)
    # 130 ps halved: 4.06 ps at cycle 5, 2.03 at 6, so the window from 5 holds
    assert start == 5
    assert loop.settled_after(errors, tolerance=1e-12) == 8


def test_settled_after_refuses_a_ringing_record():
    errors = 50e-12 * (-1.0) ** np.arange(30)
    with pytest.raises(RuntimeError, match="does not settle"):
        loop.settled_after(errors)


@pytest.mark.parametrize("sign", [+1, -1])
def test_model_run_starts_where_asked_and_settles(sign):
    errors = loop.model_run(nominal_params(), band=8, vctrl=0.9, units=24,
                            error=sign * 130e-12, cycles=40)
    assert errors[0] == pytest.approx(sign * 130e-12, abs=1e-13)
    assert loop.settled_after(errors) < 30


# -----------------------------------------------------------------------------
# Plates' level
# -----------------------------------------------------------------------------
def setup_run(plate, drift, freq):
    return {"plate_v": plate, "drift_v_per_s": drift, "freq_hz": freq}


@pytest.mark.parametrize("order", [1, -1])
def test_plate_level_between_the_two_runs(order):
    runs = [setup_run(0.52, 3000.0, 1.001e9), setup_run(0.72, -1000.0, 1.005e9)][::order]
    plate, freq, stop = loop.plate_level(*runs)
    # the drift falls through zero three quarters of the way up
    assert plate == pytest.approx(0.67) and stop == pytest.approx(0.67)
    assert freq == pytest.approx(1.004e9)


@pytest.mark.parametrize("drifts, kept", [((4677.0, 1140.0), 0.72), ((-900.0, -3000.0), 0.52)])
def test_plate_level_outside_keeps_the_steadier_run(drifts, kept):
    runs = [setup_run(0.52, drifts[0], 1.001e9), setup_run(0.72, drifts[1], 1.005e9)]
    plate, freq, stop = loop.plate_level(*runs)
    assert plate == kept
    assert freq == (1.005e9 if kept == 0.72 else 1.001e9)
    assert not 0.52 <= stop <= 0.72


def test_plate_level_needs_two_drifts():
    with pytest.raises(RuntimeError, match="alike"):
        loop.plate_level(setup_run(0.52, 10.0, 1e9), setup_run(0.72, 10.0, 1e9))


# -----------------------------------------------------------------------------
# Comparison with the model
# -----------------------------------------------------------------------------
def model_states(params, band=8, vctrl=0.9, units=24, start=130e-12, pull=30, step=25e-12):
    """A record of the model's own loop as the settling run gives it: from
    `start` past the lock point with the pump idle, `pull` cycles, then the
    edge `step` later from the next sampling instant on, STEP_CYCLES in all."""
    run = Loop(params, n_div=20, band=band, vctrl=vctrl, phase_error_s=start,
               divider_running=False)
    offsets, vctrls, vc1s = [], [], []
    for cycle in range(pull + loop.STEP_CYCLES):
        if cycle == pull:
            run.theta -= step * run.tuning.freq(band, run.vctrl)
        found = run.step(Controls(band=band, trim=units, div_p=4, sspd_en=True,
                                  fll_en=cycle > 0, div_rstb=True))
        offsets.append(found.phase_error_s * 1e12)
        vctrls.append(found.sampled_vctrl_v)
        vc1s.append(found.sampled_vc1_v)
    return {"offsets_ps": np.array(offsets), "vctrl_v": np.array(vctrls),
            "vc1_v": np.array(vc1s)}


def scaled_detector(params, scale):
    changed = copy.deepcopy(params)
    changed["detector"]["charge_c"] = [q * scale for q in params["detector"]["charge_c"]]
    return changed


@pytest.mark.parametrize("name", ["nominal", "tt"])
def test_comparison_passes_the_model_and_fails_a_wrong_slope(name):
    params = nominal_params() if name == "nominal" else load_params(CASES / "params_tt.json")
    band, vctrl, units = (8, 0.9, 24) if name == "nominal" else (7, 0.95, 24)
    lock = Detector(params["detector"]).lock_offset() * params["detector"]["period_s"]
    states = model_states(params, band, vctrl, units, start=lock + 130e-12)
    own = loop.compared(params, band, units, states, 30)
    assert max(own["step_error_pct"]) < 2
    assert own["step_size_ps"] == pytest.approx(25, abs=3)
    for scale in (1.3, 0.7):
        wrong = loop.compared(scaled_detector(params, scale), band, units, states, 30)
        # the row is held to every printed comparison, the pull-in's and the step's
        assert max(wrong["step_error_pct"]) > 20, (scale, wrong["step_error_pct"])


def test_comparison_needs_the_whole_record():
    states = model_states(nominal_params())
    short = {key: values[:33] for key, values in states.items()}
    with pytest.raises(RuntimeError, match="from its step"):
        loop.compared(nominal_params(), 8, 24, short, 30)
    with pytest.raises(RuntimeError, match="pull-in"):
        loop.compared(nominal_params(), 8, 24, short, 40)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def locked_record(preset=0.9, start=0.9):
    ref_edges = 5e-9 + np.arange(14) * 20e-9
    t = np.arange(0, ref_edges[-1] + 5e-9, 5e-12)
    ring_rises = ref_edges[0] + 0.47e-9 - 3 * T_VCO + np.arange(14 * 20 + 10) * T_VCO
    smp_fall = ref_edges + 0.47e-9
    div = ring_rises[3::20] + 0.3e-9
    refd = ref_edges + 0.8e-9
    vctrl = np.full_like(t, preset)
    vctrl[0] = start
    data = {"time": t,
            "v(ref)": square(t, ref_edges, 10e-9),
            "v(xpll.ring)": square(t, ring_rises, 0.5e-9),
            "v(xpll.vref)": np.full_like(t, VDD / 2),
            "v(xpll.smp)": square(t, smp_fall - 0.25e-9, 0.25e-9),
            "v(xpll.refd)": square(t, refd, 5e-9),
            "v(xpll.div)": square(t, div, 2e-9),
            "v(xpll.vctrl)": vctrl,
            "v(upz)": np.zeros_like(t),
            "v(dnz)": square(t, [ref_edges[-5] + 1e-9], 0.2e-9),
            "i(vdd)": np.full_like(t, -1e-3)}
    return data


def test_figures_of_a_locked_record():
    result = loop.figures(locked_record(), VDD, 0.9)
    assert result["lock_freq_ppm"] == pytest.approx(0.0, abs=0.5)
    assert np.all(result["division_counts"] == 20)
    assert result["fll_pulses"] == 1
    assert result["sampling_error_ps"] == pytest.approx(0.0, abs=1.0)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert np.allclose(result["errors_ps"], 0.0, atol=1.0)


def test_figures_fail_when_the_initial_condition_did_not_hold():
    with pytest.raises(RuntimeError, match=".ic did not hold"):
        loop.figures(locked_record(start=0.75), VDD, 0.9)


def test_errors_unwrapped_across_half_a_period():
    # the ring edge moves from 498 ps to 503 ps after REF, across half a period
    data = locked_record()
    t = data["time"]
    ref_edges = 5e-9 + np.arange(14) * 20e-9
    rises = []
    for k, edge in enumerate(ref_edges):
        offset = 0.498e-9 if k < 4 else 0.503e-9
        rises += list(edge + offset + np.arange(-3, 17) * T_VCO)
    data["v(xpll.ring)"] = square(t, np.array(rises), 0.4e-9)
    data["v(xpll.smp)"] = square(t, ref_edges + 0.5e-9 - 0.25e-9, 0.25e-9)
    errors = loop.figures(data, VDD, 0.9)["errors_ps"]
    assert np.allclose(errors[:4], -5.0, atol=0.5)
    assert np.allclose(errors[5:], 0.0, atol=0.5)


@pytest.mark.parametrize("band", [0, 7, 14])
def test_deck_presets_only_the_off_units_plates(band, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = loop.loop_deck("test", 1.8, band, 0.9, 20, 25e-9, True, 100e-9, Path("x.txt"))
    for bank, start in (("xb1", 0.0), ("xb2", 1.8), ("xb3", 0.0)):
        preset = loop.PLATE_LEVEL + loop.PLATE_SHARE * (start - 0.9)
        for unit in range(15):
            node = f"v(xpll.xring.{bank}.n{unit})"
            if unit < band:
                assert node not in deck
            else:
                assert f"{node}={preset:.3f}" in deck


def test_settling_deck_uses_its_top_and_keeps_the_step_control(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = loop.loop_deck("test", 1.8, 7, 0.9, 20, 25e-9, True, 100e-9, Path("x.txt"),
                          settle=Path("settle.spice"))
    assert ".include settle.spice" in deck
    assert "sspll.spice" not in deck
    assert " sspll_settle\n" in deck
    # the behavioural ring has no internal node to preset, VCTRL is still preset
    assert "xring" not in deck
    assert ".ic v(xpll.vctrl)=0.90000 v(xpll.vc1)=0.90000" in deck
    assert "set xtrtol=7" in deck
    whole = loop.loop_deck("test", 1.8, 7, 0.9, 20, 25e-9, True, 100e-9, Path("x.txt"))
    assert "xtrtol" not in whole and " sspll\n" in whole


# -----------------------------------------------------------------------------
# Correction of the ten transistor cycles
# -----------------------------------------------------------------------------
def correcting_record(gain_v_per_ps, offsets_ps):
    """Ring edges at the given offsets from each sampling instant, and VCTRL
    stepping at each reference edge by gain times the offset before it."""
    ref_edges = 5e-9 + np.arange(len(offsets_ps) + 1) * 20e-9
    t = np.arange(0, ref_edges[-1] + 5e-9, 5e-12)
    smp_fall = ref_edges + 0.47e-9
    rises = []
    for k, fall in enumerate(smp_fall):
        offset = offsets_ps[min(k, len(offsets_ps) - 1)] * 1e-12
        rises += list(fall + offset + np.arange(-8, 12) * T_VCO)
    rises = np.array(sorted(set(np.round(rises, 15))))
    rises = rises[np.concatenate(([True], np.diff(rises) > 0.5 * T_VCO))]
    vctrl = np.full_like(t, 0.9)
    for k, offset in enumerate(offsets_ps):
        # the step of cycle k lands between its sample and the next edge
        vctrl[t > smp_fall[k] + 1e-9] += gain_v_per_ps * offset
    return {"time": t,
            "v(ref)": square(t, ref_edges, 10e-9),
            "v(xpll.ring)": square(t, rises, 0.5e-9),
            "v(xpll.vref)": np.full_like(t, VDD / 2),
            "v(xpll.smp)": square(t, smp_fall - 0.25e-9, 0.25e-9),
            "v(xpll.vctrl)": vctrl}


@pytest.mark.parametrize("gain, kvco, right", [(10e-6, 0.12e9, True), (-10e-6, 0.12e9, False),
                                               (-10e-6, -0.12e9, True)])
def test_correction_sign_known_answer(gain, kvco, right):
    offsets = [-68.0, -60.0, -50.0, -45.0, -40.0, -38.0]
    data = correcting_record(gain, offsets)
    found = loop.correction(data, VDD, 5e-9, kvco)
    assert np.allclose(found["offsets_ps"], offsets, atol=0.5)
    assert np.allclose(found["steps_v"], gain * np.array(offsets), rtol=0.02)
    assert found["correction_v_per_ps"] == pytest.approx(gain, rel=0.02)
    assert found["correction_right"] is right


def test_correction_of_a_still_edge_cannot_be_read():
    data = correcting_record(10e-6, [-50.0] * 6)
    with pytest.raises(RuntimeError, match="under 1 ps"):
        loop.correction(data, VDD, 5e-9, 0.12e9)
