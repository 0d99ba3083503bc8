#!/usr/bin/env python3
# =============================================================================
# helper.py    Helper's release and FLL states on transistors
# =============================================================================
"""Command bench `helper`: the logic's release and FLL states with every
block on transistors and the SSPD pump off, at N = 20 on the band nearest
1.0 GHz. VCTRL and VC1 start at the whole top's own 1.0 GHz voltage. The
divider is released by the first REFD and the helper armed a cycle later, as
the logic does, and the reference is placed so that the first DIV lands a
chosen skew from REFD, outside the dead zone on each side. Each run prints
DIV less REFD and the UPZ and DNZ widths of every cycle, and the longest run
of cycles with no dead-zone pulse (`quiet_run`), which must reach the 32
cycles after which the logic hands over."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import loop as loop_bench  # noqa: E402
from fits import ring as ring_fit  # noqa: E402
from sspll import ngspice  # noqa: E402
from sspll.measure import crossings, helper_cycles, longest_quiet_run  # noqa: E402
from sspll.model import BANDS, Tuning  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
TARGETS = (450e-12, -450e-12)  # first DIV less REFD, outside the zone on each side
TARGET_TOLERANCE = 60e-12
STEP_IN = 100e-12
CYCLES = 40                 # helper cycles after FLL_EN
PULSE_PS = 20.0             # UPZ or DNZ area over VDD that counts as a pulse
UNITS = 24                  # SSPD trim; its pump is off


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# =============================================================================
# Band and lock voltage
# =============================================================================

def ring_state(work: Path, vdd: float) -> tuple:
    """The band nearest 1.0 GHz at 0.5 VDD and the ring's table there (that
    band and its neighbours at 0.3, 0.5 and 0.7 VDD)."""
    middle = ring_fit.tuning(work, vdd, [(band, 0.5 * vdd) for band in range(BANDS)])
    band = int(np.argmin(np.abs(middle - N_DIV * F_REF)))
    shares = (0.3, 0.5, 0.7)
    ends = ring_fit.tuning(work, vdd, [(band, share * vdd) for share in shares])
    table = np.tile(middle[:, None], (1, 3)) * (ends / ends[1])[None, :]
    table[band] = ends
    return band, {"vctrl_v": [share * vdd for share in shares], "freq_hz": table.tolist(),
                  "measured_bands": [band]}


# =============================================================================
# Release runs
# =============================================================================

def deck(title: str, vdd: float, band: int, vctrl: float, plate: float, first_edge: float,
         cycles: int, data: Path) -> str:
    """The whole top with the SSPD pump off, the divider released before the
    first REF edge and the helper armed before the second."""
    stop = first_edge + (cycles + 1) * T_REF + loop_bench.TAIL
    return loop_bench.loop_deck(title, vdd, band, vctrl, UNITS, first_edge, True, stop, data,
                                plate=plate, sspd=False)


def first_div(data: dict, vdd: float, first_edge: float) -> float:
    """The first DIV rising edge after the release."""
    div = crossings(data["time"], data["v(xpll.div)"], vdd / 2, "rise")
    div = div[div > first_edge + 0.5 * T_REF]
    if div.size == 0:
        raise RuntimeError("no DIV edge after the release")
    return float(div[0])


def release(work: Path, name: str, vdd: float, band: int, setup: dict, first_edge: float,
            cycles: int) -> dict:
    """A release at first_edge and `cycles` reference cycles more: the cycles
    from the first DIV on, as helper_cycles gives them."""
    data_path = work / f"{name}.txt"
    path = work / f"{name}.sp"
    path.write_text(deck(f"helper {name}", vdd, band, setup["preset"], setup["plate_v"],
                         first_edge, cycles, data_path))
    ngspice.run(path)
    data = read_wrdata(data_path)
    t = data["time"]
    start = first_div(data, vdd, first_edge) - 0.5 * T_REF
    found = helper_cycles(t, data["v(xpll.refd)"], data["v(xpll.div)"], data["v(upz)"],
                          data["v(dnz)"], vdd, t_after=start)
    found["vctrl_v"] = np.interp(found["refd_s"], t, data["v(xpll.vctrl)"])
    return found


def aim(target: float, calibration: dict) -> float:
    """The first reference edge that puts the first DIV `target` after REFD.
    DIV comes a fixed latency after the ring edge that retimes the release,
    so the skew is that latency plus the wait from REFD to the ring's next
    edge. Moving REF later shortens the wait, modulo one ring period."""
    period = calibration["period_s"]
    wait = (target - calibration["latency_s"]) % period
    shift = (calibration["wait_s"] - wait) % period
    return calibration["first_edge_s"] + shift - (period if shift > period / 2 else 0.0)


def calibrate(work: Path, name: str, vdd: float, band: int, setup: dict,
              first_edge: float) -> dict:
    """A short release at first_edge, two cycles long: the first DIV's skew
    from the REFD nearest it and the wait from the releasing REFD to the
    ring's next rising crossing."""
    data_path = work / f"{name}.txt"
    path = work / f"{name}.sp"
    path.write_text(deck(f"helper {name}", vdd, band, setup["preset"], setup["plate_v"],
                         first_edge, 1, data_path))
    ngspice.run(path)
    data = read_wrdata(data_path)
    t = data["time"]
    level = float(np.median(data["v(xpll.vref)"]))
    ring = crossings(t, data["v(xpll.ring)"], level, "rise")
    refd = crossings(t, data["v(xpll.refd)"], vdd / 2, "rise")
    refd = refd[refd > first_edge - 1e-9]
    if refd.size < 2 or ring.size < 8:
        raise RuntimeError("the calibration run holds too few REFD or ring edges")
    div = first_div(data, vdd, first_edge)
    skew = float(div - refd[np.argmin(np.abs(refd - div))])
    period = float(np.median(np.diff(ring[-8:])))
    wait = float(ring[ring > refd[0]][0] - refd[0])
    return {"first_edge_s": first_edge, "period_s": period, "wait_s": wait,
            "latency_s": skew - wait, "skew_s": skew}


