# =============================================================================
# model.py    Edge-by-edge behavioural model of the SSPLL
# =============================================================================
"""The loop advanced one reference period at a time.

Between reference edges the ring's phase is integrated from its measured
tuning f(band, VCTRL), while the filter is updated exactly for the currents
of the two pumps. The sub-sampling detector delivers the measured charge
Q(e) of its whole-period curve, where e is the ring's rising VREF crossing
minus the sampling instant. The helper's tri-state detector compares REFD
with DIV, and its dead zone lets through only the part of an UP or DN pulse
that outlasts the zone, at its measured current and with its measured
fixed charge a pulse (helper keys fixed_up_c and fixed_down_c, signed, into
VCTRL; none where absent). The detector's latch makes every pulse whole, so
a pulse that closes early still delivers the least charge measured for one
(least_up_c and least_down_c, signed; none where absent). Slips, false locks
and helper pulses therefore come out of the model by themselves.

Parameters are a dictionary, kept as JSON (see `nominal_params` for every
other key). Times are in seconds, charges in coulombs, voltages in volts.
"""

import copy
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sspll.loopgain import LoopGain

BANDS = 16


# =============================================================================
# Parameters
# =============================================================================

def nominal_params(vdd=1.8):
    """The plan's nominal loop, SSPLL architecture sections 4 to 6.

    Band b runs at 1.0 GHz * 1.06^(8 - b) at mid-window with 250 MHz/V,
    so band 8 locks 1.0 GHz at 0.5 VDD. The detector is a sine of the
    ring's phase whose slope gives K_d = 0.45 uA/rad at 24 units.
    """
    vctrl = np.linspace(0.1, 0.9, 9) * vdd
    freq = [[1.0e9 * 1.06 ** (8 - band) * (1 + 0.25 * (v - vdd / 2))
             for v in vctrl] for band in range(BANDS)]
    period = 1e-9
    kd = 0.45e-6
    slope = kd * 2 * math.pi * 1.0e9 / 50e6          # C per s of offset
    offsets = np.linspace(-period / 2, period / 2, 33)[:-1]
    charges = slope * period / (2 * math.pi) * np.sin(2 * math.pi * offsets / period)
    return {
        "name": "nominal",
        "vdd": vdd,
        "f_ref_hz": 50e6,
        "ring": {"vctrl_v": vctrl.tolist(), "freq_hz": freq},
        "detector": {"offset_s": offsets.tolist(), "charge_c": charges.tolist(),
                     "trim_units": 24, "period_s": period,
                     "sample_delay_s": 0.45e-9, "pulse_delay_s": 0.02e-9,
                     "pulse_s": 2 * period / 3, "memory": 0.0, "first_share": 1.0},
        "helper": {"zone_up_s": period / 6, "zone_down_s": period / 6,
                   "current_a": 70e-6, "period_s": period, "min_pulse_s": 30e-12,
                   "refd_delay_s": 0.75e-9, "div_delay_s": 0.30e-9,
                   "release_offset_cycles": 0},
        "filter": {"r_ohm": 18.7e3, "c1_f": 24e-12, "c2_f": 0.7e-12},
        "monitor": {"lo_v": 0.3 * vdd, "hi_v": 0.7 * vdd, "delay_s": 5e-9},
        "preset": {"lo_v": 0.3 * vdd, "mid_v": 0.5 * vdd, "hi_v": 0.7 * vdd,
                   "tau_s": 10e-9},
        "bank": {"slow_band_s": 90e-6},
        "leak_a": 0.0,
    }


