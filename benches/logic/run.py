# =============================================================================
# run.py    Builds and runs the logic bench, reset test and synthesis
# =============================================================================
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parents[1]
RTL     = [ROOT / "rtl" / name for name in
           ("sspll_ctrl_pkg.sv", "sspll_ctrl_sync.sv", "sspll_ctrl_trim.sv", "sspll_ctrl.sv")]
TOP     = "sspll_ctrl"
TIMEOUT = 900
CASES   = [f"cold_{plant}_n{n_div}" for plant in ("typical", "slow", "fast") for n_div in (18, 20, 22)]
CASES  += ["calibration_repeat", "cal_fail_unreachable", "cal_fail_repeated_handover", "loss_of_lock", "drift_band_move", "restart_register",
           "n_change_register", "manual_band_register", "short_pulses"]


class RunError(RuntimeError):
    """A simulation or synthesis that could not run or whose output could
    not be read."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not installed")
    return path


# =============================================================================
# cocotb
# =============================================================================

def build(work: Path):
    from cocotb_tools.runner import get_runner
    _tool("iverilog")
    build_dir = Path(work) / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL + [HERE / "logic_tb.sv"], hdl_toplevel="logic_tb",
                     build_args=["-g2012"], timescale=("1ns", "1ps"), build_dir=build_dir,
                     always=True, log_file=Path(work) / "build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise RunError(f"Icarus build failed ({error}); see {work}/build.log") from None
    return runner, build_dir


def simulate(work: Path, module: str, environment: dict, testcase=None) -> list:
    """Runs a cocotb module and returns the records that its cases wrote."""
    work = Path(work)
    runner, build_dir = build(work)
    results = work / f"{module}.jsonl"
    results.unlink(missing_ok=True)
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1", **environment}
    try:
        runner.test(test_module=module, hdl_toplevel="logic_tb", build_dir=build_dir,
                    test_dir=work, extra_env=environment, testcase=testcase,
                    timescale=("1ns", "1ps"), log_file=work / f"{module}.log",
                    results_xml=str(work / f"{module}.xml"))
    except SystemExit as error:
        raise RunError(f"simulation of {module} exited with {error.code}; "
                       f"see {work}/{module}.log") from None
    if not results.exists():
        raise RunError(f"{module} wrote no results; see {work}/{module}.log")
    records = []
    for number, line in enumerate(results.read_text().splitlines(), 1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError:
            raise RunError(f"{results}: line {number} is not a record") from None
    return records


def bench(work: Path) -> list:
    return simulate(work, "cases", {})


def cold_start(params: dict, n_div: int, work: Path) -> dict:
    """Cold start of the logic around the model with these parameters:
    lock_us (reset to lock flag, None if it never rose), cal_fail, band,
    trim_units, phase_error_ps at lock, and the checks that were made."""
    from sspll.model import check_params, save_params
    check_params(params)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "cold_start_params.json"
    save_params(params, path)
    records = simulate(work, "coldstart", {"LOGIC_PARAMS": str(path), "LOGIC_N": str(int(n_div))})
    if len(records) != 1:
        raise RunError(f"cold start wrote {len(records)} records, not one")
    record = records[0]
    figures = record["figures"]
    return {"lock_us": figures.get("lock_us"),
            "cal_fail": bool(figures.get("cal_fail")),
            "band": figures.get("band"),
            "trim_units": figures.get("trim_units"),
            "phase_error_ps": figures.get("phase_error_ps"),
            "failures": sum(not check["ok"] for check in record["checks"]),
            "checks": record["checks"]}


# =============================================================================
# Reset test
# =============================================================================

def reset_test(work: Path) -> int:
    """Unknown output bits while and after rst_n is asserted."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    compiled = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(image), "-s", "reset_tb",
                               *map(str, RTL), str(HERE / "reset_tb.sv")],
                              capture_output=True, text=True, timeout=TIMEOUT)
    (work / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RunError(f"reset test did not compile:\n{compiled.stderr}")
    ran = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT, cwd=work)
    (work / "reset.log").write_text(ran.stdout + ran.stderr)
    return parse_unknowns(ran.stdout)


def parse_unknowns(text: str) -> int:
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    if len(found) != 1 or "reset test done" not in text:
        raise RunError("reset test printed no single unknown_outputs line")
    return int(found[0])


# =============================================================================
# Synthesis
# =============================================================================

def synthesise(work: Path) -> dict:
    """Generic synthesis of sspll_ctrl: cells, flip-flops and latches."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = (f"read_slang {' '.join(map(str, RTL))}; synth -top {TOP}; "
              f"select -assert-none t:$dlatch t:$_DLATCH_* t:$_SR_* ; check -assert; tee -o "
              f"{work / 'stat.txt'} stat")
    done = subprocess.run([_tool("yosys"), "-p", script], capture_output=True, text=True,
                          timeout=TIMEOUT, cwd=work)
    (work / "yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"synthesis failed; see {work}/yosys.log")
    return parse_stat((work / "stat.txt").read_text())


def parse_stat(text: str) -> dict:
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", text, re.M)
    if not cells:
        raise RunError("yosys stat printed no cell count")
    flops = sum(int(n) for n, kind in re.findall(r"^\s+(\d+)\s+\$_(\w+)_\s*$", text, re.M)
                if kind.startswith(("DFF", "SDFF", "ALDFF", "DFFE")))
    latches = sum(int(n) for n, kind in re.findall(r"^\s+(\d+)\s+\$_(\w+)_\s*$", text, re.M)
                  if kind.startswith(("DLATCH", "SR")))
    return {"cells": int(cells[-1]), "flops": flops, "latches": latches}
