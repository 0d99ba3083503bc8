# =============================================================================
# settle.py    The loop's settling run: behavioural oscillator and divider
# =============================================================================
"""The specification's first of two runs, used where the whole transistor
loop would take over 30 minutes a corner: every block as transistors except
the oscillator and the dividers, which are behavioural and fitted at the
corner.

- The oscillator is an XSPICE d_osc, whose phase integrates the frequency
  that the ring bench's fit gives at VCTRL for the band. A dac_bridge ramps
  at each of its edges, and a B source shapes the ramp to the ring node's
  own swing, taken from the transistor loop's set-up run at the same
  preset, so that the sampler sees the ring's slope and swing. It drives
  RING through 50 Ohm.
- The ring's replica stages (dead zone and pump pulse) are digital delays
  measured on the transistor replicas at the corner, driven by the kit
  buffers that drive them in the loop.
- The divider is an XSPICE d_fdiv clocked by the oscillator's own edges,
  whose count is set so that DIV comes N ring edges after the first REFD,
  as the divider's retimed reset gives. DIV lags the ring's crossing by
  the transistor divider's delay, which the model's fit measures at the
  corner (benches/fits/divider.py).
- The bank drivers go with the ring they drive.

Everything else (bias, reference buffer, pulser, sampler, pump, filter,
phase-frequency detector, dead-zone pump, VCTRL monitor and clock buffer)
is the corner's transistor netlist.
"""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RING_PORTS = ("VDD VSS VCTRL " + " ".join(f"G{k}" for k in range(15))
              + " RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT").split()
DIVIDER_PORTS = "VDD VSS RING P0 P1 P2 P3 CNT_EN DIV_RSTB REFD DIV DIV8".split()
RAMP_SHARE = 0.98        # ramps end before the next edge, so none is cut short
SHAPE_OHM = 50           # the shaped swing's source resistance into RING
REPLICA_LOAD = 20e-15    # a replica stage's gates and resistor, as its driver sees them
DIVIDER_LOAD = 2e-15     # the divider's first inverter on RING
EDGE = 60e-12            # the buf_4 and divider output edges


def _joined(text: str) -> list:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance(line: str) -> tuple:
    """(name, nets, cell) of a subcircuit instance line."""
    words = line.split("$")[0].split()
    words = [word for word in words if "=" not in word]
    return words[0], words[1:-1], words[-1].lower()


