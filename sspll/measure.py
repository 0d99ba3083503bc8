# =============================================================================
# measure.py    Lock, skew and supply power figures from bench waveforms
# =============================================================================

import argparse
import sys

import numpy as np

from sspll.waves import read_wrdata

PICOSECONDS = 1e12
MILLIWATTS  = 1e3
PPM         = 1e6

START_TOLERANCE_PS = 0.5   # model and transistors start from one offset


# =============================================================================
# Crossings
# =============================================================================

def _samples(t, *signals):
    arrays = [np.asarray(t, dtype=float)]
    arrays += [np.asarray(signal, dtype=float) for signal in signals]
    for array in arrays:
        if array.ndim != 1:
            raise ValueError("waveforms must be one-dimensional")
        if array.size != arrays[0].size:
            raise ValueError(
                f"waveform lengths differ: {array.size} samples against "
                f"{arrays[0].size} time points")
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds NaN or infinite samples")
    if arrays[0].size < 2:
        raise ValueError("waveform has fewer than two samples")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("time is not strictly increasing")
    return arrays


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    return value


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample exactly at the level counts as above it.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _samples(t, v)
    level = _finite(level, "level")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _nearest(edges, targets, period, what, bracket=False):
    """Nearest crossing to each edge, within half a period; with bracket,
    each edge must instead lie between two crossings at most 1.5 periods
    apart, so that a stalled ring fails while a slow one near half a period
    does not."""
    if targets.size == 0:
        raise ValueError(f"{what} has no rising crossing")
    after = np.clip(np.searchsorted(targets, edges), 0, targets.size - 1)
    before = np.clip(after - 1, 0, targets.size - 1)
    early = targets[before] - edges
    late = targets[after] - edges
    offsets = np.where(np.abs(early) <= np.abs(late), early, late)

    if bracket:
        inside = (edges >= targets[0]) & (edges <= targets[-1])
        gap = targets[after] - targets[before]
        lost = np.flatnonzero(~inside | (gap > 1.5 * period))
        window = f"on both sides of the edge at {{}} s within {1.5 * period * PICOSECONDS:.1f} ps"
    else:
        lost = np.flatnonzero(np.abs(offsets) > period / 2)
        window = f"within {period / 2 * PICOSECONDS:.1f} ps of the edge at {{}} s"
    if lost.size:
        where = window.format(f"{edges[lost[0]]:.6e}")
        raise ValueError(f"no {what} rising crossing {where}")
    return offsets


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


def _count(last):
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a whole number of at least 1, "
                         f"not {last!r}")
    return int(last)


# =============================================================================
# Lock figures
# =============================================================================

