# =============================================================================
# filter.py    Impedance at VCTRL of the whole top, fitted as the filter
# =============================================================================
"""The loop's filter as the pumps see it: an AC run of the whole top at the
lock VCTRL, every block connected and the pumps idle, and R, C1 and C2 fitted
to its impedance from 100 kHz to 50 MHz. The filter subcircuit alone, from
one AC point of each of its two nodes, is kept as a check."""

import math
import re
from pathlib import Path

import numpy as np

from sspll import ngspice

FREQUENCY = 1e6
SWEEP = (1e5, 5e7, 10)           # start, stop, points a decade
MISFIT = 0.03                    # largest |Z_fit / Z - 1| the fit may leave
HOLD_HENRY = 1e6                 # holds VCTRL's DC level, open above 1 Hz
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
PORTS = ("BIAS_EN PRE_EN PRE_MID PRE_LO PRE_HI CNT_EN "
         + " ".join(f"T{k}" for k in range(15))
         + " SLOW SSPD_EN FLL_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P0 P1 P2 P3 DIV_RSTB").split()
TOP = Path(__file__).resolve().parents[2] / "spice" / "sspll.spice"


# =============================================================================
# Filter alone
# =============================================================================
ALONE = """\
.option num_threads=1
VA   vctrl_a 0 dc 0 ac 1
VA1  vc1_a   0 dc 0
VB   vc1_b   0 dc 0 ac 1
VB2  vctrl_b 0 dc 0
XA   vctrl_a vc1_a 0 filter
XB   vctrl_b vc1_b 0 filter
.control
set num_threads=1
ac lin 1 {f:.6e} {f:.6e}
let ia_re = real(-i(va))
let ia_im = imag(-i(va))
let ib_re = real(-i(vb))
let ib_im = imag(-i(vb))
echo "filter ia_re $&ia_re ia_im $&ia_im"
echo "filter ib_re $&ib_re ib_im $&ib_im"
.endc
.end
"""


def parse(text: str) -> dict:
    """R from both drives' real parts, which must agree, and each node's C.
    At 1 MHz the drive current is 1/R + j*2*pi*f*C of the driven node."""
    values = {}
    for side in ("a", "b"):
        match = re.search(rf"^filter i{side}_re {NUMBER} i{side}_im {NUMBER}\s*$", text, re.M)
        if not match:
            raise RuntimeError(f"filter run printed no current for drive {side}")
        values[side] = complex(float(match.group(1)), float(match.group(2)))
    conductance = [values[side].real for side in ("a", "b")]
    if min(conductance) <= 0:
        raise RuntimeError(f"filter conductance is not positive: {conductance}")
    if abs(conductance[0] - conductance[1]) > 1e-3 * max(conductance):
        raise RuntimeError(f"filter R differs between its two ends: {conductance}")
    omega = 2 * math.pi * FREQUENCY
    c2, c1 = values["a"].imag / omega, values["b"].imag / omega
    if c1 <= 0 or c2 <= 0:
        raise RuntimeError(f"filter capacitance is not positive: C1 {c1}, C2 {c2}")
    return {"r_ohm": 2 / sum(conductance), "c1_f": c1, "c2_f": c2}


def measure(work: Path) -> dict:
    deck = work / "filter_fit.sp"
    deck.write_text(ngspice.deck_head("filter values") + ALONE.format(f=FREQUENCY))
    return parse(ngspice.run(deck))


# =============================================================================
# Whole top
# =============================================================================
def open_top(text: str, name: str = "sspll_ac") -> str:
    """The top subcircuit renamed, with VCTRL and VC1 added as its last ports."""
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines)
                   if line.split()[:2] and line.split()[0].lower() == ".subckt"
                   and line.split()[1].lower() == "sspll"), None)
    if header is None:
        raise ValueError("the top holds no subcircuit sspll")
    last = header
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[header] = re.sub(r"(?i)^\.subckt\s+sspll\b", f".subckt {name}", lines[header])
    lines[last] += " VCTRL VC1"
    body = "\n".join(lines)
    body, count = re.subn(r"(?im)^\.ends\s+sspll\s*$", f".ends {name}", body)
    if count != 1:
        raise ValueError("the top's subcircuit sspll has no single .ends")
    return body + "\n"


