# =============================================================================
# loopgain.py    Linear loop gain, bandwidth and margin of the SSPLL
# =============================================================================
"""Type II, third-order loop in VCO phase.

    L(s) = K_d D(s) Z(s) 2 pi K_vco / s  e^(-s T_ref / 2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    D(s) = 1 - a + a e^(-s T_ref)

K_d is the sub-sampling detector's mean pump current per radian of VCO
phase. The half-period delay stands for the detector's sampling, and D for
the pump's memory: a share a of each cycle's charge follows the previous
cycle's error, because the pump's mirrors start each pulse from it. The
reference-to-output transfer in VCO phase is H = L / (1 + L), and the
bandwidth figure is the -3 dB frequency of |H|.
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

    # -------------------------------------------------------------------------
    # Transfers
    # -------------------------------------------------------------------------
    def impedance(self, f_hz):
        s = 1j * TWO_PI * np.asarray(f_hz, dtype=float)
        series = self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        return (1 + s * self.r_ohm * self.c1_f) / (
            s * (self.c1_f + self.c2_f) * (1 + s * self.r_ohm * series))

    def open_loop(self, f_hz):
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
        return _falling_through(lambda f: np.abs(self.open_loop(f)), 1.0)

    def phase_margin_deg(self):
        angle = np.angle(self.open_loop(self.crossover_hz()), deg=True)
        return float(180 + angle)

    def bandwidth_hz(self):
        """Lowest frequency where |H| falls through 1/sqrt(2)."""
        return _falling_through(lambda f: np.abs(self.closed_loop(f)), 1 / np.sqrt(2))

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
