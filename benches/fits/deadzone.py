#!/usr/bin/env python3
# =============================================================================
# deadzone.py    Dead zone, helper charge and leakage at one corner
# =============================================================================
"""One ngspice process at a band and control level: the ring's period with
the ring running, then REFD-to-DIV skews with the ring stopped, against the
pfd and dzpump on the ring's replica stages, the bias block and the filter.
Run as a command bench, it prints the figures at band 8 and mid-rail."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

THRESHOLD_PS = 20.0
WHOLE = 0.9                 # share of VDD that a whole pulse reaches
EDGE_PS = 40.0
HIGH_NS = 1.2
# A sweep cycle holds the whole pulse: at ss, 125 C the latched UPZ ends
# about 2.1 ns after the cycle's start, past the 2.5 ns that cycles were
SHORT_NS = 4.0
LONG_NS = 20.0
# Longer steps let the kit cells' small internal nodes ring into false
# pulses (1 ns steps gave a 125 ps UPZ at 62 ps of skew at tt)
MAX_STEP_PS = 40.0
# The latched pulses start whole, so the edge is found to the grid; 10 ps
SWEEP_PS = tuple(range(40, 301, 10))
REPEAT = 2
CHARGE_PS = (350.0, 550.0)
TABLE = "deadzone_waves.txt"
VECTORS = ("v(refd)", "v(div)", "v(upz)", "v(dnz)", "i(vsense)")


@dataclass
class Zone:
    band: int
    up_edge_ps: float
    down_edge_ps: float
    stage_ps: float
    replica_ps: float
    ring_ghz: float
    up_current_ua: float
    up_fixed_fc: float
    down_current_ua: float
    down_fixed_fc: float
    up_least_fc: float
    down_least_fc: float
    wrong_side_ps: float
    leak_pump_na: float
    leak_vctrl_na: float
    leak_vc1_na: float

    @property
    def leak_net_na(self) -> float:
        return self.leak_pump_na + self.leak_vctrl_na + self.leak_vc1_na


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
def schedule(sweep=SWEEP_PS, charge=CHARGE_PS):
    """Cycles as (start_s, length_s, skew_ps, measured), skew positive when
    REFD leads. The sweep runs up then down in short cycles. The charge cycles
    are whole reference periods, each skew repeated so that the last one
    carries the tails of the pulses before it, as in a run of pulses."""
    cycles, start = [], 1e-9
    for sign in (1, -1):
        for skew in sweep:
            cycles.append((start, SHORT_NS * 1e-9, sign * float(skew), True))
            start += SHORT_NS * 1e-9
    for skew in tuple(charge) + tuple(-s for s in charge):
        for count in range(REPEAT):
            cycles.append((start, LONG_NS * 1e-9, skew, count == REPEAT - 1))
            start += LONG_NS * 1e-9
    return cycles


def pwl(cycles, vdd, lead):
    """PWL text of REFD (lead=True) or DIV, each cycle's edge 0.5 ns in; the
    later edge is moved by the skew."""
    rise = 50e-12
    points = [(0.0, 0.0)]
    for start, _, skew, _ in cycles:
        shift = 0.0
        if lead and skew < 0:
            shift = -skew * 1e-12
        if not lead and skew > 0:
            shift = skew * 1e-12
        edge = start + 0.5e-9 + shift
        points += [(edge, 0.0), (edge + rise, vdd),
                   (edge + HIGH_NS * 1e-9, vdd), (edge + HIGH_NS * 1e-9 + rise, 0.0)]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck_text(band, share: float, vdd: float, cycles, target_ghz=1.0) -> str:
    """With band None, the run starts at band 8 and moves twice towards the
    band whose ring frequency is nearest target_ghz, before the skews."""
    if band is not None and not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    if not 0.0 < share < 1.0:
        raise ValueError(f"control share {share} is outside (0, 1)")
    body = (ROOT / "benches" / "deadzone.sp").read_text().splitlines()[1:]
    stop = cycles[-1][0] + cycles[-1][1]
    start = 8 if band is None else band
    def period(band):
        # long enough for three rising edges of the slowest corner's ring
        stop = 1e-9 + 2.3 / (0.4e9 * 1.06 ** (15 - band))
        return f"""tran 40p {stop:.4e} 0 40p
