#!/usr/bin/env python3
# =============================================================================
# noise.py    Ring ISF and device noise at the lock state
# =============================================================================

import hashlib
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sspll import ngspice  # noqa: E402
from sspll.measure import crossings  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
RING_CELLS   = ("ring", "clkbuf")
PUMP_CELLS   = ("sampler", "pump", "refbuf", "bias")
KICKS        = 20
KICK_CYCLES  = 3            # ring periods from one kick to the next
KICK_CHARGE  = 3e-15        # C, 0.5 to 3.5% of a node's swing charge
KICK_RAMP    = 5e-12
KICK_START   = 6            # ring periods before the first kick, for the bias lines
RECOVERY     = 1.5          # ring periods after a kick whose edges are not read
MATCH_CYCLES = 3            # ring periods before the first kick held to the reference
MATCH_LIMIT  = 1e-15        # s
SETTLE       = 3e-9
CLEAN_CYCLES = 3
STEPS        = 200          # time steps a ring period
INSTANTS     = 8
KVCO_STEP    = 20e-3        # V on VCTRL for the local K_vco
INJECTION    = 4e-6         # A into VBP, then into VBN, for their frequency gains
PULSE_CYCLES = 2 / 3        # pump pulse in ring periods
TRIM         = 3
SWEEP        = (1e4, 1e8, 2)
SINK         = 10e-6
F_REF        = 50e6
F_GUESS_OVER = 1.1          # time step sized for a ring this much faster than N f_ref
SLOW_MARGIN  = 1.3          # clean run long enough for a ring this much slower
FLICKER      = "1overf"

# Nodes inside the ring that the decks probe and force
NODE_1, NODE_2 = "xring.n1", "xring.n2"
BIAS_P, BIAS_N = "xring.vbp", "xring.vbn"

STATIC = {"VDD": "vdd", "VSS": "0", "VCTRL": "vctrl", "RING": "ring", "VREF": "vref",
          "TAIL": "tail", "DP": "dp", "DN": "dn", "REF": "ref_in", "REFS": "refs",
          "CLK_OUT": "clk_out", "DIV": "div", "DIV8": "div8", "EN": "high",
          "SMP": "low", "SMPB": "high", "PMP": "low", "PMPB": "high",
          "CNT_EN": "low", "RSTB": "low", "REFD": "low",
          "DZU_IN": "low", "DZD_IN": "low", "TP_IN": "low"}


# =============================================================================
# Netlist
# =============================================================================
def subckt_ports(netlist: str) -> dict:
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.upper() for w in words[2:] if "=" not in w]
    return ports


def port_nets(overrides: dict, n_div: int, trim: int) -> dict:
    nets = dict(STATIC)
    nets.update(overrides)
    nets.update({f"G{k}": f"g{k}" for k in range(15)})
    nets.update({f"P{k}": "high" if (n_div - 16) >> k & 1 else "low" for k in range(4)})
    nets.update({f"TRIM{k}": "high" if trim >> k & 1 else "low" for k in range(8)})
    return nets


def instances(netlist: str, cells, nets: dict) -> list:
    """Instance lines for the cells, each port on its net by name. Outputs
    ending in _OUT and bias currents IB_* get nets of their own name; a port
    with no rule stops the bench rather than float."""
    ports = subckt_ports(netlist)
    lines, consumers, sources = [], set(), set()
    for cell in cells:
        if cell not in ports:
            raise RuntimeError(f"cell {cell} is not in the netlist")
        wired = []
        for port in ports[cell]:
            if port in nets:
                wired.append(nets[port])
            elif port.endswith("_OUT"):
                wired.append(port.lower())
            elif port.startswith("IB_"):
                wired.append(port.lower())
                (sources if cell == "bias" else consumers).add(port.lower())
            else:
                raise RuntimeError(f"no net for port {port} of cell {cell}")
        lines.append(f"X{cell.upper()} " + " ".join(wired) + f" {cell}")

    for net in sorted(consumers - sources):
        lines.append(f"I{net.upper()} {net} 0 {SINK:g}")
    for net in sorted(sources - consumers):
        lines.append(f"R{net.upper()} vdd {net} 10k")
    return lines


