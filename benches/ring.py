#!/usr/bin/env python3
# =============================================================================
# ring.py    Ring tuning, local gain, power and replica timing at one corner
# =============================================================================
"""The local K_vco at 0.3, 0.5 and 0.7 VDD is the slope at that level of the
parabola through the three levels: second-order one-sided differences at the
window ends and the central difference at mid-window."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
from sspll.measure import average_power_mw, crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

BANDS          = 16
UNITS          = 15
LEVELS         = (0.3, 0.5, 0.7)
SHARES         = (0.3, 0.5, 0.7)
LOCK_LOW       = 0.9e9
LOCK_HIGH      = 1.1e9
TARGET         = 1.0e9
STEPS_CYCLE    = 50
EDGE           = 50e-12
FIRST_SETTLE   = 5e-9
BAND_SETTLE    = 0.5
REPLICA_SETTLE = 15e-9
REPLICA_PRIME  = (5e-9, 6e-9)
LEVEL_SETTLE   = 4e-9
PROBE_PERIODS  = (1.2e-9, 3.6e-9)
PROBE_BANDS    = (0, 5, 10, 15)
PROBE_STEP     = 14e-12
KIT_CELLS   = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1")
SAMPLER_NETS = {"VDD": "vdd", "VSS": "0", "RING": "ring", "SMP": "zero",
                "SMPB": "one", "VREF": "vref", "TAIL": "tail", "DP": "dp",
                "DN": "dn"}
REPLICA_SOURCES = ("VSDZU", "VSDZD", "VSTP")
NODES = {"VCT": "vctrl", "VSDZU": "dzu_src", "VSDZD": "dzd_src", "VSTP": "tp_src"}
VECTORS = ("v(ring)", "v(vref)", "i(vddr)")
REPLICA_VECTORS = ("v(dzu_in)", "v(dzu_out)", "v(dzd_in)", "v(dzd_out)", "v(tp_in)",
                   "v(tp_out)")


# =============================================================================
# Schedule
# =============================================================================

@dataclass
class Window:
    band: int
    vctrl: float
    period: float
    start: float
    measure: float
    stop: float


def sweep_runs(vdd: float) -> list:
    """Point lists of the sweep's transients: each level, bands 0 to 7 and
    bands 8 to 15, each with the time step of its own fastest band."""
    half = BANDS // 2
    runs = []
    for share in LEVELS:
        runs.append([(band, share * vdd) for band in range(half)])
        runs.append([(band, share * vdd) for band in range(half, BANDS)])
    return runs


def plan(points: list, periods, span=1.6, first_settle=FIRST_SETTLE,
         level_settle=LEVEL_SETTLE) -> list:
    """Windows in time from zero. The first waits for the ring to start, a
    VCTRL step for the bias, a band step for half a period, and each window then
    holds span estimated periods. 1.6 periods always contain a whole period
    between two rising or two falling edges; the replica pulse needs 2.2."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (BANDS,) or not np.all(periods > 0):
        raise ValueError("period estimates must be 16 positive values")
    windows, now, previous = [], 0.0, None
    for band, vctrl in points:
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
        period = float(periods[band])
        if previous is None:
            settle = first_settle
        elif vctrl != previous:
            settle = level_settle
        else:
            settle = BAND_SETTLE * period
        windows.append(Window(band, float(vctrl), period, now, now + settle,
                              now + settle + span * period))
        now, previous = windows[-1].stop, vctrl
    return windows


def band_periods(*measured: float) -> np.ndarray:
    """Estimates for every band, geometric between equally spaced probe bands
    (0 and 15, or 0, 5, 10 and 15), with 10% added so that a window always
    holds its periods."""
    anchors = np.linspace(0, BANDS - 1, len(measured))
    logs = np.interp(np.arange(BANDS), anchors, np.log(measured))
    return 1.1 * np.exp(logs)


# =============================================================================
# Deck
# =============================================================================

