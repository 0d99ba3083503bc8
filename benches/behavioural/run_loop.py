# =============================================================================
# run_loop.py    Closed loop with any mix of behavioural and transistor blocks
# =============================================================================

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sspll.measure import average_power_mw, edge_skew_ps, lock_figures  # noqa: E402
from sspll.waves import read_wrdata                                      # noqa: E402

BLOCKS = ("ring", "bankdrv", "refbuf", "pulser", "sampler", "pump", "filter",
          "divider", "pfd", "dzpump", "bias", "vcmon", "clkbuf")

F_REF   = 50e6
T_EDGE  = 50e-12
R_REF   = 50.0
R_LOGIC = 1e3
C_LOAD  = 100e-15
T_STEP  = 20e-12

# Behavioural timing used to place the first reference edge: the ring starts
# at a rising mid-level crossing at t = 0, the divider's first DIV follows the
# (N-1)th ring rising crossing, and the sampling instant lags REF's mid-level
# crossing by the buffer, the aperture and the hold settling. The lag is the
# settled ring-to-REF offset of the all-behavioural loop at the typical corner.
F_MID         = 1.0e9
K_VCO         = 250e6
SAMPLING_LAG  = 377e-12

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}

VECTORS = ("v(ref)", "v(xpll.ring)", "v(xpll.vctrl)", "v(xpll.refd)",
           "v(xpll.div)", "i(vvdd)")


# =============================================================================
# Arguments
# =============================================================================

def value(text):
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?\s*",
                         text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def block_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        raise argparse.ArgumentTypeError(
            f"unknown block {', '.join(unknown)}; blocks are {' '.join(BLOCKS)}")

    # The behavioural sampler hands the pump voltages, not drain currents.
    if ("sampler" in names) != ("pump" in names):
        raise argparse.ArgumentTypeError(
            "sampler and pump are taken together, both real or both behavioural")
    return names


def initial(text):
    net, _, level = text.partition("=")
    if not net or not level:
        raise argparse.ArgumentTypeError(f"expected NET=VOLTS, not {text!r}")
    return net.strip(), value(level)


def parser():
    result = argparse.ArgumentParser(
        description="Close the PLL through spice/sspll.spice, taking the "
                    "blocks named in --real from spice/ and the rest from "
                    "benches/behavioural/, run ngspice and print lock figures.")
    result.add_argument("--header", required=True, type=Path,
                        help="corner header written by 'signoff sim'")
    result.add_argument("--out", required=True, type=Path, help="run folder")
    result.add_argument("--real", type=block_list, default=[],
                        help="comma-separated transistor blocks")
    result.add_argument("--stop", type=value, default=1.5e-6,
                        help="transient length (default 1.5u)")
    result.add_argument("--ref-delay", type=value, default=None,
                        help="delay of the first REF edge (default: placed "
                             "for the behavioural blocks)")
    result.add_argument("--start-error", type=value, default=125e-12,
                        help="ring lag at the first sampling edge used to "
                             "place REF when --ref-delay is not given "
                             "(default 125p)")
    result.add_argument("--vctrl", type=value, default=None,
                        help="initial VCTRL and VC1 (default VDD/2)")
    result.add_argument("--band", type=int, default=8, choices=range(16),
                        metavar="0..15", help="band code (default 8)")
    result.add_argument("--p", type=int, default=4, choices=range(16),
                        metavar="0..15", help="N - 16 (default 4)")
    result.add_argument("--trim", type=int, default=3, choices=range(8),
                        metavar="0..7", help="gain trim code (default 3)")
    result.add_argument("--fll-delay", type=value, default=0.0,
                        help="hold FLL_EN low until this time, so that DIV "
                             "edges before the first REFD set no DN flop "
                             "(default 0, FLL_EN high throughout)")
    result.add_argument("--ic", type=initial, action="append", default=[],
                        metavar="NET=VOLTS",
                        help="more initial conditions, e.g. xpll.xring.n1=0")
    return result


# =============================================================================
# Netlist pieces
# =============================================================================

def header_vdd(text, path):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text,
                       flags=re.IGNORECASE | re.MULTILINE)
    if not found:
        raise SystemExit(f"run_loop: {path} sets no .param vdd")
    return float(found[-1])