def ring_deck(netlist: str, vdd: float, band: int, vctrl: float, n_div: int,
              extra=(), control=()) -> str:
    """The ring and its clock buffer into the ADC's load. The sampler with the
    pump and bias that feed it, and the divider, are left out because they
    more than double the run time; on RING they are a follower's gate and an
    inverter's input."""
    lines = [ngspice.deck_head("ring noise bench"),
             ".option num_threads=1",
             ".options method=trap",
             f"VDD vdd 0 {vdd}",
             f"VHIGH one 0 {vdd}",
             "RHIGH one high 1k",
             "RLOW low 0 1k",
             "VREFIN ref_in 0 0",
             f"VCT vctrl 0 dc {vctrl:.5f} ac 1",
             "CLOAD clk_out 0 100f"]
    lines += [f"VG{k} g{k} 0 {vdd if k < band else 0}" for k in range(15)]
    lines += instances(netlist, RING_CELLS, port_nets({}, n_div, TRIM))
    lines.append(f".ic v({NODE_1})=0 v({NODE_2})={vdd} v(ring)=0")
    lines += list(extra)
    # 15 digits keep the kick's breakpoints, 1 fs apart, distinct late in a run
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set filetype=ascii", "set numdgt=15"]
    lines += list(control) + ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# ngspice raw files
# =============================================================================
def read_raw(path: Path) -> dict:
    """Vectors of an ASCII raw file of one real plot, keyed by name. Values
    that are not finite are kept, because BSIM4 now and then gives NaN for one
    part of a device whose total is sound; the reader of a vector checks it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuntimeError(f"cannot read {path}: {error}") from None
    header = {}
    for index, line in enumerate(lines):
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            header[key.strip()] = (value.strip(), index)
        if line.startswith("Values:"):
            break
    try:
        count = int(header["No. Variables"][0])
        points = int(header["No. Points"][0])
        start = header["Variables"][1] + 1
        values_at = header["Values"][1] + 1
    except (KeyError, ValueError):
        raise RuntimeError(f"{path} is not an ngspice ASCII raw file") from None
    if "complex" in header.get("Flags", ("",))[0]:
        raise RuntimeError(f"{path} holds complex data")
    names = [lines[start + k].split()[1] for k in range(count)]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise RuntimeError(f"{path} holds {len(tokens)} numbers, not {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise RuntimeError(f"{path} holds text where numbers belong") from None
    return {name: table[:, k] for k, name in enumerate(names)}


def device_noise(vectors: dict) -> tuple:
    """Frequencies, and for each device its total and 1/f noise in A^2/Hz
    or V^2/Hz. ngspice gives every generator as a density whose squares add
    up to the output's; MOS parts are named with a dot and resistor parts
    with an underscore."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise RuntimeError("noise plot lacks frequency or onoise_spectrum")
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    parts = {n for n in names if re.sub(r"[._][^._]+$", "", n) in vectors}
    total, flicker = {}, {}
    for name in sorted(set(names) - parts):
        device = name[len("onoise") + 1:]
        total[device] = vectors[name] ** 2
        low = vectors.get(f"{name}.{FLICKER}", vectors.get(f"{name}_{FLICKER}"))
        flicker[device] = np.zeros_like(vectors[name]) if low is None else low ** 2
    if not total:
        raise RuntimeError("noise plot holds no device contributions")
    used = [vectors["frequency"], vectors["onoise_spectrum"], *total.values(), *flicker.values()]
    if not all(np.all(np.isfinite(vector)) for vector in used):
        raise RuntimeError("noise plot holds a total or 1/f density that is not finite")
    summed = sum(total.values())
    if not np.allclose(summed, vectors["onoise_spectrum"] ** 2, rtol=1e-3, atol=0):
        raise RuntimeError("device noise does not add up to the output noise")
    return vectors["frequency"], total, flicker


def sweep() -> str:
    low, high, per_decade = SWEEP
    return f"dec {per_decade} {low:g} {high:g} 1"


# =============================================================================
# Ring transients
# =============================================================================
def edges(data: dict, vdd: float, after: float = 0.0):
    t, v = data["time"], data["v(ring)"]
    rise = crossings(t, v, vdd / 2, "rise")
    fall = crossings(t, v, vdd / 2, "fall")
    return rise[rise > after], fall[fall > after]


