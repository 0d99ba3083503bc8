# =============================================================================
# test_kit_cells.py    Benches simulate the kit's cells extracted
# =============================================================================
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sspll.toml"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
FITS_IMPORT = re.compile(r"^from\s+(?:benches\.)?fits(?:\s+import\s+(\w+)|\.(\w+)\s+import)", re.M)
BENCH_IMPORT = re.compile(r"^import\s+(\w+)", re.M)


def code_text(path: Path) -> str:
    """The file without SPICE or Python comment lines."""
    return "\n".join(line for line in path.read_text().splitlines()
                     if not line.lstrip().startswith(("*", "#")))


def kit_cells(path: Path) -> set:
    return set(KIT_CELL.findall(code_text(path)))


def bench_files(command: str) -> list:
    """The bench's script, its deck, and the bench modules it imports."""
    words = command.split()
    script = ROOT / words[1]
    found, queue = [], [script]
    if script.name == "deck.py":
        found.append(ROOT / "benches" / f"{words[2]}.sp")
    while queue:
        path = queue.pop()
        if path in found or not path.is_file():
            continue
        found.append(path)
        if path.suffix == ".py":
            text = path.read_text()
            for match in FITS_IMPORT.finditer(text):
                module = match.group(1) or match.group(2)
                queue.append(ROOT / "benches" / "fits" / f"{module}.py")
            for match in BENCH_IMPORT.finditer(text):
                queue.append(ROOT / "benches" / f"{match.group(1)}.py")
    deck = script.with_suffix(".sp")
    if deck.is_file() and deck not in found:
        found.append(deck)
    return found


def config():
    return tomllib.loads(CONFIG.read_text())


def needed(bench: dict) -> set:
    cells = set()
    for block in bench.get("cell", []):
        path = ROOT / "spice" / f"{block}.spice"
        if path.is_file():
            cells |= kit_cells(path)
    for path in bench_files(bench["command"]):
        cells |= kit_cells(path)
    return cells


def command_benches():
    return [bench for bench in config()["bench"] if "command" in bench and "cell" in bench]


# -----------------------------------------------------------------------------
# Every kit cell a bench simulates is listed, and listed extracted
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", command_benches(), ids=lambda bench: bench["name"])
def test_bench_lists_its_kit_cells(bench):
    missing = needed(bench) - set(bench["cell"])
    assert not missing, f"bench {bench['name']} simulates {sorted(missing)} unlisted"


def test_listed_kit_cells_are_extracted():
    cells = {cell["name"]: cell for cell in config().get("cell", [])}
    used = set()
    for bench in config()["bench"]:
        used |= {name for name in bench.get("cell", []) if name.startswith("sky130_fd_sc_hd__")}
    for block in (ROOT / "spice").glob("*.spice"):
        used |= kit_cells(block)
    for name in sorted(used):
        assert name in cells, f"{name} has no [[cell]] entry"
        assert cells[name].get("parasitics") == "c", f"{name} is not extracted"
        assert cells[name]["layout"].endswith(f"/{name}.mag"), f"{name} has another layout"


# -----------------------------------------------------------------------------
# The finder itself
# -----------------------------------------------------------------------------
def test_finder_reads_the_deadzone_bench():
    bench = {"command": "python3 benches/fits/deadzone.py", "cell": ["pfd"]}
    found = needed(bench)
    assert "sky130_fd_sc_hd__buf_1" in found          # the bench's own REFD buffer
    assert "sky130_fd_sc_hd__and2b_1" in found        # the pfd's
    assert "sky130_fd_sc_hd__a21o_1" not in found     # bankdrv's only


def test_finder_follows_imports_and_skips_comments(tmp_path):
    text = "* Xa a b sky130_fd_sc_hd__inv_8 in a comment\nXb a b sky130_fd_sc_hd__inv_1\n"
    path = tmp_path / "block.spice"
    path.write_text(text)
    assert kit_cells(path) == {"sky130_fd_sc_hd__inv_1"}
    files = bench_files("python3 benches/model.py")
    names = {path.name for path in files}
    assert {"model.py", "loop.py", "deadzone.py", "detector.py", "divider.py"} <= names
