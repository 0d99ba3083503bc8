# =============================================================================
# detector.py    Sub-sampling detector charge against ring edge offset
# =============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
from sspll.measure import crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

T_REF = 20e-9
FIRST_EDGE = 9e-9
# The sampled charge depends on how long RING has toggled before the sample:
# with two edges before it the slope read 1.36 times and the zero 7 ps later
# than with RING toggling throughout, and six edges come within 3% and 1 ps
# of that (design runs at tt, model notes).
EDGES_BEFORE = 6
EDGES_AFTER = 1
BANK_UNITS = 15
NOMINAL_TRIM = 26
VECTORS = ["v(ring)", "v(vref)", "v(smp)", "v(pmp)", "i(vlock)", "i(vkick)"]
TIMING_VECTORS = ["v(ref)", "v(refd)"]

# The driver stages take their starve bias from the ring's own mirrors.
RING_BIAS = ("xring.vbp", "xring.vbn")
RING_SCALE = 6
SKEW_CYCLES = 3
MAX_STEP = 1e-9

# After the sweep the last offset is held one more cycle, then the edge jumps
# by half a period and by a quarter, each held for two cycles, for the pump's
# memory.
MEMORY_JUMPS = (-8, 4)
MIN_JUMP_CHARGE = 0.5e-15
MEMORY_RESOLUTION = 0.05    # a mean share this far below zero is read as none
SMOOTHING = 0.01          # weight of the settled curve's second difference


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def trim_levels(units: int) -> list:
    if not 0 <= units <= 63:
        raise ValueError(f"trim of {units} units is outside 0 to 63")
    return [(units >> bit) & 1 for bit in range(6)]


def band_levels(band: int) -> list:
    if not 0 <= band <= BANK_UNITS:
        raise ValueError(f"band {band} is outside 0 to {BANK_UNITS}")
    return [1 if unit < band else 0 for unit in range(BANK_UNITS)]


