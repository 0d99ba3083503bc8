#!/usr/bin/env python3
# =============================================================================
# model.py    Block fits, loop model and transistor loop at a corner
# =============================================================================
"""Command benches `model`, with --gain `gain`, with --loop `loop`, and with
--loop --whole `loopwhole`.

The model bench measures the blocks at the corner, builds the loop model's
parameters from them, runs the cold start with the logic, and prints the
loop's bandwidth and margin at every state it can reach with the trim held,
its jitter estimate and the SNR penalty. The gain bench stops before the
jitter estimate, for the bandwidth and margin alone. The loop bench does the same and
then makes the specification's two runs (benches/loop.py): the settling
run with a behavioural oscillator and divider, compared with the model
started from the same state, and ten cycles of the whole transistor loop
started in lock. The loopwhole bench runs the whole transistor loop for 40
cycles instead, a make target since it takes over 30 minutes a corner.
"""

import argparse
import cmath
import json
import math
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import loop as loop_bench  # noqa: E402
from fits import deadzone as deadzone_fit  # noqa: E402
from fits import detector as detector_fit  # noqa: E402
from fits import divider as divider_fit  # noqa: E402
from fits import filter as filter_fit  # noqa: E402
from fits import monitor as monitor_fit  # noqa: E402
from fits import noise as noise_fit  # noqa: E402
from fits import presets as presets_fit  # noqa: E402
from fits import ring as ring_fit  # noqa: E402
from logic.run import cold_start  # noqa: E402
from sspll import jitter, phasenoise  # noqa: E402
from sspll.measure import zone_margin_ps  # noqa: E402
from sspll.model import BANDS, Tuning, loop_gain, nominal_params, save_params  # noqa: E402

F_REF = 50e6
DIVIDERS = (18, 20, 22)
WINDOW = (0.3, 0.7)
NOMINAL_UNITS = 26


# =============================================================================
# Fits
# =============================================================================

def ring_table(work: Path, vdd: float) -> dict:
    """f(band, VCTRL) for the model: every band at mid-window, and the bands
    around 0.9, 1.0 and 1.1 GHz also at both window ends. A band measured at
    mid-window alone takes the mean relative tuning of the measured ones."""
    middle = ring_fit.tuning(work, vdd, [(band, 0.5 * vdd) for band in range(BANDS)])
    near = set()
    for n_div in DIVIDERS:
        nearest = int(np.argmin(np.abs(middle - n_div * F_REF)))
        near.update(band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < BANDS)
    near = sorted(near)
    points = [(band, share * vdd) for share in WINDOW for band in near]
    ends = ring_fit.tuning(work, vdd, points).reshape(len(WINDOW), len(near))

    table = np.empty((BANDS, 3))
    table[:, 1] = middle
    relative = ends / middle[near]
    table[:, 0] = middle * relative[0].mean()
    table[:, 2] = middle * relative[1].mean()
    table[near, 0], table[near, 2] = ends[0], ends[1]
    return {"vctrl_v": [WINDOW[0] * vdd, 0.5 * vdd, WINDOW[1] * vdd],
            "freq_hz": table.tolist(), "measured_bands": near}


def lock_state(table: dict, n_div: int) -> tuple:
    """Band nearest N*f_ref at mid-window, and the VCTRL that locks it there."""
    tuning = Tuning(table)
    target = n_div * F_REF
    middle = np.array([tuning.freq(band, table["vctrl_v"][1]) for band in range(BANDS)])
    band = int(np.argmin(np.abs(middle - target)))
    vctrl = tuning.vctrl_for(band, target)
    if vctrl is None:
        raise RuntimeError(f"band {band} cannot reach {target / 1e9:.3f} GHz in the window")
    return band, vctrl