def top_deck(vdd: float, band: int, vctrl: float, units: int, n_div: int, data: Path,
             top_text: str) -> str:
    """The whole top at its operating point with REF held low, the logic's
    levels of lock through 1 kOhm (but FLL_EN), a 1 A AC current into VCTRL and VCTRL's DC
    level held through a large inductor. The ring rests at its metastable
    point, where its V-to-I gate sees the lock VCTRL as it does running."""
    # FLL_EN low holds the helper's flops in reset, whose state is otherwise
    # arbitrary at an operating point; its pump's switches are then off, as
    # in lock behind the dead zone
    levels = {"BIAS_EN": True, "SSPD_EN": True, "FLL_EN": False, "DIV_RSTB": True}
    levels.update({f"T{k}": k < band for k in range(15)})
    levels.update({f"TRIM{k}": bool(units >> k & 1) for k in range(6)})
    levels.update({f"P{k}": bool((n_div - 16) >> k & 1) for k in range(4)})
    low, high, per_decade = SWEEP
    lines = [ngspice.deck_head("impedance at VCTRL, whole top"),
             open_top(top_text),
             ".option num_threads=1",
             f"VDD vdd 0 {vdd}",
             "VREF refsrc 0 0",
             "RREF refsrc ref 50",
             "CL clk_out 0 100f"]
    for port in PORTS:
        lines += [f"V{port} l_{port.lower()} 0 {vdd if levels.get(port) else 0.0:.3f}",
                  f"R{port} l_{port.lower()} {port.lower()} 1k"]
    lines += ["XPLL vdd 0 ref clk_out " + " ".join(port.lower() for port in PORTS)
              + " div8 upz dnz vhi vlo vctrl vc1 sspll_ac",
              f"VHOLD hold 0 {vctrl:.5f}",
              f"LHOLD hold vctrl {HOLD_HENRY:g}",
              "IAC 0 vctrl dc 0 ac 1",
              f".nodeset v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}",
              ".control", "set num_threads=1",
              "op",
              "echo \"idle upz $&v(upz) dnz $&v(dnz) pmp $&v(xpll.pmp)\"",
              f"ac dec {per_decade} {low:g} {high:g}",
              "let zre = real(v(vctrl))",
              "let zim = imag(v(vctrl))",
              "let fre = real(frequency)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} fre zre zim",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_impedance(path: Path) -> tuple:
    """Frequencies and complex impedance from the AC run's table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"no impedance table: {error}") from None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or not re.fullmatch(NUMBER, words[0]):
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise RuntimeError(f"impedance table holds text where numbers belong: {line!r}") from None
        rows.append(numbers)
    if not rows:
        raise RuntimeError(f"{path} holds no impedance")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise RuntimeError(f"{path} has rows of {sorted(widths)} numbers")
    table = np.array(rows)
    # wrdata repeats the scale before each vector
    f_hz, z = table[:, 0], table[:, -2] + 1j * table[:, -1]
    return f_hz, z


def fit(f_hz, z) -> dict:
    """R, C1 and C2 of (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    fitted to the impedance. The admittance Y = s C (1 + s tp) / (1 + s tz) is
    linear in C, C tp and tz once multiplied by 1 + s tz, so the fit solves that
    system, weighted by 1 / |Y (1 + s tz)| from the previous pass so that each
    point counts by its relative error (Sanathanan and Koerner)."""
    f_hz = np.asarray(f_hz, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f_hz.ndim != 1 or f_hz.shape != z.shape or f_hz.size < 6:
        raise ValueError("need six or more frequencies, one impedance each")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(z))):
        raise ValueError("frequencies and impedances must be finite")
    if np.any(np.diff(f_hz) <= 0) or f_hz[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if np.any(np.abs(z) == 0):
        raise ValueError("an impedance is zero")
    s = 2j * np.pi * f_hz
    y = 1 / z
    weight = 1 / np.abs(y)
    for _ in range(20):
        # s C + s^2 (C tp) - s Y tz = Y
        matrix = np.column_stack([s, s ** 2, -s * y]) * weight[:, None]
        target = y * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]),
                                   rcond=None)[0]
        total, product, zero = solution / scale
        weight = 1 / np.abs(y * (1 + s * zero))
    if min(total, product, zero) <= 0:
        raise ValueError(f"impedance does not fit a positive R, C1 and C2 "
                         f"(C {total:.3e}, C tp {product:.3e}, tz {zero:.3e})")
    c2 = product / zero
    c1 = total - c2
    if c1 <= 0:
        raise ValueError("impedance gives C2 above the whole capacitance")
    values = {"r_ohm": float(zero / c1), "c1_f": float(c1), "c2_f": float(c2)}
    values["misfit"] = float(np.max(np.abs(network(f_hz, **values) / z - 1)))
    return values


def network(f_hz, r_ohm, c1_f, c2_f, **_):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    series = c1_f * c2_f / (c1_f + c2_f)
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * series))


def measure_top(work: Path, vdd: float, band: int, vctrl: float, units: int,
                n_div: int = 20, top_text: str = None) -> dict:
    """The fitted filter from the whole top, with the measured impedance. A fit
    that leaves more than MISFIT is an error, because the loop then sees a
    network that R, C1 and C2 cannot stand for."""
    work = Path(work)
    data = work / "filter_top.txt"
    deck = work / "filter_top.sp"
    deck.write_text(top_deck(vdd, band, vctrl, units, n_div, data,
                             TOP.read_text() if top_text is None else top_text))
    check_idle(ngspice.run(deck), vdd)
    f_hz, z = read_impedance(data)
    values = fit(f_hz, z)
    if values["misfit"] > MISFIT:
        raise RuntimeError(f"R, C1 and C2 leave {values['misfit'] * 100:.1f}% of the impedance "
                           f"at VCTRL unfitted, over the {MISFIT * 100:.0f}% allowed")
    return {**values, "f_hz": f_hz.tolist(), "z_re": z.real.tolist(), "z_im": z.imag.tolist()}


def check_idle(log: str, vdd: float):
    """Both pumps must be idle at the operating point: a detector output left
    high there would load VCTRL with a pump's on-state output."""
    match = re.search(rf"^idle upz {NUMBER} dnz {NUMBER} pmp {NUMBER}\s*$", log, re.M)
    if not match:
        raise RuntimeError("the impedance run printed no levels of UPZ, DNZ and PMP")
    for name, level in zip(("UPZ", "DNZ", "PMP"), match.groups()):
        if float(level) > 0.1 * vdd:
            raise RuntimeError(f"{name} sits at {float(level):.3f} V at the operating point, "
                               "so a pump is not idle")


def at(values: dict, f_hz: float) -> complex:
    """The measured impedance at a frequency, interpolated in log f."""
    f = np.asarray(values["f_hz"], dtype=float)
    z = np.asarray(values["z_re"]) + 1j * np.asarray(values["z_im"])
    if not f[0] <= f_hz <= f[-1]:
        raise ValueError(f"{f_hz:.3e} Hz is outside the measured {f[0]:.3e} to {f[-1]:.3e} Hz")
    x = np.log(f)
    return complex(np.interp(math.log(f_hz), x, z.real), np.interp(math.log(f_hz), x, z.imag))