def cycle_mean(data: dict, name: str, start: float, end: float) -> float:
    inside = (data["time"] >= start) & (data["time"] <= end)
    t, v = data["time"][inside], data[name][inside]
    if t.size < 2:
        raise RuntimeError(f"no samples of {name} from {start:.4e} to {end:.4e} s")
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def clean_run(work: Path, netlist: str, vdd: float, band: int, vctrl: float,
              n_div: int) -> dict:
    """Period, local K_vco, the frequency's gain from VBP and from VBN, and
    the ring's node and bias voltages through one cycle."""
    guess = 1 / (n_div * F_REF)
    step = guess / (STEPS * F_GUESS_OVER)
    stop = SETTLE + (CLEAN_CYCLES + 1.5) * guess * SLOW_MARGIN
    tran = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
    names = ("base", "tuned", "pushed_p", "pushed_n")
    waves = {name: work / f"noise_clean_{name}.txt" for name in names}
    vectors = f"v(ring) v({NODE_1}) v({NODE_2}) v({BIAS_P}) v({BIAS_N})"
    control = [tran, f"wrdata {waves['base']} {vectors}",
               f"alter vct dc = {vctrl + KVCO_STEP:.5f}",
               tran, f"wrdata {waves['tuned']} {vectors}",
               f"alter vct dc = {vctrl:.5f}", f"alter iinjp dc = {INJECTION:g}",
               tran, f"wrdata {waves['pushed_p']} {vectors}",
               "alter iinjp dc = 0", f"alter iinjn dc = {INJECTION:g}",
               tran, f"wrdata {waves['pushed_n']} {vectors}"]
    extra = [f"IINJP 0 {BIAS_P} dc 0", f"IINJN 0 {BIAS_N} dc 0"]
    deck = work / "noise_clean.sp"
    deck.write_text(ring_deck(netlist, vdd, band, vctrl, n_div, extra, control))
    ngspice.run(deck)

    runs = {}
    for name, wave in waves.items():
        data = read_wrdata(wave)
        rise, _ = edges(data, vdd, SETTLE)
        if rise.size < CLEAN_CYCLES + 1:
            raise RuntimeError(f"ring gave {rise.size} rising edges after {SETTLE * 1e9:.1f} ns "
                               f"at band {band} and VCTRL {vctrl:.3f} V")
        window = rise[-CLEAN_CYCLES - 1:]
        mean = {node: cycle_mean(data, f"v({node})", window[0], window[-1])
                for node in (BIAS_P, BIAS_N)}
        runs[name] = {"f": CLEAN_CYCLES / (window[-1] - window[0]), "data": data,
                      "rise": rise, **mean}
    base = runs["base"]
    kvco = (runs["tuned"]["f"] - base["f"]) / KVCO_STEP

    # frequency gains of the two bias lines from the two pushes
    moves = np.array([[runs[name][BIAS_P] - base[BIAS_P], runs[name][BIAS_N] - base[BIAS_N]]
                      for name in ("pushed_p", "pushed_n")])
    shifts = np.array([runs[name]["f"] - base["f"] for name in ("pushed_p", "pushed_n")])
    if abs(np.linalg.det(moves)) < 1e-12 * np.abs(moves).max() ** 2:
        raise RuntimeError("the two bias pushes moved VBP and VBN alike")
    gain_p, gain_n = np.linalg.solve(moves, shifts)

    t_period = 1 / base["f"]
    instants = base["rise"][-2] + t_period * np.arange(INSTANTS) / INSTANTS
    states = {name: np.interp(instants, base["data"]["time"], base["data"][f"v({name})"])
              for name in ("ring", NODE_1, NODE_2, BIAS_P, BIAS_N)}
    return {"period_s": t_period, "kvco_hz_per_v": kvco,
            "bias_kp_hz_per_v": float(gain_p), "bias_kn_hz_per_v": float(gain_n),
            "phases": np.arange(INSTANTS) / INSTANTS, "states": states}


# =============================================================================
# Kicks against a run without them
# =============================================================================
def edge_list(values, name: str) -> np.ndarray:
    try:
        series = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RuntimeError(f"the {name}'s edges are not numbers") from None
    if series.ndim != 1 or series.size < 2:
        raise RuntimeError(f"the {name} holds {series.size} edges, not a list of two or more")
    if not np.all(np.isfinite(series)) or np.any(np.diff(series) <= 0):
        raise RuntimeError(f"the {name}'s edges are not finite and rising")
    return series


