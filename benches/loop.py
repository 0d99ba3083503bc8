# =============================================================================
# loop.py    The loop on transistors: settling run and ten cycles from lock
# =============================================================================
"""The loop at N = 20 on transistors, in the specification's two runs.

The whole transistor loop from a 130 ps error takes over 30 minutes a corner
to settle (40 cycles, 50 CPU-minutes at tt), so two runs serve in its place:

1. The settling run: the whole loop with a behavioural oscillator and
   divider fitted at the corner (benches/settle.py), every other block as
   transistors, from the fit's VCTRL with the ring's edge START_ERROR past
   the lock point at the first sampling instant, for SETTLE_RUN_FACTOR
   times the model's settling and LAST more cycles, then a step of the
   reference by STEP_SHIFT inside the detector's linear range and
   STEP_CYCLES more cycles. The lock figures come from the LAST cycles
   before the step. The model is started from the run's own state at the
   first sampling instant and again at the step (edge offset, VCTRL, VC1 and
   the pump's last charge), and its increments of the edge offset are
   compared with the run's cycle by cycle.
2. Ten reference cycles of the whole transistor loop started in lock: the
   preset VCTRL corrected on the set-up runs, and the edge INLOCK_ERROR from
   the settling run's lock point. It must count N in every DIV period and
   correct with the right sign; it gives the power, the helper's silence
   and the REFD to DIV skew in each cycle, with its distance from the dead
   zone's nearer edge.

In both the divider is held in reset until the first REFD, which releases
it, and the helper is armed one cycle later, as the logic does at its FLL
step. The whole transistor run stays a make target (whole_run).
"""

from pathlib import Path

import numpy as np

from sspll import ngspice
import settle
from sspll.measure import (average_power_mw, crossings, division_ratio, edge_delay_ps,
                           edge_skews_ps, first_sampling_error_ps, lock_figures, pulse_count,
                           ring_frequency_hz, rising_shape, sampling_offsets_ps,
                           step_error_pct, zone_margin_ps)
from sspll.model import Controls, Loop, Tuning
from sspll.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
START_ERROR = 130e-12       # ring edge late against the lock point
PRE_REF_EDGE = 15e-9        # first reference edge of the set-up run
PRE_STOP = 22e-9
PRE_SETTLE = 6e-9           # ring frequency read after this in the set-up run
LAST = 10
SETTLE_PP = 5e-12           # model's wander over 10 cycles taken as settled
MAX_CYCLES = 45             # longest settling run
SETTLE_RUN_FACTOR = 1.2     # room past the model's settling for the transistors' tail
STEP_SHIFT = 25e-12         # reference step once settled, inside the detector's linear range
STEP_CYCLES = 16            # sampling instants from the step on
APERTURE = (-300e-12, 60e-12)   # window about each sampling instant held to APERTURE_STEP
APERTURE_STEP = 5e-12
WHOLE_CYCLES = 40           # whole transistor run, a make target
INLOCK_ERROR = -20e-12      # edge against the settling run's lock point at the start of the
                            # ten cycles: ahead of it, because the transistors lock 20 to 50 ps
                            # later (model notes, 3.14), so the correction is always seen
TAIL = 2e-9                 # the record runs on past the last reference edge, for REFD
REPLICA_EDGE = 1e-9         # replica inputs rise here in the replica deck
REPLICA_STOP = 4e-9
OSC_TABLE = (0.25, 0.75)    # share of VDD over which the oscillator's f(VCTRL) is tabled
OSC_POINTS = 11
IC_TOLERANCE = 5e-3
PLATE_LEVEL = 0.52          # first guess at an off unit's plate, ss 125 C after 1.2 us
PLATE_PROBE = 0.2           # second set-up's plates this far above
PLATE_SHARE = 0.9           # share of the ring node's swing on the plate
RELEASE_LEAD = 2e-9         # divider reset released before the first REF edge
ARM_LEAD = 1e-9             # helper armed before the second REF edge
VECTORS = ("v(ref) v(xpll.ring) v(xpll.vref) v(xpll.smp) v(xpll.refd) "
           "v(xpll.div) v(xpll.vctrl) v(xpll.vc1) v(upz) v(dnz) i(vdd)")
PORTS = ("BIAS_EN PRE_EN PRE_MID PRE_LO PRE_HI CNT_EN "
         + " ".join(f"T{k}" for k in range(15))
         + " SLOW SSPD_EN FLL_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P0 P1 P2 P3 DIV_RSTB").split()