def placed(work: Path, index: int, vdd: float, band: int, setup: dict, target: float,
           calibration: dict) -> tuple:
    """The first reference edge for a target skew, checked by a short release.
    Near the retiming flop's decision the release can fall one ring period
    off, so a miss is tried again STEP_IN nearer the zone."""
    for attempt, aimed in enumerate((target, target - np.sign(target) * STEP_IN)):
        first_edge = aim(aimed, calibration)
        check = calibrate(work, f"check{index}_{attempt}", vdd, band, setup, first_edge)
        if abs(check["skew_s"] - aimed) <= TARGET_TOLERANCE:
            return first_edge, aimed
        print(f"aimed at {aimed * 1e12:+.0f} ps, the first DIV came "
              f"{check['skew_s'] * 1e12:+.1f} ps from REFD")
    raise RuntimeError(f"no first reference edge puts the first DIV near "
                       f"{target * 1e12:+.0f} ps from REFD")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help="helper cycles a run, after FLL_EN")
    parser.add_argument("--start", type=float, action="append",
                        help="first DIV less REFD in ps (repeatable; default "
                             + ", ".join(f"{target * 1e12:+.0f}" for target in TARGETS) + ")")
    args = parser.parse_args()
    cycles = args.cycles
    targets = TARGETS if args.start is None else [start * 1e-12 for start in args.start]
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    band, table = ring_state(work, vdd)
    vctrl = Tuning(table).vctrl_for(band, N_DIV * F_REF)
    if vctrl is None:
        raise RuntimeError(f"band {band} cannot reach 1 GHz in the window")
    print(f"band {band}, ring table's 1.0 GHz VCTRL {vctrl:.4f} V")
    print(f"CPU after the ring: {cpu_seconds():.1f} s")
    setup = loop_bench.transistor_setup(work, {"ring": table}, vdd, band, vctrl, UNITS)
    for run in setup["setups"]:
        print(f"set-up run at VCTRL {run['vctrl_v']:.4f} V, plates at {run['plate_v']:.3f} V: "
              f"ring {run['ppm']:+.0f} ppm from N f_ref")
    print(f"whole top's 1.0 GHz VCTRL {setup['preset']:.4f} V "
          f"({setup['preset'] / vdd:.3f} VDD), plates at {setup['plate_v']:.3f} V")
    calibration = calibrate(work, "calibration", vdd, band, setup, loop_bench.PRE_REF_EDGE)
    print(f"release: first DIV {calibration['skew_s'] * 1e12:+.1f} ps from REFD, "
          f"ring period {calibration['period_s'] * 1e12:.1f} ps")
    print(f"CPU after the set-up: {cpu_seconds():.1f} s")

    worst = None
    for index, target in enumerate(targets):
        first_edge, aimed = placed(work, index, vdd, band, setup, target, calibration)
        found = release(work, f"release{index}", vdd, band, setup, first_edge, cycles)
        skews, up, down = found["skews_ps"], found["upz_ps"], found["dnz_ps"]
        if abs(skews[0] - aimed * 1e12) > TARGET_TOLERANCE * 1e12:
            raise RuntimeError(f"the first DIV came {skews[0]:+.1f} ps from REFD, not within "
                               f"{TARGET_TOLERANCE * 1e12:.0f} ps of {aimed * 1e12:+.0f} ps")
        if skews.size < cycles:
            raise RuntimeError(f"the run holds {skews.size} helper cycles, not {cycles}")
        for cycle in range(cycles):
            print(f"start {target * 1e12:+.0f} ps, cycle {cycle:2d}: DIV {skews[cycle]:+8.1f} ps "
                  f"from REFD, UPZ {up[cycle]:6.1f} ps, DNZ {down[cycle]:6.1f} ps, VCTRL "
                  f"{found['vctrl_v'][cycle]:.4f} V")
        pulses = (up[:cycles] >= PULSE_PS) | (down[:cycles] >= PULSE_PS)
        quiet = longest_quiet_run(pulses)
        print(f"start {target * 1e12:+.0f} ps: {int(pulses.sum())} of {cycles} cycles carry a "
              f"pulse, longest quiet run {quiet} cycles")
        print(f"start_skew_ps = {skews[0]:.1f}")
        print(f"quiet_run = {quiet}")
        worst = quiet if worst is None else min(worst, quiet)
        print(f"CPU after the start at {target * 1e12:+.0f} ps: {cpu_seconds():.1f} s")
    print(f"helper_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"helper: {error}", file=sys.stderr)
        sys.exit(1)
