# =============================================================================
# test_fits_deadzone.py    Dead-zone fit: edges, charge line and log parsing
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "fits"))

import deadzone  # noqa: E402

VDD = 1.8
STEP = 2e-12


# -----------------------------------------------------------------------------
# Synthetic run
# -----------------------------------------------------------------------------
def synthetic(zone_up=167.5, zone_dn=192.5, i_up=500e-6, i_dn=300e-6,
              q_up=40e-15, q_dn=-20e-15, wrong_up=0.0, wrong_dn=0.0):
    """Waves of an ideal detector: a pulse of width skew - zone on the leading
    side, a pump of the given currents and fixed charges, and optional pulses
    on the wrong side in the up or down sweep."""
    cycles = deadzone.schedule()
    stop = cycles[-1][0] + cycles[-1][1]
    time = np.arange(0, stop, STEP)
    waves = {name: np.zeros_like(time) for name in deadzone.VECTORS}
    waves["v(dzu_in)"] = np.zeros_like(time)
    waves["v(dzu_out)"] = np.full_like(time, VDD)

    def pulse(name, begin, width, level):
        waves[name][(time >= begin) & (time < begin + width)] = level

    n = len(deadzone.SWEEP_PS)
    for index, (start, _, skew, _) in enumerate(cycles):
        edge = start + 0.5e-9
        ref = edge + max(0.0, -skew) * 1e-12
        div = edge + max(0.0, skew) * 1e-12
        pulse("v(refd)", ref, 1e-9, VDD)
        pulse("v(div)", div, 1e-9, VDD)
        late = max(ref, div)
        if skew > 0:
            width = max(0.0, skew - zone_up) * 1e-12
            pulse("v(upz)", late, width, VDD)
            if width:
                pulse("i(vsense)", late, width, i_up)
                pulse("i(vsense)", late + 2e-9, 1e-9, q_up / 1e-9)
            if wrong_up and index < n:
                pulse("v(dnz)", late + 0.8e-9, wrong_up * 1e-12, VDD)
        elif skew < 0:
            width = max(0.0, -skew - zone_dn) * 1e-12
            pulse("v(dnz)", late, width, VDD)
            if width:
                pulse("i(vsense)", late, width, -i_dn)
                pulse("i(vsense)", late + 2e-9, 1e-9, q_dn / 1e-9)
            if wrong_dn and index < 2 * n:
                pulse("v(upz)", late + 0.8e-9, wrong_dn * 1e-12, VDD)
        if index == n - 1:
            pulse("v(dzu_in)", ref + 100e-12, 1e-9, VDD)
            waves["v(dzu_out)"][(time >= ref + 250e-12) & (time < ref + 1.1e-9)] = 0.0
    waves["time"] = time
    return waves, cycles


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def test_zone_edge_known_answer():
    skews = np.arange(100, 300, 20.0)
    widths = np.clip(skews - 150, 0, None)
    assert deadzone.zone_edge(skews, widths) == pytest.approx(170.0)


def test_zone_edge_interpolates_between_points():
    assert deadzone.zone_edge([100, 120, 140], [0, 5, 30]) == pytest.approx(132.0)


@pytest.mark.parametrize("skews, widths", [
    ([100, 120, 140], [0, 5, 10]),        # never leaves the zone
    ([100, 120, 140], [25, 40, 60]),      # already outside at the first point
    ([100, 140, 120], [0, 5, 30]),        # skews not ascending
    ([100, 120, 140], [0, np.nan, 30]),   # garbled width
    ([100, 120], [0, 5, 30]),             # lengths differ
])
def test_zone_edge_refuses(skews, widths):
    with pytest.raises(ValueError):
        deadzone.zone_edge(skews, widths)


def test_crossings_direction_and_place():
    time = np.linspace(0, 4e-9, 4001)
    wave = VDD / 2 * (1 + np.sin(2 * np.pi * (time - 0.3e-9) / 2e-9))
    rising = deadzone.crossings(time, wave, VDD / 2, True)
    falling = deadzone.crossings(time, wave, VDD / 2, False)
    assert rising == pytest.approx([0.3e-9, 2.3e-9], abs=1e-12)
    assert falling == pytest.approx([1.3e-9, 3.3e-9], abs=1e-12)


# -----------------------------------------------------------------------------
# Whole fit on a known detector
# -----------------------------------------------------------------------------
def test_fit_recovers_unequal_zones_and_currents():
    waves, cycles = synthetic()
    result = deadzone.zone_from(waves, cycles, VDD, 6e-9)
    assert result["up_edge_ps"] == pytest.approx(187.5, abs=2.0)
    assert result["down_edge_ps"] == pytest.approx(212.5, abs=2.0)
    assert result["up_current_ua"] == pytest.approx(500.0, rel=0.02)
    assert result["down_current_ua"] == pytest.approx(300.0, rel=0.02)
    assert result["up_fixed_fc"] == pytest.approx(40.0, abs=2.0)
    assert result["down_fixed_fc"] == pytest.approx(-20.0, abs=2.0)
    # the smallest counted pulses: 22.5 ps up at 190 ps, 27.5 ps down at 220 ps
    assert result["up_least_fc"] == pytest.approx(500e-6 * 22.5e-12 * 1e15 + 40.0, abs=1.0)
    assert result["down_least_fc"] == pytest.approx(-(300e-6 * 27.5e-12 * 1e15 + 20.0), abs=1.0)
    assert result["stage_ps"] == pytest.approx(1000.0)
    assert result["replica_ps"] == pytest.approx(150.0, abs=3.0)
    assert result["wrong_side_ps"] == 0


