#!/usr/bin/env python3
# =============================================================================
# divcount.py    Divider ratios on the real ring, slowest and fastest band
# =============================================================================
"""Command bench: the divider counts the ring at band 15 and 0.3 VDD and at
band 0 and 0.7 VDD, for N = 18, 20 and 22, in one ngspice process."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
from sspll.measure import crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

BANDS = ((15, 0.3), (0, 0.7))
DIVISORS = (22, 20, 18)              # P = 6, 4, 2, in the order run
START = 16                           # N while the release runs, P = 0
TAP = 8
RELEASE = 1.0                        # ring cycles from the start to RSTB's rise
REFD_EDGE = 2.0                      # ring cycles from the start to REFD's edge
CHANGES = (9.0, 28.5, 49.5)          # ring cycles after REFD's edge, mid-cycle
STOP = 80.0                          # ring cycles after REFD's edge
STEPS = 50                           # time steps a ring cycle at least
PROBE = {15: (8.6e-9, 40e-12), 0: (4.0e-9, 20e-12)}   # stop, step
PERIOD_LINE = re.compile(r"^probe band (\d+) period (\S+)\s*$", re.M)
VECTORS = ["ring", "div", "div8", "refd", "p1", "p2"]
IDLE = " ".join(f"{point} 0" for point in range(7))   # seven PWL points, all low


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def levels(vdd: float, times) -> tuple:
    """PWL points of P1 and P2 for N = 16, then 22, 20 and 18 from the given
    instants, with 100 ps edges."""
    bits = [(0, 0), (1, 1), (0, 1), (1, 0)]
    p1, p2 = [0.0, 0.0], [0.0, 0.0]
    for when, (old, new) in zip(times, zip(bits, bits[1:])):
        for points, before, after in ((p1, old[0], new[0]), (p2, old[1], new[1])):
            points += [f"$&{when}", before * vdd, f"$&{when}_end", after * vdd]
    return p1, p2


def deck(title: str, vdd: float, data: Path) -> str:
    """Both bands, each a short run for the ring's period and then the counting
    run, whose sources are sized from that period. The divider is released by
    one REFD edge at N = 16; P is then set to 22, 20 and 18, each change in
    the middle of a chain cycle, away from the swallows at its start, so the
    three DIV periods after the first edge are one of each. The ring slows by
    up to 2% after the short run, which the stop time allows for."""
    head = [ngspice.deck_head(title),
            ".option num_threads=1",
            ".options method=trap klu",
            "",
            f"VDD   vdd     0 {vdd}",
            f"VHI   hi      0 {vdd}",
            "RHI   hi      one  1k",
            "RLO   0       zero 1k",
            "VREF  ref     0 0",
            "IB    ibs     0 10u",
            "CL    clk_out 0 100f",
            "VCT   vctrl   0 0",
            "",
            "* logic levels and REFD through resistors",
            f"VRST  rsrc    0 pulse({vdd} {vdd} 1n 100p 100p 1n 2n)",
            "RRST  rsrc    rstb 1k",
            "VP1   psrc1   0 pwl(" + IDLE + ")",
            "RP1   psrc1   p1 1k",
            "VP2   psrc2   0 pwl(" + IDLE + ")",
            "RP2   psrc2   p2 1k",
            "VREFD dsrc    0 pulse(0 0 1n 100p 100p 1n 2n)",
            "RREFD dsrc    refd 500",
            "CwREFD refd   0 5f",
            "",
            "* The pump hangs on the sampler's pair, away from RING, and VCTRL is",
            "* forced, so only its bias diode is kept, for the sampler's follower.",
            "XPB   ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            "XCB   ibs vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15",
            ""]
    head += [f"VG{unit:<3d} g{unit:<3d}    0 0" for unit in range(15)]
    head += [
        "",
        "* ring with its loads, divider with the pfd's flop and a logic input",
        "XRING vdd 0 vctrl g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14",
        "+     ring dzu_in dzu_out dzd_in dzd_out tp_in tp_out ring",
        "XSAMP vdd 0 ring zero one vref 0 0 0 ibs sampler",
        "XREFB vdd 0 ref refs vref refbuf",
        "XDIV  vdd 0 ring zero p1 p2 zero one rstb refd div div8 divider",
        "XBUF  vdd 0 ring clk_out clkbuf",
        "XPFD  div vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
        "XLOG  div8 vdd vdd 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfrtp_1",
        "RDZU  dzu_in 0 1k",
        "RDZD  dzd_in 0 1k",
        "RTP   tp_in  0 1k",
        f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let mid = {vdd / 2}"]

    body = []
    p1, p2 = levels(vdd, ("first", "second", "third"))
    for code, share in BANDS:
        probe_stop, probe_step = PROBE[code]
        body += ["",
                 f"* band {code} at {share} VDD, period"]
        body += [f"alter vg{unit} dc={vdd if unit < code else 0.0}" for unit in range(15)]
        body += [f"alter vct dc={share * vdd:.4f}",
                 "alter @vrst[pulse]  = [ 0 0 1n 100p 100p 1n 2n ]",
                 "alter @vrefd[pulse] = [ 0 0 1n 100p 100p 1n 2n ]",
                 "alter @vp1[pwl]     = [ " + IDLE + " ]",
                 "alter @vp2[pwl]     = [ " + IDLE + " ]",
                 f"tran {probe_step} {probe_stop}",
                 "meas tran ta when v(ring)=$&mid rise=2",
                 "meas tran tb when v(ring)=$&mid rise=3",
                 "let period = tb - ta",
                 f'echo "probe band {code} period $&period"',
                 "",
                 f"* band {code}, counting",
                 f"let release = {RELEASE} * period",
                 f"let edge    = {REFD_EDGE} * period",
                 f"let first   = edge + {CHANGES[0]} * period",
                 f"let second  = edge + {CHANGES[1]} * period",
                 f"let third   = edge + {CHANGES[2]} * period",
                 "let first_end  = first + 100p",
                 "let second_end = second + 100p",
                 "let third_end  = third + 100p",
                 f"let stop    = edge + {STOP} * period",
                 "let width   = stop",
                 "let never   = 2 * stop",
                 f"let step    = period / {STEPS}",
                 f"alter @vrst[pulse]  = [ 0 {vdd} $&release 100p 100p $&width $&never ]",
                 f"alter @vrefd[pulse] = [ 0 {vdd} $&edge 100p 100p $&width $&never ]",
                 "alter @vp1[pwl]     = [ " + " ".join(str(x) for x in p1) + " ]",
                 "alter @vp2[pwl]     = [ " + " ".join(str(x) for x in p2) + " ]",
                 "save " + " ".join(f"v({name})" for name in VECTORS),
                 "tran $&step $&stop 0 $&step",
                 f"wrdata {data}_{code}.txt " + " ".join(f"v({name})" for name in VECTORS),
                 "destroy all"]
    return "\n".join(head + body + [".endc", ".end", ""])


# -----------------------------------------------------------------------------
# Counting
# -----------------------------------------------------------------------------
def divisor_at(t: np.ndarray, p1: np.ndarray, p2: np.ndarray, level: float,
               when: float) -> int:
    """N = 16 + P from the P1 and P2 levels at one instant (P0, P3 low)."""
    return 16 + 2 * int(np.interp(when, t, p1) > level) + 4 * int(np.interp(when, t, p2) > level)


def periods_by_divisor(t: np.ndarray, ring: np.ndarray, output: np.ndarray,
                       p1: np.ndarray, p2: np.ndarray, level: float,
                       after: float) -> dict:
    """Ring rising crossings inside each period between rising crossings of
    output after `after`, grouped by the N set at the period's start."""
    ring_rises = crossings(t, ring, level)
    edges = crossings(t, output, level)
    edges = edges[edges > after]
    found = {}
    for start, end in zip(edges[:-1], edges[1:]):
        count = int(np.count_nonzero((ring_rises >= start) & (ring_rises < end)))
        found.setdefault(divisor_at(t, p1, p2, level, start), []).append(count)
    return {n: np.array(counts, dtype=int) for n, counts in found.items()}