def load_params(path):
    """Parameters from a JSON file, checked for every key that the model reads."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    check_params(params, str(path))
    return params


def save_params(params, path):
    Path(path).write_text(json.dumps(_plain(params), indent=1) + "\n")


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def check_params(params, where="parameters"):
    """Raises ValueError naming the first missing or unusable entry."""
    template = nominal_params()
    for group, entries in template.items():
        if group not in params:
            raise ValueError(f"{where}: no '{group}'")
        if isinstance(entries, dict):
            for key in entries:
                if key not in params[group]:
                    raise ValueError(f"{where}: no '{group}.{key}'")
    ring = params["ring"]
    vctrl = np.asarray(ring["vctrl_v"], dtype=float)
    freq = np.asarray(ring["freq_hz"], dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"{where}: ring.vctrl_v must rise, with two values or more")
    if freq.shape != (BANDS, vctrl.size) or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError(f"{where}: ring.freq_hz must be {BANDS} rows of "
                         f"{vctrl.size} positive frequencies")
    detector = params["detector"]
    offsets = np.asarray(detector["offset_s"], dtype=float)
    charges = np.asarray(detector["charge_c"], dtype=float)
    period = float(detector["period_s"])
    if offsets.shape != charges.shape or offsets.size < 8:
        raise ValueError(f"{where}: detector needs eight offsets or more, one charge each")
    if np.any(np.diff(offsets) <= 0) or offsets[-1] - offsets[0] >= period:
        raise ValueError(f"{where}: detector offsets must rise within one period")
    if not np.all(np.isfinite(charges)):
        raise ValueError(f"{where}: detector charges must be finite")
    filt = params["filter"]
    if min(filt["r_ohm"], filt["c1_f"], filt["c2_f"]) <= 0:
        raise ValueError(f"{where}: filter values must be positive")
    for key in ("fixed_up_c", "fixed_down_c", "least_up_c", "least_down_c"):
        if key in params["helper"] and not math.isfinite(float(params["helper"][key])):
            raise ValueError(f"{where}: helper.{key} must be finite")
    delay = float(params["monitor"]["delay_s"])
    if not 0 <= delay < 1 / float(params["f_ref_hz"]):
        raise ValueError(f"{where}: the window comparators' delay of {delay:.3e} s must lie "
                         f"within a reference cycle")


# =============================================================================
# Blocks as the model sees them
# =============================================================================

class Tuning:
    """f(band, VCTRL) from the measured table, a cubic in VCTRL per band.

    Outside the measured range the end slope is continued. A fractional
    band, a unit part way through a slow move, is interpolated in log f.
    """

    def __init__(self, ring):
        self.vctrl = np.asarray(ring["vctrl_v"], dtype=float)
        freq = np.asarray(ring["freq_hz"], dtype=float)
        degree = min(3, self.vctrl.size - 1)
        self.centre = float(self.vctrl.mean())
        self.low, self.high = float(self.vctrl[0]), float(self.vctrl[-1])
        # plain floats, because the loop evaluates these a hundred times a cycle
        self.fits = [tuple(float(c) for c in np.polyfit(self.vctrl - self.centre, row, degree))
                     for row in freq]
        self.ends = []
        for fit in self.fits:
            ends = []
            for edge in (self.low, self.high):
                x = edge - self.centre
                ends.append((_horner(fit, x), _horner(_derivative(fit), x)))
            self.ends.append(ends)

    def _band(self, band, v):
        if v < self.low:
            value, slope = self.ends[band][0]
            return value + slope * (v - self.low)
        if v > self.high:
            value, slope = self.ends[band][1]
            return value + slope * (v - self.high)
        return _horner(self.fits[band], v - self.centre)

    def freq(self, band, v):
        band = min(max(band, 0.0), BANDS - 1.0)
        lower = int(band)
        share = band - lower
        f = max(self._band(lower, v), 1e6)
        if share > 1e-12:
            upper = max(self._band(lower + 1, v), 1e6)
            f = f ** (1 - share) * upper ** share
        return f

    def kvco(self, band, v, step=1e-3):
        return (self.freq(band, v + step) - self.freq(band, v - step)) / (2 * step)

    def vctrl_for(self, band, target, low=None, high=None):
        """VCTRL at which the band runs at target, by bisection; None if the
        band cannot reach it between low and high."""
        low = self.low if low is None else low
        high = self.high if high is None else high
        f_low, f_high = self.freq(band, low), self.freq(band, high)
        if not min(f_low, f_high) <= target <= max(f_low, f_high):
            return None
        rising = f_high > f_low
        for _ in range(60):
            middle = (low + high) / 2
            if (self.freq(band, middle) < target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class Detector:
    """Charge per reference cycle against the ring's phase, one whole period."""

    def __init__(self, detector):
        self.period = float(detector["period_s"])
        offsets = np.asarray(detector["offset_s"], dtype=float) / self.period
        charges = np.asarray(detector["charge_c"], dtype=float)
        # periodic table in phase, closed at both ends
        self.phase = np.concatenate((offsets - 1, offsets, offsets + 1))
        self.charge = np.tile(charges, 3)
        self.units = float(detector["trim_units"])
        self.sample_delay = float(detector["sample_delay_s"])
        self.pulse_delay = float(detector["pulse_delay_s"])
        self.pulse = float(detector["pulse_s"])
        self.memory = float(detector["memory"])
        if not 0.0 <= self.memory < 1.0:
            raise ValueError(f"detector memory {self.memory} is outside 0 to 1")
        # the first pulse from idle can carry the switches' injection alone,
        # of the other sign where the ring's charge is small (ss, -40 C)
        self.first_share = float(detector["first_share"])
        if not -1.0 <= self.first_share <= 1.5:
            raise ValueError(f"first pulse's share {self.first_share} is outside -1 to 1.5")

    def charge_at(self, error_s, period_s, units):
        """The charge scales with the trim units and, because the pump pulse
        is four replica stages long, with the VCO period."""
        phase = _centred(error_s / period_s)
        scale = units / self.units * period_s / self.period
        return float(np.interp(phase, self.phase, self.charge)) * scale

    def pulse_for(self, period_s):
        return self.pulse * period_s / self.period

    def lock_offset(self):
        """Offset, as a share of the period, where the charge crosses zero
        rising; the one nearest zero if there are several."""
        x, q = self.phase, self.charge
        index = np.flatnonzero((q[:-1] < 0) & (q[1:] >= 0))
        if index.size == 0:
            raise ValueError("detector curve has no rising zero crossing")
        roots = x[index] - q[index] * (x[index + 1] - x[index]) / (q[index + 1] - q[index])
        roots = roots[(roots >= -0.5) & (roots < 0.5)]
        if roots.size == 0:
            raise ValueError("detector curve has no rising zero crossing in the period")
        return float(roots[np.argmin(np.abs(roots))])

    def slope(self, period_s, units, width=0.02):
        """dQ/de at the lock offset, in C per s, from a chord of +/- width
        of the period."""
        x0 = self.lock_offset()
        q = [self.charge_at((x0 + sign * width) * period_s, period_s, units)
             for sign in (-1, 1)]
        return (q[1] - q[0]) / (2 * width * period_s)