# =============================================================================
# Deck
# =============================================================================

def reference_source(vdd: float, ref_edge: float, stop: float, step: tuple = None) -> str:
    """REF with 50 ps edges from ref_edge on, every T_REF; with step = (cycle,
    shift) the edges from that cycle on come `shift` earlier."""
    if step is None:
        return f"pulse(0 {vdd} {ref_edge:.6e} 50p 50p 9.95n 20n)"
    cycle, shift = step
    points = [(0.0, 0.0)]
    for k in range(int((stop - ref_edge) / T_REF) + 1):
        edge = ref_edge + k * T_REF - (shift if k >= cycle else 0.0)
        points += [(edge, 0.0), (edge + 50e-12, vdd), (edge + 10e-9, vdd),
                   (edge + 10.05e-9, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def aperture_source(ref_edge: float, stop: float, sample_delay: float, step: tuple = None) -> str:
    """A source on its own node whose corners fall every APERTURE_STEP across
    each sampling aperture, so that the time step there is at most that."""
    times = []
    offsets = np.arange(APERTURE[0], APERTURE[1] + APERTURE_STEP / 2, APERTURE_STEP)
    for k in range(int((stop - ref_edge) / T_REF) + 1):
        shift = step[1] if step is not None and k >= step[0] else 0.0
        times += list(ref_edge + k * T_REF - shift + sample_delay + offsets)
    times = [t for t in times if 0 < t < stop]
    points = " ".join(f"{t:.7e} {1e-3 * (index % 2):g}" for index, t in enumerate(times))
    return f"pwl(0 0 {points})"


def loop_deck(title: str, vdd: float, band: int, vctrl: float, units: int,
              ref_edge: float, pumps: bool, stop: float, data: Path,
              settle: Path = None, plate: float = None, step: tuple = None,
              sample_delay: float = None, vectors: list = (), sspd: bool = None) -> str:
    """The top with its logic inputs as static levels through 1 kOhm, REF
    through 50 Ohm with 50 ps edges, and the ADC's 100 fF clock load. With
    `settle`, the settling run's top from that file, whose ring and divider
    are behavioural and whose ring has no internal node to preset; `plate`
    is the off units' plate level (PLATE_LEVEL unless given), `step` a
    reference step (reference_source), and with `sample_delay`, REF's edge to
    the sampling instant, the time step is held across each aperture;
    `vectors` are written beside VECTORS. With `sspd` False the SSPD pump
    stays off while the divider and helper start as with `pumps`."""
    levels = {"BIAS_EN": True, "PRE_EN": False, "PRE_MID": False, "PRE_LO": False,
              "PRE_HI": False, "CNT_EN": False, "SLOW": False,
              "SSPD_EN": pumps if sspd is None else pumps and sspd}
    levels.update({f"T{k}": k < band for k in range(15)})
    levels.update({f"TRIM{k}": bool(units >> k & 1) for k in range(6)})
    levels.update({f"P{k}": bool((N_DIV - 16) >> k & 1) for k in range(4)})

    def rising(at):
        return f"pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {vdd})"

    sources = {name: f"{vdd if on else 0.0:.3f}" for name, on in levels.items()}
    sources["DIV_RSTB"] = rising(ref_edge - RELEASE_LEAD) if pumps else "0"
    sources["FLL_EN"] = rising(ref_edge + T_REF - ARM_LEAD) if pumps else "0"

    top = settle if settle is not None else ROOT / "spice" / "sspll.spice"
    lines = [ngspice.deck_head(title, top),
             ".option num_threads=1",
             ".options method=trap klu",
             f"VDD vdd 0 {vdd}",
             f"VREF refsrc 0 {reference_source(vdd, ref_edge, stop, step)}",
             "RREF refsrc ref 50",
             "CL clk_out 0 100f"]
    if sample_delay is not None:
        lines += [f"VAPERTURE aperture 0 {aperture_source(ref_edge, stop, sample_delay, step)}",
                  "RAPERTURE aperture 0 1meg"]
    for name in PORTS:
        lines.append(f"V{name} l_{name.lower()} 0 {sources[name]}")
        lines.append(f"R{name} l_{name.lower()} {name.lower()} 1k")
    lines.append("XPLL vdd 0 ref clk_out " + " ".join(n.lower() for n in PORTS)
                 + " div8 upz dnz vhi vlo " + ("sspll" if settle is None else "sspll_settle"))
    if settle is not None:
        lines.append(f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vc1)={vctrl:.5f}")
    else:
        lines.append(f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vc1)={vctrl:.5f} "
                     f"v(xpll.xring.n1)=0 v(xpll.xring.n2)={vdd} v(xpll.ring)=0")
        # off units' plates at their level in the band, offset by their node's start
        plate = PLATE_LEVEL if plate is None else plate
        for bank, start in (("xb1", 0.0), ("xb2", vdd), ("xb3", 0.0)):
            level = plate + PLATE_SHARE * (start - vdd / 2)
            lines.append(".ic " + " ".join(f"v(xpll.xring.{bank}.n{k})={level:.3f}"
                                           for k in range(band, 15)))
    control = [".control", "set num_threads=1"]
    if settle is not None:
        # XSPICE would lower the truncation tolerance from 7 to 1 for the whole
        # deck; the transistor runs' step control is kept
        control.append("set xtrtol=7")
    # only the written vectors are kept, so that a long run's memory stays small
    written = " ".join([VECTORS, *vectors])
    lines += control + [f"save {written}", "set wr_singlescale", "set wr_vecnames",
                        f"tran 20p {stop:.6e}", f"wrdata {data} {written}", "rusage all",
                        ".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Phase set-up
# =============================================================================

def phase_setup(data: dict, vdd: float, target: float, ring_scale: float = 1.0) -> float:
    """Shift of the reference that puts a ring edge `target` after the first
    sampling instant, the sampling instant being SMP's falling edge. With
    ring_scale, the ring's edges come at that multiple of their time in the
    record, as they do when the run's ring is that much slower."""
    t = data["time"]
    vref = float(np.median(data["v(xpll.vref)"]))
    ring = crossings(t, data["v(xpll.ring)"], vref, "rise") * ring_scale
    ref = crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > PRE_REF_EDGE - 1e-9]
    if ref.size == 0:
        raise RuntimeError("no reference edge in the set-up run")
    sample = crossings(t, data["v(xpll.smp)"], vdd / 2, "fall")
    sample = sample[sample > ref[0]]
    if sample.size == 0:
        raise RuntimeError("no sampling instant in the set-up run")
    earlier = ring[ring < sample[0] - 1e-9]
    if earlier.size == 0:
        raise RuntimeError("no ring edge before the sampling instant")
    # aim at a ring edge far enough back that the shifted REF stays positive
    return float(earlier[-1] - target - sample[0])


# =============================================================================
# Model prediction and comparison
# =============================================================================

def model_run(params: dict, band: int, vctrl: float, units: int, error: float,
              cycles: int, vc1: float = None, previous: float = None) -> list:
    """Edge offsets of the model, one a sampling instant, from the state at the
    first: its edge offset, VCTRL and VC1. Without `previous` the pump starts
    from idle, the divider is released and the helper armed a cycle later, as
    at the bench's start; with `previous`, the offset a cycle before, the loop
    runs on in lock with the pump's memory of that cycle."""
    locked = previous is not None
    loop = Loop(params, n_div=N_DIV, band=band, vctrl=vctrl, vc1=vc1, phase_error_s=error,
                divider_running=locked)
    if locked:
        period = 1 / loop.tuning.freq(band, vctrl)
        loop.settled_charge = loop.detector.charge_at(previous, period, units)
        loop.pump_idle = False
    errors = []
    for cycle in range(cycles):
        ctl = Controls(band=band, trim=units, div_p=N_DIV - 16, sspd_en=True,
                       fll_en=locked or cycle > 0, div_rstb=True)
        errors.append(loop.step(ctl).phase_error_s)
    return errors


def settled_after(errors, tolerance=SETTLE_PP, last=LAST) -> int:
    """First cycle from which `last` cycles wander by less than tolerance."""
    errors = np.asarray(errors, dtype=float)
    for start in range(errors.size - last + 1):
        window = errors[start:start + last]
        if window.max() - window.min() < tolerance:
            return start
    raise RuntimeError(f"the model does not settle within {errors.size} cycles")


# =============================================================================
# Figures
# =============================================================================

def figures(data: dict, vdd: float, vctrl: float) -> dict:
    t = data["time"]
    start = float(data["v(xpll.vctrl)"][0])
    if abs(start - vctrl) > IC_TOLERANCE:
        raise RuntimeError(f"VCTRL started at {start:.4f} V, not the preset {vctrl:.4f} V: "
                           f".ic did not hold")
    vref = float(np.median(data["v(xpll.vref)"]))
    lock = lock_figures(t, data["v(ref)"], data["v(xpll.ring)"], ref_level=vdd / 2,
                        ring_level=vref, n_div=N_DIV, f_ref=F_REF, last=LAST)
    ref_edges = crossings(t, data["v(ref)"], vdd / 2, "rise")
    window = (ref_edges[-1 - LAST], ref_edges[-1])
    pulses = sum(pulse_count(t, data[name], vdd / 2, *window) for name in ("v(upz)", "v(dnz)"))
    counts = division_ratio(t, data["v(xpll.ring)"], data["v(xpll.div)"], ring_level=vref,
                            div_level=vdd / 2, last=LAST - 1)
    sampling = first_sampling_error_ps(t, data["v(xpll.ring)"], data["v(xpll.smp)"],
                                       ring_level=vref, smp_level=vdd / 2,
                                       t_after=ref_edges[0])
    # the lock point sits near half a period from REF, so unwrap the whole record
    offsets = np.unwrap(lock["offsets_ps"], period=1e12 / (N_DIV * F_REF))
    skews = edge_skews_ps(t, data["v(xpll.refd)"], data["v(xpll.div)"], vdd / 2, last=LAST)
    return {**lock,
            "errors_ps": offsets - offsets[-LAST:].mean(),
            "fll_pulses": pulses,
            "division_counts": counts,
            "sampling_error_ps": sampling,
            "vctrl_start_v": start,
            "vctrl_first_edge_v": float(np.interp(ref_edges[0], t, data["v(xpll.vctrl)"])),
            "power_mw": average_power_mw(t, -data["i(vdd)"], vdd, *window),
            "refd_div_skews_ps": skews,
            "refd_div_skew_ps": float(np.mean(skews))}


def sampled_states(data: dict, vdd: float, t_after: float) -> dict:
    """At each sampling instant after t_after: the ring's edge offset from it
    in ps, and VCTRL and VC1 there, before the pump's pulse."""
    t = data["time"]
    offsets = sampling_offsets_ps(t, data["v(xpll.ring)"], data["v(xpll.smp)"],
                                  ring_level=float(np.median(data["v(xpll.vref)"])),
                                  smp_level=vdd / 2, t_after=t_after)
    instants = crossings(t, data["v(xpll.smp)"], vdd / 2, "fall")
    instants = instants[instants > t_after][:offsets.size]
    return {"instants_s": instants, "offsets_ps": offsets,
            "vctrl_v": np.interp(instants, t, data["v(xpll.vctrl)"]),
            "vc1_v": np.interp(instants, t, data["v(xpll.vc1)"])}


def before(data: dict, stop: float) -> dict:
    """The record up to `stop`."""
    keep = data["time"] < stop
    return {name: values[keep] for name, values in data.items()}


# =============================================================================
# Transistor set-up
# =============================================================================

def plate_nodes(band: int) -> list:
    """The off units' plates of the three ring nodes' banks."""
    return [f"v(xpll.xring.{bank}.n{k})" for bank in ("xb1", "xb2", "xb3")
            for k in range(band, 15)]


def plate_drift(data: dict, nodes: list, ring_level: float, t_start: float) -> tuple:
    """Mean level of the plates and its drift in V/s: each plate's mean over
    every whole ring cycle after t_start, and the least-squares slope of
    those means against the cycles' midpoints, averaged over the plates."""
    t = data["time"]
    edges = crossings(t, data["v(xpll.ring)"], ring_level, "rise")
    edges = edges[edges >= t_start]
    if edges.size < 4:
        raise RuntimeError(f"{edges.size} ring cycles after {t_start:.2e} s are too few "
                           f"for the plates' drift")
    middles = (edges[1:] + edges[:-1]) / 2
    levels, slopes = [], []
    for node in nodes:
        if node not in data:
            raise RuntimeError(f"the set-up record holds no {node}")
        area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (data[node][1:]
                                                               + data[node][:-1]) / 2)))
        means = np.diff(np.interp(edges, t, area)) / np.diff(edges)
        levels.append(means.mean())
        slopes.append(np.polyfit(middles, means, 1)[0])
    return float(np.mean(levels)), float(np.mean(slopes))