def cell_library(header_text, path):
    roots = re.findall(r"(/\S+?)/libs\.tech/", header_text)
    if not roots:
        raise SystemExit(f"run_loop: cannot find the kit's root in {path}")
    library = (Path(roots[0]) / "libs.ref" / "sky130_fd_sc_hd" / "spice"
               / "sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise SystemExit(f"run_loop: no standard-cell netlist at {library}")
    return library


def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*",
                             text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE):
        cells[match.group(1).lower()] = match.group(0)
    return cells


def standard_cells(netlists, header_text, header_path):
    """Kit standard cells used by the transistor blocks, with the cells
    they instantiate in turn."""
    pattern = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
    wanted = {name.lower() for text in netlists for name in pattern.findall(text)}
    if not wanted:
        return ""
    library = subcircuits(cell_library(header_text, header_path).read_text())
    chosen, queue = {}, sorted(wanted)
    while queue:
        name = queue.pop()
        if name in chosen:
            continue
        if name not in library:
            raise SystemExit(f"run_loop: the kit has no cell {name}")
        chosen[name] = library[name]
        queue += [inner.lower() for inner in pattern.findall(library[name])
                  if inner.lower() != name]
    return "\n\n".join(chosen[name] for name in sorted(chosen)) + "\n"


def default_ref_delay(arguments, vdd, vctrl):
    n_div = 16 + arguments.p
    period = 1.0 / (F_MID * 1.06 ** (8 - arguments.band) + K_VCO * (vctrl - vdd / 2))
    first_edge = (n_div - 1) * period - SAMPLING_LAG - arguments.start_error
    return first_edge - T_EDGE / 2


def bench(arguments, vdd, vctrl, ref_delay, waves):
    n_div = 16 + arguments.p
    levels = {"BIAS_EN": 1, "PRE_EN": 0, "PRE_MID": 0, "PRE_LO": 0,
              "PRE_HI": 0, "CNT_EN": 0, "SLOW": 0, "SSPD_EN": 1, "FLL_EN": 1,
              "DIV_RSTB": 1}
    levels.update({f"T{k}": int(k < arguments.band) for k in range(15)})
    levels.update({f"TRIM{k}": (arguments.trim >> k) & 1 for k in range(6)})
    levels.update({f"P{k}": (arguments.p >> k) & 1 for k in range(4)})

    ports = ("VDD 0 REF CLK_OUT BIAS_EN PRE_EN PRE_MID PRE_LO PRE_HI CNT_EN "
             + " ".join(f"T{k}" for k in range(15))
             + " SLOW SSPD_EN FLL_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P0 P1 P2 P3 DIV_RSTB"
             + " DIV8 UPZ DNZ VHI VLO")
    lines = [
        "* -----------------------------------------------------------------------------",
        "* Supply, reference and load",
        "* -----------------------------------------------------------------------------",
        f"Vvdd    VDD     0       {vdd:g}",
        f"Vlogic  LOGIC   0       {vdd:g}",
        f"Vrefsrc REFSRC  0       PULSE(0 {vdd:g} {ref_delay:.6e} {T_EDGE:g} "
        f"{T_EDGE:g} {0.5 / F_REF - T_EDGE:.6e} {1 / F_REF:.6e})",
        f"Rref    REFSRC  REF     {R_REF:g}",
        f"Cload   CLK_OUT 0       {C_LOAD:g}",
        "",
        "* -----------------------------------------------------------------------------",
        f"* Static logic levels (N = {n_div}, band {arguments.band}, trim {arguments.trim})",
        "* -----------------------------------------------------------------------------",
    ]
    if arguments.fll_delay > 0:
        del levels["FLL_EN"]
        lines += [f"Vfll    FLLSRC  0       PWL(0 0 {arguments.fll_delay:.6e} 0 "
                  f"{arguments.fll_delay + T_EDGE:.6e} {vdd:g})",
                  f"Rfll_en FLLSRC  FLL_EN  {R_LOGIC:g}"]
    for name, level in levels.items():
        lines.append(f"R{name.lower():<7s} {'LOGIC' if level else '0':<7s} "
                     f"{name:<7s} {R_LOGIC:g}")
    lines += [
        "",
        "* -----------------------------------------------------------------------------",
        "* PLL",
        "* -----------------------------------------------------------------------------",
        f"Xpll {ports} sspll",
        "",
        f".ic v(xpll.vctrl)={vctrl:g} v(xpll.vc1)={vctrl:g}",
    ]
    for net, level in arguments.ic:
        lines.append(f".ic v({net})={level:g}")
    lines += [
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran {T_STEP:g} {arguments.stop:.6e} 0 {T_STEP:g}",
        f"wrdata {waves} {' '.join(VECTORS)}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines)


def deck(arguments, header_text, vdd, vctrl, ref_delay, waves):
    sources, netlists = [], []
    for block in BLOCKS:
        folder = ROOT / "spice" if block in arguments.real else Path(__file__).parent
        path = folder / f"{block}.spice"
        if not path.is_file():
            raise SystemExit(f"run_loop: no netlist {path}")
        sources.append(path)
        if block in arguments.real:
            netlists.append(path.read_text())
    cells = standard_cells(netlists, header_text, arguments.header)

    real = ", ".join(arguments.real) if arguments.real else "none"
    lines = [f"* sspll closed loop, transistor blocks: {real}",
             f".include {arguments.header.resolve()}"]
    if cells:
        (arguments.out / "cells.spice").write_text(cells)
        lines.append(f".include {(arguments.out / 'cells.spice').resolve()}")
    lines.append(f".include {ROOT / 'spice' / 'sspll.spice'}")
    lines += [f".include {path}" for path in sources]
    lines.append("")
    return "\n".join(lines) + bench(arguments, vdd, vctrl, ref_delay, waves) + "\n"


# =============================================================================
# Run and figures
# =============================================================================

def simulate(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        "set numdgt=15\nset ngbehavior=hsa\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "loop.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = (folder / "loop.log").read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted",
                           line, re.IGNORECASE)
              and "no error" not in line.lower()]
    if status != 0 or failed or not (folder / "loop.txt").is_file():
        detail = failed[0] if failed else f"ngspice exit status {status}"
        raise SystemExit(f"run_loop: simulation failed ({detail}); "
                         f"see {folder / 'loop.log'}")
    return cpu