def fit(work: Path, vdd: float) -> dict:
    """The model's parameters from the block benches at this corner."""
    params = nominal_params(vdd)
    params["name"] = os.environ.get("SIGNOFF_CORNER", "corner")
    params["ring"] = ring_table(work, vdd)
    print(f"CPU after the ring: {cpu_seconds():.1f} s")
    band, vctrl = lock_state(params["ring"], 20)
    period = 1 / (20 * F_REF)

    # the filter as the loop sees it, and the filter alone as a check
    top = filter_fit.measure_top(work, vdd, band, vctrl, NOMINAL_UNITS)
    alone = filter_fit.measure(work)
    params["filter"] = {key: top[key] for key in ("r_ohm", "c1_f", "c2_f", "misfit")}
    params["filter_alone"] = alone
    params["filter_impedance"] = {key: top[key] for key in ("f_hz", "z_re", "z_im")}
    for name, values in (("whole top at VCTRL", top), ("filter alone", alone)):
        print(f"filter, {name}: R {values['r_ohm'] / 1e3:.3f} kOhm, "
              f"C1 {values['c1_f'] * 1e12:.3f} pF, C2 {values['c2_f'] * 1e12:.4f} pF")
    print(f"filter fit leaves {top['misfit'] * 100:.2f}% of the whole top's impedance "
          f"from 100 kHz to 50 MHz")
    print(f"CPU after the filter: {cpu_seconds():.1f} s")

    curve = detector_fit.charge_curve(work, vdd, period, NOMINAL_UNITS, band=band, vctrl=vctrl)
    # the sweep steps the offset a sixteenth of a period a cycle, so each
    # cycle's charge still holds the pump's memory of the one before
    memory = curve["memory_share"]
    sweep = len(curve["offsets"])
    offsets = np.asarray(curve["cycle_offsets"][:sweep])
    settled = detector_fit.settled_charges(curve["cycle_charges"][:sweep], memory)
    order = np.argsort(offsets)
    params["detector"].update(
        offset_s=offsets[order].tolist(), charge_c=settled[order].tolist(),
        trim_units=NOMINAL_UNITS, period_s=curve["period_s"],
        pulse_s=float(curve["pulse_s"]), memory=memory,
        sample_delay_s=curve["sample_delay_s"], pulse_delay_s=curve["pulse_delay_s"],
        first_share=curve["first_share"])
    lock_offset, slope = detector_fit.lock_point(offsets[order], settled[order], period)
    print(f"detector: sampling {curve['sample_delay_s'] * 1e12:.1f} ps after REF, pump pulse "
          f"{curve['pulse_delay_s'] * 1e12:.1f} ps after the sampling instant and "
          f"{curve['pulse_s'] * 1e12:.1f} ps long, REFD {curve['refd_delay_s'] * 1e12:.1f} ps "
          f"after REF")
    print(f"detector: memory share {memory:.3f}, first pulse from idle "
          f"{curve['first_share']:.3f} of the settled charge")

    print(f"CPU after the detector: {cpu_seconds():.1f} s")
    zone = deadzone_fit.measure(work, band, vctrl / vdd, vdd)
    zone_period = 1 / (zone.ring_ghz * 1e9)
    threshold = deadzone_fit.THRESHOLD_PS * 1e-12
    helper = params["helper"]
    helper.update(zone_up_s=zone.up_edge_ps * 1e-12 - threshold,
                  zone_down_s=zone.down_edge_ps * 1e-12 - threshold,
                  min_pulse_s=threshold,
                  current_a=(zone.up_current_ua + zone.down_current_ua) / 2 * 1e-6,
                  fixed_up_c=zone.up_fixed_fc * 1e-15, fixed_down_c=zone.down_fixed_fc * 1e-15,
                  least_up_c=zone.up_least_fc * 1e-15, least_down_c=zone.down_least_fc * 1e-15,
                  period_s=zone_period)
    helper["refd_delay_s"] = curve["refd_delay_s"]
    helper["div_delay_s"] = divider_fit.measure(work, vdd, period)
    skew = curve["sample_delay_s"] + lock_offset + helper["div_delay_s"] - curve["refd_delay_s"]
    print(f"divider: DIV {helper['div_delay_s'] * 1e12:.1f} ps after the ring's crossing, "
          f"{skew * 1e12:+.1f} ps from REFD in lock")
    margin = zone_margin_ps(zone.up_edge_ps, zone.down_edge_ps, skew * 1e12)
    print(f"dead zone at band {zone.band}: UPZ from {zone.up_edge_ps:.1f} ps of REFD's lead, "
          f"DNZ from {zone.down_edge_ps:.1f} ps of DIV's, T_vco/6 {zone.stage_ps:.1f} ps; "
          f"the fits' lock point lies {margin:.1f} ps inside the nearer edge")
    print(f"helper pump: {zone.up_current_ua:.1f} uA up with {zone.up_fixed_fc:+.1f} fC a pulse, "
          f"{zone.down_current_ua:.1f} uA down with {zone.down_fixed_fc:+.1f} fC a pulse; "
          f"least charge a pulse {zone.up_least_fc:+.1f} and {zone.down_least_fc:+.1f} fC")
    print(f"zone_up_ps = {zone.up_edge_ps:.2f}")
    print(f"zone_down_ps = {zone.down_edge_ps:.2f}")
    print(f"lock_skew_ps = {skew * 1e12:.2f}")
    print(f"zone_margin_ps = {margin:.2f}")
    params["monitor"] = monitor_fit.measure(work, vdd)
    print(f"window comparators on VC1: {params['monitor']['lo_v']:.4f} and "
          f"{params['monitor']['hi_v']:.4f} V, decided "
          f"{params['monitor']['delay_s'] * 1e9:.2f} ns after the clock edge")
    params["preset"] = presets_fit.measure(work, vdd)
    print(f"presets: {params['preset']['lo_v']:.4f}, {params['preset']['mid_v']:.4f} and "
          f"{params['preset']['hi_v']:.4f} V, time constant "
          f"{params['preset']['tau_s'] * 1e9:.2f} ns")
    params["leak_a"] = zone.leak_net_na * 1e-9
    params["lock"] = {"band": band, "vctrl_v": vctrl, "lock_offset_s": lock_offset,
                      "slope_c_per_s": slope, "memory_shares": curve["memory_shares"],
                      "zone_period_s": zone_period,
                      "zone_up_edge_s": zone.up_edge_ps * 1e-12,
                      "zone_down_edge_s": zone.down_edge_ps * 1e-12,
                      "skew_s": skew}
    return params