def lock_figures(t, ref, ring, *, ref_level, ring_level, n_div, f_ref,
                 last=10):
    """Phase and frequency figures of the ring against the reference.

    offsets_ps holds, per reference rising edge, the nearest ring rising
    crossing minus the edge. The last `last` offsets are unwrapped by the
    measured ring period, so a lock near half a period reads as one
    cluster rather than two.
    """
    t, ref, ring = _samples(t, ref, ring)
    last = _count(last)
    if int(n_div) != n_div or n_div < 1:
        raise ValueError(f"n_div must be a positive whole number, "
                         f"not {n_div!r}")
    f_ref = _finite(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    period = 1.0 / (n_div * f_ref)

    # edges
    ref_edges = crossings(t, ref, ref_level, "rise")
    if ref_edges.size < last + 2:
        raise ValueError(
            f"{ref_edges.size} reference rising edges, need at least "
            f"{last + 2} for last = {last}")
    ring_edges = crossings(t, ring, ring_level, "rise")
    offsets = _nearest(ref_edges, ring_edges, period, "ring", bracket=True)

    # frequency, from the ring's phase at the window's two reference edges;
    # whole crossings alone would drop a part-period at each end, which the
    # pump's kick within a cycle makes unequal to the mean period
    start, stop = ref_edges[-1 - last], ref_edges[-1]
    window = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    if window.size < 2:
        raise ValueError("fewer than two ring rising crossings in the "
                         "frequency window")
    cycles = np.arange(ring_edges.size, dtype=float)
    phase = np.interp([start, stop], ring_edges, cycles)
    frequency = (phase[1] - phase[0]) / (stop - start)

    # phase
    settled = np.unwrap(offsets[-last:], period=1.0 / frequency)
    start_error = abs(_wrap(offsets[0] - settled.mean(), period))

    return {
        "offsets_ps":     offsets * PICOSECONDS,
        "start_error_ps": float(start_error * PICOSECONDS),
        "lock_freq_ppm":  float(abs(frequency * period - 1) * PPM),
        "lock_wander_ps": float((settled.max() - settled.min()) * PICOSECONDS),
    }


# =============================================================================
# Edge skew
# =============================================================================

def edge_skews_ps(t, a, b, level, last=10):
    """b's nearest rising crossing minus a's rising crossing at each of a's
    last `last` rising edges, in ps.

    A crossing of b counts only within half of a's median period. The skews
    are unwrapped, and their mean lies within half a period of zero.
    """
    t, a, b = _samples(t, a, b)
    last = _count(last)

    a_edges = crossings(t, a, level, "rise")
    if a_edges.size < last + 2:
        raise ValueError(
            f"{a_edges.size} rising edges on the first signal, need at "
            f"least {last + 2} for last = {last}")
    period = float(np.median(np.diff(a_edges[-1 - last:])))
    b_edges = crossings(t, b, level, "rise")
    skews = np.unwrap(_nearest(a_edges[-last:], b_edges, period, "second signal"),
                      period=period)
    # one shift of whole periods for all, so that their mean lies within
    # half a period of zero
    skews += _wrap(skews.mean(), period) - skews.mean()
    return skews * PICOSECONDS


def edge_skew_ps(t, a, b, level, last=10):
    """Mean of edge_skews_ps over a's last `last` rising edges, in ps."""
    return float(np.mean(edge_skews_ps(t, a, b, level, last)))


# =============================================================================
# Dead zone against the lock point
# =============================================================================

def zone_margin_ps(up_edge_ps, down_edge_ps, skews_ps):
    """Distance from the REFD-to-DIV skew (DIV less REFD, positive when REFD
    leads) to the nearer dead-zone edge, the worst over the skews given, in
    ps. The up edge is REFD's lead at which UPZ starts, the down edge DIV's
    lead at which DNZ starts; a negative margin lies outside the zone."""
    up = _finite(up_edge_ps, "up edge")
    down = _finite(down_edge_ps, "down edge")
    if up <= 0 or down <= 0:
        raise ValueError(f"zone edges {up} and {down} ps must both be positive")
    skews = np.atleast_1d(np.asarray(skews_ps, dtype=float))
    if skews.size == 0 or not np.all(np.isfinite(skews)):
        raise ValueError("the skews must be finite and at least one")
    return float(np.min(np.minimum(up - skews, down + skews)))


# =============================================================================
# Helper cycles
# =============================================================================

def helper_cycles(t, refd, div, upz, dnz, vdd, *, t_after=0.0):
    """Each whole reference cycle after t_after, one a REFD rising edge: DIV's
    nearest rising crossing less REFD (within half a cycle), and the UPZ and
    DNZ widths as their area over VDD from half a cycle before that REFD to
    half a cycle after, in ps. The last REFD, whose window the record does
    not hold, is left out."""
    t, refd, div, upz, dnz = _samples(t, refd, div, upz, dnz)
    vdd = _finite(vdd, "VDD")
    if vdd <= 0:
        raise ValueError(f"VDD {vdd} must be positive")
    edges = crossings(t, refd, vdd / 2, "rise")
    edges = edges[edges > _finite(t_after, "t_after")]
    if edges.size < 3:
        raise ValueError(f"{edges.size} REFD edges after {t_after:.6e} s, need at least 3")
    period = float(np.median(np.diff(edges)))
    edges = edges[(edges - period / 2 >= t[0]) & (edges + period / 2 <= t[-1])]
    if edges.size == 0:
        raise ValueError("no REFD edge has a whole cycle in the record")
    skews = _nearest(edges, crossings(t, div, vdd / 2, "rise"), period, "DIV")
    widths = []
    for signal in (upz, dnz):
        area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (signal[1:] + signal[:-1]) / 2)))
        widths.append(np.diff(np.interp(np.concatenate((edges - period / 2,
                                                        edges[-1:] + period / 2)), t, area))
                      / vdd)
    return {"refd_s": edges, "skews_ps": skews * PICOSECONDS,
            "upz_ps": widths[0] * PICOSECONDS, "dnz_ps": widths[1] * PICOSECONDS}