def driver_pwl(vdd: float, period_s: float, offsets_s: list) -> str:
    """Driver input, high between bursts; each burst puts rising RING edges
    around one reference edge, shifted by that cycle's requested offset."""
    rise = 30e-12
    points = [(0.0, vdd)]
    for cycle, offset in enumerate(offsets_s):
        centre = FIRST_EDGE + cycle * T_REF + offset
        for edge in range(-EDGES_BEFORE, EDGES_AFTER + 1):
            fall_at = centre + edge * period_s
            rise_at = fall_at + period_s / 2
            points += [(fall_at, vdd), (fall_at + rise, 0.0),
                       (rise_at, 0.0), (rise_at + rise, vdd)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("driver bursts overlap; the period is too long for the reference")
    body = " ".join(f"{time * 1e9:.5f}n {level:.4g}" for time, level in points)
    return f"PWL({body})"


def detector_lines(vdd: float, trim_units: int, band: int, vctrl: float,
                   driver: str) -> list:
    """Reference path, detector, parked ring and the three driver stages."""
    trim = trim_levels(trim_units)
    gates = band_levels(band)
    rise = 100e-12
    # Source stepping finds the operating point; dynamic gmin stepping
    # overflows the ring's replica input resistor (XRT) at ss and -40 C.
    lines = [
        ".options method=trap klu gminsteps=0",
        f".param vdd={vdd}",
        "",
        "* supply, reference and static levels",
        "Vdd    VDD    0 {vdd}",
        f"Vrsrc  REFSRC 0 PULSE(0 {vdd} {FIRST_EDGE - 0.4e-9:.4g} {rise} {rise} "
        f"{T_REF / 2 - rise:.4g} {T_REF:.4g})",
        "Rref   REFSRC REF 50",
        "Vhigh  HIGHS  0 {vdd}",
        "Rhigh  HIGHS  HIGH 1k",
        "Rlow   LOW    0 1k",
        "Vlock  VCP    0 " + f"{vctrl:.5g}",
        "Vtune  VTUNE  0 " + f"{vctrl:.5g}",
    ]
    for bit, level in enumerate(trim):
        lines.append(f"Rtrim{bit} TRIM{bit} {'HIGH' if level else 'LOW'} 1")
    for unit, level in enumerate(gates):
        lines.append(f"Rg{unit} G{unit} {'HIGH' if level else 'LOW'} 1")
    bank = " ".join(f"G{unit}" for unit in range(BANK_UNITS))
    trims = " ".join(f"TRIM{bit}" for bit in range(6))
    vbp, vbn = RING_BIAS
    lines += [
        "",
        "* detector",
        "Xbias    VDD 0 HIGH IB_SSPD VDD VDD bias",
        "Xrefbuf  VDD 0 REF REFS VREF refbuf",
        "Xpulser  VDD 0 REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD pulser",
        "Vkick    RING RINGS 0",
        "Xsampler VDD 0 RINGS SMP SMPB VREF TAIL DP DN IB_SSPD sampler",
        f"Xpump    VDD 0 IB_SSPD TAIL DP DN PMP PMPB HIGH {trims} VCP pump",
        "",
        "* ring held still, for its bias and its pulse replica",
        f"Xring    VDD 0 VTUNE {bank} PARK DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT ring",
        "Rpark    PARK   0 100",
        "Rdzu     DZU_IN 0 1k",
        "Rdzd     DZD_IN 0 1k",
        "",
        "* three ring stages in a line, the last driving RING",
        f"Vdrv     DSRC 0 {driver}",
        "Rdrv     DSRC D0 100",
        f"XS0      D0 D1 {vbp} {vbn} VDD 0 ring_stage k={RING_SCALE}",
        f"XS1      D1 D2 {vbp} {vbn} VDD 0 ring_stage k={RING_SCALE}",
        f"XS2      D2 RING {vbp} {vbn} VDD 0 ring_stage k={RING_SCALE}",
    ]
    for node in ("D1", "D2"):
        lines += [f"XB{node} {node} {bank} 0 ring_bank k={RING_SCALE}",
                  f"XF{node} {node} 0 ring_fixed k={RING_SCALE}",
                  f"XT{node} {node} VDD 0 ring_tapload"]
    # The replica chain's state at the operating point; without it Newton
    # wanders far enough at ss to overflow the poly resistor model.
    lines += [f".nodeset v(tp_in)=0 v(xring.tp_g)=0 v(xring.ta)={vdd} v(xring.tb)=0 "
              f"v(xring.tc)={vdd} v(tp_out)=0"]
    lines += [f"XBR      RING {bank} 0 ring_bank k={RING_SCALE}",
              f"XFR      RING 0 ring_fixed k={RING_SCALE}"]
    lines += [f"XGR{copy}     RING VDD 0 ring_gateload" for copy in range(RING_SCALE)]
    return lines


def control_lines(stop: float, saved: list) -> list:
    vbp, vbn = RING_BIAS
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(saved)} v({vbp}) v({vbn})",
        f"tran 0.1n {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:.0f}p",
        f"wrdata curve.txt {' '.join(saved)}",
        f"let bias_p = mean(v({vbp}))",
        f"let bias_n = mean(v({vbn}))",
        'echo "bias {0} = $&bias_p"'.format(vbp),
        'echo "bias {0} = $&bias_n"'.format(vbn),
        ".endc",
        ".end",
    ]


# RING's other taps: the output buffer with the ADC's clock load and a copy of
# the divider's first inverter. REFD's loads: the helper detector's flop,
# held in reset, and a copy of the gates of the divider's arming latch.
CURVE_TAPS = [
    "Xclkbuf  VDD 0 RING CLK_OUT clkbuf",
    "Cload    CLK_OUT 0 100f",
    "XPI1     CKB RING VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "XNI1     CKB RING 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
    "XRL1     REFD 0 0 0 0 VDD VDD REFQ1 sky130_fd_sc_hd__dfrtp_1",
    "XRL2     REFL REFD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
    "XRL3     REFL REFD 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
    "CwRL     REFD 0 2f",
]


def requested_offsets(period_s: float, points: int) -> list:
    return [index * period_s / points for index in range(points)]


