#!/usr/bin/env python3
# =============================================================================
# loop.py    Closed transistor loop from a preset band
# =============================================================================
"""Command bench: ring sweep, band pick, phase set-up and the closed loop."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import ring as ring_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
from sspll.measure import (average_power_mw, crossings, edge_skew_ps,  # noqa: E402
                           lock_figures)
from sspll.waves import read_wrdata  # noqa: E402

F_REF = 50e6
N_DIV = 20
START_ERROR = 130e-12       # ring edge late against the sampling instant
PRE_REF_EDGE = 25e-9        # first reference edge of the set-up run
PRE_STOP = 32e-9
STOP = 1.5e-6
TRIM = 3


# -----------------------------------------------------------------------------
# Ring sweep and band pick
# -----------------------------------------------------------------------------
def pick_band(freqs: np.ndarray, vdd: float, target: float) -> tuple[int, float]:
    mid = freqs[:, 1]
    band = int(np.argmin(np.abs(mid - target)))
    curve = freqs[band]
    if not np.all(np.diff(curve) > 0):
        raise RuntimeError(f"band {band} is not monotonic in VCTRL: {curve}")
    vctrl = float(np.interp(target, curve, np.array(ring_bench.SHARES) * vdd))
    return band, vctrl


# -----------------------------------------------------------------------------
# Loop deck
# -----------------------------------------------------------------------------
def loop_deck(title: str, vdd: float, band: int, vctrl: float, ref_edge: float,
              pumps: bool, stop: float, data: Path) -> str:
    level = lambda on: f"{vdd if on else 0.0:.3f}"  # noqa: E731
    lines = [ngspice.deck_head(title, ROOT / "spice" / "sspll.spice"),
             ".option num_threads=1",
             ".options method=trap klu",
             f"VDD vdd 0 {vdd}",
             f"VREF refsrc 0 pulse(0 {vdd} {ref_edge:.6e} 50p 50p 9.95n 20n)",
             "RREF refsrc ref 50",
             "CL clk_out 0 100f"]
    ports = {"BIAS_EN": True, "PRE_EN": False, "PRE_MID": False, "PRE_LO": False,
             "PRE_HI": False, "CNT_EN": False, "SLOW": False,
             "SSPD_EN": pumps, "FLL_EN": pumps, "DIV_RSTB": True}
    ports.update({f"T{k}": k < band for k in range(15)})
    ports.update({f"TRIM{k}": bool(TRIM >> k & 1) for k in range(6)})
    ports.update({f"P{k}": bool((N_DIV - 16) >> k & 1) for k in range(4)})
    for name, on in ports.items():
        if name == "FLL_EN" and on:
            # The FLL is armed 1 ns before the first reference edge, as at a
            # handover; enabled from t = 0 it pumps on whatever state the
            # operating point left in the PFD's flops.
            arm = ref_edge - 1e-9
            source = f"pwl(0 0 {arm:.6e} 0 {arm + 50e-12:.6e} {vdd})"
        else:
            source = level(on)
        lines.append(f"V{name} l_{name.lower()} 0 {source}")
        lines.append(f"R{name} l_{name.lower()} {name.lower()} 1k")
    order = ("BIAS_EN PRE_EN PRE_MID PRE_LO PRE_HI CNT_EN "
             + " ".join(f"T{k}" for k in range(15))
             + " SLOW SSPD_EN FLL_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P0 P1 P2 P3 DIV_RSTB").split()
    lines.append("XPLL vdd 0 ref clk_out " + " ".join(n.lower() for n in order)
                 + " div8 upz dnz vhi vlo sspll")
    lines.append(f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vc1)={vctrl:.5f} "
                 f"v(xpll.xring.n1)=0 v(xpll.xring.n2)={vdd} v(xpll.ring)=0")
    vectors = ("v(ref) v(xpll.ring) v(xpll.vref) v(xpll.smp) v(xpll.refd) "
               "v(xpll.div) v(xpll.vctrl) v(upz) v(dnz) i(vdd)")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:.6e}", f"wrdata {data} {vectors}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_after(times: np.ndarray, t: float) -> float:
    later = times[times > t]
    if later.size == 0:
        raise RuntimeError(f"no edge after {t * 1e9:.3f} ns")
    return float(later[0])


def nearest(times: np.ndarray, t: float) -> float:
    if times.size == 0:
        raise RuntimeError("no edges")
    return float(times[np.argmin(np.abs(times - t))])


def phase_setup(data: dict, vdd: float) -> float:
    """Reference delay that puts the first sampling edge START_ERROR before a
    ring edge which also drives DIV, so that FLL and SSPD agree at the start."""
    t = data["time"]
    vref = float(np.median(data["v(xpll.vref)"]))
    ring = crossings(t, data["v(xpll.ring)"], vref, "rise")
    ref = first_after(crossings(t, data["v(ref)"], vdd / 2, "rise"), PRE_REF_EDGE - 1e-9)
    sample = first_after(crossings(t, data["v(xpll.smp)"], vdd / 2, "fall"), ref)
    refd = first_after(crossings(t, data["v(xpll.refd)"], vdd / 2, "rise"), sample)
    replica = refd - sample
    div = crossings(t, data["v(xpll.div)"], vdd / 2, "rise")
    div = div[(div > ref - 20e-9 + replica) & (div < ref - 2e-9)]
    if div.size == 0:
        raise RuntimeError("no DIV edge in the set-up window")
    edge = nearest(ring[ring < div[-1]], div[-1] - replica)
    return (edge - START_ERROR) - sample


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--tuning", type=Path,
                        help="tuning curves of an earlier ring run, to skip the sweep "
                             "while designing")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = N_DIV * F_REF

    if args.tuning:
        freqs = np.loadtxt(args.tuning) * 1e9
        print(f"note: tuning curves read from {args.tuning}, not simulated")
    else:
        freqs = ring_bench.sweep(work)
    band, vctrl = pick_band(freqs, vdd, target)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    pre_data = work / "setup.txt"
    deck = work / "setup.sp"
    deck.write_text(loop_deck("loop set-up, pumps off", vdd, band, vctrl,
                              PRE_REF_EDGE, False, PRE_STOP, pre_data))
    ngspice.run(deck)
    shift = phase_setup(read_wrdata(pre_data), vdd)
    first_edge = PRE_REF_EDGE + shift
    print(f"first_ref_ns = {first_edge * 1e9:.4f}")

    loop_data = work / "loop.txt"
    deck = work / "loop.sp"
    deck.write_text(loop_deck("closed loop", vdd, band, vctrl, first_edge, True,
                              args.stop, loop_data))
    ngspice.run(deck)

    data = read_wrdata(loop_data)
    t = data["time"]
    vref = float(np.median(data["v(xpll.vref)"]))
    figures = lock_figures(t, data["v(ref)"], data["v(xpll.ring)"], ref_level=vdd / 2,
                           ring_level=vref, n_div=N_DIV, f_ref=F_REF, last=10)
    ref_edges = crossings(t, data["v(ref)"], vdd / 2, "rise")
    window = (ref_edges[-11], ref_edges[-1])
    power = average_power_mw(t, -data["i(vdd)"], vdd, *window)
    skew = edge_skew_ps(t, data["v(xpll.refd)"], data["v(xpll.div)"], vdd / 2, last=10)

    print(f"start_error_ps = {figures['start_error_ps']:.3f}")
    print(f"lock_freq_ppm = {figures['lock_freq_ppm']:.3f}")
    print(f"lock_wander_ps = {figures['lock_wander_ps']:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"refd_div_skew_ps = {skew:.2f}")
    print(f"loop_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
