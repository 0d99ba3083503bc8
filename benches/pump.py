#!/usr/bin/env python3
# =============================================================================
# pump.py    Detector pump gain, saturated charge, tail margin and leakage
# =============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fits.detector import (NOMINAL_TRIM, T_REF, band_levels,  # noqa: E402
                           trim_levels)
from sspll import ngspice  # noqa: E402
from sspll.measure import crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

FIRST_EDGE = 2e-9
SMALL = 0.02
LARGE = 0.6
# Input offsets from VREF, one per reference cycle. Each offset is held for
# two cycles and the second is measured, because the pump's mirror nodes take
# longer than one pulse to settle after the held value moves. The first cycle
# after each step gives the memory share, for steps both ways.
STEPS = {NOMINAL_TRIM: [0.0, -SMALL, -SMALL, SMALL, SMALL, -SMALL, -SMALL,
                        -LARGE, -LARGE, LARGE, LARGE, -LARGE, -LARGE],
         63: [0.0, -LARGE, -LARGE, LARGE, LARGE]}
TRIMS = [NOMINAL_TRIM, 63]
MAX_STEP = 20e-12
TAIL_DEVICE = "@m.xpump.xpt.msky130_fd_pr__pfet_01v8[vdsat]"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def step_source(steps: list) -> str:
    """RING sits at VREF plus one offset a reference cycle."""
    terms = []
    for cycle, (before, after) in enumerate(zip(steps, steps[1:]), start=1):
        at = FIRST_EDGE + cycle * T_REF - 5e-9
        terms.append(f"{after - before:+.4f}*(time > {at:.4g} ? 1 : 0)")
    return "V = v(VREF) " + " ".join(terms)