def memory_offsets(period_s: float, points: int) -> list:
    """Offsets of the cycles after the sweep: the last point again, then
    each jump held for two cycles."""
    sweep = requested_offsets(period_s, points)
    index = points - 1
    offsets = [sweep[index]]
    for jump in MEMORY_JUMPS:
        index = (index + jump * points // 16) % points
        offsets += [sweep[index], sweep[index]]
    return offsets


def curve_deck(vdd: float, period_s: float, trim_units: int, points: int,
               band: int, vctrl: float) -> str:
    if points < 16:
        raise ValueError(f"{points} offsets are too few for a whole period, need 16")
    offsets = ([0.0] + requested_offsets(period_s, points)
               + memory_offsets(period_s, points))
    stop = FIRST_EDGE + len(offsets) * T_REF
    lines = detector_lines(vdd, trim_units, band, vctrl, driver_pwl(vdd, period_s, offsets))
    lines += CURVE_TAPS
    return "\n".join(lines + control_lines(stop, VECTORS + TIMING_VECTORS)) + "\n"


def skew_deck(vdd: float, period_s: float, trim_units: int, band: int, vctrl: float,
              phase_s: float) -> str:
    """The driver runs without a break, its edges at the lock offset, and the
    divider counts N = 20 on RING."""
    if abs(T_REF / period_s - round(T_REF / period_s)) > 1e-6:
        raise ValueError("the ring period must divide the reference period")
    rise = 30e-12
    delay = (FIRST_EDGE + phase_s) % period_s
    driver = (f"PULSE({vdd} 0 {delay * 1e9:.5f}n {rise * 1e12:.0f}p {rise * 1e12:.0f}p "
              f"{(period_s / 2 - rise) * 1e9:.5f}n {period_s * 1e9:.5f}n)")
    lines = detector_lines(vdd, trim_units, band, vctrl, driver)
    lines += ["Xdivider VDD 0 RING LOW LOW HIGH LOW LOW HIGH REFD DIV DIV8 divider",
              "Xclkbuf  VDD 0 RING CLK_OUT clkbuf",
              "Cload    CLK_OUT 0 100f"]
    stop = FIRST_EDGE + SKEW_CYCLES * T_REF
    return "\n".join(lines + control_lines(stop, VECTORS + ["v(div)", "v(refd)"])) + "\n"


# -----------------------------------------------------------------------------
# Curve from the record
# -----------------------------------------------------------------------------
def wrap(value, period):
    return (np.asarray(value) + period / 2) % period - period / 2


def cycle_figures(data: dict, vdd: float, period_s: float, cycles: int) -> dict:
    """Per reference cycle after the first: offset of the nearest rising ring
    edge from the sampling instant, charge into VCTRL, pump pulse width and
    the charge RING lost to the sampler, against the next ring period, in
    which the aperture is closed."""
    t = data["time"]
    half = vdd / 2
    smp_falls = crossings(t, data["v(smp)"], half, "fall")
    pmp_rises = crossings(t, data["v(pmp)"], half, "rise")
    pmp_falls = crossings(t, data["v(pmp)"], half, "fall")
    charge_in = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 *
                                                 (data["i(vlock)"][1:] + data["i(vlock)"][:-1]))])
    kick = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 *
                                            (data["i(vkick)"][1:] + data["i(vkick)"][:-1]))])
    offsets, charges, widths, kicks = [], [], [], []
    for cycle in range(1, cycles):
        start = FIRST_EDGE + cycle * T_REF - 1e-9
        stop = start + T_REF
        inside = smp_falls[(smp_falls > start) & (smp_falls < start + 3e-9)]
        if inside.size != 1:
            raise ValueError(f"cycle {cycle}: {inside.size} sampling edges, expected 1")
        sample = inside[0]
        level = float(np.interp(sample, t, data["v(vref)"]))
        edges = crossings(t, data["v(ring)"], level, "rise")
        near = edges[np.abs(edges - sample) <= period_s * 0.75]
        if near.size == 0:
            raise ValueError(f"cycle {cycle}: no ring edge near the sampling instant")
        nearest = near[np.argmin(np.abs(near - sample))]
        offsets.append(float(wrap(nearest - sample, period_s)))
        charges.append(float(np.interp(stop, t, charge_in) - np.interp(start, t, charge_in)))
        rise = pmp_rises[(pmp_rises > sample - 0.1e-9) & (pmp_rises < sample + 2e-9)]
        if rise.size == 0:
            raise ValueError(f"cycle {cycle}: no pump pulse after the sampling instant")
        fall = pmp_falls[pmp_falls > rise[0]]
        if fall.size == 0:
            raise ValueError(f"cycle {cycle}: pump pulse does not end")
        widths.append(float(fall[0] - rise[0]))
        window = np.linspace(0.0, period_s, 200)
        base = sample - 0.75 * period_s
        here = np.interp(base + window, t, kick) - np.interp(base, t, kick)
        later = (np.interp(base + period_s + window, t, kick)
                 - np.interp(base + period_s, t, kick))
        kicks.append(float(np.max(np.abs(here - later))))
    order = np.argsort(offsets)
    return {"cycle_offsets": np.asarray(offsets),
            "cycle_charges": np.asarray(charges),
            "offsets": np.asarray(offsets)[order],
            "charges": np.asarray(charges)[order],
            "kicks": np.asarray(kicks)[order],
            "pulse_s": float(np.median(widths))}