def longest_quiet_run(pulses):
    """Longest run of consecutive cycles without a pulse, from one flag a
    cycle."""
    flags = np.asarray(pulses)
    if flags.ndim != 1 or flags.size == 0 or flags.dtype != bool:
        raise ValueError("pulses must be a non-empty one-dimensional array of flags")
    best = run = 0
    for flag in flags:
        run = 0 if flag else run + 1
        best = max(best, run)
    return best


# =============================================================================
# Supply power
# =============================================================================

def average_power_mw(t, i_supply, vdd, t_start, t_stop):
    """vdd times the trapezoid mean of i_supply over [t_start, t_stop], in mW.

    i_supply is positive for current drawn from the supply. ngspice's
    i(VDD) flows from the source's positive node through the source, so it
    is negative while the supply delivers power: pass -i(VDD).
    """
    t, current = _samples(t, i_supply)
    vdd = _finite(vdd, "vdd")
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window {t_start:.6e} s to {t_stop:.6e} s is empty or outside "
            f"the record {t[0]:.6e} s to {t[-1]:.6e} s")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(vdd * charge / (t_stop - t_start) * MILLIWATTS)


# =============================================================================
# Helper pulses, division ratio and start values
# =============================================================================

def pulse_count(t, v, level, t_start, t_stop):
    """Rising crossings of level inside [t_start, t_stop), each a pulse.

    A pulse already high at t_start is counted too, because a helper pump
    that stays on across the window is the worst case.
    """
    t, v = _samples(t, v)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window {t_start:.6e} s to {t_stop:.6e} s is empty or outside "
            f"the record {t[0]:.6e} s to {t[-1]:.6e} s")
    rises = crossings(t, v, level, "rise")
    count = int(np.count_nonzero((rises >= t_start) & (rises < t_stop)))
    if np.interp(t_start, t, v) >= level:
        count += 1
    return count


def division_ratio(t, ring, div, *, ring_level, div_level, last=10):
    """Ring rising crossings in each of the last `last` DIV periods.

    Returns the counts; the loop divides exactly when every one is N.
    """
    t, ring, div = _samples(t, ring, div)
    last = _count(last)
    div_edges = crossings(t, div, div_level, "rise")
    if div_edges.size < last + 1:
        raise ValueError(f"{div_edges.size} DIV rising edges, need {last + 1}")
    ring_edges = crossings(t, ring, ring_level, "rise")
    bounds = div_edges[-1 - last:]
    counts = [int(np.count_nonzero((ring_edges >= a) & (ring_edges < b)))
              for a, b in zip(bounds[:-1], bounds[1:])]
    return np.array(counts)


