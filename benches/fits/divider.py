# =============================================================================
# divider.py    Divider delay from the ring's crossing to DIV
# =============================================================================
"""The divider at N = 20 on a stand-in of the ring node with the ring's
period and edges, released as in the loop, and the delay of DIV's rise after
the ring's last rising crossing of the input inverter's threshold."""

from pathlib import Path

import numpy as np

from sspll import ngspice
from sspll.measure import crossings
from sspll.waves import read_wrdata

N_DIV = 20
EDGE = 300e-12             # the ring node's 0 to 100% edge (ring bench at tt)
RELEASE = 1.5              # ring periods to RSTB's rise
REFD_AT = 3.0              # ring periods to REFD's clock edge
DIV_EDGES = 1              # DIV rises read
STEPS = 50                 # time steps a ring period
VECTORS = ["v(ring)", "v(div)", "v(vth)"]


def deck(vdd: float, period: float, data: Path) -> str:
    """RING from a pulse through 200 Ohm with the ring's edges, P = 4, the
    reset released and REFD's flop clocked once, and DIV and DIV8 loaded by
    the helper detector's flop and a logic buffer."""
    stop = (REFD_AT + (DIV_EDGES + 1) * N_DIV) * period
    lines = [ngspice.deck_head("divider delay"),
             ".option num_threads=1",
             ".options method=trap",
             f"VDD   vdd   0 {vdd}",
             f"VLOAD vload 0 {vdd}",
             f"VRING src   0 pulse(0 {vdd} {period:.5e} {EDGE:.3e} {EDGE:.3e} "
             f"{period / 2 - EDGE:.5e} {period:.5e})",
             "RRING src   ring 200",
             "CWRING ring 0 5f",
             f"VRST  rsrc  0 pulse(0 {vdd} {RELEASE * period:.5e} 100p 100p 1 2)",
             "RRST  rsrc  rstb 1k",
             f"VREFD dsrc  0 pulse(0 {vdd} {REFD_AT * period:.5e} 100p 100p 1 2)",
             "RREFD dsrc  dclk 500",
             "XREFD dclk vload rstb 0 0 vload vload refd sky130_fd_sc_hd__dfrtp_1",
             f"VHIGH high  0 {vdd}",
             "XDUT  vdd 0 ring 0 0 high 0 0 rstb refd div div8 divider",
             "XPFD  div vload vload 0 0 vload vload pfdq sky130_fd_sc_hd__dfrtp_1",
             "XBUF  div8 0 0 vload vload logicx sky130_fd_sc_hd__buf_1",
             "* the input inverter's threshold, a self-biased copy",
             "XPTH  vth vth vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 "
             "pd=2.58 ps=2.58",
             "XNTH  vth vth 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 "
             "pd=1.58 ps=1.58",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {period / STEPS:.4e} {stop:.5e}",
             f"wrdata {data} {' '.join(VECTORS)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_s(data: dict, vdd: float) -> float:
    """Mean delay from the last rising crossing of the threshold before each
    DIV rise to that rise at half the supply."""
    t = data["time"]
    threshold = float(np.median(data["v(vth)"]))
    if not 0.2 * vdd < threshold < 0.8 * vdd:
        raise ValueError(f"the threshold copy sits at {threshold:.3f} V")
    ring = crossings(t, data["v(ring)"], threshold, "rise")
    div = crossings(t, data["v(div)"], vdd / 2, "rise")
    if div.size == 0:
        raise ValueError("DIV never rises")
    delays = []
    for edge in div:
        earlier = ring[ring < edge]
        if earlier.size == 0:
            raise ValueError("a DIV rise comes before any ring edge")
        delays.append(edge - earlier[-1])
    return float(np.mean(delays))


def measure(work: Path, vdd: float, period: float) -> float:
    work = Path(work)
    data = work / "divider_delay.txt"
    deck_path = work / "divider_delay.sp"
    deck_path.write_text(deck(vdd, period, data))
    ngspice.run(deck_path)
    return delay_s(read_wrdata(data, VECTORS), vdd)
