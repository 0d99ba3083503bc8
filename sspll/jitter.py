# =============================================================================
# jitter.py    Jitter, SNR and loop-noise relations for the ADC clock
# =============================================================================
"""Relations of "Jitter-Power Trade-Offs in PLLs" (B. Razavi, IEEE
Transactions on Circuits and Systems I, 2021), cited by section and equation.

Phase-noise densities follow the paper's use: S is a spot phase noise in
rad^2/Hz (dBc/Hz as a power ratio), integrated over both sidebands, so the
rms phase is the square root of twice its one-sided integral.
"""

import math

BOLTZMANN = 1.380649e-23


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return value


def _bits(bits):
    if isinstance(bits, bool) or int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive whole number, not {bits!r}")
    return int(bits)


def _jitter_to_quantisation(jitter_s, f_in_hz, bits):
    """P_j / P_q for a full-scale sine, from section VIII-A, eqs. (28) and (29)."""
    return 6 * math.pi ** 2 * f_in_hz ** 2 * jitter_s ** 2 * 4.0 ** bits


# =============================================================================
# Converter SNR, section VIII-A
# =============================================================================
def ideal_snr_db(bits: int) -> float:
    """SNR of an ideal M-bit converter with a full-scale sine, (A^2/2)/P_q
    with P_q of eq. (29)."""
    return 10 * math.log10(1.5 * 4.0 ** _bits(bits))


def jitter_snr_db(jitter_s: float, f_in_hz: float) -> float:
    """SNR set by sampling jitter alone, (A^2/2)/P_j with
    P_j = 2 pi^2 A^2 f_in^2 sigma^2 (section VIII-A)."""
    jitter_s = _positive("jitter_s", jitter_s)
    f_in_hz = _positive("f_in_hz", f_in_hz)
    return -20 * math.log10(2 * math.pi * f_in_hz * jitter_s)


def snr_penalty_db(jitter_s: float, f_in_hz: float = 100e6, bits: int = 6) -> float:
    """Loss of SNR of an M-bit converter from rms clock jitter, the m of
    eq. (28)."""
    if float(jitter_s) == 0:
        return 0.0
    ratio = _jitter_to_quantisation(_positive("jitter_s", jitter_s),
                                    _positive("f_in_hz", f_in_hz), _bits(bits))
    return 10 * math.log10(1 + ratio)


def jitter_for_penalty_s(penalty_db: float, bits: int, f_in_hz: float) -> float:
    """Largest rms jitter for a penalty of m dB at input f_in, eq. (30).
    With f_in = f_CK / 2 this is eq. (31)."""
    penalty_db = _positive("penalty_db", penalty_db)
    f_in_hz = _positive("f_in_hz", f_in_hz)
    bits = _bits(bits)
    variance = (10 ** (penalty_db / 10) - 1) / (
        3 * math.pi ** 2 * f_in_hz ** 2 * 2.0 ** (2 * bits + 1))
    return math.sqrt(variance)


def jitter_at_quantisation_s(bits: int, f_in_hz: float) -> float:
    """Jitter at which P_j equals P_q of eq. (29), which is a penalty of 3.01 dB."""
    f_in_hz = _positive("f_in_hz", f_in_hz)
    return 1 / (math.pi * f_in_hz * 2.0 ** _bits(bits) * math.sqrt(6))


# =============================================================================
# Oscillator and reference, sections IV and V
# =============================================================================
def vco_jitter_s(plateau: float, f2_hz: float, f_ck_hz: float) -> float:
    """Jitter of a VCO plateau S_1 to f_2 with an alpha/f^2 tail, eq. (3)."""
    plateau = _positive("plateau", plateau)
    f2_hz = _positive("f2_hz", f2_hz)
    f_ck_hz = _positive("f_ck_hz", f_ck_hz)
    return math.sqrt(4 * plateau * f2_hz) / (2 * math.pi * f_ck_hz)


def optimum_bandwidth_hz(alpha: float, n_div: float, s_ref: float) -> float:
    """Bandwidth at which VCO and reference contributions are equal, eq. (13),
    for a free-running VCO of alpha / f^2 and a flat reference S_REF."""
    alpha = _positive("alpha", alpha)
    n_div = _positive("n_div", n_div)
    s_ref = _positive("s_ref", s_ref)
    return math.sqrt(4 * alpha / (math.pi * n_div ** 2 * s_ref))