# =============================================================================
# States with the trim held
# =============================================================================

def states(params: dict, starts: dict) -> list:
    """Both window ends in the band and at the trim each cold start chose."""
    vdd = params["vdd"]
    found = []
    for n_div, start in starts.items():
        for share in WINDOW:
            gain = loop_gain(params, start["band"], share * vdd, n_div, start["trim_units"])
            found.append({"n_div": n_div, "band": start["band"], "share": share,
                          "units": start["trim_units"], "gain": gain,
                          "bandwidth_hz": gain.bandwidth_hz(),
                          "phase_margin_deg": gain.phase_margin_deg(),
                          "crossover_hz": gain.crossover_hz()})
    return found


def print_impedance(params: dict, f_hz: float):
    """The whole top's impedance at VCTRL at f_hz against the filter alone's."""
    measured = filter_fit.at(params["filter_impedance"], f_hz)
    alone = complex(filter_fit.network(f_hz, **params["filter_alone"]))
    print(f"  impedance at VCTRL at {f_hz / 1e6:.3f} MHz: whole top "
          f"{abs(measured) / 1e3:.2f} kOhm at {math.degrees(cmath.phase(measured)):.1f} deg, "
          f"filter alone {abs(alone) / 1e3:.2f} kOhm at {math.degrees(cmath.phase(alone)):.1f} deg, "
          f"{(abs(measured) / abs(alone) - 1) * 100:+.1f}%")


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# =============================================================================
# Main
# =============================================================================