def timing(data: dict, vdd: float, cycles: int) -> dict:
    """Medians over the cycles after the first: REF's rise to the sampling
    instant (SMP's fall), the sampling instant to the pump pulse (PMP's rise),
    and REF's rise to REFD's rise, each at half the supply."""
    t = data["time"]
    half = vdd / 2
    edges = {name: crossings(t, data[name], half, edge) for name, edge in
             (("v(ref)", "rise"), ("v(smp)", "fall"), ("v(pmp)", "rise"), ("v(refd)", "rise"))}
    sample, pulse, refd = [], [], []
    for cycle in range(1, cycles):
        start = FIRST_EDGE + cycle * T_REF - 2e-9
        ref = edges["v(ref)"][(edges["v(ref)"] > start) & (edges["v(ref)"] < start + 3e-9)]
        if ref.size != 1:
            raise ValueError(f"cycle {cycle}: {ref.size} REF edges, expected 1")
        found = {}
        for name, after in (("v(smp)", ref[0]), ("v(refd)", ref[0])):
            later = edges[name][(edges[name] > after) & (edges[name] < after + 3e-9)]
            if later.size == 0:
                raise ValueError(f"cycle {cycle}: no {name} edge within 3 ns of REF")
            found[name] = later[0]
        later = edges["v(pmp)"][(edges["v(pmp)"] > found["v(smp)"] - 0.1e-9)
                                & (edges["v(pmp)"] < found["v(smp)"] + 2e-9)]
        if later.size == 0:
            raise ValueError(f"cycle {cycle}: no pump pulse after the sampling instant")
        sample.append(found["v(smp)"] - ref[0])
        pulse.append(later[0] - found["v(smp)"])
        refd.append(found["v(refd)"] - ref[0])
    return {"sample_delay_s": float(np.median(sample)),
            "pulse_delay_s": float(np.median(pulse)),
            "refd_delay_s": float(np.median(refd))}