def worst(counts, target: int, least: int) -> int:
    """The count furthest from target; 0, an error, when fewer than `least`
    periods were found."""
    counts = np.asarray(counts if counts is not None else [], dtype=int)
    if counts.size < least:
        return 0
    return int(counts[np.argmax(np.abs(counts - target))])


def count_band(table: dict, vdd: float) -> dict:
    """Worst DIV ratio for each N, worst DIV8 ratio, and the first DIV edge's
    delay after REFD less 16, in ring cycles, from one band's record."""
    t = table["time"]
    level = vdd / 2
    ring_rises = crossings(t, table["ring"], level)
    refd = crossings(t, table["refd"], level)
    div = crossings(t, table["div"], level)
    if ring_rises.size < 2:
        raise ValueError("the ring does not oscillate")
    if refd.size != 1:
        raise ValueError(f"{refd.size} REFD rising edges, need one")
    args = (table["p1"], table["p2"], level, refd[0])
    counts = periods_by_divisor(t, table["ring"], table["div"], *args)
    taps = periods_by_divisor(t, table["ring"], table["div8"], *args)
    taps = np.concatenate([periods for periods in taps.values()] or [[]])
    first = div[div > refd[0]]
    near = ring_rises[ring_rises > refd[0]][:25]
    period = np.diff(near).mean() if near.size > 1 else float("nan")
    release = (first[0] - refd[0]) / period - START if first.size else float("nan")
    return {"div": {n: worst(counts.get(n), n, 1) for n in DIVISORS},
            "div8": worst(taps, TAP, 4),
            "release": release}


def count_errors(results: dict) -> int:
    """Ratios that are not exactly N (DIV) or 8 (DIV8), over every band."""
    errors = 0
    for band in results.values():
        errors += sum(ratio != n for n, ratio in band["div"].items())
        errors += band["div8"] != TAP
    return errors


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def probed_periods(log: str) -> dict:
    periods = {int(code): float(value) for code, value in PERIOD_LINE.findall(log)}
    missing = [code for code, _ in BANDS if code not in periods]
    if missing:
        raise RuntimeError(f"no ring period for band {missing}")
    for code, value in periods.items():
        if not np.isfinite(value) or value <= 0:
            raise RuntimeError(f"band {code}: ring period {value}")
    return periods


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = work / "divcount"
    path = work / "divcount.sp"
    path.write_text(deck("divider counting on the ring", vdd, data))
    periods = probed_periods(ngspice.run(path))

    results = {}
    for code, share in BANDS:
        columns = read_wrdata(f"{data}_{code}.txt", [f"v({name})" for name in VECTORS])
        table = {name: columns[f"v({name})"] for name in VECTORS} | {"time": columns["time"]}
        results[code] = count_band(table, vdd)
        print(f"ring_ghz_b{code} = {1e-9 / periods[code]:.4f}")
        for n in sorted(results[code]["div"]):
            print(f"div_ratio_b{code}_n{n} = {results[code]['div'][n]}")
        print(f"div8_ratio_b{code} = {results[code]['div8']}")
        print(f"release_cycles_b{code} = {results[code]['release']:.3f}")
    print(f"count_errors = {count_errors(results)}")
    print(f"divcount_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"divcount: {error}", file=sys.stderr)
        sys.exit(1)