def _horner(coefficients, x):
    value = 0.0
    for c in coefficients:
        value = value * x + c
    return value


def _derivative(coefficients):
    order = len(coefficients) - 1
    return tuple(c * (order - k) for k, c in enumerate(coefficients[:-1]))


def _centred(x):
    return (x + 0.5) % 1.0 - 0.5


# =============================================================================
# Linear loop at one state
# =============================================================================

def loop_gain(params, band, vctrl, n_div, units):
    """LoopGain of the locked loop at a band, VCTRL, N and trim."""
    tuning = Tuning(params["ring"])
    detector = Detector(params["detector"])
    f_ref = float(params["f_ref_hz"])
    f_vco = n_div * f_ref
    slope = detector.slope(1 / f_vco, units)
    kd = slope * f_ref / (2 * math.pi * f_vco)
    filt = params["filter"]
    return LoopGain(kd, tuning.kvco(band, vctrl), filt["r_ohm"], filt["c1_f"],
                    filt["c2_f"], f_ref, detector.memory,
                    pulse_delay_s=detector.pulse_delay, pulse_s=detector.pulse_for(1 / f_vco))


# =============================================================================
# Edge-by-edge loop
# =============================================================================

@dataclass
class Controls:
    """The logic's outputs, held for one reference cycle."""
    bias_en: bool = True
    pre_en: bool = False
    pre_lo: bool = False
    pre_mid: bool = False
    pre_hi: bool = False
    cnt_en: bool = False
    band: int = 8             # thermometer units on, 0 fastest
    band_slow: bool = False
    sspd_en: bool = False
    fll_en: bool = False
    trim: int = 24            # pump output units
    div_p: int = 4            # N - 16
    div_rstb: bool = True