def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", action="store_true",
                        help="stop after the bandwidth and margin, with no jitter estimate")
    parser.add_argument("--loop", action="store_true",
                        help="go on to the specification's two loop runs and the comparison")
    parser.add_argument("--whole", action="store_true",
                        help="with --loop, the whole transistor run instead of the two runs")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    params = fit(work, vdd)
    save_params(params, work / "params.json")
    print(f"CPU after the block fits: {cpu_seconds():.1f} s")

    starts = {}
    for n_div in DIVIDERS:
        result = cold_start(params, n_div, work / f"cold_n{n_div}")
        if result["lock_us"] is None or result["cal_fail"]:
            raise RuntimeError(f"cold start at N = {n_div} did not lock: {result}")
        starts[n_div] = result
        print(f"cold start N = {n_div}: band {result['band']}, "
              f"{result['trim_units']} units, lock at {result['lock_us']:.2f} us")
        print(f"cold_lock_us = {result['lock_us']:.3f}")

    print(f"CPU after the cold starts: {cpu_seconds():.1f} s")
    found = states(params, starts)
    for state in found:
        print(f"state N = {state['n_div']}, band {state['band']}, "
              f"{state['units']} units, VCTRL {state['share']:.1f} VDD: "
              f"bandwidth {state['bandwidth_hz'] / 1e6:.3f} MHz, "
              f"margin {state['phase_margin_deg']:.1f} deg, "
              f"crossover {state['crossover_hz'] / 1e6:.3f} MHz")
        held = replace(state["gain"], sampled=False)
        print(f"  with a hold's lag in place of the sampling: bandwidth "
              f"{held.bandwidth_hz() / 1e6:.3f} MHz, margin {held.phase_margin_deg():.1f} deg")
        print_impedance(params, state["crossover_hz"])
        print(f"bandwidth_mhz = {state['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_deg = {state['phase_margin_deg']:.3f}")
        print(f"crossover_mhz = {state['crossover_hz'] / 1e6:.4f}")

    if args.gain:
        print(f"gain_cpu_s = {cpu_seconds():.1f}")
        return 0
    if args.loop:
        # the loop bench needs the fits, the cold start's band and trim and the
        # states; the jitter estimate is the model bench's alone
        transistor_loop(work, params, starts[20], args.whole)
        return 0
    lowest = min(found, key=lambda state: state["bandwidth_hz"])
    measured = noise_fit.measure(work / "noise", vdd, lowest["band"], lowest["share"] * vdd,
                                 lowest["n_div"], lowest["units"])
    estimate = phasenoise.estimate(measured, lowest["gain"], lowest["n_div"], F_REF)
    np.save(work / "noise" / "noise_measured.npy", measured, allow_pickle=True)
    state = {key: lowest[key] for key in ("n_div", "band", "share", "units")}
    (work / "noise" / "state.json").write_text(json.dumps(state, indent=1) + "\n")
    print(f"jitter estimate at N = {lowest['n_div']}, band {lowest['band']}, "
          f"VCTRL {lowest['share']:.1f} VDD, reference {estimate['reference_profile']}")
    for name, value in estimate["by_source"].items():
        print(f"jitter by source {name}: {value:.3f} ps")
    print(f"jitter_ps = {estimate['jitter_ps']:.4f}")
    penalty = jitter.snr_penalty_db(estimate["jitter_ps"] * 1e-12, 100e6, 6)
    print(f"snr_penalty_db = {penalty:.4f}")
    print(f"model_cpu_s = {cpu_seconds():.1f}")
    return 0


def transistor_loop(work: Path, params: dict, start: dict, whole: bool):
    """The loop at N = 20 from the cold start's band and trim, with VCTRL
    preset to lock that band at 1 GHz: the specification's two runs, or with
    `whole` the whole transistor run."""
    vdd = params["vdd"]
    band = start["band"]
    vctrl = Tuning(params["ring"]).vctrl_for(band, 20 * F_REF)
    if vctrl is None:
        raise RuntimeError(f"band {band} cannot reach 1 GHz in the window")
    folder = work / "loop"
    folder.mkdir(exist_ok=True)
    runner = loop_bench.whole_run if whole else loop_bench.run
    result = runner(folder, params, vdd, band, vctrl, start["trim_units"],
                    params["lock"]["lock_offset_s"])
    setup = result["setup"]
    for run in setup["setups"]:
        print(f"set-up run at VCTRL {run['vctrl_v']:.4f} V, off units' plates preset at "
              f"{run['plate_v']:.3f} V: ring {run['ppm']:+.0f} ppm from N f_ref, plates at "
              f"{run['level_v']:.3f} V drifting {run['drift_v_per_s'] * 1e-6:+.3f} V/us")
    if setup["drift_stop_v"] is not None:
        print(f"plates' drift read linearly would stop at {setup['drift_stop_v']:.3f} V")
    print(f"plates' level taken: {setup['plate_v']:.3f} V; preset VCTRL "
          f"{setup['preset']:.4f} V")
    if whole:
        print(f"whole transistor loop from band {band}, {start['trim_units']} units, "
              f"VCTRL {result['preset']:.4f} V (the model's {vctrl:.4f} V)")
        print_settling(result, "whole transistor run")
        print_transistors(result, "whole transistor run")
    else:
        shape, delays = result["shape"], result["delays"]
        print(f"ring node in the set-up run: period {shape['period_s'] * 1e12:.1f} ps, "
              f"rising span {shape['span_s'] * 1e12:.1f} ps, "
              f"swing {shape['volts'][0]:.3f} to {shape['volts'][-1]:.3f} V")
        print("replica delays (transistors): "
              + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in delays.items()))
        settling = result["settling"]
        print(f"settling run (behavioural oscillator and divider, every other block "
              f"transistors) from band {band}, {start['trim_units']} units, VCTRL "
              f"{vctrl:.4f} V, divider count {settling['divider_count']}, DIV "
              f"{settling['div_lag_s'] * 1e12:.1f} ps after the ring's crossing")
        print_settling(settling, "settling run")
        inlock = result["inlock"]
        print(f"settling run holds the ring's edge {settling['lock_point_s'] * 1e12:.1f} ps "
              f"from the sampling instant (the detector curve's lock point "
              f"{params['lock']['lock_offset_s'] * 1e12:.1f} ps)")
        print(f"ten cycles on transistors from lock, VCTRL {result['preset']:.4f} V, "
              f"edge {loop_bench.INLOCK_ERROR * 1e12:+.0f} ps from the settling run's lock point")
        for cycle, (offset, step) in enumerate(zip(inlock["offsets_ps"], inlock["steps_v"])):
            print(f"transistor run cycle {cycle:2d}: edge {offset:8.2f} ps from the sampling "
                  f"instant, VCTRL then steps {step * 1e3:+.3f} mV")
        print(f"transistor run: the VCTRL step grows by "
              f"{inlock['correction_v_per_ps'] * 1e6:+.2f} uV a ps of later edge, "
              + ("so a late edge speeds the ring" if inlock["correction_right"]
                 else "the wrong sign for the ring's K_vco"))
        print(f"transistor run: {inlock['lock_freq_ppm']:.1f} ppm over its last "
              f"{loop_bench.LAST} cycles, wander {inlock['lock_wander_ps']:.2f} ps")
        print_transistors(inlock, "transistor run")
        if not inlock["correction_right"]:
            raise RuntimeError("the transistor run's correction has the wrong sign")
    print(f"loop_cpu_s = {cpu_seconds():.1f}")


