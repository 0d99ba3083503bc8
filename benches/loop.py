# =============================================================================
# loop.py    Whole transistor loop from a preset state
# =============================================================================
"""The whole transistor loop at N = 20, started from the preset band, trim
and VCTRL with the ring's edge START_ERROR past the lock point at the first
sampling instant. The divider is held in reset until the first REFD, which
releases it, and the helper is armed one cycle later, as the logic does at
its FLL step. The model is started from the same state, and the two phase
errors are compared cycle by cycle."""

from pathlib import Path

import numpy as np

from sspll import ngspice
from sspll.measure import (average_power_mw, crossings, division_ratio, edge_skew_ps,
                           first_sampling_error_ps, lock_figures, pulse_count,
                           ring_frequency_hz, step_error_pct)
from sspll.model import Controls, Loop, Tuning
from sspll.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
START_ERROR = 130e-12       # ring edge late against the lock point
PRE_REF_EDGE = 25e-9        # first reference edge of the set-up run
PRE_STOP = 32e-9
PRE_SETTLE = 8e-9           # ring frequency read after this in the set-up run
PRESET_PPM = 100.0          # set-up ring within this of N f_ref
PRESETS = 3
LAST = 10
SETTLE_PP = 5e-12           # model's wander over 10 cycles taken as settled
MAX_CYCLES = 40
IC_TOLERANCE = 5e-3
PLATE_LEVEL = 0.52          # mean of an off unit's plate after microseconds, ss 125 C
PLATE_SHARE = 0.9           # share of the ring node's swing on the plate
RELEASE_LEAD = 2e-9         # divider reset released before the first REF edge
ARM_LEAD = 1e-9             # helper armed before the second REF edge
VECTORS = ("v(ref) v(xpll.ring) v(xpll.vref) v(xpll.smp) v(xpll.refd) "
           "v(xpll.div) v(xpll.vctrl) v(upz) v(dnz) i(vdd)")
PORTS = ("BIAS_EN PRE_EN PRE_MID PRE_LO PRE_HI CNT_EN "
         + " ".join(f"T{k}" for k in range(15))
         + " SLOW SSPD_EN FLL_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P0 P1 P2 P3 DIV_RSTB").split()


# =============================================================================
# Deck
# =============================================================================