def edge_delays(edges, reference, t_period: float):
    """Times of the reference run's edges and the delay of each edge of the
    other run against them. Partners are nearest neighbours, each within a
    quarter period and in unbroken order, so an edge missing from either
    run stops the reading. Only edges past either run's end go unpaired."""
    edges = edge_list(edges, "perturbed run")
    reference = edge_list(reference, "reference run")
    if not t_period > 0:
        raise RuntimeError(f"period {t_period} s is not positive")
    margin = t_period / 4
    edges = edges[(edges > reference[0] - margin) & (edges < reference[-1] + margin)]
    if edges.size < 2:
        raise RuntimeError("the two runs share fewer than two edges")

    index = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    index -= (edges - reference[index - 1]) < (reference[index] - edges)
    delays = edges - reference[index]
    if np.any(np.abs(delays) > margin):
        raise RuntimeError("an edge has no partner within a quarter period in the reference run")
    if np.any(np.diff(index) != 1):
        raise RuntimeError("the two runs do not hold the same edges")
    return reference[index], delays


def kick_shifts(rise, fall, reference_rise, reference_fall, kicks, t_period: float):
    """Phase of each kick in the ring's cycle, the edge delay it leaves and
    the largest rms scatter of the edges read.

    Every edge is read against its partner in the same deck run without the
    kicks, so the bias lines' settling cancels. A kick's delay is the step
    in the mean delay of the edges after its recovery and before the next
    kick, and the two runs must agree before the first kick."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise RuntimeError("kick times must be a rising list")
    times, delays = [], []
    for series, reference in ((rise, reference_rise), (fall, reference_fall)):
        at, delay = edge_delays(series, reference, t_period)
        times.append(at)
        delays.append(delay)
    times, delays = np.concatenate(times), np.concatenate(delays)

    early = (times > kicks[0] - MATCH_CYCLES * t_period) & (times < kicks[0] - KICK_RAMP)
    if early.sum() < 2:
        raise RuntimeError("too few edges before the first kick")
    if np.max(np.abs(delays[early])) > MATCH_LIMIT:
        raise RuntimeError(f"the runs differ by {np.max(np.abs(delays[early])) * 1e15:.1f} fs "
                           "before the first kick, so the reference is not the same deck")

    levels, scatter = [0.0], 0.0
    for start, end in zip(kicks, np.append(kicks[1:] - KICK_RAMP, np.inf)):
        read = (times > start + RECOVERY * t_period) & (times < end)
        if read.sum() < 2:
            raise RuntimeError(f"the kick at {start * 1e9:.3f} ns has too few edges after "
                               "its recovery")
        levels.append(float(np.mean(delays[read])))
        scatter = max(scatter, float(np.std(delays[read])))
    shifts = np.diff(levels)

    rise = edge_list(rise, "perturbed run")
    phases = []
    for t in kicks:
        before = rise[rise < t - KICK_RAMP]
        if before.size == 0:
            raise RuntimeError("a kick has no rising edge before it")
        phases.append(((t - before[-1]) / t_period) % 1.0)
    order = np.argsort(phases)
    return np.asarray(phases)[order], shifts[order], scatter


def kick_lines(work: Path, t_period: float):
    """Source and control lines of the kicked run and of its reference, the
    same run with the kick at zero amplitude, which keeps its breakpoints so
    that both runs take the same time steps until the first kick."""
    step = t_period / STEPS
    spacing = (KICK_CYCLES + 1 / KICKS) * t_period
    kicks = KICK_START * t_period + spacing * np.arange(KICKS)
    stop = kicks[-1] + KICK_CYCLES * t_period
    timing = f"{kicks[0] - KICK_RAMP:.6e} {KICK_RAMP:g} {KICK_RAMP:g} 1e-15 {spacing:.6e}"
    tran = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
    vectors = f"v(ring) v({BIAS_P}) v({BIAS_N})"
    extra = [f"IKICK 0 ring pulse(0 {KICK_CHARGE / KICK_RAMP:.6e} {timing})"]
    control = [tran, f"wrdata {work / 'noise_kicks.txt'} {vectors}",
               f"alter @ikick[pulse] = [ 0 0 {timing} ]",
               tran, f"wrdata {work / 'noise_unkicked.txt'} {vectors}"]
    return extra, control, kicks


def kick_reading(work: Path, vdd: float, kicks: np.ndarray, t_period: float) -> dict:
    """ISF from the two runs, and how far the bias lines and the period
    still move from the cycle before the first kick to the end."""
    kicked = read_wrdata(work / "noise_kicks.txt")
    plain = read_wrdata(work / "noise_unkicked.txt")
    rise, fall = edges(kicked, vdd)
    plain_rise, plain_fall = edges(plain, vdd)
    phases, shifts, scatter = kick_shifts(rise, fall, plain_rise, plain_fall, kicks, t_period)

    before = plain_rise[plain_rise < kicks[0] - KICK_RAMP]
    if before.size < 2:
        raise RuntimeError("the reference run has no whole cycle before the first kick")
    first, last = before[-2:], plain_rise[-2:]
    moves = [cycle_mean(plain, f"v({node})", *last) - cycle_mean(plain, f"v({node})", *first)
             for node in (BIAS_P, BIAS_N)]
    return {"isf_phase": phases, "isf_s_per_c": shifts / KICK_CHARGE,
            "isf_residual_s": scatter,
            "kick_start_bias_v": np.array(moves),
            "kick_start_period": float(np.diff(last)[0] / np.diff(first)[0] - 1)}


# =============================================================================
# Kicks and frozen operating points
# =============================================================================
def ring_run(work: Path, netlist: str, vdd: float, band: int, vctrl: float,
             n_div: int, clean: dict) -> dict:
    """The kicked run and its reference, then .noise at each frozen instant
    of the cycle, then .noise and VCTRL's gain on the free bias lines."""
    t_period = clean["period_s"]
    extra, control, kicks = kick_lines(work, t_period)

    states = clean["states"]
    first = {name: values[0] for name, values in states.items()}
    forcing = (("vfr", "ring"), ("vf1", NODE_1), ("vf2", NODE_2),
               ("vfp", BIAS_P), ("vfn", BIAS_N))
    extra += [f"VFR rforce 0 dc {first['ring']:.5f}", "RFR ring rforce 1e12",
              f"VF1 force1 0 dc {first[NODE_1]:.5f}", f"RF1 {NODE_1} force1 1e12",
              f"VF2 force2 0 dc {first[NODE_2]:.5f}", f"RF2 {NODE_2} force2 1e12",
              f"VFP pforce 0 dc {first[BIAS_P]:.5f}", f"RFP {BIAS_P} pforce 1e12",
              f"VFN nforce 0 dc {first[BIAS_N]:.5f}", f"RFN {BIAS_N} nforce 1e12",
              "HSENSE sense 0 VFR 1",
              f"ESUM bsum 0 poly(2) {BIAS_P} 0 {BIAS_N} 0 0 1 1"]
    control += [f"alter @r{source[1:]}[resistance] = 1e-3" for source, _ in forcing]

    # after each .noise the integrated plot is current and the spectrum the
    # previous one, whose number depends on the transients run before
    raws = []
    for i in range(INSTANTS):
        control += [f"alter {source} dc = {states[name][i]:.5f}" for source, name in forcing]
        raws.append(work / f"noise_ring_{i:02d}.raw")
        control += [f"noise v(sense) vct {sweep()}", "setplot previous", f"write {raws[-1]}"]

    # bias path free, ring held at the first instant
    control += [f"alter {source} dc = {first[name]:.5f}" for source, name in forcing[:3]]
    control += ["alter @rfp[resistance] = 1e12", "alter @rfn[resistance] = 1e12"]
    bias = {}
    for key, output in (("p", BIAS_P), ("n", BIAS_N), ("sum", "bsum")):
        bias[key] = work / f"noise_bias_{key}.raw"
        control += [f"noise v({output}) vct {sweep()}", "setplot previous", f"write {bias[key]}"]
    control += ["ac lin 1 1e4 1e4",
                f"let tune_p = real(v({BIAS_P}))", f"let tune_n = real(v({BIAS_N}))",
                "echo \"tuning $&tune_p $&tune_n\""]

    deck = work / "noise_ring.sp"
    deck.write_text(ring_deck(netlist, vdd, band, vctrl, n_div, extra, control))
    log = ngspice.run(deck)

    return ring_results(work, log, vdd, kicks, t_period)