def plate_level(low: dict, high: dict) -> tuple:
    """The plates' level and the ring's frequency there from two set-up runs,
    and the level where their drift read linearly would stop. Between the two
    levels the frequency is interpolated; outside them the drift is not
    linear enough to follow (a 1.5 us ring run at tt still rose 20 mV/us at
    0.42 V), so the level of the two that drifts less is kept with its own
    run's frequency."""
    if high["drift_v_per_s"] == low["drift_v_per_s"]:
        raise RuntimeError("the plates drift alike at both levels")
    share = low["drift_v_per_s"] / (low["drift_v_per_s"] - high["drift_v_per_s"])
    stop = low["plate_v"] + share * (high["plate_v"] - low["plate_v"])
    if 0.0 <= share <= 1.0:
        return stop, low["freq_hz"] + share * (high["freq_hz"] - low["freq_hz"]), stop
    steady = min((low, high), key=lambda run: abs(run["drift_v_per_s"]))
    return steady["plate_v"], steady["freq_hz"], stop


def transistor_setup(work: Path, params: dict, vdd: float, band: int, vctrl: float,
                     units: int) -> dict:
    """Two set-up runs of the whole transistor loop with the pumps off, the
    off units' plates preset at PLATE_LEVEL and PLATE_PROBE above it. An off
    plate floats behind its switch and drifts over microseconds towards the
    level where the ring's swing pumps it as much as it leaks. Where the two
    runs' drift rates meet zero between the two levels, that level is taken
    and the ring's frequency there, read between the two runs, corrects the
    preset VCTRL; otherwise the level of the two whose plates drift less is
    taken with its own run's frequency.
    Returns the preset, the plate level, each set-up's (plate, VCTRL, ppm,
    drift), the first set-up's record and the ring's time scale from that
    record to a run at the preset and plate level."""
    target = N_DIV * F_REF
    kvco = Tuning(params["ring"]).kvco(band, vctrl)
    nodes = plate_nodes(band)
    setups, records = [], []
    levels = (PLATE_LEVEL, PLATE_LEVEL + PLATE_PROBE) if nodes else (PLATE_LEVEL,)
    for attempt, plate in enumerate(levels):
        setup_data = work / f"setup{attempt}.txt"
        deck = work / f"setup{attempt}.sp"
        deck.write_text(loop_deck("loop set-up, pumps off", vdd, band, vctrl, units,
                                  PRE_REF_EDGE, False, PRE_STOP, setup_data, plate=plate,
                                  vectors=nodes))
        ngspice.run(deck)
        data = read_wrdata(setup_data)
        ring_level = float(np.median(data["v(xpll.vref)"]))
        freq = ring_frequency_hz(data["time"], data["v(xpll.ring)"], ring_level=ring_level,
                                 t_start=PRE_SETTLE)
        level, drift = (plate_drift(data, nodes, ring_level, PRE_SETTLE) if nodes
                        else (float("nan"), 0.0))
        setups.append({"plate_v": plate, "level_v": level, "drift_v_per_s": drift,
                       "vctrl_v": vctrl, "freq_hz": freq, "ppm": (freq / target - 1) * 1e6})
        records.append(data)
    if nodes:
        plate, freq, stop = plate_level(*setups)
    else:
        plate, freq, stop = PLATE_LEVEL, setups[0]["freq_hz"], None
    preset = vctrl - (freq - target) / kvco
    return {"preset": preset, "plate_v": plate, "drift_stop_v": stop, "setups": setups,
            "record": records[0], "scale": setups[0]["freq_hz"] / target}