def main(argv=None):
    arguments = parser().parse_args(argv)
    if not arguments.header.is_file():
        raise SystemExit(f"run_loop: no header {arguments.header}")
    arguments.out.mkdir(parents=True, exist_ok=True)

    header_text = arguments.header.read_text()
    vdd = header_vdd(header_text, arguments.header)
    vctrl = vdd / 2 if arguments.vctrl is None else arguments.vctrl
    ref_delay = (default_ref_delay(arguments, vdd, vctrl)
                 if arguments.ref_delay is None else arguments.ref_delay)
    if ref_delay < 0:
        raise SystemExit(f"run_loop: REF delay {ref_delay:.3e} s is negative")

    (arguments.out / "loop.sp").write_text(
        deck(arguments, header_text, vdd, vctrl, ref_delay, "loop.txt"))
    cpu = simulate(arguments.out)

    try:
        waves = read_wrdata(arguments.out / "loop.txt", list(VECTORS))
    except ValueError as error:
        raise SystemExit(f"run_loop: {error}") from None
    t = waves["time"]

    # ngspice drops .ic when its operating point falls back to a transient op
    start = waves["v(xpll.vctrl)"][0]
    if abs(start - vctrl) > 5e-3:
        raise SystemExit(f"run_loop: VCTRL starts at {start:.4f} V, not the "
                         f"{vctrl:.4f} V asked for; see {arguments.out / 'loop.log'}")

    try:
        figures = lock_figures(t, waves["v(ref)"], waves["v(xpll.ring)"],
                               ref_level=vdd / 2, ring_level=vdd / 2,
                               n_div=16 + arguments.p, f_ref=F_REF, last=10)
        skew = edge_skew_ps(t, waves["v(xpll.refd)"], waves["v(xpll.div)"],
                            vdd / 2, last=10)
        power = average_power_mw(t, -waves["i(vvdd)"], vdd,
                                 t[-1] - 10 / F_REF, t[-1])
    except ValueError as error:
        raise SystemExit(f"run_loop: {error}") from None

    print(f"ref_delay_ns = {ref_delay * 1e9:.6g}")
    print(f"start_error_ps = {figures['start_error_ps']:.6g}")
    print(f"lock_freq_ppm = {figures['lock_freq_ppm']:.6g}")
    print(f"lock_wander_ps = {figures['lock_wander_ps']:.6g}")
    print(f"skew_ps = {skew:.6g}")
    print(f"power_mw = {power:.6g}")
    print(f"final_vctrl_v = {waves['v(xpll.vctrl)'][-1]:.6g}")
    print(f"cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