def settle_top(top_text: str, name: str = "sspll_settle") -> str:
    """The top subcircuit with the ring, bank drivers and divider swapped for
    the behavioural ring_model and divider_model, which share the
    oscillator's digital node osc_edge. Every one of the three must be found
    once."""
    out = []
    found = {"ring": 0, "bankdrv": 0, "divider": 0}
    inside = False
    for line in _joined(top_text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "sspll":
            inside = True
            out.append(line.replace(words[1], name, 1))
            continue
        if words and words[0].lower() == ".ends" and inside:
            inside = False
            out.append(f".ends {name}")
            continue
        if inside and words and words[0][0] in "Xx":
            label, nets, cell = _instance(line)
            if cell == "ring":
                found["ring"] += 1
                ports = dict(zip(RING_PORTS, nets))
                keep = ("VDD VSS VCTRL RING DZU_IN DZU_OUT DZD_IN DZD_OUT "
                        "TP_IN TP_OUT").split()
                line = (f"{label} " + " ".join(ports[p] for p in keep)
                        + " osc_edge ring_model")
            elif cell == "bankdrv":
                found["bankdrv"] += 1
                continue
            elif cell == "divider":
                found["divider"] += 1
                ports = dict(zip(DIVIDER_PORTS, nets))
                keep = "VDD VSS RING DIV_RSTB REFD DIV DIV8".split()
                line = (f"{label} " + " ".join(ports[p] for p in keep)
                        + " osc_edge divider_model")
        out.append(line)
    missing = [cell for cell, count in found.items() if count != 1]
    if missing:
        raise ValueError(f"the top holds {', '.join(missing)} not exactly once")
    return "\n".join(out) + "\n"


def oscillator_lines(vctrl: np.ndarray, freq: np.ndarray, shape: dict) -> list:
    """d_osc at f(VCTRL), its ramps and the ring node's swing. The digital
    output is high while the ring rises from its minimum to its maximum."""
    period, span = shape["period_s"], shape["span_s"]
    duty = span / period
    measured = np.linspace(0.0, 1.0, len(shape["volts"]))
    # the rising ramp covers the first RAMP_SHARE of the measured span at the
    # ring's own slope; the flat last part of the swing is left out
    ramp = np.linspace(0.0, 1.0, 2 * len(measured) - 1)
    volts = np.interp(ramp * RAMP_SHARE, measured, shape["volts"])
    pairs = ",".join(f"{x:.5f},{v:.5f}" for x, v in zip(ramp, volts))
    return [
        "* oscillator: the ring bench's f(VCTRL) for the band, at this corner",
        "AOSC VCTRL OSC osc_model",
        f".model osc_model d_osc(cntl_array=[{' '.join(f'{v:.5f}' for v in vctrl)}] "
        f"freq_array=[{' '.join(f'{f:.7e}' for f in freq)}] duty_cycle={duty:.5f} "
        "init_phase=0 rise_delay=1e-15 fall_delay=1e-15)",
        "* ramps over the measured rising span and the rest of the period",
        "ARAMP [OSC] [RAMP] ramp_model",
        f".model ramp_model dac_bridge(out_low=0 out_high=1 out_undef=0.5 "
        f"t_rise={RAMP_SHARE * span:.5e} t_fall={RAMP_SHARE * (period - span):.5e})",
        "* the ring node's own swing from its minimum to its maximum",
        f"BSHAPE RAW VSS V=pwl(v(RAMP),{pairs})",
        f"RSHAPE RAW RING {SHAPE_OHM}",
    ]


def replica_lines(delays: dict, vdd: float) -> list:
    """A digital delay for each replica, from its input's mid-swing to its
    output's: the dead-zone stages invert, the pump-pulse chain of four does
    not. The input bridge sees the driver's own fast edge, where the time
    step is short. (Lossless lines were tried first: they set a breakpoint at
    every bend of their transistor-driven inputs and cut the time step to a
    few ps throughout.)"""
    lines = ["* replicas: delays of the transistor replicas at this corner",
             f".model rep_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
             "rise_delay=1e-15 fall_delay=1e-15)",
             f".model rep_out dac_bridge(out_low=0 out_high={vdd:.4f} t_rise={EDGE:.3e} "
             f"t_fall={EDGE:.3e})"]
    for name, gate in (("DZU", "d_inverter"), ("DZD", "d_inverter"), ("TP", "d_buffer")):
        delay = delays[name.lower()] - EDGE / 2
        if not 0 < delay < 2e-9:
            raise ValueError(f"replica delay {name} of {delay:.3e} s is not plausible")
        lines += [f"C{name} {name}_IN VSS {REPLICA_LOAD:.3e}",
                  f"A{name}I [{name}_IN] [{name}_DI] rep_in",
                  f"A{name}D {name}_DI {name}_DO rep_{name.lower()}",
                  f".model rep_{name.lower()} {gate}(rise_delay={delay:.5e} "
                  f"fall_delay={delay:.5e})",
                  f"A{name}O [{name}_DO] [{name}_OUT] rep_out"]
    return lines


def divider_lines(n_div: int, count: int, delay: float, vdd: float) -> list:
    """d_fdiv on the oscillator's rising edges; `count` is its starting count
    and `delay` the lag of DIV after the oscillator's digital edge."""
    if not 0 <= count < n_div:
        raise ValueError(f"divider count {count} is outside 0..{n_div - 1}")
    return [
        "* divider: N ring edges a DIV period, the first N edges after the first REFD",
        f"CDIVIN RING VSS {DIVIDER_LOAD:.3e}",
        "ADIV OSC DIVQ div_model",
        f".model div_model d_fdiv(div_factor={n_div} high_cycles={n_div // 2} "
        f"i_count={count} rise_delay={delay:.5e} fall_delay={delay:.5e})",
        "AOUT [DIVQ] [DIV] out_model",
        f".model out_model dac_bridge(out_low=0 out_high={vdd:.3f} t_rise={EDGE:.3e} "
        f"t_fall={EDGE:.3e})",
        "RDIV8 DIV8 VSS 10k",
    ]


def divider_delay(shape: dict, div_delay: float) -> float:
    """Lag of the divider's digital output after the oscillator's digital
    edge, so that DIV's mid-swing comes div_delay after the ring node's
    crossing: the crossing comes to_crossing after the edge, and the output
    bridge's ramp reaches mid-swing half an edge after it starts."""
    delay = shape["to_crossing_s"] + div_delay - EDGE / 2
    if delay <= 0:
        raise ValueError(f"divider lag {delay:.3e} s is not positive")
    return float(delay)


def model_subckts(vctrl, freq, shape, delays, n_div, count, div_delay, vdd) -> str:
    """ring_model and divider_model. The oscillator's digital node is shared
    with the divider through a port of both."""
    ring = [".subckt ring_model VDD VSS VCTRL RING DZU_IN DZU_OUT DZD_IN DZD_OUT "
            "TP_IN TP_OUT OSC"]
    ring += oscillator_lines(np.asarray(vctrl), np.asarray(freq), shape)
    ring += replica_lines(delays, vdd)
    ring.append(".ends ring_model")
    divider = [".subckt divider_model VDD VSS RING DIV_RSTB REFD DIV DIV8 OSC"]
    divider += divider_lines(n_div, count, div_delay, vdd)
    divider.append(".ends divider_model")
    return "\n".join(ring + divider) + "\n"


def divider_count(crossing_times, refd: float, n_div: int) -> int:
    """Starting count that puts DIV on the N-th oscillator edge after the
    first REFD. d_fdiv sets its output on the first edge it counts from 0,
    so counting from c it sets it on edge 1 - c (mod N)."""
    crossing_times = np.asarray(crossing_times, dtype=float)
    first_after = 1 + int(np.count_nonzero(crossing_times < refd))
    target = first_after + n_div - 1
    return int((1 - target) % n_div)


def read_top() -> str:
    return (ROOT / "spice" / "sspll.spice").read_text()