meas tran ta when v(ring)={vdd / 2:.4f} rise=2
meas tran tb when v(ring)={vdd / 2:.4f} rise=3
let const.period = tb - ta
destroy all
"""
    band_control = f"let r_band = {start}\nlet period = 0\n" + period(start)
    if band is None:
        # two passes, since a band step is only near 6%
        for _ in range(2):
            band_control += f"""let const.r_band = r_band + floor(-ln({target_ghz:.6g}e9*period)/ln(1.06) + 0.5)
if r_band < 0
  let const.r_band = 0
end
if r_band > 15
  let const.r_band = 15
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $k < r_band
    alter vg$k dc = {vdd:.4f}
  else
    alter vg$k dc = 0
  end
end
""" + period(15)
    band_control += 'echo "zone band $&r_band period_s $&period"\n'
    control = f"""
VREFS REFSRC 0 {pwl(cycles, vdd, True)}
VDIVS DIVSRC 0 {pwl(cycles, vdd, False)}
.control
set num_threads=1
{band_control}
alter rstop = 1
tran 10p {stop:.5e} 0 {MAX_STEP_PS:g}p
set wr_singlescale
set wr_vecnames
wrdata {TABLE} {' '.join(VECTORS)} v(dzu_in) v(dzu_out)
.endc
.end
"""
    head = f".param band={start} share={share:.6f}\n"
    return head + "\n".join(body) + "\n" + control


# -----------------------------------------------------------------------------
# Waveform figures
# -----------------------------------------------------------------------------
def crossings(time, wave, level, rising):
    """Interpolated times at which wave passes level in the given direction."""
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def cycle_figures(waves, cycles, vdd):
    """Per cycle: measured skew (ps, REFD's lead at the detector), UPZ and DNZ
    widths (ps, area over VDD), the charge into the filter (fC) and UPZ's and
    DNZ's peaks (V)."""
    time = waves["time"]
    refd = crossings(time, waves["v(refd)"], vdd / 2, True)
    div = crossings(time, waves["v(div)"], vdd / 2, True)
    rows = []
    for start, length, nominal, measured in cycles:
        if not measured:
            continue
        stop = start + length
        ref_edges = refd[(refd >= start) & (refd < stop)]
        div_edges = div[(div >= start) & (div < stop)]
        if len(ref_edges) != 1 or len(div_edges) != 1:
            raise ValueError(f"cycle at {start * 1e9:.1f} ns has {len(ref_edges)} REFD "
                             f"and {len(div_edges)} DIV edges, not one each")
        inside = (time >= start) & (time <= stop)
        t = time[inside]
        if len(t) < 3:
            raise ValueError(f"cycle at {start * 1e9:.1f} ns holds {len(t)} points")
        upz = np.trapezoid(waves["v(upz)"][inside], t) / vdd * 1e12
        dnz = np.trapezoid(waves["v(dnz)"][inside], t) / vdd * 1e12
        # i(vsense) flows from the pump into the filter
        charge = np.trapezoid(waves["i(vsense)"][inside], t) * 1e15
        skew = (div_edges[0] - ref_edges[0]) * 1e12
        if abs(skew - nominal) > EDGE_PS:
            raise ValueError(f"cycle at {start * 1e9:.1f} ns: skew {skew:.1f} ps "
                             f"against {nominal:.1f} ps scheduled")
        rows.append((skew, upz, dnz, charge, np.max(waves["v(upz)"][inside]),
                     np.max(waves["v(dnz)"][inside])))
    return np.array(rows)


def zone_edge(skews, widths, threshold=THRESHOLD_PS):
    """Skew at which the width first exceeds threshold, from the inside of
    the zone outwards, by linear interpolation. skews must ascend."""
    skews = np.asarray(skews, float)
    widths = np.asarray(widths, float)
    if skews.size < 2 or skews.size != widths.size:
        raise ValueError("an edge needs at least two points of skew and width")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("skews must ascend")
    if not np.all(np.isfinite(widths)):
        raise ValueError("widths hold a number that is not finite")
    if widths[0] > threshold:
        raise ValueError(f"pulse of {widths[0]:.1f} ps already at {skews[0]:.1f} ps, "
                         "inside the sweep's first point")
    over = np.flatnonzero(widths > threshold)
    if over.size == 0:
        raise ValueError(f"no pulse wider than {threshold} ps up to {skews[-1]:.1f} ps")
    k = over[0]
    a, b = skews[k - 1], skews[k]
    wa, wb = widths[k - 1], widths[k]
    return a + (threshold - wa) * (b - a) / (wb - wa)


def charge_line(widths, charges):
    """Least-squares Q = I*w + Q0 over the long cycles of one direction:
    (current in uA, fixed charge in fC). Widths in ps, charges in fC; w is
    the lead beyond the zone's opening, as the model's helper counts it."""
    widths = np.asarray(widths, float)
    charges = np.asarray(charges, float)
    if widths.size < 2 or widths.size != charges.size:
        raise ValueError("a charge line needs at least two pulses")
    if np.ptp(widths) < 10:
        raise ValueError("pulse widths too close together for a slope")
    slope, intercept = np.polyfit(widths, charges, 1)
    return slope * 1e3, intercept


def least_charge(widths, charges, whole, threshold=THRESHOLD_PS):
    """The charge of the smallest whole pulse in one direction's sweep (fC,
    signed): the least charge among the cycles whose pulse reaches the
    threshold and swings to WHOLE of VDD. A latch that starts to set and
    clears again near the zone's edge leaves a partial bump, which carries
    no charge."""
    widths = np.asarray(widths, float)
    charges = np.asarray(charges, float)
    whole = np.asarray(whole, bool)
    if not widths.size == charges.size == whole.size or not np.all(np.isfinite(charges)):
        raise ValueError("a least charge needs a finite charge and a peak for every pulse")
    counted = charges[(widths >= threshold) & whole]
    if counted.size == 0:
        raise ValueError("no whole pulse in the sweep reaches the threshold")
    return float(counted[np.argmin(np.abs(counted))])


def zone_from(waves, cycles, vdd, period_s):
    rows = cycle_figures(waves, cycles, vdd)
    skew, upz, dnz, charge, up_peak, down_peak = rows.T
    n = len(SWEEP_PS)
    up, down, longs = slice(0, n), slice(n, 2 * n), slice(2 * n, None)
    up_edge = zone_edge(skew[up], upz[up])
    down_edge = zone_edge(-skew[down], dnz[down])
    wrong = max(np.max(dnz[up]), np.max(upz[down]))

    # the zone opens where a pulse reaches the threshold, as in the model
    long_skew, long_q = skew[longs], charge[longs]
    lead, lag = long_skew > 1, long_skew < -1
    opening = THRESHOLD_PS
    up_current, up_fixed = charge_line(long_skew[lead] - up_edge + opening, long_q[lead])
    down_current, down_fixed = charge_line(-long_skew[lag] - down_edge + opening,
                                           -long_q[lag])
    up_least = least_charge(upz[up], charge[up], up_peak[up] >= WHOLE * vdd)
    down_least = least_charge(dnz[down], charge[down], down_peak[down] >= WHOLE * vdd)

    time = waves["time"]
    first = slice(np.searchsorted(time, cycles[n - 1][0]), None)
    rise = crossings(time[first], waves["v(dzu_in)"][first], vdd / 2, True)
    fall = crossings(time[first], waves["v(dzu_out)"][first], vdd / 2, False)
    if rise.size == 0 or fall.size == 0 or fall[0] <= rise[0]:
        raise ValueError("no replica stage edge in the last up cycle")
    return dict(up_edge_ps=up_edge, down_edge_ps=down_edge,
                stage_ps=period_s * 1e12 / 6, replica_ps=(fall[0] - rise[0]) * 1e12,
                ring_ghz=1e-9 / period_s,
                up_current_ua=up_current, up_fixed_fc=up_fixed,
                down_current_ua=down_current, down_fixed_fc=-down_fixed,
                up_least_fc=up_least, down_least_fc=down_least,
                wrong_side_ps=wrong)


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
PARTS = ("dzpump", "vcmon_vctrl", "vcmon_vc1")


def parse_period(text):
    """Band and ring period in seconds from the run's log."""
    found = re.search(rf"^zone band {NUMBER} period_s {NUMBER}\s*$", text, re.M)
    if not found:
        raise ValueError("the run printed no band and ring period")
    band, period_s = int(round(float(found.group(1)))), float(found.group(2))
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    if not 0.2e-9 < period_s < 5e-9:
        raise ValueError(f"ring period {period_s:.3e} s is not a running ring's")
    return band, period_s


def parse_leakage(text, percent):
    """Each part's leakage (nA, positive into the filter) at one level."""
    found = {}
    for part in PARTS:
        match = re.search(rf"^leak_p{percent}_{part}_na = {NUMBER}\s*$", text, re.M)
        if not match:
            raise ValueError(f"the leakage run printed no {part} figure at {percent}% of VDD")
        found[part] = float(match.group(1))
    return found


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def measure_leakage(work: Path, share: float) -> dict:
    """Idle leakage of the armed helper pump and of the monitor's presets onto
    VCTRL and VC1 at one control level, in a small ngspice process."""
    percent = round(100 * share)
    if not 1 <= percent <= 99:
        raise ValueError(f"control share {share} is outside (0, 1)")
    body = (ROOT / "benches" / "leakage.sp").read_text().splitlines()[1:]
    text = "\n".join(body).replace("foreach tag 30 50 70", f"foreach tag {percent}")
    if f"foreach tag {percent}" not in text:
        raise ValueError("benches/leakage.sp has no level loop to set")
    deck = work / f"leakage_p{percent}.sp"
    deck.write_text(ngspice.deck_head("leakage fit") + text + "\n")
    return parse_leakage(ngspice.run(deck), percent)


def measure(work: Path, band, share: float, vdd: float, target_ghz=1.0) -> Zone:
    """Zone edges, stage, helper charge line and idle leakage at one band and
    control level (share of VDD), in two ngspice processes. With band None
    the band nearest target_ghz is found in the same run."""
    cycles = schedule()
    deck = work / f"deadzone_{'auto' if band is None else band}.sp"
    deck.write_text(ngspice.deck_head("dead zone fit")
                    + deck_text(band, share, vdd, cycles, target_ghz))
    band, period_s = parse_period(ngspice.run(deck))
    waves = read_wrdata(work / TABLE, list(VECTORS) + ["v(dzu_in)", "v(dzu_out)"])
    leak = measure_leakage(work, share)
    return Zone(band=band, **zone_from(waves, cycles, vdd, period_s),
                leak_pump_na=leak["dzpump"], leak_vctrl_na=leak["vcmon_vctrl"],
                leak_vc1_na=leak["vcmon_vc1"])


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    zone = measure(work, None, 0.5, vdd)
    print(f"band = {zone.band}")
    print(f"ring_ghz = {zone.ring_ghz:.4f}")
    print(f"stage_ps = {zone.stage_ps:.1f}")
    print(f"replica_ps = {zone.replica_ps:.1f}")
    print(f"dz_up_ps = {zone.up_edge_ps:.1f}")
    print(f"dz_dn_ps = {zone.down_edge_ps:.1f}")
    print(f"dz_centre_ps = {(zone.up_edge_ps - zone.down_edge_ps) / 2:.1f}")
    print(f"dz_up_ratio = {zone.up_edge_ps / zone.stage_ps:.3f}")
    print(f"dz_dn_ratio = {zone.down_edge_ps / zone.stage_ps:.3f}")
    print(f"dz_wrong_side_ps = {zone.wrong_side_ps:.2f}")
    print(f"q_up_ua = {zone.up_current_ua:.1f}")
    print(f"q_up_fixed_fc = {zone.up_fixed_fc:.1f}")
    print(f"q_dn_ua = {zone.down_current_ua:.1f}")
    print(f"q_dn_fixed_fc = {zone.down_fixed_fc:.1f}")
    print(f"q_up_least_fc = {zone.up_least_fc:.1f}")
    print(f"q_dn_least_fc = {zone.down_least_fc:.1f}")
    print(f"leak_dzpump_na = {zone.leak_pump_na:.3f}")
    print(f"leak_vcmon_vctrl_na = {zone.leak_vctrl_na:.3f}")
    print(f"leak_vcmon_vc1_na = {zone.leak_vc1_na:.3f}")
    print(f"leak_vctrl_na = {zone.leak_net_na:.3f}")
    print(f"deadzone_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"deadzone: {error}", file=sys.stderr)
        sys.exit(1)