def pulse_deck(vdd: float, band: int, trim: int) -> str:
    steps = STEPS[trim]
    stop = FIRST_EDGE + len(steps) * T_REF
    gates = band_levels(band)
    bank = " ".join(f"G{unit}" for unit in range(15))
    # Source stepping finds the operating point; dynamic gmin stepping
    # overflows the ring's replica input resistor (XRT) at ss and -40 C.
    lines = [
        ".options method=trap klu gminsteps=0",
        f".param vdd={vdd}",
        "Vdd    VDD    0 {vdd}",
        f"Vrsrc  REFSRC 0 PULSE(0 {vdd} {FIRST_EDGE - 0.4e-9:.4g} 100p 100p "
        f"{T_REF / 2 - 100e-12:.4g} {T_REF:.4g})",
        "Rref   REFSRC REF 50",
        "Vhigh  HIGHS  0 {vdd}",
        "Rhigh  HIGHS  HIGH 1k",
        "Rlow   LOW    0 1k",
    ]
    for bit, level in enumerate(trim_levels(trim)):
        lines.append(f"Rtrim{bit} TRIM{bit} {'HIGH' if level else 'LOW'} 1")
    for unit, level in enumerate(gates):
        lines.append(f"Rg{unit} G{unit} {'HIGH' if level else 'LOW'} 1")
    lines += [
        "Xbias    VDD 0 HIGH IB_SSPD VDD VDD bias",
        "Xrefbuf  VDD 0 REF REFS VREF refbuf",
        "Xpulser  VDD 0 REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD pulser",
        f"Bring    RSRC 0 {step_source(steps)}",
        "Rring    RSRC RING 2.7k",
        "Xsampler VDD 0 RING SMP SMPB VREF TAIL DP DN IB_SSPD sampler",
        "Xpump    VDD 0 IB_SSPD TAIL DP DN PMP PMPB HIGH "
        + " ".join(f"TRIM{bit}" for bit in range(6)) + " VOUT pump",
        "Vam      VOUT VF 0",
        "Xfilter  VF VC1 0 filter",
        f".ic v(vf)={0.5 * vdd:.4f} v(vc1)={0.5 * vdd:.4f}",
        f"Xring    VDD 0 VF {bank} PARK DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT ring",
        "Rpark    PARK   0 100",
        "Rdzu     DZU_IN 0 1k",
        "Rdzd     DZD_IN 0 1k",
        f".nodeset v(tp_in)=0 v(xring.tp_g)=0 v(xring.ta)={vdd} v(xring.tb)=0 "
        f"v(xring.tc)={vdd} v(tp_out)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save i(vam) v(pmp) v(smp) v(xpump.pt) {TAIL_DEVICE}",
        f"tran 0.02n {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
        f"let headroom = {vdd} - v(xpump.pt) - abs({TAIL_DEVICE})",
        f"meas tran margin min headroom from={FIRST_EDGE + T_REF:.4g}",
        "let margin_mv = margin*1e3",
        'echo "tail_margin_mv = $&margin_mv"',
        f"wrdata pump_t{trim}.txt i(vam) v(pmp) v(smp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leak_deck(vdd: float) -> str:
    trims = " ".join(f"TRIM{bit}" for bit in range(6))
    lines = [
        f".param vdd={vdd}",
        "Vdd    VDD  0 {vdd}",
        "Ven    EN   0 {vdd}",
        "Vhigh  HIGH 0 {vdd}",
        "Vout   VOUT 0 {0.5*vdd}",
        "Xbias    VDD 0 HIGH IB_SSPD VDD VDD bias",
        "Xrefbuf  VDD 0 0 REFS VREF refbuf",
        "Xsampler VDD 0 VREF 0 HIGH VREF TAIL DP DN IB_SSPD sampler",
        f"Xpump    VDD 0 IB_SSPD TAIL DP DN 0 HIGH EN {trims} VOUT pump",
    ]
    lines += [f"Vt{bit} TRIM{bit} 0 {{vdd}}" for bit in range(6)]
    lines += [
        ".control",
        "set num_threads=1",
        f"dc vout {0.3 * vdd:.4f} {0.7 * vdd:.4f} {0.1 * vdd:.4f}",
        "let idle = maximum(abs(i(vout)))*1e9",
        'echo "pump_leak_idle_na = $&idle"',
        "alter ven dc = 0",
        f"dc vout {0.3 * vdd:.4f} {0.7 * vdd:.4f} {0.1 * vdd:.4f}",
        "let off = maximum(abs(i(vout)))*1e9",
        'echo "pump_leak_off_na = $&off"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def cycle_charges(data: dict, vdd: float, cycles: int) -> tuple:
    """Charge into the filter in each cycle after the first, and the median
    pump pulse width."""
    t = data["time"]
    current = data["i(vam)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))])
    charges = []
    for cycle in range(1, cycles):
        start = FIRST_EDGE + cycle * T_REF - 2e-9
        stop = start + T_REF
        if stop > t[-1]:
            raise ValueError(f"record ends at {t[-1]:.3g} s, before cycle {cycle} ends")
        charges.append(float(np.interp(stop, t, charge) - np.interp(start, t, charge)))
    rises = crossings(t, data["v(pmp)"], vdd / 2, "rise")
    falls = crossings(t, data["v(pmp)"], vdd / 2, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) < cycles - 1:
        raise ValueError(f"{len(widths)} pump pulses, expected {cycles - 1}")
    return np.asarray(charges), float(np.median(widths))


def settled(charges, steps: list) -> dict:
    """Charge of the second cycle at each offset, keyed by the offset."""
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (len(steps) - 1,):
        raise ValueError(f"need {len(steps) - 1} charges, got {charges.shape}")
    found = {}
    for index in range(1, len(steps) - 1):
        if steps[index + 1] == steps[index]:
            found[steps[index + 1]] = charges[index]
    return found


def step_shares(charges, steps: list) -> dict:
    """Memory share a of Q_k = (1 - a) Q(e_k) + a Q(e_(k-1)) at each step
    that leaves one settled offset for another, keyed by the two offsets."""
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (len(steps) - 1,):
        raise ValueError(f"need {len(steps) - 1} charges, got {charges.shape}")
    if not np.all(np.isfinite(charges)):
        raise ValueError("charges must be finite")
    shares = {}
    # charges[i] belongs to the cycle held at steps[i + 1]
    for index in range(2, len(steps) - 1):
        held = steps[index - 1] == steps[index - 2]
        if held and steps[index] != steps[index - 1] and steps[index + 1] == steps[index]:
            before, first, after = charges[index - 2], charges[index - 1], charges[index]
            if after == before:
                raise ValueError(f"no charge change for the step to {steps[index]:+.2f} V")
            shares[(steps[index - 1], steps[index])] = float((after - first) / (after - before))
    return shares


def gain_figures(found: dict, pulse_s: float, units: int) -> dict:
    """G_m from the two small offsets and the saturated charge from the two
    large ones; a ring level above VREF pulls VCTRL down."""
    for offset in (-LARGE, LARGE):
        if offset not in found:
            raise ValueError(f"no settled charge at {offset:+.2f} V")
    sat_up, sat_down = found[-LARGE], found[LARGE]
    if not sat_up > 0 > sat_down:
        raise ValueError(f"saturated charges {sat_up:.3g} C and {sat_down:.3g} C have the wrong signs")
    result = {"sat_up": sat_up, "sat_down": sat_down,
              "charge_unit": (sat_up - sat_down) / 2 / units,
              "average_max": max(abs(sat_up), abs(sat_down)) / T_REF}
    if -SMALL in found and SMALL in found:
        gm = (found[-SMALL] - found[SMALL]) / (2 * SMALL) / pulse_s
        if gm <= 0:
            raise ValueError(f"pump gain {gm:.3g} A/V has the wrong sign")
        result.update(gm=gm, gm_unit=gm / units)
    return result


def read_echo(log: str, name: str) -> float:
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
    if not match:
        raise RuntimeError(f"{name} was not printed")
    value = float(match.group(1))
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not a number")
    return value


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    margins = []
    for trim in TRIMS:
        deck = work / f"pump_pulse_t{trim}.sp"
        deck.write_text(ngspice.deck_head("pump gain and saturated charge") + pulse_deck(vdd, 7, trim))
        log = ngspice.run(deck)
        margins.append(read_echo(log, "tail_margin_mv"))
        data = read_wrdata(work / f"pump_t{trim}.txt", ["i(vam)", "v(pmp)", "v(smp)"])
        charges, pulse = cycle_charges(data, vdd, len(STEPS[trim]))
        result = gain_figures(settled(charges, STEPS[trim]), pulse, trim)
        print(f"trim {trim}: charges " + " ".join(f"{q * 1e15:.3f}" for q in charges) + " fC")
        if trim == NOMINAL_TRIM:
            shares = step_shares(charges, STEPS[trim])
            for (before, after), share in shares.items():
                print(f"step {before:+.2f} to {after:+.2f} V memory_share {share:.3f}")
            small = [share for (before, after), share in shares.items()
                     if max(abs(before), abs(after)) == SMALL]
            large = [share for (before, after), share in shares.items()
                     if max(abs(before), abs(after)) == LARGE]
            print(f"memory_share_small = {max(small):.3f}")
            print(f"memory_share_large = {max(large):.3f}")
            print(f"gm_uas = {result['gm'] * 1e6:.3f}")
            print(f"gm_unit_uas = {result['gm_unit'] * 1e6:.4f}")
            print(f"charge_unit_fc = {result['charge_unit'] * 1e15:.4f}")
            print(f"pulse_ps = {pulse * 1e12:.1f}")
        else:
            print(f"pump_iavg_max_ua = {result['average_max'] * 1e6:.4f}")
    print(f"tail_margin_mv = {min(margins):.1f}")

    deck = work / "pump_leak.sp"
    deck.write_text(ngspice.deck_head("pump leakage onto VCTRL") + leak_deck(vdd))
    log = ngspice.run(deck)
    print(f"pump_leak_idle_na = {read_echo(log, 'pump_leak_idle_na'):.3f}")
    print(f"pump_leak_off_na = {read_echo(log, 'pump_leak_off_na'):.3f}")
    print(f"pump_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
