#!/usr/bin/env python3
# =============================================================================
# spur.py    Reference spur from VCTRL ripple and the sampler's kick
# =============================================================================
"""The reference spur is the ring's FM sideband from VCTRL's ripple at f_ref
and the sideband of the sawtooth left by the sampler's phase kick, added in
amplitude (sspll.spur).

VCTRL is recorded over two reference periods (40 ns) after two cycles of
search at the lock point. The drift is the line through the record's ends;
the rest is resampled uniformly and transformed with a rectangular window.
The record is coherent, with bins of 25 MHz, f_ref in bin 2 and its second
and third harmonics in bins 4 and 6; the odd bins give the floor. A
residual net charge q a cycle (the larger of the two recorded cycles') may
add up to q / (pi C2) at f_ref. The conversion takes the tone, that bound
and the floor added together.

The lock band is the one nearest N f_ref at mid-window, interpolated
geometrically between bands 0 and 15, whose units grow by a fixed ratio.

Every transient takes 50 steps a ring period, at most 20 ps apart."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump as pump_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
from fits import detector  # noqa: E402
from fits import ring as ring_fit  # noqa: E402
from sspll import ngspice, spur  # noqa: E402
from sspll.measure import crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Timing and search
# -----------------------------------------------------------------------------
F_REF          = 1 / detector.T_REF
N_DIV          = 20
PERIOD         = detector.T_REF / N_DIV
STEP           = PERIOD / ring_bench.STEPS_CYCLE
PROBE_BANDS    = (0, 15)
COARSE_STEP    = 0.1
KVCO_STEP      = 0.02
REF_RISE       = 100e-12
TARGET_OFFSET  = -80e-12      # the kick run's sample, near the nominal lock
SLOPE_GUESS    = 0.05e-3      # C/s, 0.05 fC/ps
MEMORY_GUESS   = 0.5
SECANT_SPAN    = 20e-12
MAX_MOVE       = 150e-12
DELAY_TAU      = 0.4e-9
AIM_AT         = 4.2e-9
SETTLE_CYCLES  = 2
RECORD_CYCLES  = 2
HARMONICS      = 3
CHARGE_LIMIT   = 2e-15        # 80 uV a cycle on the filter
FILTER_C2      = 0.70e-12     # VCTRL's own capacitor, nominal
KICK_EDGE      = 6            # rising edge the aperture is put on
KICK_SKIP      = 3
KICK_COUNT     = 4
KICK_STOP      = 13.5e-9
LEVEL_STOP     = 8.5e-9
SAVED          = ["v(ring)", "v(vref)", "v(smp)", "v(pmp)", "i(vlock)", "i(vkick)",
                  "v(vctrl)", "v(vc1)", "v(drv)"]


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------
def bank_nets() -> str:
    return " ".join(f"G{unit}" for unit in range(detector.BANK_UNITS))


def front_lines(vdd: float, band: int, reference: str, output: str, damping: float) -> list:
    """Static levels, bias and the detector up to the pump's output."""
    trims = " ".join(f"TRIM{bit}" for bit in range(6))
    # Source stepping alone failed on vcmon's ladder for some drive delays,
    # where ngspice's fallback left VCTRL at 0.33 V, and in a mismatch sample
    # it failed from the state a previous transient left, where the fallback
    # ran for minutes. Dynamic gmin stepping with 1 TOhm from every node
    # converged in both. The detector bench turns gmin stepping off because
    # it overflowed the replica's input resistor at ss and -40 C, a corner
    # this bench is not run at.
    lines = [f".options method=trap xmu={damping} klu bypass=1 rshunt=1e12",
             f".param vdd={vdd}",
             "Vdd    VDD    0 {vdd}",
             f"Vrsrc  REFSRC 0 {reference}",
             "Rref   REFSRC REF 50",
             "Vhigh  HIGHS  0 {vdd}",
             "Rhigh  HIGHS  HIGH 1k",
             "Rlow   LOW    0 1k"]
    for bit, level in enumerate(detector.trim_levels(detector.NOMINAL_TRIM)):
        lines.append(f"Rtrim{bit} TRIM{bit} {'HIGH' if level else 'LOW'} 1")
    for unit, level in enumerate(detector.band_levels(band)):
        lines.append(f"Rg{unit} G{unit} {'HIGH' if level else 'LOW'} 1")
    lines += ["Xbias    VDD 0 HIGH IB_SSPD IB_FLL VDD bias",
              "Xrefbuf  VDD 0 REF REFS VREF refbuf",
              "Xpulser  VDD 0 REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD pulser",
              "Vkick    RING RINGS 0",
              "Xsampler VDD 0 RINGS SMP SMPB VREF TAIL DP DN IB_SSPD sampler",
              f"Xpump    VDD 0 IB_SSPD TAIL DP DN PMP PMPB HIGH {trims} {output} pump",
              "Rdzu     DZU_IN 0 1k",
              "Rdzd     DZD_IN 0 1k"]
    lines += detector.CURVE_TAPS
    return lines