def ring_results(work: Path, log: str, vdd: float, kicks: np.ndarray, t_period: float) -> dict:
    raws = [work / f"noise_ring_{i:02d}.raw" for i in range(INSTANTS)]
    bias = {key: work / f"noise_bias_{key}.raw" for key in ("p", "n", "sum")}
    isf = kick_reading(work, vdd, kicks, t_period)

    tuning = re.findall(r"^tuning (\S+) (\S+)\s*$", log, re.M)
    if len(tuning) != 1:
        raise RuntimeError("no VCTRL to bias transfer in the log")

    thermal, flicker = [], {}
    for i, raw in enumerate(raws):
        f_hz, total, low = device_noise(read_raw(raw))
        thermal.append(sum(total.values()) - sum(low.values()))
        for device, values in low.items():
            flicker.setdefault(device, np.zeros((INSTANTS, f_hz.size)))[i] = values
    strongest = max(values.max() for values in flicker.values())
    kept = {d: v for d, v in flicker.items() if v.max() >= 1e-6 * strongest}

    spectra = {}
    for key, raw in bias.items():
        f_bias, total, _ = device_noise(read_raw(raw))
        if not np.allclose(f_bias, f_hz):
            raise RuntimeError("noise sweeps differ in frequency")
        spectra[key] = sum(total.values())
    return {**isf,
            "f_hz": f_hz, "ring_thermal_a2_per_hz": np.array(thermal),
            "ring_flicker_a2_per_hz": kept,
            "bias_tuning_v_per_v": np.array([float(value) for value in tuning[0]]),
            "bias_p_v2_per_hz": spectra["p"], "bias_n_v2_per_hz": spectra["n"],
            "bias_cross_v2_per_hz": (spectra["sum"] - spectra["p"] - spectra["n"]) / 2}