@pytest.mark.parametrize("up, down", [(12.0, 30.0), (30.0, 12.0)])
def test_wrong_side_takes_the_larger(up, down):
    waves, cycles = synthetic(wrong_up=up, wrong_dn=down)
    result = deadzone.zone_from(waves, cycles, VDD, 1e-9)
    assert result["wrong_side_ps"] == pytest.approx(30.0, abs=2 * STEP * 1e12)


def test_missing_edge_fails():
    waves, cycles = synthetic()
    start = cycles[3][0]
    waves["v(div)"][(waves["time"] >= start) & (waves["time"] < start + 3e-9)] = 0.0
    with pytest.raises(ValueError, match="DIV"):
        deadzone.zone_from(waves, cycles, VDD, 1e-9)


def test_skew_off_schedule_fails():
    waves, cycles = synthetic()
    moved = [(start, length, skew + (100.0 if k == 5 else 0.0), measured)
             for k, (start, length, skew, measured) in enumerate(cycles)]
    with pytest.raises(ValueError, match="scheduled"):
        deadzone.zone_from(waves, moved, VDD, 1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_least_charge_takes_the_smallest_whole_pulse(sign):
    # the 25 ps partial bump carries no charge and is no whole pulse
    widths = [0.0, 10.0, 25.0, 300.0, 40.0]
    charges = [sign * q for q in (0.0, 3.0, 0.0, 24.0, 40.0)]
    whole = [False, False, False, True, True]
    assert deadzone.least_charge(widths, charges, whole) == pytest.approx(sign * 24.0)
    assert deadzone.least_charge(widths[::-1], charges[::-1], whole[::-1]) == pytest.approx(sign * 24.0)


@pytest.mark.parametrize("widths, charges, whole", [
    ([0.0, 10.0], [0.0, 5.0], [False, True]),          # no pulse reaches the threshold
    ([30.0, 40.0], [20.0, 30.0], [False, False]),      # none is whole
    ([30.0, 40.0], [20.0, float("nan")], [True, True]),  # garbled charge
    ([30.0, 40.0], [20.0], [True, True]),              # lengths differ
])
def test_least_charge_refuses(widths, charges, whole):
    with pytest.raises(ValueError):
        deadzone.least_charge(widths, charges, whole)


def test_charge_line_known_answer_and_refusal():
    widths = np.array([100.0, 250.0, 400.0])
    current, fixed = deadzone.charge_line(widths, 0.5 * widths + 30.0)
    assert current == pytest.approx(500.0)
    assert fixed == pytest.approx(30.0)
    with pytest.raises(ValueError):
        deadzone.charge_line([100.0], [80.0])
    with pytest.raises(ValueError):
        deadzone.charge_line([100.0, 102.0], [80.0, 81.0])


# -----------------------------------------------------------------------------
# Log parsing
# -----------------------------------------------------------------------------
def test_parse_period():
    band, period = deadzone.parse_period("x\nzone band 10 period_s 1.0311e-09\n")
    assert band == 10
    assert period == pytest.approx(1.0311e-9)


@pytest.mark.parametrize("text", ["", "zone band 10 period_s\n",
                                  "zone band 10 period_s 3e-12\n",
                                  "zone band 19 period_s 1e-09\n",
                                  "zone band x period_s 1e-09\n"])
def test_parse_period_refuses(text):
    with pytest.raises(ValueError):
        deadzone.parse_period(text)


def test_parse_leakage():
    text = ("leak_p50_dzpump_na = 0.5\nleak_p50_vcmon_vctrl_na = -0.25\n"
            "leak_p50_vcmon_vc1_na = 1.5e+00\nleak_p30_dzpump_na = 9\n")
    assert deadzone.parse_leakage(text, 50) == {
        "dzpump": 0.5, "vcmon_vctrl": -0.25, "vcmon_vc1": 1.5}
    with pytest.raises(ValueError):
        deadzone.parse_leakage(text, 30)
    with pytest.raises(ValueError):
        deadzone.parse_leakage(text.replace("0.5", "nan"), 50)


def test_deck_refuses_bad_band_and_level():
    cycles = deadzone.schedule()
    with pytest.raises(ValueError):
        deadzone.deck_text(16, 0.5, VDD, cycles)
    with pytest.raises(ValueError):
        deadzone.deck_text(8, 1.5, VDD, cycles)