def _pwl(name: str, node: str, pairs: list) -> list:
    words = [f"{t:.6e} {v:.5g}" for t, v in pairs]
    lines = [f"{name} {node} 0 PWL("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return lines


def _steps(windows: list, level) -> list:
    """PWL pairs of a signal that takes level(window) from each window's
    start, with an EDGE-long ramp."""
    pairs = [(0.0, level(windows[0]))]
    for window in windows[1:]:
        value = level(window)
        if value != pairs[-1][1]:
            pairs += [(window.start, pairs[-1][1]), (window.start + EDGE, value)]
    return pairs


def stimulus(windows: list, vdd: float, replicas: bool) -> dict:
    """PWL pairs of every source, keyed by source name."""
    sources = {"VCT": _steps(windows, lambda w: w.vctrl)}
    for unit in range(UNITS):
        sources[f"VG{unit}"] = _steps(windows, lambda w, u=unit: vdd if u < w.band else 0.0)

    # replica inputs: high from 0.1 to 1.1 periods into each measured span
    # The replicas are pulsed once inside the settle. Until their first edge the
    # floating plates of their off bank units sit at the operating point's level,
    # and that first edge ran 15 to 25% slow.
    if replicas:
        on, off = REPLICA_PRIME
        pairs = [(0.0, 0.0), (on, 0.0), (on + EDGE, vdd), (off, vdd), (off + EDGE, 0.0)]
        for window in windows:
            rise = window.measure + 0.1 * window.period
            fall = rise + window.period
            pairs += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        for name in REPLICA_SOURCES:
            sources[name] = pairs
    return sources


def step_for(windows: list, vdd: float) -> float:
    """Time step for a transient: 55 steps in the shortest period that its
    windows can hold. Estimates carry 10% margin over the 0.3 VDD probe, and
    the ring gains at most 45% of its frequency a volt of VCTRL above it;
    the measured periods are checked afterwards."""
    return min(window.period / (1.1 * (1 + 0.45 * max(window.vctrl - 0.3 * vdd, 0)))
               for window in windows) / (STEPS_CYCLE + 5)


def control(runs: list, vdd: float, replicas: bool, prefix: str, step=None) -> list:
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9"]
    for index, windows in enumerate(runs):
        if index:
            for name, pairs in stimulus(windows, vdd, replicas).items():
                values = " ".join(f"{t:.6e} {v:.5g}" for t, v in pairs)
                lines.append(f"alter @{name.lower()}[pwl] = [ {values} ]")
        tmax = step or step_for(windows, vdd)
        vectors = VECTORS + (REPLICA_VECTORS if replicas else ())
        lines.append(f"tran {tmax:.4e} {windows[-1].stop:.6e} 0 {tmax:.4e}")
        lines.append(f"wrdata {prefix}_{index}.txt " + " ".join(vectors))
        lines.append("destroy all")
    return lines + [".endc"]


def source_lines(windows: list, vdd: float, replicas: bool) -> list:
    lines = []
    for name, pairs in stimulus(windows, vdd, replicas).items():
        node = NODES.get(name, f"g{name[2:]}")
        lines += _pwl(name, node, pairs)
    return lines


def subcircuit_ports(text: str, name: str) -> list:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*(?:\n\+[^\n]*)*)",
                      text, re.M | re.I)
    if not match:
        raise RuntimeError(f"no .subckt {name} in the corner's netlist")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def sampler_line(netlist: str) -> str:
    nets = []
    for port in subcircuit_ports(netlist, "sampler"):
        if port.upper() in SAMPLER_NETS:
            nets.append(SAMPLER_NETS[port.upper()])
        elif port.upper().startswith("IB_"):
            nets.append("ib")
        else:
            raise RuntimeError(f"sampler port {port} has no net in the ring bench")
    return "XSAMP " + " ".join(nets) + " sampler"


def require_kit_cells(netlist: str):
    """The replica drivers' kit cells come extracted in the corner's netlist,
    which the configuration's cell list fills."""
    for cell in KIT_CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.M | re.I):
            raise RuntimeError(f"{cell} is not in the bench's netlist")