def lock_point(offsets, charges, period_s):
    """Offset and slope of the one zero crossing of positive slope, the curve
    read as periodic over one VCO period."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 4 or offsets.size != charges.size:
        raise ValueError("need at least four offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise strictly")
    if offsets[-1] - offsets[0] >= period_s:
        raise ValueError("offsets span more than one period")
    x = np.append(offsets, offsets[0] + period_s)
    y = np.append(charges, charges[0])
    found = []
    for index in range(len(x) - 1):
        if y[index] < 0 <= y[index + 1]:
            slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index])
            found.append((x[index] - y[index] / slope, slope))
    if len(found) != 1:
        raise ValueError(f"{len(found)} zero crossings of positive slope, expected 1")
    offset, slope = found[0]
    return float(wrap(offset, period_s)), float(slope)


def memory_shares(charges) -> list:
    """Share a of Q_k = (1 - a) Q(e_k) + a Q(e_(k-1)) at each jump, from
    the charges of the cycles after the sweep in cycle order: the settled
    charge before the jump, then the first and second cycle after each jump.
    A jump whose settled charges differ by less than MIN_JUMP_CHARGE gives
    nan."""
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (1 + 2 * len(MEMORY_JUMPS),):
        raise ValueError(f"need {1 + 2 * len(MEMORY_JUMPS)} charges after the sweep, "
                         f"got {charges.shape}")
    if not np.all(np.isfinite(charges)):
        raise ValueError("charges after the sweep must be finite")
    shares = []
    before = charges[0]
    for first, after in zip(charges[1::2], charges[2::2]):
        change = after - before
        shares.append(float((after - first) / change)
                      if abs(change) >= MIN_JUMP_CHARGE else float("nan"))
        before = after
    if all(np.isnan(shares)):
        raise ValueError("no jump moved the settled charge enough to read the memory")
    return shares


def settled_charges(charges, share: float, smoothing: float = SMOOTHING):
    """Settled charges S_k of a sweep in cycle order from the measured
    Q_k = (1 - a) S_k + a S_(k-1), the first cycle taken as settled.
    The exact inverse grows as (a / (1 - a))^k above a = 0.5, so S is the
    least-squares solution with a small penalty on its second difference
    (weight `smoothing`), which the curve's smooth shape bears."""
    charges = np.asarray(charges, dtype=float)
    if not 0 <= share < 1:
        raise ValueError(f"memory share {share} is outside 0 to 1")
    if charges.ndim != 1 or charges.size < 3 or not np.all(np.isfinite(charges)):
        raise ValueError("need three or more finite charges in cycle order")
    count = charges.size
    memory = (1 - share) * np.eye(count) + share * np.eye(count, k=-1)
    memory[0, 0] = 1.0
    curvature = np.sqrt(smoothing) * np.diff(np.eye(count), 2, axis=0)
    system = np.vstack([memory, curvature])
    target = np.concatenate([charges, np.zeros(count - 2)])
    return np.linalg.lstsq(system, target, rcond=None)[0]


def first_share(data: dict, vdd: float, period_s: float) -> float:
    """The first pulse from idle as a share of the settled charge: cycle 0's
    charge, after the pump has idled since the start, over cycle 1's at the
    same offset, whose previous cycle held that offset too."""
    first = cycle_charge(data, 0)
    settled = cycle_charge(data, 1)
    if abs(settled) < 2 * MIN_JUMP_CHARGE:
        raise ValueError(f"the first offset's charge of {settled * 1e15:.2f} fC is too small "
                         f"to read the first pulse's share")
    return float(first / settled)