def loop_deck(title: str, vdd: float, band: int, vctrl: float, units: int,
              ref_edge: float, pumps: bool, stop: float, data: Path) -> str:
    """The top with its logic inputs as static levels through 1 kOhm, REF
    through 50 Ohm with 50 ps edges, and the ADC's 100 fF clock load."""
    levels = {"BIAS_EN": True, "PRE_EN": False, "PRE_MID": False, "PRE_LO": False,
              "PRE_HI": False, "CNT_EN": False, "SLOW": False, "SSPD_EN": pumps}
    levels.update({f"T{k}": k < band for k in range(15)})
    levels.update({f"TRIM{k}": bool(units >> k & 1) for k in range(6)})
    levels.update({f"P{k}": bool((N_DIV - 16) >> k & 1) for k in range(4)})

    def rising(at):
        return f"pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {vdd})"

    sources = {name: f"{vdd if on else 0.0:.3f}" for name, on in levels.items()}
    sources["DIV_RSTB"] = rising(ref_edge - RELEASE_LEAD) if pumps else "0"
    sources["FLL_EN"] = rising(ref_edge + T_REF - ARM_LEAD) if pumps else "0"

    lines = [ngspice.deck_head(title, ROOT / "spice" / "sspll.spice"),
             ".option num_threads=1",
             ".options method=trap klu",
             f"VDD vdd 0 {vdd}",
             f"VREF refsrc 0 pulse(0 {vdd} {ref_edge:.6e} 50p 50p 9.95n 20n)",
             "RREF refsrc ref 50",
             "CL clk_out 0 100f"]
    for name in PORTS:
        lines.append(f"V{name} l_{name.lower()} 0 {sources[name]}")
        lines.append(f"R{name} l_{name.lower()} {name.lower()} 1k")
    lines.append("XPLL vdd 0 ref clk_out " + " ".join(n.lower() for n in PORTS)
                 + " div8 upz dnz vhi vlo sspll")
    lines.append(f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vc1)={vctrl:.5f} "
                 f"v(xpll.xring.n1)=0 v(xpll.xring.n2)={vdd} v(xpll.ring)=0")
    # off units' plates at their level in the band, offset by their node's start
    for bank, start in (("xb1", 0.0), ("xb2", vdd), ("xb3", 0.0)):
        level = PLATE_LEVEL + PLATE_SHARE * (start - vdd / 2)
        lines.append(".ic " + " ".join(f"v(xpll.xring.{bank}.n{k})={level:.3f}"
                                       for k in range(band, 15)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:.6e}", f"wrdata {data} {VECTORS}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Phase set-up
# =============================================================================

def phase_setup(data: dict, vdd: float, target: float) -> float:
    """Shift of the reference that puts a ring edge `target` after the first
    sampling instant, the sampling instant being SMP's falling edge."""
    t = data["time"]
    vref = float(np.median(data["v(xpll.vref)"]))
    ring = crossings(t, data["v(xpll.ring)"], vref, "rise")
    ref = crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > PRE_REF_EDGE - 1e-9]
    if ref.size == 0:
        raise RuntimeError("no reference edge in the set-up run")
    sample = crossings(t, data["v(xpll.smp)"], vdd / 2, "fall")
    sample = sample[sample > ref[0]]
    if sample.size == 0:
        raise RuntimeError("no sampling instant in the set-up run")
    earlier = ring[ring < sample[0] - 1e-9]
    if earlier.size == 0:
        raise RuntimeError("no ring edge before the sampling instant")
    # aim at a ring edge far enough back that the shifted REF stays positive
    return float(earlier[-1] - target - sample[0])


# =============================================================================
# Model prediction and comparison
# =============================================================================

def model_run(params: dict, band: int, vctrl: float, units: int, error: float,
              cycles: int) -> list:
    """Phase errors of the model from the bench's start, one a cycle."""
    loop = Loop(params, n_div=N_DIV, band=band, vctrl=vctrl, phase_error_s=error,
                divider_running=False)
    errors = []
    for cycle in range(cycles):
        ctl = Controls(band=band, trim=units, div_p=N_DIV - 16, sspd_en=True,
                       fll_en=cycle > 0, div_rstb=True)
        errors.append(loop.step(ctl).phase_error_s)
    return errors


def settled_after(errors, tolerance=SETTLE_PP, last=LAST) -> int:
    """First cycle from which `last` cycles wander by less than tolerance."""
    errors = np.asarray(errors, dtype=float)
    for start in range(errors.size - last + 1):
        window = errors[start:start + last]
        if window.max() - window.min() < tolerance:
            return start
    raise RuntimeError(f"the model does not settle within {errors.size} cycles")


# =============================================================================
# Figures
# =============================================================================