def first_edge_for(data: dict, vdd: float, target: float, ring_scale: float = 1.0) -> float:
    """The first reference edge that puts a ring edge `target` after the first
    sampling instant, from a set-up record with REF at PRE_REF_EDGE."""
    first_edge = PRE_REF_EDGE + phase_setup(data, vdd, target, ring_scale)
    if first_edge < RELEASE_LEAD + 1e-9:
        raise RuntimeError(f"the first reference edge at {first_edge:.3e} s leaves no time "
                           f"for the divider's release")
    return first_edge


# =============================================================================
# Replica delays, for the settling run
# =============================================================================

def replica_deck(vdd: float, band: int, vctrl: float, data: Path) -> str:
    """The ring with its bank levels and VCTRL held, its replica inputs driven
    by the kit's buf_4 as the detector and pulser drive them, with their wire
    loads, and each output squared as in the loop."""
    lines = [ngspice.deck_head("replica delays"),
             ".option num_threads=1",
             ".options method=trap klu",
             f"VDD vdd 0 {vdd}",
             f"VCTRL vctrl 0 {vctrl:.5f}",
             f"VIN in 0 pulse(0 {vdd} {REPLICA_EDGE:.3e} 50p 50p 2.5n 10n)"]
    lines += [f"VG{k} g{k} 0 {vdd if k < band else 0.0:.3f}" for k in range(15)]
    for name, squarer in (("dzu", "inv_2"), ("dzd", "inv_2"), ("tp", "inv_1")):
        lines += [f"XB{name} in 0 0 vdd vdd {name}_in sky130_fd_sc_hd__buf_4",
                  f"CW{name} {name}_in 0 4f",
                  f"XS{name} {name}_out 0 0 vdd vdd {name}_sq sky130_fd_sc_hd__{squarer}"]
    lines += ["XRING vdd 0 vctrl " + " ".join(f"g{k}" for k in range(15))
              + " ring dzu_in dzu_out dzd_in dzd_out tp_in tp_out ring",
              f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {REPLICA_STOP:.3e}",
              f"wrdata {data} v(dzu_in) v(dzu_out) v(dzd_in) v(dzd_out) v(tp_in) v(tp_out)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_delays(work: Path, vdd: float, band: int, vctrl: float) -> dict:
    """Delays of the ring's replicas from their input's rising edge: the
    dead-zone stages to their falling output, the pump-pulse chain to its
    rising output, in seconds."""
    data_path = work / "replicas.txt"
    deck = work / "replicas.sp"
    deck.write_text(replica_deck(vdd, band, vctrl, data_path))
    ngspice.run(deck)
    data = read_wrdata(data_path)
    t = data["time"]
    found = {}
    for name, edge in (("dzu", "fall"), ("dzd", "fall"), ("tp", "rise")):
        found[name] = edge_delay_ps(t, data[f"v({name}_in)"], data[f"v({name}_out)"],
                                    vdd / 2, edge_a="rise", edge_b=edge,
                                    t_start=REPLICA_EDGE / 2) * 1e-12
    return found


# =============================================================================
# Settling run: behavioural oscillator and divider
# =============================================================================

def write_settle(work: Path, params: dict, vdd: float, band: int, shape: dict,
                 delays: dict, count: int, div_lag: float) -> Path:
    """The settling run's top in the run folder: ring_model, divider_model
    and sspll_settle, with DIV div_lag after the ring node's crossing."""
    tuning = Tuning(params["ring"])
    vctrl = np.linspace(OSC_TABLE[0] * vdd, OSC_TABLE[1] * vdd, OSC_POINTS)
    freq = np.array([tuning.freq(band, v) for v in vctrl])
    div_delay = settle.divider_delay(shape, div_lag)
    text = ("* settling run's top, written by benches/loop.py from spice/sspll.spice\n"
            + settle.model_subckts(vctrl, freq, shape, delays, N_DIV, count, div_delay, vdd)
            + settle.settle_top(settle.read_top()))
    path = work / "settle.spice"
    path.write_text(text)
    return path


def settling_run(work: Path, params: dict, vdd: float, band: int, vctrl: float,
                 units: int, lock_offset: float, shape: dict, delays: dict) -> dict:
    """Set-up and settling run from the fit's VCTRL, which locks the
    behavioural oscillator, with the reference step once settled; the model
    is compared with it. The behavioural divider's DIV lags the ring's
    crossing by the transistor divider's delay that the model's fit
    measured, so that DIV meets the transistor pulser's REFD as in the
    model."""
    top = write_settle(work, params, vdd, band, shape, delays, 0,
                       float(params["helper"]["div_delay_s"]))
    setup_data = work / "settle_setup.txt"
    deck = work / "settle_setup.sp"
    deck.write_text(loop_deck("settling set-up, pumps off", vdd, band, vctrl, units,
                              PRE_REF_EDGE, False, PRE_STOP, setup_data, settle=top))
    ngspice.run(deck)
    data = read_wrdata(setup_data)
    first_edge = first_edge_for(data, vdd, lock_offset + START_ERROR)
    t = data["time"]
    refd = crossings(t, data["v(xpll.refd)"], vdd / 2, "rise")
    refd = refd[refd > PRE_REF_EDGE - 1e-9]
    if refd.size == 0:
        raise RuntimeError("no REFD edge in the settling set-up run")
    ring_edges = crossings(t, data["v(xpll.ring)"], float(np.median(data["v(xpll.vref)"])),
                           "rise")
    count = settle.divider_count(ring_edges, refd[0] + first_edge - PRE_REF_EDGE, N_DIV)
    sample = crossings(t, data["v(xpll.smp)"], vdd / 2, "fall")
    sample = sample[sample > PRE_REF_EDGE - 1e-9]
    if sample.size == 0 or refd[0] < sample[0]:
        raise RuntimeError("no sampling instant before the first REFD in the settling set-up")
    ref = crossings(t, data["v(ref)"], vdd / 2, "rise")
    sample_delay = float(sample[0] - ref[ref > PRE_REF_EDGE - 1e-9][0])
    div_lag = float(params["helper"]["div_delay_s"])
    top = write_settle(work, params, vdd, band, shape, delays, count, div_lag)

    predicted = model_run(params, band, vctrl, units, lock_offset + START_ERROR, MAX_CYCLES)
    pull = min(int(round(SETTLE_RUN_FACTOR * settled_after(predicted))) + LAST + 1,
               MAX_CYCLES)
    step = (pull, STEP_SHIFT)
    stop = first_edge + (pull + STEP_CYCLES) * T_REF + TAIL
    loop_data = work / "settle.txt"
    deck = work / "settle.sp"
    deck.write_text(loop_deck("settling run, behavioural oscillator and divider", vdd, band,
                              vctrl, units, first_edge, True, stop, loop_data, settle=top,
                              step=step, sample_delay=sample_delay))
    ngspice.run(deck)
    data = read_wrdata(loop_data)
    result = figures(before(data, first_edge + (pull - 0.5) * T_REF), vdd, vctrl)
    states = sampled_states(data, vdd, first_edge - 1e-9)
    # where the sampler holds the ring's edge once the loop has settled
    result["lock_point_s"] = float(np.mean(states["offsets_ps"][pull - LAST:pull])) * 1e-12
    result.update(first_edge_s=first_edge, cycles=pull, divider_count=count,
                  div_lag_s=div_lag, sample_delay_s=sample_delay,
                  **compared(params, band, units, states, pull))
    return result


def compared(params: dict, band: int, units: int, states: dict, pull: int) -> dict:
    """The model started from the run's state at its first sampling instant
    and, where the run holds a reference step at cycle `pull`, again at the
    step; the increments of the edge offset compared cycle by cycle over the
    pull-in up to its last LAST cycles, and over the cycles after the step."""
    offsets, vctrl, vc1 = (states[key] for key in ("offsets_ps", "vctrl_v", "vc1_v"))
    if offsets.size < pull + 1:
        raise RuntimeError(f"the run holds {offsets.size} sampling instants, not the "
                           f"{pull + 1} of its pull-in")
    model = np.asarray(model_run(params, band, vctrl[0], units, offsets[0] * 1e-12,
                                 pull + 1, vc1=vc1[0])) * 1e12
    found = {"offsets_ps": offsets[:pull + 1], "model_offsets_ps": model,
             "step_error_pct": [step_error_pct(model, offsets, pull - LAST)]}
    if offsets.size > pull + 1:
        if offsets.size < pull + STEP_CYCLES:
            raise RuntimeError(f"the run holds {offsets.size - pull} sampling instants from "
                               f"its step, not {STEP_CYCLES}")
        after = offsets[pull:pull + STEP_CYCLES]
        stepped = np.asarray(model_run(params, band, vctrl[pull], units, after[0] * 1e-12,
                                       STEP_CYCLES, vc1=vc1[pull],
                                       previous=offsets[pull - 1] * 1e-12)) * 1e12
        found.update(step_offsets_ps=after, model_step_offsets_ps=stepped,
                     step_size_ps=float(after[0] - offsets[pull - 1]))
        found["step_error_pct"].append(step_error_pct(stepped, after, STEP_CYCLES - 1))
    return found


# =============================================================================
# Ten cycles on transistors from lock
# =============================================================================

def inlock_run(work: Path, params: dict, vdd: float, band: int, setup: dict, units: int,
               lock_point: float) -> dict:
    """The whole transistor loop from the set-up's preset and plate level,
    with the ring's edge INLOCK_ERROR from the lock point that the settling
    run holds, for LAST reference cycles. It must count N in every DIV
    period, and its correction must have the right sign: over the cycles,
    the step of VCTRL from one reference edge to the next must grow as the
    sampled edge comes later, by the sign of K_vco, so that a late edge
    speeds the ring."""
    preset = setup["preset"]
    first_edge = first_edge_for(setup["record"], vdd, lock_point + INLOCK_ERROR,
                                setup["scale"])
    stop = first_edge + (LAST + 1) * T_REF + TAIL
    loop_data = work / "inlock.txt"
    deck = work / "inlock.sp"
    deck.write_text(loop_deck("ten cycles on transistors from lock", vdd, band, preset,
                              units, first_edge, True, stop, loop_data,
                              plate=setup["plate_v"]))
    ngspice.run(deck)
    data = read_wrdata(loop_data)
    result = figures(data, vdd, preset)
    result.update(first_edge_s=first_edge, **correction(data, vdd, first_edge,
                                                        Tuning(params["ring"]).kvco(band, preset)))
    lock = params["lock"]
    result["zone_margin_ps"] = zone_margin_ps(lock["zone_up_edge_s"] * 1e12,
                                              lock["zone_down_edge_s"] * 1e12,
                                              result["refd_div_skews_ps"])
    return result


def correction(data: dict, vdd: float, first_edge: float, kvco: float) -> dict:
    """Each cycle's sampled edge offset and the VCTRL step that follows it
    (VCTRL at the next reference edge less VCTRL at this one), and the
    least-squares slope of the step against the offset."""
    t, vctrl = data["time"], data["v(xpll.vctrl)"]
    ref_edges = crossings(t, data["v(ref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges >= first_edge - 1e-9]
    offsets = sampling_offsets_ps(t, data["v(xpll.ring)"], data["v(xpll.smp)"],
                                  ring_level=float(np.median(data["v(xpll.vref)"])),
                                  smp_level=vdd / 2, t_after=first_edge - 1e-9)
    cycles = min(offsets.size, ref_edges.size - 1)
    if cycles < 3:
        raise RuntimeError(f"{cycles} sampled cycles are too few to judge the correction")
    levels = np.interp(ref_edges[:cycles + 1], t, vctrl)
    steps = np.diff(levels)
    offsets = offsets[:cycles]
    if np.ptp(offsets) < 1.0:
        raise RuntimeError("the sampled edge moved by under 1 ps; the correction's sign "
                           "cannot be read")
    slope = float(np.polyfit(offsets, steps, 1)[0])
    return {"offsets_ps": offsets, "steps_v": steps, "correction_v_per_ps": slope,
            "correction_right": bool(slope * kvco > 0)}


# =============================================================================
# Runs
# =============================================================================

def run(work: Path, params: dict, vdd: float, band: int, vctrl: float, units: int,
        lock_offset: float) -> dict:
    """The specification's two runs: the settling run with the behavioural
    oscillator and divider, compared with the model, and ten cycles of the
    whole transistor loop started in lock."""
    setup = transistor_setup(work, params, vdd, band, vctrl, units)
    record = setup["record"]
    shape = rising_shape(record["time"], record["v(xpll.ring)"],
                         ring_level=float(np.median(record["v(xpll.vref)"])),
                         t_start=PRE_SETTLE)
    delays = replica_delays(work, vdd, band, setup["preset"])
    settling = settling_run(work, params, vdd, band, vctrl, units, lock_offset, shape, delays)
    inlock = inlock_run(work, params, vdd, band, setup, units, settling["lock_point_s"])
    return {"settling": settling, "inlock": inlock, "setup": setup, "preset": setup["preset"],
            "shape": shape, "delays": delays}


def whole_run(work: Path, params: dict, vdd: float, band: int, vctrl: float, units: int,
              lock_offset: float) -> dict:
    """The whole transistor loop from the preset until it settles and
    LAST more cycles, compared with the model over its pull-in (a make target;
    CI runs the two runs above, since this takes over 30 minutes a corner)."""
    setup = transistor_setup(work, params, vdd, band, vctrl, units)
    preset = setup["preset"]
    first_edge = first_edge_for(setup["record"], vdd, lock_offset + START_ERROR,
                                setup["scale"])
    stop = first_edge + WHOLE_CYCLES * T_REF + TAIL
    loop_data = work / "loop.txt"
    deck = work / "loop.sp"
    deck.write_text(loop_deck("closed loop", vdd, band, preset, units, first_edge, True,
                              stop, loop_data, plate=setup["plate_v"]))
    ngspice.run(deck)
    data = read_wrdata(loop_data)
    result = figures(data, vdd, preset)
    states = sampled_states(data, vdd, first_edge - 1e-9)
    pull = min(states["offsets_ps"].size, WHOLE_CYCLES) - 1
    result.update(first_edge_s=first_edge, cycles=WHOLE_CYCLES, setup=setup, preset=preset,
                  **compared(params, band, units, states, pull))
    return result