def reference_bandwidth_hz(jitter_s: float, f_ref_hz: float, s_ref: float) -> float:
    """Bandwidth at which the reference takes half of sigma_j^2, eq. (16)."""
    jitter_s = _positive("jitter_s", jitter_s)
    f_ref_hz = _positive("f_ref_hz", f_ref_hz)
    s_ref = _positive("s_ref", s_ref)
    return 2 * math.pi * jitter_s ** 2 * f_ref_hz ** 2 / s_ref


def reference_jitter_s(s_ref: float, n_div: float, f1_hz: float, f_ck_hz: float) -> float:
    """Reference jitter through a first-order loop of bandwidth f_1, eq. (17)."""
    s_ref = _positive("s_ref", s_ref)
    n_div = _positive("n_div", n_div)
    f1_hz = _positive("f1_hz", f1_hz)
    f_ck_hz = _positive("f_ck_hz", f_ck_hz)
    return math.sqrt(math.pi * n_div ** 2 * s_ref * f1_hz) / (2 * math.pi * f_ck_hz)


def vco_power_w(jitter_s: float, q: float, f2_hz: float,
                temperature_k: float = 300.0, gamma: float = 1.0) -> float:
    """LC VCO power for a jitter with the VCO alone, eq. (9)."""
    jitter_s = _positive("jitter_s", jitter_s)
    q = _positive("q", q)
    f2_hz = _positive("f2_hz", f2_hz)
    kt = BOLTZMANN * _positive("temperature_k", temperature_k)
    return kt * (1 + gamma) / (math.pi * q ** 2 * f2_hz * jitter_s ** 2)


def vco_power_with_reference_w(jitter_s: float, q: float, f_ref_hz: float,
                               s_ref: float, s_cp: float = 0.0,
                               temperature_k: float = 300.0,
                               gamma: float = 1.0) -> float:
    """LC VCO power at the optimum bandwidth, eq. (24), or eq. (26) with the
    pump term S_CP added to S_REF."""
    jitter_s = _positive("jitter_s", jitter_s)
    q = _positive("q", q)
    f_ref_hz = _positive("f_ref_hz", f_ref_hz)
    s_total = _positive("s_ref", s_ref) + float(s_cp)
    kt = BOLTZMANN * _positive("temperature_k", temperature_k)
    return kt * (1 + gamma) * s_total / (
        math.pi ** 2 * q ** 2 * f_ref_hz ** 2 * jitter_s ** 4)


# =============================================================================
# Pump noise, section VI
# =============================================================================
def pump_phase_noise(noise_a2_per_hz: float, t_cp_s: float, t_ref_s: float,
                     i_p_a: float) -> float:
    """Input-referred phase noise of a pump with two equal sources of
    I_n^2 each, on for T_CP of every T_REF, eq. (25)."""
    noise = _positive("noise_a2_per_hz", noise_a2_per_hz)
    duty = _positive("t_cp_s", t_cp_s) / _positive("t_ref_s", t_ref_s)
    return 8 * math.pi ** 2 * duty * noise / _positive("i_p_a", i_p_a) ** 2


def transconductor_phase_noise(noise_a2_per_hz: float, duty: float,
                               kd_a_per_rad: float) -> float:
    """Eq. (25) for a pulsed transconductor pump. Its whole output noise
    during the pulse is scaled by the duty cycle and referred to the detector
    input by the gain K_d in A/rad, which stands for I_p / 2 pi."""
    noise = _positive("noise_a2_per_hz", noise_a2_per_hz)
    duty = _positive("duty", duty)
    if duty > 1:
        raise ValueError(f"duty must not exceed 1, not {duty}")
    return duty * noise / _positive("kd_a_per_rad", kd_a_per_rad) ** 2


def pump_current_for_noise_a(s_cp: float, t_cp_s: float, t_ref_s: float,
                             overdrive_v: float, temperature_k: float = 300.0,
                             gamma: float = 1.0) -> float:
    """Pump current that gives S_CP with 4kT gamma g_m sources, eq. (27)."""
    duty = _positive("t_cp_s", t_cp_s) / _positive("t_ref_s", t_ref_s)
    kt = BOLTZMANN * _positive("temperature_k", temperature_k)
    return 64 * math.pi ** 2 * duty * kt * gamma / (
        _positive("overdrive_v", overdrive_v) * _positive("s_cp", s_cp))