def print_settling(result: dict, run: str):
    """Lock figures and the comparison with the model, from `run`."""
    pairs = zip(result["offsets_ps"], result["model_offsets_ps"])
    for cycle, (measured, model) in enumerate(pairs):
        print(f"cycle {cycle:2d}: {run} {measured:8.2f} ps, model {model:8.2f} ps "
              f"from the sampling instant")
    if "step_offsets_ps" in result:
        print(f"reference step: the edge moves {result['step_size_ps']:+.2f} ps at the step's "
              f"sampling instant")
        pairs = zip(result["step_offsets_ps"], result["model_step_offsets_ps"])
        for cycle, (measured, model) in enumerate(pairs):
            print(f"step cycle {cycle:2d}: {run} {measured:8.2f} ps, model {model:8.2f} ps")
    print(f"vctrl_start_v = {result['vctrl_start_v']:.4f}")
    print(f"vctrl_first_edge_v = {result['vctrl_first_edge_v']:.4f}")
    print(f"sampling_error_ps = {result['sampling_error_ps']:.2f}")
    print(f"from the {run}:")
    print(f"start_error_ps = {result['start_error_ps']:.3f}")
    print(f"lock_freq_ppm = {result['lock_freq_ppm']:.3f}")
    print(f"lock_wander_ps = {result['lock_wander_ps']:.3f}")
    print(f"fll_pulses = {result['fll_pulses']}")
    for label, value in zip(("pull-in", "reference step"), result["step_error_pct"]):
        print(f"model against the {run} over the {label}: largest difference of the "
              f"edge's increments, {value:.2f}% of the run's largest increment")
        print(f"step_error_pct = {value:.2f}")


def print_transistors(result: dict, run: str):
    """Count, helper silence, power and skew, from a run with every block as
    transistors."""
    counts = " ".join(str(count) for count in result["division_counts"])
    print(f"division counts over the last DIV periods of the {run}: {counts}")
    if any(count != loop_bench.N_DIV for count in result["division_counts"]):
        raise RuntimeError(f"the {run} counts {counts}, not {loop_bench.N_DIV} in every "
                           f"period")
    print(f"from the {run}:")
    print(f"division_ratio_min = {min(result['division_counts'])}")
    print(f"division_ratio_max = {max(result['division_counts'])}")
    print(f"fll_pulses = {result['fll_pulses']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"refd_div_skew_ps = {result['refd_div_skew_ps']:.2f}")
    if "zone_margin_ps" in result:
        skews = " ".join(f"{skew:+.1f}" for skew in result["refd_div_skews_ps"])
        print(f"REFD to DIV skew in each of the last cycles of the {run}, ps: {skews}")
        print(f"the {run}'s skews lie {result['zone_margin_ps']:.1f} ps inside the dead "
              f"zone's nearer edge at worst")
        print(f"zone_margin_ps = {result['zone_margin_ps']:.2f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, NotImplementedError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