def ring_frequency_hz(t, ring, *, ring_level, t_start, min_edges=8):
    """Mean frequency from the first to the last rising crossing after
    t_start."""
    t, ring = _samples(t, ring)
    edges = crossings(t, ring, ring_level, "rise")
    edges = edges[edges >= t_start]
    if edges.size < min_edges:
        raise ValueError(f"{edges.size} ring rising crossings after {t_start:.3e} s, "
                         f"need {min_edges}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _instants_and_edges(t, ring, smp, ring_level, smp_level, t_after):
    """Sampling instants after t_after (SMP's falling edges, where the
    switch opens), the ring's rising crossings and its median period."""
    t, ring, smp = _samples(t, ring, smp)
    instants = crossings(t, smp, smp_level, "fall")
    instants = instants[instants > t_after]
    if instants.size == 0:
        raise ValueError("no sampling instant in the record")
    edges = crossings(t, ring, ring_level, "rise")
    if edges.size < 2:
        raise ValueError("fewer than two ring rising crossings")
    return instants, edges, float(np.median(np.diff(edges)))


def first_sampling_error_ps(t, ring, smp, *, ring_level, smp_level, t_after=0.0):
    """Ring rising crossing nearest the first sampling instant after t_after,
    minus that instant, in ps. The sampling instant is SMP's falling edge,
    where the switch opens."""
    instants, edges, period = _instants_and_edges(t, ring, smp, ring_level, smp_level,
                                                  t_after)
    offset = _nearest(instants[:1], edges, period, "ring", bracket=True)[0]
    return float(offset * PICOSECONDS)


# =============================================================================
# Edge shape and delay, for the behavioural oscillator and replicas
# =============================================================================

def rising_shape(t, ring, *, ring_level, t_start, points=25):
    """The ring's swing from a minimum to the next maximum around its last
    rising crossing after t_start.

    Returns the mean period, the rising span (minimum to maximum), the time
    from the minimum to the crossing, and `points` voltages evenly spaced
    over the span. A record without two full periods after t_start fails.
    """
    t, ring = _samples(t, ring)
    if int(points) != points or points < 3:
        raise ValueError(f"points must be a whole number of at least 3, not {points!r}")
    edges = crossings(t, ring, ring_level, "rise")
    edges = edges[edges >= t_start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} ring rising crossings after {t_start:.3e} s, need 3")
    period = float((edges[-1] - edges[0]) / (edges.size - 1))
    edge = edges[-2]
    if edge + period / 2 > t[-1]:
        raise ValueError("the record ends within half a period of the last whole edge")
    before = (t > edge - period / 2) & (t <= edge)
    after = (t >= edge) & (t < edge + period / 2)
    t_min = float(t[before][np.argmin(ring[before])])
    t_max = float(t[after][np.argmax(ring[after])])
    span = t_max - t_min
    if not 0 < span < period:
        raise ValueError(f"rising span {span:.3e} s is not inside the period {period:.3e} s")
    volts = np.interp(np.linspace(t_min, t_max, int(points)), t, ring)
    return {"period_s": period, "span_s": span, "to_crossing_s": edge - t_min,
            "volts": volts}


def edge_delay_ps(t, a, b, level, *, edge_a="rise", edge_b="rise", t_start=0.0):
    """Mean delay from each edge of a after t_start to the first edge of b
    after it, in ps. Every edge of a must be followed by one of b before a's
    next edge, or the measure fails."""
    t, a, b = _samples(t, a, b)
    first = crossings(t, a, level, edge_a)
    first = first[first >= t_start]
    second = crossings(t, b, level, edge_b)
    if first.size == 0:
        raise ValueError(f"no {edge_a} edge on the first signal after {t_start:.3e} s")
    delays = []
    for k, start in enumerate(first):
        stop = first[k + 1] if k + 1 < first.size else t[-1]
        found = second[(second > start) & (second <= stop)]
        if found.size == 0:
            raise ValueError(f"no {edge_b} edge on the second signal after the edge at "
                             f"{start:.6e} s")
        delays.append(found[0] - start)
    return float(np.mean(delays) * PICOSECONDS)


def sampling_offsets_ps(t, ring, smp, *, ring_level, smp_level, t_after=0.0):
    """For each sampling instant after t_after, the ring's nearest rising
    crossing minus that instant, in ps; the crossing must lie within half a
    ring period of it."""
    instants, edges, period = _instants_and_edges(t, ring, smp, ring_level, smp_level,
                                                  t_after)
    return _nearest(instants, edges, period, "ring") * PICOSECONDS


# =============================================================================
# Model against transistors
# =============================================================================

def step_error_pct(model_ps, transistor_ps, increments):
    """Largest difference between the model's and the transistors' increments
    of the edge offset, cycle by cycle over the first `increments` cycles, as a
    share of the transistors' largest increment in those cycles, in percent.

    Both records hold the absolute edge offset at each sampling instant, the
    model started from the transistors' first offset and state, so no record
    is shifted or scaled to meet the other.
    """
    count = _count(increments)
    model = np.asarray(model_ps, dtype=float)
    transistor = np.asarray(transistor_ps, dtype=float)
    for name, record in (("model", model), ("transistor", transistor)):
        if record.ndim != 1:
            raise ValueError(f"{name} record must be one-dimensional")
        if record.size < count + 1:
            raise ValueError(f"{name} record of {record.size} offsets is shorter than "
                             f"the {count + 1} that {count} increments need")
        if not np.all(np.isfinite(record[:count + 1])):
            raise ValueError(f"{name} record holds NaN or infinite offsets")
    if abs(model[0] - transistor[0]) > START_TOLERANCE_PS:
        raise ValueError(f"the model starts at {model[0]:.2f} ps, not at the transistors' "
                         f"{transistor[0]:.2f} ps")
    steps = np.diff(transistor[:count + 1])
    largest = np.abs(steps).max()
    if largest == 0:
        raise ValueError("the transistors' edge offset does not move")
    difference = np.abs(np.diff(model[:count + 1]) - steps)
    return float(difference.max() / largest * 100)


# =============================================================================
# Command line
# =============================================================================

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m sspll.measure",
        description="Figures from an ngspice wrdata table "
                    "(set wr_singlescale, set wr_vecnames).")
    commands = parser.add_subparsers(dest="command", required=True)

    lock = commands.add_parser("lock", help="lock figures of the ring")
    lock.add_argument("file")
    lock.add_argument("--ref", required=True, help="reference vector")
    lock.add_argument("--ring", required=True, help="ring vector")
    lock.add_argument("--ref-level", type=float, required=True,
                      help="reference threshold in V")
    lock.add_argument("--ring-level", type=float, required=True,
                      help="ring threshold in V")
    lock.add_argument("--n-div", type=int, required=True,
                      help="feedback division ratio")
    lock.add_argument("--f-ref", type=float, required=True,
                      help="reference frequency in Hz")
    lock.add_argument("--last", type=int, default=10,
                      help="reference cycles taken as locked (default 10)")

    power = commands.add_parser(
        "power", help="average supply power",
        description="The current vector is the supply source's branch "
                    "current as ngspice writes it (negative while "
                    "delivering); it is negated to get the drawn current.")
    power.add_argument("file")
    power.add_argument("--current", required=True,
                       help="supply source current vector, e.g. i(vdd)")
    power.add_argument("--vdd", type=float, required=True,
                       help="supply voltage in V")
    power.add_argument("--from", dest="t_start", type=float, required=True,
                       help="window start in s")
    power.add_argument("--to", dest="t_stop", type=float, required=True,
                       help="window stop in s")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        if arguments.command == "lock":
            waves = read_wrdata(arguments.file,
                                [arguments.ref, arguments.ring])
            figures = lock_figures(
                waves["time"], waves[arguments.ref], waves[arguments.ring],
                ref_level=arguments.ref_level,
                ring_level=arguments.ring_level,
                n_div=arguments.n_div, f_ref=arguments.f_ref,
                last=arguments.last)
            names = ("start_error_ps", "lock_freq_ppm", "lock_wander_ps")
            lines = [f"{name} = {figures[name]:.6g}" for name in names]
        else:
            waves = read_wrdata(arguments.file, [arguments.current])
            power = average_power_mw(
                waves["time"], -waves[arguments.current], arguments.vdd,
                arguments.t_start, arguments.t_stop)
            lines = [f"power_mw = {power:.6g}"]
    except ValueError as error:
        print(f"sspll.measure: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