def replica_nodeset(vdd: float) -> str:
    return (f".nodeset v(tp_in)=0 v(xring.tp_g)=0 v(xring.ta)={vdd} v(xring.tb)=0 "
            f"v(xring.tc)={vdd} v(tp_out)=0")


def reference_pulse(vdd: float, delay: float) -> str:
    return (f"PULSE(0 {vdd} {delay:.6e} {REF_RISE:.3g} {REF_RISE:.3g} "
            f"{detector.T_REF / 2 - REF_RISE:.6e} {detector.T_REF:.6e})")


def control_head(saved: list) -> list:
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9", f"save {' '.join(saved)}"]


def tran(stop: float) -> str:
    return f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}"


# -----------------------------------------------------------------------------
# Kick run
# -----------------------------------------------------------------------------
def kick_deck(vdd: float, band: int) -> str:
    """Level, gain and kick transients of the whole ring in one process."""
    middle = half = 0.5 * vdd
    off = reference_pulse(vdd, 1.0)
    lines = front_lines(vdd, band, off, "VCTRL", 0.5)
    lines += ["Vtune    VCTRL 0 " + f"{middle:.5g}",
              f"Xring    VDD 0 VCTRL {bank_nets()} RING DZU_IN DZU_OUT DZD_IN DZD_OUT "
              "TP_IN TP_OUT ring",
              ".ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0",
              replica_nodeset(vdd)]

    def period(name: str, first: int, last: int) -> str:
        return (f"meas tran {name} trig v(ring) val={half:.4g} rise={first} "
                f"targ v(ring) val={half:.4g} rise={last}")

    # the reference edge of the first level run comes after its periods and
    # gives the delay from the source's edge to the sampling instant
    probe_edge = 6.6e-9
    saved = ["v(ring)", "v(vref)", "v(smp)", "i(vtune)"]
    lines += control_head(saved)
    # Measures of one transient are lost with its plot, so each is kept in
    # a variable and printed at once.
    def keep(*names: str) -> list:
        return [line for name in names
                for line in (f"set {name} = $&{name}", f'echo "spur {name} = ${name}"')]

    lines += [f"alter vtune dc = {middle - COARSE_STEP:.5g}",
              f"alter @vrsrc[pulse] = [ 0 {vdd} {probe_edge:.6e} {REF_RISE:.3g} "
              f"{REF_RISE:.3g} {detector.T_REF / 2 - REF_RISE:.6e} {detector.T_REF:.6e} ]",
              tran(LEVEL_STOP - 0.5e-9),
              period("span_low", 3, 6),
              f"meas tran sample when v(smp)={half:.4g} fall=1 from={probe_edge:.6e}",
              f"let ref_to_sample = sample - {probe_edge + REF_RISE / 2:.6e}"]
    lines += keep("span_low", "ref_to_sample")
    lines += [f"alter @vrsrc[pulse] = [ 0 {vdd} 1 {REF_RISE:.3g} {REF_RISE:.3g} "
              f"{detector.T_REF / 2 - REF_RISE:.6e} {detector.T_REF:.6e} ]",
              f"alter vtune dc = {middle + COARSE_STEP:.5g}",
              tran(LEVEL_STOP - 0.5e-9),
              period("span_high", 3, 6),
              "let f_low = 3 / $span_low",
              "let f_high = 3 / span_high",
              f"let vlock = {middle - COARSE_STEP:.5g} + ({1 / PERIOD:.6e} - f_low) * "
              f"{2 * COARSE_STEP:.5g} / (f_high - f_low)"]
    lines += keep("span_high", "vlock")
    lines += [f"let v_low = $vlock - {KVCO_STEP}",
              "alter vtune dc = $&v_low",
              tran(LEVEL_STOP),
              period("gain_low", 3, 7)]
    lines += keep("gain_low")
    lines += [f"let v_high = $vlock + {KVCO_STEP}",
              "alter vtune dc = $&v_high",
              tran(LEVEL_STOP),
              period("gain_high", 3, 7)]
    lines += keep("gain_high")
    lines += ["alter vtune dc = $vlock",
              tran(KICK_STOP),
              f"wrdata kick_free.txt {' '.join(saved)}",
              f"meas tran edge when v(ring)={half:.4g} rise={KICK_EDGE}",
              f"let ref_at = edge - ({TARGET_OFFSET:.6e}) - $ref_to_sample - {REF_RISE / 2:.6e}"]
    lines += keep("ref_at")

    # The reference edge also starts the pump pulse's replica stages inside
    # the ring, so the kick holds all that a reference cycle does to it.
    lines += [f"alter @vrsrc[pulse] = [ 0 {vdd} $ref_at {REF_RISE:.3g} {REF_RISE:.3g} "
              f"{detector.T_REF / 2 - REF_RISE:.6e} {detector.T_REF:.6e} ]",
              tran(KICK_STOP),
              f"wrdata kick_ref.txt {' '.join(saved)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def echoed(log: str, name: str) -> float:
    return pump_bench.read_echo(log, f"spur {name}")


def edge_time(t, v, vdd: float) -> float:
    """Mean of the ring's median 10 to 90% rise and fall times after the
    start."""
    low, high = 0.1 * vdd, 0.9 * vdd
    medians = []
    for edge, first, second in (("rise", low, high), ("fall", high, low)):
        starts = crossings(t, v, first, edge)
        ends = crossings(t, v, second, edge)
        times = []
        for start in starts[starts > 3e-9]:
            later = ends[ends > start]
            if later.size and later[0] - start < PERIOD / 2:
                times.append(later[0] - start)
        if len(times) < 3:
            raise RuntimeError(f"too few whole {edge} edges of the ring for its edge time")
        medians.append(np.median(times))
    return float(np.mean(medians))


def kick_run(work: Path, vdd: float, band: int) -> dict:
    deck = work / "spur_kick.sp"
    deck.write_text(ngspice.deck_head("ring gain and the sampler's kick")
                    + kick_deck(vdd, band))
    log = ngspice.run(deck)
    vlock = echoed(log, "vlock")
    if not 0.3 * vdd <= vlock <= 0.7 * vdd:
        raise RuntimeError(f"band {band} reaches {N_DIV * F_REF / 1e9:.2f} GHz at "
                           f"{vlock:.3f} V, outside the control window")
    kvco = (4 / echoed(log, "gain_high") - 4 / echoed(log, "gain_low")) / (2 * KVCO_STEP)
    f_lock = (2 / echoed(log, "gain_high") + 2 / echoed(log, "gain_low"))

    names = ["v(ring)", "v(vref)", "v(smp)", "i(vtune)"]
    free = read_wrdata(work / "kick_free.txt", names)
    kicked = read_wrdata(work / "kick_ref.txt", names)
    half = vdd / 2
    samples = crossings(kicked["time"], kicked["v(smp)"], half, "fall")
    if samples.size != 1:
        raise RuntimeError(f"{samples.size} sampling instants in the kick run, expected 1")
    sample = samples[0]
    level = float(np.interp(sample, kicked["time"], kicked["v(vref)"]))
    edges = crossings(kicked["time"], kicked["v(ring)"], level, "rise")
    nearest = edges[np.argmin(np.abs(edges - sample))]
    kick = spur.edge_kick(crossings(free["time"], free["v(ring)"], half, "rise"),
                          crossings(kicked["time"], kicked["v(ring)"], half, "rise"),
                          sample, 1 / f_lock, KICK_SKIP, KICK_COUNT)

    # The pump's charge at this one sample is taken from the same state as
    # the detector run's first, so the two make the search's first secant.
    span = (sample - 1e-9, sample + 2.5e-9)
    charge = pulse_charge(kicked, span) - pulse_charge(free, span)
    offset = float(nearest - sample)
    aim = offset + float(np.clip(-charge / SLOPE_GUESS, -MAX_MOVE, MAX_MOVE))
    return {"vlock": vlock, "kvco": kvco, "f_lock": f_lock,
            "ref_to_sample": echoed(log, "ref_to_sample"),
            "edge_s": edge_time(free["time"], free["v(ring)"], vdd),
            "kick_offset": offset, "kick_charge": charge, "aim": aim, **kick}


def pulse_charge(data: dict, span: tuple) -> float:
    t = data["time"]
    inside = (t >= span[0]) & (t <= span[1])
    if np.count_nonzero(inside) < 10:
        raise RuntimeError("the kick run's record does not hold the pump pulse")
    return float(np.trapezoid(data["i(vtune)"][inside], t[inside]))


# -----------------------------------------------------------------------------
# Detector run
# -----------------------------------------------------------------------------
def driver_line(vdd: float, edge_s: float) -> list:
    """Ring-period source whose delay in ns is the voltage on DLY."""
    share = edge_s / 0.8 / PERIOD
    phase = f"((time - v(dly)*1e-9)*{1 / PERIOD:.6e})"
    return [".func ramp(x) {min(1, max(0, x))}",
            ".func frac(x) {x - floor(x)}",
            f"Bdrv     DRV 0 V = {vdd} * (ramp(frac({phase})/{share:.5f}) - "
            f"ramp((frac({phase}) - 0.5)/{share:.5f}))"]


def first_delay(sample: float, edge_s: float, aim: float) -> float:
    """Drive delay that puts RING's rising edge near sample + aim, taking
    the stage's delay as a sixth of the period."""
    return (sample + aim - falls(edge_s) - PERIOD / 6) % PERIOD


def falls(edge_s: float) -> float:
    """Time of the drive's falling midpoint after its delay."""
    return 0.5 * PERIOD + 0.5 * edge_s / 0.8


def aim_lines(vdd: float, delay: float, sample: float, edge_s: float, ring: dict,
              stop: float) -> list:
    """Control lines that measure the stage's delay before the first
    reference edge and move the drive so that the first sample falls on the
    aim, and that enter the kick run's sample as the search's last point."""
    aim, kick_offset, kick_charge = ring["aim"], ring["kick_offset"], ring["kick_charge"]
    return [f"let d0 = {delay:.6e}",
            f"stop when time > {AIM_AT:.6e}",
            tran(stop),
            "let level = mean(v(vref))",
            "set level = $&level",
            f"meas tran drive_fall when v(drv)={vdd / 2:.4g} fall=2",
            "set fall_at = $&drive_fall",
            "meas tran ring_rise when v(ring)=$level rise=1 from=$fall_at",
            f"let move = {sample + aim - falls(edge_s):.6e} - "
            "(ring_rise - drive_fall) - d0",
            f"let move = move - {PERIOD:.4e} * floor(move / {PERIOD:.4e} + 0.5)",
            "let d0 = d0 + move",
            "let dset = d0 * 1e9",
            "alter vdset dc = $&dset",
            'echo "spur stage_delay = $&ring_rise $&drive_fall"',
            f"let d_last = d0 + {kick_offset - aim:.6e}",
            f"let s_last = {kick_charge:.6e}"]


def window(cycle: int, ref_to_sample: float) -> tuple:
    sample = detector.FIRST_EDGE - 0.4e-9 + REF_RISE / 2 + ref_to_sample + cycle * detector.T_REF
    return sample - 1e-9, sample + 2.5e-9


def search_step(cycle: int, span: tuple) -> list:
    """Control lines that read the pump's charge in one cycle and move the
    drive's delay toward zero settled charge. The hold keeps a share of its
    last sample, so a cycle's charge is (1 - a) of the settled charge at its
    offset plus a of the previous cycle's charge (none known in the first).
    The slope is the guess unless two points more than SECANT_SPAN apart
    give a secant, which is held between half and twice the guess."""
    now, last = f"d{cycle}", f"d{cycle + 1}"
    share = MEMORY_GUESS
    lines = ["delete all", f"stop when time > {span[1]:.6e}"]
    lines.append("resume")
    lines.append(f"meas tran q{cycle} integ i(vlock) from={span[0]:.6e} "
                 f"to={span[1] - 0.1e-9:.6e}")

    # The first cycle and the kick run's sample start from the same state,
    # so only their difference is free of the memory.
    if cycle == 0:
        lines += ["let settled = q0",
                  f"let slope = {SLOPE_GUESS:.6e}",
                  f"if abs(d0 - d_last) > {SECANT_SPAN:.3e}",
                  f"  let slope = (q0 - s_last) / ((d0 - d_last) * {1 - share})",
                  "end"]
    else:
        lines.append(f"let settled = (q{cycle} - {share} * q_last) / {1 - share}")
        if cycle > 1:
            lines += [f"if abs({now} - d_last) > {SECANT_SPAN:.3e}",
                      f"  let slope = (settled - s_last) / ({now} - d_last)",
                      "end"]

    # slope bounds and step
    lines += [f"if slope < {SLOPE_GUESS / 2:.6e}",
              f"  let slope = {SLOPE_GUESS / 2:.6e}",
              "end",
              f"if slope > {2 * SLOPE_GUESS:.6e}",
              f"  let slope = {2 * SLOPE_GUESS:.6e}",
              "end",
              "let move = -settled / slope",
              f"if abs(move) > {MAX_MOVE:.3e}",
              f"  let move = {MAX_MOVE:.3e} * move / abs(move)",
              "end",
              f"let {last} = {now} + move",
              f"let dset = {last} * 1e9",
              "alter vdset dc = $&dset",
              f'echo "spur charge{cycle} = $&q{cycle} settled $&settled slope $&slope '
              f'delay $&{now}"',
              f"let q_last = q{cycle}",
              "let s_last = settled",
              f"let d_last = {now}"]
    return lines


def detector_deck(vdd: float, band: int, ring: dict, vcmon: bool) -> str:
    vlock, edge_s, aim = ring["vlock"], ring["edge_s"], ring["aim"]
    ref_to_sample = ring["ref_to_sample"]
    reference = reference_pulse(vdd, detector.FIRST_EDGE - 0.4e-9)
    # Undamped trapezoidal steps rang in the capacitive currents on VCTRL
    # (tens of uA into vcmon and dzpump from step to step) and left 0.1 to
    # 0.3 mV in every bin of its spectrum; xmu = 0.45 damps that ringing.
    # The ring runs keep xmu = 0.5, which moved the ring's frequency by 0.7%.
    lines = front_lines(vdd, band, reference, "PUMP", 0.45)
    vbp, vbn = detector.RING_BIAS
    sample = window(0, ref_to_sample)[0] + 1e-9
    delay = first_delay(sample, edge_s, aim)
    lines += ["Xdzpump  VDD 0 IB_FLL LOW LOW HIGH VCTRL dzpump",
              "Vlock    PUMP VCTRL 0",
              "Xfilter  VCTRL VC1 0 filter",
              f".ic v(vctrl)={vlock:.5g} v(vc1)={vlock:.5g}",
              f"Xring    VDD 0 VCTRL {bank_nets()} PARK DZU_IN DZU_OUT DZD_IN DZD_OUT "
              "TP_IN TP_OUT ring",
              "Rpark    PARK 0 100",
              replica_nodeset(vdd),
              f"Vdset    DSET 0 {delay * 1e9:.6f}",
              f"Rdly     DSET DLY {DELAY_TAU / 1e-12:.0f}",
              "Cdly     DLY 0 1p"]
    if vcmon:
        lines.append("Xvcmon   VDD 0 REFS VCTRL VC1 LOW LOW LOW LOW VHI VLO vcmon")
    lines += driver_line(vdd, edge_s)
    scale = detector.RING_SCALE
    lines += [f"XS       DRV RING {vbp} {vbn} VDD 0 ring_stage k={scale}",
              f"XBR      RING {bank_nets()} 0 ring_bank k={scale}",
              f"XFR      RING 0 ring_fixed k={scale}"]
    lines += [f"XGR{copy}     RING VDD 0 ring_gateload" for copy in range(scale)]

    cycles = SETTLE_CYCLES + RECORD_CYCLES
    stop = detector.FIRST_EDGE + cycles * detector.T_REF + 0.5e-9
    lines += control_head(SAVED + [f"v({vbp})", f"v({vbn})"])
    lines += aim_lines(vdd, delay, sample, edge_s, ring, stop)
    for cycle in range(SETTLE_CYCLES):
        lines += search_step(cycle, window(cycle, ref_to_sample))
    lines += ["delete all",
              "resume",
              f"wrdata spur.txt {' '.join(SAVED)}",
              f"let bias_p = mean(v({vbp}))",
              f"let bias_n = mean(v({vbn}))",
              f'echo "bias {vbp} = $&bias_p"',
              f'echo "bias {vbn} = $&bias_n"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_run(work: Path, vdd: float, band: int, ring: dict, vcmon: bool) -> dict:
    deck = work / "spur_detector.sp"
    deck.write_text(ngspice.deck_head("sampler and pump bench at the lock point")
                    + detector_deck(vdd, band, ring, vcmon))
    log = ngspice.run(deck)
    detector.check_bias(log, vdd)
    data = read_wrdata(work / "spur.txt", SAVED)
    initial = data["v(vctrl)"][0]
    if abs(initial - ring["vlock"]) > 1e-3:
        raise RuntimeError(f"the operating point put VCTRL at {initial:.4f} V, not at "
                           f"{ring['vlock']:.4f} V")
    cycles = SETTLE_CYCLES + RECORD_CYCLES
    found = detector.cycle_figures(data, vdd, PERIOD, cycles)
    offsets = found["cycle_offsets"][SETTLE_CYCLES - 1:]
    charges = found["cycle_charges"][SETTLE_CYCLES - 1:]
    worst = float(np.max(np.abs(charges)))
    if worst > CHARGE_LIMIT:
        raise RuntimeError(f"no lock point: {worst * 1e15:.3f} fC a cycle at offset "
                           f"{np.mean(offsets) * 1e12:.1f} ps after the search")
    start = window(SETTLE_CYCLES, ref_to_sample=ring["ref_to_sample"])[0]
    ripple = spur.tone(data["time"], data["v(vctrl)"], F_REF, start, RECORD_CYCLES,
                       HARMONICS)
    return {"ripple": ripple, "offset": float(np.mean(offsets)),
            "charges": found["cycle_charges"], "offsets": found["cycle_offsets"],
            "residual": worst,
            "bound": spur.residual_ripple(worst, FILTER_C2),
            "vctrl": float(ripple["mean"]),
            "search": re.findall(r"^spur charge\d = .*$", log, re.M)}


# -----------------------------------------------------------------------------
# Ring run
# -----------------------------------------------------------------------------
def lock_band(work: Path, vdd: float) -> tuple:
    """Band nearest N f_ref at mid-window, geometric between the probes."""
    freqs = ring_fit.tuning(work, vdd, [(band, 0.5 * vdd) for band in PROBE_BANDS])
    every = np.exp(np.interp(np.arange(detector.BANK_UNITS + 1), PROBE_BANDS,
                             np.log(freqs)))
    return int(np.argmin(np.abs(every - 1 / PERIOD))), freqs


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-vcmon", action="store_true",
                        help="leave the window comparators off VCTRL")
    args = parser.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, probes = lock_band(work, vdd)
    for probe, freq in zip(PROBE_BANDS, probes):
        print(f"probe band {probe} at 0.5 VDD: {freq / 1e9:.4f} GHz")
    ring = kick_run(work, vdd, band)
    found = detector_run(work, vdd, band, ring, not args.no_vcmon)

    amplitudes = found["ripple"]["amplitudes"]
    ripple = amplitudes[0] + found["bound"] + found["ripple"]["floor"]
    ripple_side = spur.fm_sideband(ring["kvco"], ripple, F_REF)
    kick_side = spur.kick_sideband(ring["kick_rad"])
    for line in found["search"]:
        print(line)
    for cycle, (offset, charge) in enumerate(zip(found["offsets"], found["charges"]), 1):
        print(f"cycle {cycle} offset_ps {offset * 1e12:8.2f} charge_fc {charge * 1e15:8.4f}")
    for harmonic, amplitude in enumerate(amplitudes, 1):
        side = spur.fm_sideband(ring["kvco"], amplitude, harmonic * F_REF)
        print(f"harmonic {harmonic} ripple_mv {amplitude * 1e3:.4f} "
              f"spur_dbc {spur.dbc(side):.2f}")
    print(f"band = {band}")
    print(f"vlock_v = {ring['vlock']:.4f}")
    print(f"ring_ghz = {ring['f_lock'] / 1e9:.4f}")
    print(f"edge_ps = {ring['edge_s'] * 1e12:.1f}")
    print(f"lock_offset_ps = {found['offset'] * 1e12:.2f}")
    print(f"residual_fc = {found['residual'] * 1e15:.4f}")
    print(f"vctrl_v = {found['vctrl']:.4f}")
    print(f"drift_uv_per_cycle = {found['ripple']['drift'] / F_REF * 1e6:.2f}")
    print(f"kick_offset_ps = {ring['kick_offset'] * 1e12:.2f}")
    print(f"kick_charge_fc = {ring['kick_charge'] * 1e15:.4f}")
    print(f"aim_offset_ps = {ring['aim'] * 1e12:.2f}")
    print(f"kick_ps = {ring['shift_s'] * 1e12:.3f}")
    print(f"kick_spread_ps = {ring['spread_s'] * 1e12:.3f}")
    print(f"ripple_mv = {amplitudes[0] * 1e3:.4f}")
    print(f"ripple_bound_mv = {found['bound'] * 1e3:.4f}")
    print(f"ripple_floor_mv = {found['ripple']['floor'] * 1e3:.4f}")
    print(f"ripple_used_mv = {ripple * 1e3:.4f}")
    print(f"kvco_mhz_v = {ring['kvco'] / 1e6:.1f}")
    print(f"kick_mrad = {ring['kick_rad'] * 1e3:.3f}")
    print(f"spur_ripple_dbc = {spur.dbc(ripple_side):.2f}")
    print(f"spur_kick_dbc = {spur.dbc(kick_side):.2f}")
    print(f"ref_spur_dbc = {spur.dbc(ripple_side, kick_side):.2f}")
    print(f"spur_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
