# =============================================================================
# loopgain.py    Sampled loop gain, bandwidth and margin of the SSPLL
# =============================================================================
"""Type II, third-order loop, sampled once a reference period.

The detector samples the ring's edge offset e_k at each reference edge and
the pump delivers the charge S e_k in one short pulse, d after the sample
and w long. The filter's response to that charge moves the ring's edge by

    g(t) = K_vco / f_vco * integral of v(t) = K_vco / f_vco * G(t)
    G(s) = Z(s) / s = 1 / (C s^2) + (tz - tp) / (C s) - (tz - tp) / (C (s + 1 / tp))
    Z(s) = (1 + s tz) / (s C (1 + s tp)),  C = C1 + C2,  tz = R C1,  tp = R C1 C2 / C

so that, with the pulse's charge spread over [d, d + w] and r = e^(-T / tp),

    G(z) = 1 / C * [T z / (z - 1)^2 + (tz - tp - d - w / 2) / (z - 1)
                    - (tz - tp) E r / (z - r)]
    E r  = tp / w * (e^(-(T - d - w) / tp) - e^(-(T - d) / tp))

sums the samples G(nT), n >= 1. The pump's memory takes a share a of each
cycle's charge from the cycle before, D(z) = 1 - a + a z^-1, and the loop
gain in edge offset is

    L(z) = S D(z) K_vco / f_vco G(z),   S = K_d 2 pi f_vco / f_ref

with K_d the detector's mean pump current per radian of VCO phase. The
closed loop is H = L / (1 + L) at z = e^(j 2 pi f T), and the bandwidth
figure is the -3 dB frequency of |H| below f_ref / 2.

With sampled = False the loop is the continuous one that the plan used,
K_d D(s) Z(s) 2 pi K_vco / s e^(-s T / 2), a zero-order hold's lag standing
for the sampling; it is kept to show what that lag gives.
"""

from dataclasses import dataclass

import numpy as np

TWO_PI = 2 * np.pi


@dataclass(frozen=True)
class LoopGain:
    kd_a_per_rad: float
    kvco_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    f_ref_hz: float = 50e6
    memory: float = 0.0
    pulse_delay_s: float = 0.0
    pulse_s: float = 0.0
    sampled: bool = True

    def __post_init__(self):
        period = 1 / self.f_ref_hz
        if min(self.r_ohm, self.c1_f, self.c2_f, self.f_ref_hz) <= 0:
            raise ValueError("R, C1, C2 and f_ref must be positive")
        if self.pulse_delay_s < 0 or self.pulse_s < 0 or self.pulse_delay_s + self.pulse_s >= period:
            raise ValueError("the pump pulse must lie within one reference period after the sample")
        if not 0 <= self.memory < 1:
            raise ValueError(f"memory share {self.memory} is outside 0 to 1")

    # -------------------------------------------------------------------------
    # Filter
    # -------------------------------------------------------------------------
    def impedance(self, f_hz):
        s = 1j * TWO_PI * np.asarray(f_hz, dtype=float)
        series = self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        return (1 + s * self.r_ohm * self.c1_f) / (
            s * (self.c1_f + self.c2_f) * (1 + s * self.r_ohm * series))

    def sampled_response(self, z):
        """G(z) in V s per C: the sum over n >= 1 of z^-n times the integral
        of VCTRL up to the n-th sample after a unit charge pulse."""
        z = np.asarray(z, dtype=complex)
        period = 1 / self.f_ref_hz
        total = self.c1_f + self.c2_f
        zero = self.r_ohm * self.c1_f
        pole = self.r_ohm * self.c1_f * self.c2_f / total
        delay, width = self.pulse_delay_s, self.pulse_s
        ratio = np.exp(-period / pole)
        if width > 0:
            spread = pole / width * (np.exp(-(period - delay - width) / pole)
                                     - np.exp(-(period - delay) / pole))
        else:
            spread = np.exp(-(period - delay) / pole)
        return (period * z / (z - 1) ** 2
                + (zero - pole - delay - width / 2) / (z - 1)
                - (zero - pole) * spread / (z - ratio)) / total

    # -------------------------------------------------------------------------
    # Transfers
    # -------------------------------------------------------------------------
    def open_loop(self, f_hz):
        f_hz = np.asarray(f_hz, dtype=float)
        if not self.sampled:
            return self.continuous_open_loop(f_hz)
        z = np.exp(1j * TWO_PI * f_hz / self.f_ref_hz)
        memory = 1 - self.memory + self.memory / z
        slope_per_rad = self.kd_a_per_rad / self.f_ref_hz      # C per rad of VCO phase
        # S K_vco / f_vco with S in C per s of edge offset: 2 pi f_vco cancels
        return slope_per_rad * TWO_PI * self.kvco_hz_per_v * memory * self.sampled_response(z)

    def continuous_open_loop(self, f_hz):
        s = 1j * TWO_PI * np.asarray(f_hz, dtype=float)
        lag = np.exp(-s / (2 * self.f_ref_hz))
        memory = 1 - self.memory + self.memory * np.exp(-s / self.f_ref_hz)
        return (self.kd_a_per_rad * memory * self.impedance(f_hz) * TWO_PI
                * self.kvco_hz_per_v / s * lag)

    def closed_loop(self, f_hz):
        gain = self.open_loop(f_hz)
        return gain / (1 + gain)

    def error(self, f_hz):
        return 1 / (1 + self.open_loop(f_hz))

    # -------------------------------------------------------------------------
    # Figures
    # -------------------------------------------------------------------------
    def crossover_hz(self):
        """Lowest frequency where |L| falls through 1."""
        return _falling_through(lambda f: np.abs(self.open_loop(f)), 1.0,
                                high=self.f_ref_hz / 2)

    def phase_margin_deg(self):
        angle = np.angle(self.open_loop(self.crossover_hz()), deg=True)
        return float(180 + angle)

    def bandwidth_hz(self):
        """Lowest frequency where |H| falls through 1/sqrt(2)."""
        return _falling_through(lambda f: np.abs(self.closed_loop(f)), 1 / np.sqrt(2),
                                high=self.f_ref_hz / 2)

    def peaking_db(self):
        f = np.logspace(3, np.log10(self.f_ref_hz / 2), 2000)
        return float(20 * np.log10(np.abs(self.closed_loop(f)).max()))


def _falling_through(magnitude, level, low=1e3, high=25e6, points=4000):
    """Bisects the first fall of magnitude through level on a log grid."""
    f = np.logspace(np.log10(low), np.log10(high), points)
    m = magnitude(f)
    if not np.all(np.isfinite(m)):
        raise ValueError("loop transfer is not finite on the frequency grid")
    below = np.flatnonzero((m[:-1] >= level) & (m[1:] < level))
    if below.size == 0:
        raise ValueError(f"magnitude does not fall through {level:.4g} "
                         f"between {low:.3g} and {high:.3g} Hz")
    a, b = f[below[0]], f[below[0] + 1]
    for _ in range(60):
        middle = np.sqrt(a * b)
        if magnitude(middle) >= level:
            a = middle
        else:
            b = middle
    return float(np.sqrt(a * b))