def figures(data: dict, vdd: float, vctrl: float) -> dict:
    t = data["time"]
    start = float(data["v(xpll.vctrl)"][0])
    if abs(start - vctrl) > IC_TOLERANCE:
        raise RuntimeError(f"VCTRL started at {start:.4f} V, not the preset {vctrl:.4f} V: "
                           f".ic did not hold")
    vref = float(np.median(data["v(xpll.vref)"]))
    lock = lock_figures(t, data["v(ref)"], data["v(xpll.ring)"], ref_level=vdd / 2,
                        ring_level=vref, n_div=N_DIV, f_ref=F_REF, last=LAST)
    ref_edges = crossings(t, data["v(ref)"], vdd / 2, "rise")
    window = (ref_edges[-1 - LAST], ref_edges[-1])
    pulses = sum(pulse_count(t, data[name], vdd / 2, *window) for name in ("v(upz)", "v(dnz)"))
    counts = division_ratio(t, data["v(xpll.ring)"], data["v(xpll.div)"], ring_level=vref,
                            div_level=vdd / 2, last=LAST - 1)
    sampling = first_sampling_error_ps(t, data["v(xpll.ring)"], data["v(xpll.smp)"],
                                       ring_level=vref, smp_level=vdd / 2,
                                       t_after=ref_edges[0])
    # the lock point sits near half a period from REF, so unwrap the whole record
    offsets = np.unwrap(lock["offsets_ps"], period=1e12 / (N_DIV * F_REF))
    return {**lock,
            "errors_ps": offsets - offsets[-LAST:].mean(),
            "fll_pulses": pulses,
            "division_counts": counts,
            "sampling_error_ps": sampling,
            "vctrl_start_v": start,
            "vctrl_first_edge_v": float(np.interp(ref_edges[0], t, data["v(xpll.vctrl)"])),
            "power_mw": average_power_mw(t, -data["i(vdd)"], vdd, *window),
            "refd_div_skew_ps": edge_skew_ps(t, data["v(xpll.refd)"], data["v(xpll.div)"],
                                             vdd / 2, last=LAST)}


# =============================================================================
# Run
# =============================================================================

def run(work: Path, params: dict, vdd: float, band: int, vctrl: float, units: int,
        lock_offset: float) -> dict:
    """Set-up run, model prediction, transistor loop and comparison."""
    # The whole loop's ring runs a few tenths of a percent away from the
    # ring bench's fit, so the preset VCTRL is corrected on the set-up run
    # itself until the free-running ring is within PRESET_PPM of N f_ref.
    target = N_DIV * F_REF
    kvco = Tuning(params["ring"]).kvco(band, vctrl)
    preset = vctrl
    setups = []
    for attempt in range(PRESETS):
        setup_data = work / f"setup{attempt}.txt"
        deck = work / f"setup{attempt}.sp"
        deck.write_text(loop_deck("loop set-up, pumps off", vdd, band, preset, units,
                                  PRE_REF_EDGE, False, PRE_STOP, setup_data))
        ngspice.run(deck)
        data = read_wrdata(setup_data)
        freq = ring_frequency_hz(data["time"], data["v(xpll.ring)"],
                                 ring_level=float(np.median(data["v(xpll.vref)"])),
                                 t_start=PRE_SETTLE)
        setups.append((preset, (freq / target - 1) * 1e6))
        if abs(setups[-1][1]) <= PRESET_PPM:
            break
        preset -= (freq - target) / kvco
    else:
        raise RuntimeError(f"the set-up ring stayed {setups[-1][1]:.0f} ppm from N f_ref "
                           f"after {PRESETS} presets")
    shift = phase_setup(data, vdd, lock_offset + START_ERROR)
    first_edge = PRE_REF_EDGE + shift
    if first_edge < RELEASE_LEAD + 1e-9:
        raise RuntimeError(f"the first reference edge at {first_edge:.3e} s leaves no time "
                           f"for the divider's release")

    predicted = model_run(params, band, vctrl, units, lock_offset + START_ERROR, MAX_CYCLES)
    cycles = settled_after(predicted) + LAST + 1
    stop = first_edge + cycles * T_REF + 1e-9

    loop_data = work / "loop.txt"
    deck = work / "loop.sp"
    deck.write_text(loop_deck("closed loop", vdd, band, preset, units, first_edge, True,
                              stop, loop_data))
    ngspice.run(deck)
    result = figures(read_wrdata(loop_data), vdd, preset)

    # the model from the transistors' own first error past their lock point
    start = result["errors_ps"][0] * 1e-12
    model = model_run(params, band, vctrl, units, lock_offset + start, cycles + 1)
    model_ps = (np.asarray(model) - np.mean(model[-LAST:])) * 1e12
    result.update(first_edge_s=first_edge, cycles=cycles, model_errors_ps=model_ps,
                  presets=setups,
                  step_error_pct=step_error_pct(model_ps, result["errors_ps"], last=LAST))
    return result