def cycle_charge(data: dict, cycle: int) -> float:
    """Charge into VCTRL over reference cycle `cycle`, from 1 ns before its
    reference edge."""
    t = data["time"]
    current = data["i(vlock)"]
    start = FIRST_EDGE + cycle * T_REF - 1e-9
    inside = (t >= start) & (t <= start + T_REF)
    if np.count_nonzero(inside) < 2 or t[0] > start or t[-1] < start + T_REF:
        raise ValueError(f"the record does not hold reference cycle {cycle}")
    times = np.concatenate(([start], t[inside], [start + T_REF]))
    values = np.interp(times, t, current)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def small_signal_share(shares) -> float:
    """The memory share the loop sees: the mean of the jumps' shares, which
    differ with the jump's direction. A mean within MEMORY_RESOLUTION below
    zero is no memory; one further below is returned as it is, for the
    model to refuse."""
    shares = np.asarray(shares, dtype=float)
    finite = shares[np.isfinite(shares)]
    if finite.size == 0:
        raise ValueError("no finite memory share")
    share = float(np.mean(finite))
    # the jumps' shares scatter about a small mean where the ring's charge is
    # small (ss, -40 C), and a memory cannot give charge of the other sign
    if -MEMORY_RESOLUTION <= share < 0:
        return 0.0
    return share


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def charge_curve(work: Path, vdd: float, period_s: float, trim_units: int,
                 points: int = 16, band: int = 7, vctrl: float = None) -> dict:
    work = Path(work)
    vctrl = 0.5 * vdd if vctrl is None else vctrl
    deck = work / f"detector_curve_t{trim_units}.sp"
    deck.write_text(ngspice.deck_head("detector charge curve")
                    + curve_deck(vdd, period_s, trim_units, points, band, vctrl))
    log = ngspice.run(deck)
    check_bias(log, vdd)
    data = read_wrdata(work / "curve.txt", VECTORS + TIMING_VECTORS)
    cycles = points + 1 + len(memory_offsets(period_s, points))
    every = cycle_figures(data, vdd, period_s, cycles)
    result = cycle_figures(data, vdd, period_s, points + 1)
    offset, slope = lock_point(result["offsets"], result["charges"], period_s)
    shares = memory_shares(every["cycle_charges"][points:])
    result.update(period_s=period_s, lock_offset_s=offset, slope_c_per_s=slope,
                  trim_units=trim_units, band=band, vctrl=vctrl, kicks=every["kicks"],
                  memory_shares=shares, memory_share=small_signal_share(shares),
                  first_share=first_share(data, vdd, period_s),
                  **timing(data, vdd, points + 1))
    return result


def drive_shift(cycle_offsets, period_s: float) -> float:
    """Delay from a requested driver edge to the measured ring crossing,
    wrapped into one period; the same for every cycle within the noise."""
    measured = np.asarray(cycle_offsets, dtype=float)
    requested = np.asarray(requested_offsets(period_s, measured.size))
    shifts = wrap(measured - requested, period_s)
    spread = np.max(np.abs(wrap(shifts - shifts[0], period_s)))
    if spread > 0.1 * period_s:
        raise ValueError(f"driver delay varies by {spread * 1e12:.1f} ps between cycles")
    return float(wrap(shifts[0] + np.median(wrap(shifts - shifts[0], period_s)), period_s))


def skew_figures(data: dict, vdd: float, period_s: float) -> dict:
    """DIV's rising edges against the nearest REFD edge, wrapped into one ring
    period, and the ring's offset from each sampling instant."""
    t = data["time"]
    half = vdd / 2
    settled = FIRST_EDGE + T_REF - 1e-9
    refd = crossings(t, data["v(refd)"], half, "rise")
    div = crossings(t, data["v(div)"], half, "rise")
    div = div[div > settled]
    refd = refd[refd > settled - T_REF / 2]
    if div.size == 0 or refd.size == 0:
        raise ValueError(f"{div.size} DIV and {refd.size} REFD edges after the first cycle")
    skews = []
    for edge in div:
        nearest = refd[np.argmin(np.abs(refd - edge))]
        if abs(edge - nearest) > T_REF / 2:
            raise ValueError("a DIV edge has no REFD edge within half a reference period")
        skews.append(float(wrap(edge - nearest, period_s)))
    samples = crossings(t, data["v(smp)"], half, "fall")
    samples = samples[samples > settled]
    offsets = []
    for sample in samples:
        level = float(np.interp(sample, t, data["v(vref)"]))
        edges = crossings(t, data["v(ring)"], level, "rise")
        offsets.append(float(wrap(edges[np.argmin(np.abs(edges - sample))] - sample, period_s)))
    if not offsets:
        raise ValueError("no sampling edge after the first cycle")
    return {"skews": np.asarray(skews), "offsets": np.asarray(offsets)}