@dataclass
class Cycle:
    """What one reference cycle gave. Times are absolute."""
    t_s: float
    phase_error_s: float
    freq_hz: float
    vctrl_v: float
    band: float
    charge_c: float
    refd_s: float
    div_s: list = field(default_factory=list)
    div8_s: list = field(default_factory=list)
    upz: list = field(default_factory=list)      # (start, stop) of each pulse
    dnz: list = field(default_factory=list)
    vhi: bool = False
    vlo: bool = False
    sampled_vctrl_v: float = float("nan")     # VCTRL and VC1 at the sampling instant
    sampled_vc1_v: float = float("nan")


class Loop:
    """The loop from a state: band, VCTRL (and VC1, which is VCTRL unless
    given), and the ring's phase, given as the offset of its edge from the
    first sampling instant."""

    STEP = 0.25e-9

    def __init__(self, params, n_div=20, band=8, vctrl=None, phase_error_s=0.0,
                 divider_running=True, vc1=None):
        check_params(params)
        self.params = copy.deepcopy(params)
        self.tuning = Tuning(params["ring"])
        self.detector = Detector(params["detector"])
        self.helper = params["helper"]
        self.f_ref = float(params["f_ref_hz"])
        self.t_ref = 1 / self.f_ref
        filt = params["filter"]
        self.r, self.c1, self.c2 = filt["r_ohm"], filt["c1_f"], filt["c2_f"]
        self.tau = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        self.vdd = float(params["vdd"])

        vctrl = self.vdd / 2 if vctrl is None else float(vctrl)
        self.t = 0.0
        self.band = float(band)
        self.charge = (self.c1 + self.c2) * vctrl    # total on C1 and C2
        self.difference = 0.0                        # VCTRL - VC1
        if vc1 is not None:
            self._set_voltages(vctrl, float(vc1))
        self.window = (False, False)    # VHI and VLO
        self.n_div = n_div
        self.scale = 1.0               # the ring's drift, which a bench may set
        self.div8_phase = 3            # ring edges from the tap's gate to DIV8, 0 to 7

        # ring phase in cycles, integer at a rising VREF crossing
        f = self.tuning.freq(self.band, vctrl)
        self.theta = -phase_error_s * f - self.detector.sample_delay * f

        # helper detector and dividers
        self.pfd = 0                   # +1 UP, -1 DN
        self.pfd_since = 0.0
        self.pulse_open = None         # start of an UPZ or DNZ pulse in flight
        self.pulse_fed = False         # that pulse opened with the helper pump armed
        self.div_running = divider_running
        self.release_armed = False
        self.next_div = None
        if divider_running:
            # DIV on the ring edge nearest the first sampling instant, as the
            # divider reset's release aligns it
            self.next_div = math.ceil(self.theta + self.detector.sample_delay * f - 0.5)
        self.div8_next = None
        self.pending = []              # (time, kind) of edges already decided
        self.settled_charge = 0.0      # last cycle's charge, held in the pump's mirrors
        self.pump_idle = True          # the next pulse is the first from idle

    # -------------------------------------------------------------------------
    # State
    # -------------------------------------------------------------------------
    @property
    def vctrl(self):
        return self._voltages()[0]

    def _voltages(self):
        v1 = (self.charge - self.c2 * self.difference) / (self.c1 + self.c2)
        return v1 + self.difference, v1

    def _set_voltages(self, v2, v1):
        self.charge = self.c1 * v1 + self.c2 * v2
        self.difference = v2 - v1

    # -------------------------------------------------------------------------
    # One reference cycle
    # -------------------------------------------------------------------------
    def step(self, ctl: Controls) -> Cycle:
        t0, t1 = self.t, self.t + self.t_ref
        window = self._monitor(ctl)
        n_div = 16 + int(ctl.div_p)
        self.n_div = n_div
        period = 1 / (n_div * self.f_ref)
        pumps = ctl.bias_en

        # bank
        if not ctl.band_slow:
            self.band = float(ctl.band)

        # fixed event times in the cycle
        detector = self.detector
        t_sample = t0 + detector.sample_delay
        t_refd = t0 + float(self.helper["refd_delay_s"])
        pulse_width = detector.pulse_for(period)
        pulse_start = t_sample + detector.pulse_delay
        pulse_stop = pulse_start + pulse_width

        if not ctl.fll_en:
            self._close_pulse(None, 0, [], [])
            self.pfd = 0
        if not ctl.div_rstb:
            self.div_running = False
            self.next_div = None
            self.release_armed = False
            self.pending = [p for p in self.pending if p[1] != "div"]
        elif not self.div_running:
            self.release_armed = True
        if ctl.cnt_en and self.div8_next is None:
            self.div8_next = math.ceil(self.theta) + self.div8_phase
        if not ctl.cnt_en:
            self.div8_next = None

        cycle = Cycle(t_s=t0, phase_error_s=float("nan"), freq_hz=float("nan"),
                      vctrl_v=float("nan"), band=self.band, charge_c=0.0, refd_s=t_refd)
        sspd_current = 0.0
        refd_done = False
        sampled = False
        t = t0
        f_before = self.scale * self.tuning.freq(self.band, self.vctrl)
        while t < t1 - 1e-18:
            # the currents are constant between marks
            stop = min(t + self.STEP, t1)
            marks = [t_sample, t_refd, pulse_start, pulse_stop]
            marks += [when for when, _ in self.pending]
            if self.pfd != 0:
                marks.append(self.pfd_since + self._zone_width(self.pfd))
            if self.div_running and self.next_div is not None:
                marks.append(t + (self.next_div - self.theta) / f_before
                             + float(self.helper["div_delay_s"]))
            for mark in marks:
                if t < mark < stop:
                    stop = mark
            h = stop - t

            # currents over the step
            current = float(self.params["leak_a"])
            if pumps and ctl.sspd_en and pulse_start <= t < pulse_stop:
                current += sspd_current
            current += self._helper_current(t, ctl, pumps)

            # filter and ring over the step
            self._filter(current, h, ctl)
            if ctl.band_slow:
                self._slew_band(ctl.band, h)
            f_after = self.scale * self.tuning.freq(self.band, self.vctrl)
            theta_before = self.theta
            self.theta += h * (f_before + f_after) / 2
            f_before = f_after

            # ring edges crossed in the step
            self._divider_edges(theta_before, t, h, n_div)
            if self.div8_next is not None:
                while self.div8_next <= self.theta:
                    when = t + (self.div8_next - theta_before) / (self.theta - theta_before) * h
                    cycle.div8_s.append(when)
                    self.div8_next += 8
            t = stop

            # events at the end of the step
            if not sampled and t >= t_sample - 1e-18:
                sampled = True
                error = -_centred(self.theta) / f_after
                cycle.phase_error_s = error
                cycle.freq_hz = f_after
                cycle.sampled_vctrl_v, cycle.sampled_vc1_v = self._voltages()
                settled = detector.charge_at(error, 1 / f_after, ctl.trim)
                if self.pump_idle:
                    charge = detector.first_share * settled
                else:
                    charge = ((1 - detector.memory) * settled
                              + detector.memory * self.settled_charge)
                self.settled_charge = settled
                self.pump_idle = not (pumps and ctl.sspd_en)
                if pumps and ctl.sspd_en:
                    cycle.charge_c = charge
                    sspd_current = charge / pulse_width
            if not refd_done and t >= t_refd - 1e-18:
                refd_done = True
                self._refd(t, ctl, n_div, cycle)
            due = sorted(p for p in self.pending if p[0] <= t + 1e-15)
            for when, kind in due:
                self.pending.remove((when, kind))
                if kind == "div":
                    cycle.div_s.append(when)
                    if ctl.fll_en:
                        self._pfd_edge(-1, when, cycle)
            self._zone(t, ctl, cycle)

        self.t = t1
        cycle.vctrl_v = self.vctrl
        cycle.band = self.band
        cycle.vhi, cycle.vlo = window
        return cycle

    # -------------------------------------------------------------------------
    # Pieces of a step
    # -------------------------------------------------------------------------
    def _filter(self, current, h, ctl):
        preset = self.params["preset"]
        level = None
        if ctl.pre_en:
            for name, on in (("lo_v", ctl.pre_lo), ("mid_v", ctl.pre_mid), ("hi_v", ctl.pre_hi)):
                if on:
                    level = float(preset[name])
        if level is not None:
            decay = math.exp(-h / float(preset["tau_s"]))
            v2, v1 = self._voltages()
            self._set_voltages(level + (v2 - level) * decay, level + (v1 - level) * decay)
            return
        decay = math.exp(-h / self.tau)
        self.difference = (self.difference * decay
                           + current * self.tau / self.c2 * (1 - decay))
        self.charge += current * h
        # the pumps' outputs run out of headroom at the rails
        v2, v1 = self._voltages()
        if not (0.0 <= v2 <= self.vdd and 0.0 <= v1 <= self.vdd):
            self._set_voltages(min(max(v2, 0.0), self.vdd), min(max(v1, 0.0), self.vdd))

    def _slew_band(self, target, h):
        rate = 1 / float(self.params["bank"]["slow_band_s"])
        if self.band < target:
            self.band = min(target, self.band + rate * h)
        elif self.band > target:
            self.band = max(target, self.band - rate * h)

    def _divider_edges(self, theta_before, t, h, n_div):
        if not self.div_running or self.next_div is None:
            return
        while self.next_div <= self.theta:
            crossing = t + (self.next_div - theta_before) / (self.theta - theta_before) * h
            self.pending.append((crossing + float(self.helper["div_delay_s"]), "div"))
            self.next_div += n_div

    def _refd(self, t, ctl, n_div, cycle):
        if self.release_armed and ctl.div_rstb:
            # the release is retimed by REFD: DIV comes N ring edges later
            self.release_armed = False
            self.div_running = True
            self.next_div = (math.ceil(self.theta) + n_div - 1
                             + int(self.helper["release_offset_cycles"]))
        if ctl.fll_en:
            self._pfd_edge(+1, t, cycle)

    def _pfd_edge(self, sign, t, cycle):
        """REFD is +1, DIV is -1, on a tri-state detector."""
        if self.pfd == -sign:
            self._close_pulse(t, 0, cycle.upz, cycle.dnz)
        elif self.pfd == 0:
            self.pfd = sign
            self.pfd_since = t

    def _zone_width(self, sign):
        zone = self.helper["zone_up_s"] if sign > 0 else self.helper["zone_down_s"]
        return float(zone) * (1 / (self.n_div * self.f_ref)) / float(self.helper["period_s"])

    def _zone(self, t, ctl, cycle):
        if self.pfd != 0 and self.pulse_open is None:
            start = self.pfd_since + self._zone_width(self.pfd)
            if t >= start:
                self.pulse_open = start
                self.pulse_fed = ctl.bias_en and ctl.fll_en
                if self.pulse_fed:
                    self._fixed_charge(self.pfd)

    def _side_charge(self, name, sign):
        """The helper key name_up_c or name_down_c for a pulse's sign, 0 where
        absent."""
        return float(self.helper.get(f"{name}_{'up' if sign > 0 else 'down'}_c", 0.0))

    def _fixed_charge(self, sign):
        """The helper pump's charge a pulse beyond its current's, which the
        mirror sources give up while the switches are open: into C2 at once."""
        self._inject(self._side_charge("fixed", sign))

    def _inject(self, charge):
        if charge:
            self.charge += charge
            self.difference += charge / self.c2

    def _least_charge(self, t):
        """Tops a pulse that closes early up to the least charge of a whole
        pulse, into C2 at once."""
        sign = self.pfd
        least = self._side_charge("least", sign)
        delivered = (self._side_charge("fixed", sign)
                     + sign * float(self.helper["current_a"]) * (t - self.pulse_open))
        if sign * least > sign * delivered:
            self._inject(least - delivered)

    def _close_pulse(self, t, state, upz, dnz):
        if self.pulse_open is not None and t is not None:
            if t - self.pulse_open >= float(self.helper["min_pulse_s"]):
                (upz if self.pfd > 0 else dnz).append((self.pulse_open, t))
            if self.pulse_fed:
                self._least_charge(t)
        self.pulse_open = None
        self.pulse_fed = False
        self.pfd = state

    def _helper_current(self, t, ctl, pumps):
        if not (pumps and ctl.fll_en) or self.pfd == 0:
            return 0.0
        start = self.pfd_since + self._zone_width(self.pfd)
        if t < start:
            return 0.0
        return self.pfd * float(self.helper["current_a"])

    def _monitor(self, ctl):
        """The window comparators decide on VC1 at the cycle's clock edge and
        rest, holding their outputs, while the presets drive."""
        if not ctl.pre_en:
            monitor = self.params["monitor"]
            v1 = self._voltages()[1]
            self.window = (v1 > float(monitor["hi_v"]), v1 < float(monitor["lo_v"]))
        return self.window