def pump_noise(work: Path, netlist: str, vdd: float, vctrl: float, trim: int) -> dict:
    nets = port_nets({"SMP": "high", "SMPB": "low", "PMP": "high", "PMPB": "low"}, 20, trim)
    filter_nets = {"VCTRL": "fctrl", "VC1": "fc1", "VSS": "0"}
    lines = [ngspice.deck_head("pump and filter noise bench"),
             ".option num_threads=1",
             ".options method=trap",
             f"VDD vdd 0 {vdd}",
             f"VHIGH one 0 {vdd}",
             "RHIGH one high 1k",
             "RLOW low 0 1k",
             "VREFIN ref_in 0 0",
             "ERING ring 0 vref 0 1",
             f"VFC vctrl 0 dc {vctrl:.5f} ac 1",
             "HSENSE sense 0 VFC 1",
             f"VFDC fdc 0 dc {vctrl:.5f} ac 1",
             "RFDC fctrl fdc 1e12"]
    lines += instances(netlist, PUMP_CELLS, nets)
    lines += instances(netlist, ("filter",), filter_nets)
    pump_raw, filter_raw = work / "noise_pump.raw", work / "noise_filter.raw"
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v(sense) vfc {sweep()}", "setplot noise1", f"write {pump_raw}",
              f"noise v(fctrl) vfdc {sweep()}", "setplot noise3", f"write {filter_raw}",
              "rusage all", ".endc", ".end"]
    deck = work / "noise_pump.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice.run(deck)

    f_hz, total, low = device_noise(read_raw(pump_raw))
    f_filter, filter_total, _ = device_noise(read_raw(filter_raw))
    if not np.allclose(f_filter, f_hz):
        raise RuntimeError("noise sweeps differ in frequency")
    resistor = sum(v for d, v in filter_total.items() if "xfilter" in d)
    return {"pump_thermal_a2_per_hz": sum(total.values()) - sum(low.values()),
            "pump_flicker_a2_per_hz": sum(low.values()),
            "filter_v2_per_hz": resistor}


