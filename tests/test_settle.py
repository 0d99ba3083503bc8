# =============================================================================
# test_settle.py    The settling run's behavioural oscillator, replicas and divider
# =============================================================================
"""The settling top must swap exactly the ring, its bank drivers and the
divider; the behavioural oscillator must run at the tabled frequency with
the measured swing, each replica must delay by its measured delay, and DIV
must come on the N-th ring edge after the first REFD. The last three are
run in ngspice on the models alone."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from sspll.measure import crossings, edge_delay_ps, ring_frequency_hz  # noqa: E402
from sspll.waves import read_wrdata  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8


def test_top_swaps_ring_bankdrv_and_divider():
    top = settle.settle_top(settle.read_top())
    assert ".subckt sspll_settle" in top and ".ends sspll_settle" in top
    cells = [line.split()[-1] for line in top.splitlines()
             if line.startswith("X")]
    assert "ring_model" in cells and "divider_model" in cells
    for gone in ("ring", "bankdrv", "divider"):
        assert gone not in cells
    # the other blocks stay as they are
    for kept in ("bias", "refbuf", "pulser", "sampler", "pump", "filter", "pfd",
                 "dzpump", "vcmon", "clkbuf"):
        assert cells.count(kept) == 1
    ring = next(line for line in top.splitlines() if line.endswith("ring_model"))
    assert ring.split()[1:-1] == ("VDD VSS VCTRL RING DZU_IN DZU_OUT DZD_IN DZD_OUT "
                                  "TP_IN TP_OUT osc_edge").split()
    divider = next(line for line in top.splitlines() if line.endswith("divider_model"))
    assert divider.split()[1:-1] == "VDD VSS RING DIV_RSTB REFD DIV DIV8 osc_edge".split()


@pytest.mark.parametrize("cell", ["ring", "divider", "bankdrv"])
def test_top_without_a_swapped_block_fails(cell):
    text = settle.read_top()
    lines = [line for line in settle._joined(text)
             if not (line.startswith("X") and line.split()[-1] == cell)]
    with pytest.raises(ValueError, match=cell):
        settle.settle_top("\n".join(lines))


@pytest.mark.parametrize("refd, expected", [(0.3 * NS, 1), (2.1 * NS, 19), (2.7 * NS, 18)])
def test_divider_count_known_answer(refd, expected):
    # ring edges at 0.5, 1.5, 2.5 ... ns. With REFD at 0.3 ns the first edge
    # after it is edge 1 and DIV must come on edge 20; d_fdiv from count c
    # sets its output on edge 1 - c (mod N), so c = 1. REFD at 2.1 ns: edge 3,
    # DIV on edge 22, c = 19. REFD at 2.7 ns: edge 4, DIV on 23, c = 18.
    edges = 0.5 * NS + np.arange(40) * NS
    assert settle.divider_count(edges, refd, 20) == expected


def test_divider_delay_puts_div_after_the_crossing():
    shape = {"to_crossing_s": 0.25 * NS}
    assert settle.divider_delay(shape, 0.3 * NS) == pytest.approx(
        0.55 * NS - settle.EDGE / 2)
    with pytest.raises(ValueError):
        settle.divider_delay({"to_crossing_s": 0.0}, 0.0)


def test_replica_delay_out_of_range_fails():
    with pytest.raises(ValueError, match="DZD"):
        settle.replica_lines({"dzu": 170 * PS, "dzd": 10 * PS, "tp": 770 * PS}, VDD)


# a straight swing from 0.05 to 1.7 V over 0.5 ns crosses 0.9 V after 0.85/1.65 of it
SHAPE = {"period_s": 1 * NS, "span_s": 0.5 * NS, "to_crossing_s": 0.85 / 1.65 * 0.5 * NS,
         "volts": np.linspace(0.05, 1.7, 9)}
DELAYS = {"dzu": 170 * PS, "dzd": 150 * PS, "tp": 770 * PS}


def models_deck(data, count):
    vctrl = np.linspace(0.45, 1.35, 5)
    freq = 0.9e9 + (vctrl - 0.45) / 0.9 * 0.2e9        # 1.0 GHz at 0.9 V
    text = settle.model_subckts(vctrl, freq, SHAPE, DELAYS, 20, count,
                                settle.divider_delay(SHAPE, 0.3 * NS), VDD)
    return "\n".join([
        "* settling models alone", text,
        f"VDD vdd 0 {VDD}", "VCTRL vctrl 0 0.9",
        f"VIN in 0 pulse(0 {VDD} 1n 60p 60p 2.5n 10n)",
        "XR vdd 0 vctrl ring in dzu in dzd in tp osc ring_model",
        "XD vdd 0 ring 0 0 div div8 osc divider_model",
        ".options method=trap", ".control", "set xtrtol=7", "set wr_singlescale",
        "set wr_vecnames", "tran 5p 45n",
        f"wrdata {data} v(ring) v(in) v(dzu) v(dzd) v(tp) v(div)", ".endc", ".end"])


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("settle")
    deck = folder / "models.sp"
    deck.write_text(models_deck(folder / "models.txt", 5))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode != 0 or "rror" in done.stdout:
        pytest.fail(f"ngspice failed on the models:\n{done.stdout[-2000:]}")
    return read_wrdata(folder / "models.txt")


def test_oscillator_frequency_and_swing(record):
    t, ring = record["time"], record["v(ring)"]
    assert ring_frequency_hz(t, ring, ring_level=0.9, t_start=2 * NS) == pytest.approx(
        1e9, rel=1e-4)
    late = t > 2 * NS
    assert ring[late].min() == pytest.approx(0.05, abs=0.01)
    # the ramp stops short of the flat top by the ramp's share
    assert ring[late].max() == pytest.approx(0.05 + settle.RAMP_SHARE * 1.65, abs=0.01)


def test_replicas_delay_and_polarity(record):
    t = record["time"]
    for name, edge in (("dzu", "fall"), ("dzd", "fall"), ("tp", "rise")):
        measured = edge_delay_ps(t, record["v(in)"], record[f"v({name})"], VDD / 2,
                                 edge_a="rise", edge_b=edge, t_start=0.5 * NS)
        # the input bridge reads the crossing at a time point: within a step
        assert measured == pytest.approx(DELAYS[name] / PS, abs=6)


def test_divider_counts_n_edges_from_its_count(record):
    t = record["time"]
    edges = crossings(t, record["v(ring)"], 0.9, "rise")
    div = crossings(t, record["v(div)"], 0.9, "rise")
    assert np.allclose(np.diff(div), 20 * NS, atol=1 * PS)
    # from count 5, the output rises on edge 1 - 5 = -4, that is edge 16,
    # 0.3 ns after that edge's crossing
    assert div[0] - edges[15] == pytest.approx(0.3 * NS, abs=2 * PS)


def test_oscillator_keeps_the_measured_slope(record):
    # SHAPE rises 1.65 V over 0.5 ns: 3.3 V/ns at every point of the ramp
    t, ring = record["time"], record["v(ring)"]
    edge = crossings(t, ring, 0.9, "rise")[5]
    slope = (np.interp(edge + 10 * PS, t, ring) - np.interp(edge - 10 * PS, t, ring)) / (20 * PS)
    assert slope == pytest.approx(1.65 / 0.5e-9, rel=0.01)