def deck_text(runs: list, vdd: float, replicas: bool, prefix: str, title: str,
              step=None) -> str:
    """The ring bench's deck for a list of transients, each a list of windows."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    body = (ROOT / "benches" / "ring.sp").read_text().splitlines()[1:]
    lines, keep = [], True
    for line in body:
        if line.startswith("*@replica"):
            keep = replicas
        elif line.startswith("*@still"):
            keep = not replicas
        elif line.startswith("*@end"):
            keep = True
        elif not keep:
            continue
        elif line.startswith("*@sampler"):
            lines.append(sampler_line(netlist))
        elif line.startswith("*@stimulus"):
            lines += source_lines(runs[0], vdd, replicas)
            lines += control(runs, vdd, replicas, prefix, step)
        else:
            lines.append(line)
    if replicas:
        require_kit_cells(netlist)
    return ngspice.deck_head(title) + "\n".join(lines) + "\n"


def simulate(work: Path, prefix: str, runs: list, vdd: float, replicas=False,
             step=None) -> list:
    """Runs the transients in one ngspice process; one table each."""
    deck = work / f"{prefix}.sp"
    deck.write_text(deck_text(runs, vdd, replicas, prefix, f"ring {prefix}", step))
    ngspice.run(deck)
    vectors = VECTORS + (REPLICA_VECTORS if replicas else ())
    return [read_wrdata(work / f"{prefix}_{index}.txt", list(vectors))
            for index in range(len(runs))]


# =============================================================================
# Measurement
# =============================================================================

def _inside(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def _after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise RuntimeError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


def last_period(t, v, level, start, stop):
    """Latest whole period in [start, stop], between two rising or two
    falling crossings of level, as (first, last) edge times."""
    pairs = []
    for edge in ("rise", "fall"):
        edges = _inside(crossings(t, v, level, edge), start, stop)
        if edges.size >= 2:
            pairs.append((edges[-2], edges[-1]))
    if not pairs:
        return None
    return max(pairs, key=lambda pair: pair[1])


def stage_delays(t, vin, vout, level, window, inverting=True):
    """Mean of the rising-input and falling-input delays inside the window."""
    delays = []
    for edge in ("rise", "fall"):
        inputs = _inside(crossings(t, vin, level, edge), window.measure, window.stop)
        if inputs.size == 0:
            raise RuntimeError(f"band {window.band} at {window.vctrl:.3f} V: "
                               f"no {edge} of the replica input")
        out_edge = {"rise": "fall", "fall": "rise"}[edge] if inverting else edge
        outputs = crossings(t, vout, level, out_edge)
        delays.append(_after(outputs, inputs[0], "replica output edge") - inputs[0])
    return float(np.mean(delays))


def measure_window(data: dict, window: Window, vdd: float, replicas=False) -> dict:
    """Frequency from the latest whole period, the duty cycle at VREF and
    the ring's supply power over one period, and with replicas the delays of
    the replica stages."""
    t, ring = data["time"], data["v(ring)"]
    label = f"band {window.band} at {window.vctrl:.3f} V"
    found = last_period(t, ring, vdd / 2, window.measure, window.stop)
    if found is None:
        raise RuntimeError(f"{label}: no whole period in "
                           f"{(window.stop - window.measure) * 1e9:.2f} ns; the ring "
                           f"is stopped or far slower than its estimate")
    first, last = found
    period = last - first

    vref = float(np.mean(data["v(vref)"][(t >= first) & (t <= last)]))
    edges = last_period(t, ring, vref, window.measure, window.stop)
    if edges is None:
        raise RuntimeError(f"{label}: no whole period at VREF ({vref:.3f} V)")
    up = crossings(t, ring, vref, "rise")
    down = crossings(t, ring, vref, "fall")
    start = edges[0]
    rise = up[(up >= start) & (up < start + period)]
    fall = down[(down > rise[0]) & (down < rise[0] + period)] if rise.size else down[:0]
    if fall.size != 1:
        raise RuntimeError(f"{label}: no single falling edge at VREF in one period")
    duty = (fall[0] - rise[0]) / period

    result = {"freq": 1 / period, "duty": duty,
              "power_mw": average_power_mw(t, -data["i(vddr)"], vdd, first, last)}
    if replicas:
        mid = vdd / 2
        result["stage_up"] = stage_delays(t, data["v(dzu_in)"], data["v(dzu_out)"], mid, window)
        result["stage_dn"] = stage_delays(t, data["v(dzd_in)"], data["v(dzd_out)"], mid, window)
        result["pulse"] = stage_delays(t, data["v(tp_in)"], data["v(tp_out)"], mid, window,
                                       inverting=False)
    return result


def check_steps(t, window: Window, period: float):
    """At least 50 accepted time steps in the measured period."""
    steps = np.count_nonzero((t > window.measure) & (t <= window.measure + period))
    if steps < STEPS_CYCLE:
        raise RuntimeError(f"band {window.band} at {window.vctrl:.3f} V: "
                           f"{steps} time steps in a period, under {STEPS_CYCLE}")


def measure_runs(tables_: list, runs: list, vdd: float, replicas=False) -> list:
    """(window, result) for every window of every transient."""
    found = []
    for data, windows in zip(tables_, runs):
        for window in windows:
            result = measure_window(data, window, vdd, replicas)
            check_steps(data["time"], window, 1 / result["freq"])
            found.append((window, result))
    return found


def tables(found: list, vdd: float) -> dict:
    """Per-figure arrays, rows band 0..15, columns the three levels."""
    shape = (BANDS, len(LEVELS))
    out = {key: np.full(shape, np.nan) for key in found[0][1]}
    for window, result in found:
        column = int(np.argmin([abs(window.vctrl - share * vdd) for share in LEVELS]))
        for key, value in result.items():
            out[key][window.band, column] = value
    missing = int(np.isnan(out["freq"]).sum())
    if missing:
        raise RuntimeError(f"ring sweep is missing {missing} of {out['freq'].size} points")
    return out


# =============================================================================
# Figures
# =============================================================================

def local_kvco(freqs: np.ndarray, vdd: float) -> np.ndarray:
    """Slopes in Hz/V at 0.3, 0.5 and 0.7 VDD from the 0.2 VDD grid."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 2 or freqs.shape[1] != len(LEVELS):
        raise ValueError(f"need one column for each of {LEVELS}")
    step = 0.2 * vdd
    f0, f1, f2 = freqs.T
    low = (-3 * f0 + 4 * f1 - f2) / (2 * step)
    mid = (f2 - f0) / (2 * step)
    high = (3 * f2 - 4 * f1 + f0) / (2 * step)
    return np.column_stack([low, mid, high])