def refd_skew(work: Path, vdd: float, curve: dict, band: int = 7,
              vctrl: float = None) -> dict:
    """REFD against DIV with the ring's edge held at the curve's lock offset."""
    work = Path(work)
    vctrl = 0.5 * vdd if vctrl is None else vctrl
    period = curve["period_s"]
    phase = curve["lock_offset_s"] - drive_shift(curve["cycle_offsets"], period)
    deck = work / "detector_skew.sp"
    deck.write_text(ngspice.deck_head("REFD against DIV in lock")
                    + skew_deck(vdd, period, curve["trim_units"], band, vctrl, phase))
    log = ngspice.run(deck)
    check_bias(log, vdd)
    data = read_wrdata(work / "curve.txt", VECTORS + ["v(div)", "v(refd)"])
    return skew_figures(data, vdd, period)


def band_deck(vdd: float, vctrl: float) -> str:
    """The ring running free in every band, for its period."""
    bank = " ".join(f"G{unit}" for unit in range(BANK_UNITS))
    lines = [
        ".options method=trap klu",
        f".param vdd={vdd}",
        "Vdd    VDD    0 {vdd}",
        "Vtune  VTUNE  0 " + f"{vctrl:.5g}",
        f"Xring    VDD 0 VTUNE {bank} RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT ring",
        "XTR      RING VDD 0 ring_tapload",
        "Rdzu     DZU_IN 0 1k",
        "Rdzd     DZD_IN 0 1k",
        "Rtp      TP_IN  0 1k",
        ".ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0",
    ]
    lines += [f"Vg{unit} G{unit} 0 0" for unit in range(BANK_UNITS)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in range(BANK_UNITS + 1):
        for unit, level in enumerate(band_levels(band)):
            lines.append(f"alter vg{unit} dc = {vdd if level else 0}")
        lines += ["tran 10p 9n", f"wrdata band{band}.txt v(ring)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_period(data: dict, vdd: float) -> float:
    """Period between the third and fourth rising edges, or nan when the
    record holds fewer."""
    edges = crossings(data["time"], data["v(ring)"], vdd / 2, "rise")
    return float(edges[3] - edges[2]) if edges.size >= 4 else float("nan")


def pick_band(work: Path, vdd: float, period_s: float, vctrl: float = None) -> int:
    """Band in which the ring's own period is nearest the given one."""
    vctrl = 0.5 * vdd if vctrl is None else vctrl
    deck = Path(work) / "detector_bands.sp"
    deck.write_text(ngspice.deck_head("ring period against band") + band_deck(vdd, vctrl))
    ngspice.run(deck)
    periods = {}
    for band in range(BANK_UNITS + 1):
        period = ring_period(read_wrdata(Path(work) / f"band{band}.txt", ["v(ring)"]), vdd)
        if np.isfinite(period):
            periods[band] = period
    if not periods:
        raise RuntimeError("the ring gave no period in any band")
    return min(periods, key=lambda band: abs(periods[band] - period_s))


def check_bias(log: str, vdd: float):
    """The driver's bias nodes exist only if the ring still names them so."""
    for node in RING_BIAS:
        match = re.search(rf"^bias {re.escape(node)} = (\S+)", log, re.M)
        if not match:
            raise RuntimeError(f"no level printed for {node}")
        level = float(match.group(1))
        if not 0.1 < level < vdd - 0.1:
            raise RuntimeError(f"{node} sits at {level:.3f} V; the ring's bias node is missing")


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = pick_band(work, vdd, 1e-9)
    print(f"band = {band}")
    result = charge_curve(work, vdd, 1e-9, NOMINAL_TRIM, band=band)
    for offset, charge in zip(result["offsets"], result["charges"]):
        print(f"point offset_ps {offset * 1e12:8.2f} charge_fc {charge * 1e15:9.4f}")
    print(f"lock_offset_ps = {result['lock_offset_s'] * 1e12:.2f}")
    print(f"slope_fc_per_ps = {result['slope_c_per_s'] * 1e3:.5f}")
    print(f"pulse_ps = {result['pulse_s'] * 1e12:.1f}")
    print(f"ring_charge_fc = {np.max(result['kicks']) * 1e15:.3f}")
    for jump, share in zip(MEMORY_JUMPS, result["memory_shares"]):
        print(f"jump {jump:+d} memory_share {share:.3f}")
    print(f"memory_share = {result['memory_share']:.3f}")
    print(f"detector_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