# =============================================================================
# Lock state
# =============================================================================
def measure(work: Path, vdd: float, band: int, vctrl_v: float, n_div: int = 20,
            trim: int = TRIM) -> dict:
    """ISF and device noise of the ring, pump and filter at one lock state."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not 0 <= band <= 15 or not 0 < vctrl_v < vdd:
        raise ValueError(f"no lock state at band {band} and VCTRL {vctrl_v} V")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ring_text = re.search(r"^\.subckt ring .*?^\.ends", netlist, re.M | re.S | re.I)
    if ring_text is None:
        raise RuntimeError("the netlist holds no ring")
    started = ngspice.cpu_seconds()

    clean = clean_run(work, netlist, vdd, band, vctrl_v, n_div)
    ring = ring_run(work, netlist, vdd, band, vctrl_v, n_div, clean)
    pump = pump_noise(work, netlist, vdd, vctrl_v, trim)

    return {"corner": os.environ.get("SIGNOFF_CORNER", ""),
            "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
            "ring_sha": hashlib.sha1(ring_text.group(0).encode()).hexdigest()[:12],
            "vdd": vdd, "band": band, "vctrl_v": vctrl_v, "n_div": n_div, "trim": trim,
            "f_osc_hz": 1 / clean["period_s"], "kvco_hz_per_v": clean["kvco_hz_per_v"],
            "bias_kp_hz_per_v": clean["bias_kp_hz_per_v"],
            "bias_kn_hz_per_v": clean["bias_kn_hz_per_v"],
            "nodes": 3,
            "kick_charge_c": KICK_CHARGE, "noise_phase": clean["phases"],
            "pump_duty": PULSE_CYCLES / n_div,
            **ring, **pump,
            "cpu_s": ngspice.cpu_seconds() - started}


# =============================================================================
# Command bench
# =============================================================================
def band_sweep(work: Path, netlist: str, vdd: float, vctrl: float, n_div: int) -> np.ndarray:
    """Ring frequency of every band at one VCTRL, from short runs."""
    control = []
    for band in range(16):
        if band:
            control.append(f"alter vg{band - 1} dc = {vdd}")
        control += [f"tran {1 / (50 * n_div * F_REF):.4e} 16n",
                    f"meas tran ta when v(ring)={vdd / 2} rise=3",
                    f"meas tran tb when v(ring)={vdd / 2} rise=6",
                    "let fb = 3/(tb-ta)",
                    f"echo \"sweep band {band} f_hz $&fb\""]
    deck = work / "noise_bands.sp"
    deck.write_text(ring_deck(netlist, vdd, 0, vctrl, n_div, control=control))
    found = dict(re.findall(r"^sweep band (\d+) f_hz (\S+)\s*$", ngspice.run(deck), re.M))
    if len(found) != 16:
        raise RuntimeError(f"band sweep gave {len(found)} of 16 bands")
    return np.array([float(found[str(band)]) for band in range(16)])


def main(argv=None) -> int:
    import argparse

    from sspll.loopgain import LoopGain
    from sspll.phasenoise import estimate

    parser = argparse.ArgumentParser(description="jitter estimate at one corner")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl-share", type=float, default=0.5)
    parser.add_argument("--n-div", type=int, default=20)
    args = parser.parse_args(argv)

    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = args.vctrl_share * vdd
    band = args.band
    if band is None:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        freqs = band_sweep(work, netlist, vdd, vctrl, args.n_div)
        band = int(np.argmin(np.abs(freqs - args.n_div * 50e6)))
        for index, f in enumerate(freqs):
            print(f"band {index:2d} at {vctrl:.3f} V: {f / 1e9:.4f} GHz")

    print(f"sweep_cpu_s = {ngspice.cpu_seconds():.1f}")
    measured = measure(work, vdd, band, vctrl, args.n_div)
    np.save(work / "noise_measured.npy", measured, allow_pickle=True)
    loop = LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12)
    result = estimate(measured, loop, args.n_div)

    print(f"ring {measured['ring_sha']} band {band} VCTRL {vctrl:.3f} V "
          f"f_osc {measured['f_osc_hz'] / 1e9:.4f} GHz")
    print(f"K_vco {measured['kvco_hz_per_v'] / 1e6:.1f} MHz/V, VBP {measured['bias_kp_hz_per_v'] / 1e9:.3f} "
          f"GHz/V, VBN {measured['bias_kn_hz_per_v'] / 1e9:.3f} GHz/V")
    print(f"ISF kicks {len(measured['isf_phase'])} of {KICK_CHARGE * 1e15:g} fC, "
          f"{KICK_CYCLES} periods apart, read against the run without them; "
          f"scatter {measured['isf_residual_s'] * 1e15:.2f} fs")
    settle_p, settle_n = measured["kick_start_bias_v"] * 1e3
    print(f"from the cycle before the first kick to the last: VBP {settle_p:+.3f} mV, "
          f"VBN {settle_n:+.3f} mV, period {measured['kick_start_period'] * 1e6:+.0f} ppm")
    print(f"reference: {result['reference_profile']}")
    for name, value in result["by_source"].items():
        print(f"jitter_{name}_ps = {value:.3f}")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    print(f"noise_cpu_s = {measured['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