def lockable(freqs: np.ndarray) -> np.ndarray:
    """Bands whose window reaches into 0.9 to 1.1 GHz."""
    return (freqs[:, -1] >= LOCK_LOW) & (freqs[:, 0] <= LOCK_HIGH)


def kvco_spread(freqs: np.ndarray, vdd: float):
    """Largest distance in percent of a window end's local K_vco from the
    window's mean, over the lockable bands, and the band where it lies."""
    freqs = np.asarray(freqs, dtype=float)
    mask = lockable(freqs)
    if not mask.any():
        raise RuntimeError("no band reaches into 0.9 to 1.1 GHz")
    mean = (freqs[:, -1] - freqs[:, 0]) / (0.4 * vdd)
    local = local_kvco(freqs, vdd)
    ends = np.abs(local[:, [0, 2]] / mean[:, None] - 1).max(axis=1) * 100
    ends = np.where(mask, ends, -np.inf)
    band = int(np.argmax(ends))
    return float(ends[band]), band


def figures(freqs: np.ndarray, vdd: float) -> dict:
    """Window ends are the 0.3 and 0.7 VDD columns; band b+1 is the slower."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (BANDS, len(LEVELS)) or not np.all(np.isfinite(freqs)):
        raise ValueError("need finite frequencies for 16 bands by 3 levels")
    low, high = freqs[:, 0], freqs[:, -1]
    overlap = (high[1:] - low[:-1]) / low[:-1] * 100
    mean = (high - low) / (0.4 * vdd)
    nearest = int(np.argmin(np.abs(freqs[:, LEVELS.index(0.5)] - TARGET)))
    spread, spread_band = kvco_spread(freqs, vdd)
    return {"low_ghz": low.min() / 1e9,
            "high_ghz": high.max() / 1e9,
            "overlap_pct": overlap.min(),
            "overlaps_pct": overlap,
            "overlap_band": int(np.argmin(overlap)),
            "kvco_mhz_per_v": mean[nearest] / 1e6,
            "kvco_band": nearest,
            "kvco_spread_pct": spread,
            "kvco_spread_band": spread_band,
            "local_kvco": local_kvco(freqs, vdd)}


def replica_errors(found: list) -> dict:
    """Largest relative error in percent of one replica stage against T/6 and
    of the four-stage chain against 2T/3."""
    stage, pulse = [], []
    for _, result in found:
        period = 1 / result["freq"]
        stage += [abs(result["stage_up"] / (period / 6) - 1),
                  abs(result["stage_dn"] / (period / 6) - 1)]
        pulse.append(abs(result["pulse"] / (2 * period / 3) - 1))
    if not stage:
        raise RuntimeError("no replica measurement")
    return {"replica_stage_err_pct": max(stage) * 100,
            "replica_pulse_err_pct": max(pulse) * 100}


# =============================================================================
# Bench
# =============================================================================

def probe(work: Path, vdd: float) -> np.ndarray:
    """Period estimates of every band from bands 0, 5, 10 and 15 at 0.3 VDD."""
    bands = PROBE_BANDS
    periods = np.interp(np.arange(BANDS), [0, BANDS - 1], PROBE_PERIODS)
    windows = plan([(band, LEVELS[0] * vdd) for band in bands], periods)
    data = simulate(work, "ring_probe", [windows], vdd, step=PROBE_STEP)[0]
    found = [measure_window(data, window, vdd)["freq"] for window in windows]
    return band_periods(*[1 / freq for freq in found])


def run_sweep(work: Path, vdd: float) -> tuple:
    periods = probe(work, vdd)
    runs = [plan(points, periods) for points in sweep_runs(vdd)]
    return tables(measure_runs(simulate(work, "ring_sweep", runs, vdd), runs, vdd), vdd), periods


def sweep(work: Path) -> np.ndarray:
    """Frequencies in Hz at the window ends and mid-window, for the loop bench."""
    results, _ = run_sweep(work, float(os.environ["SIGNOFF_VDD"]))
    return results["freq"][:, [LEVELS.index(share) for share in SHARES]]


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    results, periods = run_sweep(work, vdd)
    freqs = results["freq"]
    np.savetxt(work / "tuning.txt", freqs / 1e9, fmt="%.5f",
               header="GHz; rows band 0..15; columns VCTRL 0.3, 0.5 and 0.7 VDD")
    result = figures(freqs, vdd)
    mask = lockable(freqs)
    middle = LEVELS.index(0.5)

    # replica stages apart from the sweep, because their switching kicks the bias
    locked = [(band, 0.5 * vdd) for band in np.flatnonzero(mask)]
    replica_runs = [plan(locked, periods, span=2.2, first_settle=REPLICA_SETTLE)]
    replica = measure_runs(simulate(work, "ring_replica", replica_runs, vdd, replicas=True),
                           replica_runs, vdd, replicas=True)
    errors = replica_errors(replica)

    print("band  f at 0.3, 0.5, 0.7 VDD (GHz)  local K_vco at 0.3, 0.5, 0.7 VDD (MHz/V)"
          "  duty (%)")
    for band in range(BANDS):
        row = " ".join(f"{f / 1e9:.4f}" for f in freqs[band])
        local = " ".join(f"{k / 1e6:5.0f}" for k in result["local_kvco"][band])
        print(f"{band:4d}  {row}  {local}  {results['duty'][band, middle] * 100:5.1f}"
              f"{'  lockable' if mask[band] else ''}")
    for band, overlap in enumerate(result["overlaps_pct"]):
        print(f"overlap of bands {band} and {band + 1}: {overlap:.2f} %")
    for window, found in replica:
        period = 1 / found["freq"]
        print(f"replica band {window.band}: stage up {found['stage_up'] * 6 / period:.3f}, "
              f"down {found['stage_dn'] * 6 / period:.3f} of T/6; "
              f"chain {found['pulse'] * 1.5 / period:.3f} of 2T/3")

    duty = results["duty"][mask] * 100
    nearest = result["kvco_band"]
    print(f"low_ghz = {result['low_ghz']:.4f}")
    print(f"high_ghz = {result['high_ghz']:.4f}")
    print(f"overlap_pct = {result['overlap_pct']:.3f}")
    print(f"overlap_worst_band = {result['overlap_band']}")
    print(f"kvco_mhz_per_v = {result['kvco_mhz_per_v']:.1f}")
    print(f"kvco_band = {nearest}")
    print(f"kvco_spread_pct = {result['kvco_spread_pct']:.2f}")
    print(f"kvco_spread_band = {result['kvco_spread_band']}")
    print(f"ring_power_mw = {results['power_mw'][nearest, middle]:.3f}")
    print(f"duty_min_pct = {duty.min():.2f}")
    print(f"duty_max_pct = {duty.max():.2f}")
    print(f"replica_stage_err_pct = {errors['replica_stage_err_pct']:.2f}")
    print(f"replica_pulse_err_pct = {errors['replica_pulse_err_pct']:.2f}")
    print(f"ring_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
