# =============================================================================
# test_netlist.py    Top netlist holds only leaf blocks, leaves only kit parts
# =============================================================================
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LEAVES = ["ring", "bankdrv", "refbuf", "pulser", "sampler", "pump", "filter",
          "divider", "pfd", "dzpump", "bias", "vcmon", "clkbuf"]
KIT = re.compile(r"^sky130_fd_(pr__(nfet|pfet|special_nfet)_\w+|pr__res_(high|xhigh)_po"
                 r"|pr__cap_mim_m3_[12]|sc_hd__\w+)$")
WIRE_LOAD = re.compile(r"^Cw\w*$")


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ValueError(f"nested .subckt {words[1]} in {current}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            raise ValueError(f"control line {words[0]} in a block file")
        elif current is None:
            raise ValueError(f"element outside any subcircuit: {line!r}")
        else:
            found[current][1].append(line)
    if current:
        raise ValueError(f".subckt {current} has no .ends")
    return found


def instance(line):
    """(name, nodes, model) of an X line; parameters dropped."""
    words = [w for w in line.split() if "=" not in w]
    return words[0], words[1:-1], words[-1]


def kit_ports():
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
               / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
    ports = {}
    if library.exists():
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", library.read_text(), re.M):
            ports[match.group(1)] = [w for w in match.group(2).split() if "=" not in w]
    return ports


def check_block_text(text, known):
    """Problems found in one block file; known maps subcircuit names to ports."""
    problems = []
    local = subcircuits(text)
    every = dict(known) | {name: ports for name, (ports, _) in local.items()}
    for name, (_, elements) in local.items():
        for line in elements:
            first = line.split()[0]
            if first[0] in "Cc" and WIRE_LOAD.match(first):
                continue
            if first[0] not in "Xx":
                problems.append(f"{name}: element {first} is not a kit device or a block")
                continue
            label, nodes, model = instance(line)
            if model in every:
                if not KIT.match(model) and len(every[model]) != len(nodes):
                    problems.append(f"{name}: {label} has {len(nodes)} nodes, "
                                    f"{model} has {len(every[model])} ports")
            elif KIT.match(model):
                continue
            else:
                problems.append(f"{name}: {label} uses unknown {model}")
    return problems


# -----------------------------------------------------------------------------
# Parser checks on made-up text
# -----------------------------------------------------------------------------
GOOD = """.subckt blk A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw1 A VSS 2f $ wire
.ends blk
"""


@pytest.mark.parametrize("element", ["V1 A 0 1", "I1 A 0 1u", "B1 A 0 v=1", "E1 A 0 B 0 1",
                                     "G1 A 0 B 0 1m", "S1 A 0 B 0 sw", "T1 A 0 B 0 z0=50 td=1n",
                                     "R1 A B 1k", "C1 A VSS 1p", "L1 A B 1n", "D1 A B dmod"])
def test_ideal_element_is_found(element):
    text = GOOD.replace("Cw1 A VSS 2f $ wire", element)
    assert check_block_text(text, {})


def test_clean_block_passes():
    assert check_block_text(GOOD, {}) == []


def test_wrong_port_count_is_found():
    text = GOOD + ".subckt top A B VSS\nX1 A B blk\n.ends top\n"
    assert any("2 nodes" in p for p in check_block_text(text, {}))


def test_unknown_subcircuit_is_found():
    text = GOOD.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet")
    assert check_block_text(text, {})


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        subcircuits(".subckt blk A\nXM1 A A A A sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(ValueError):
        subcircuits("XM1 A A A A sky130_fd_pr__nfet_01v8\n")


# -----------------------------------------------------------------------------
# The project's netlists
# -----------------------------------------------------------------------------
def leaf_ports():
    ports = {}
    for leaf in LEAVES:
        found = subcircuits((SPICE / f"{leaf}.spice").read_text())
        assert leaf in found, f"spice/{leaf}.spice does not define {leaf}"
        for name, (names, _) in found.items():
            assert name not in ports, f"subcircuit {name} defined twice"
            ports[name] = names
    return ports


def test_every_leaf_is_clean():
    known = kit_ports()
    assert known, "kit standard-cell netlist not found"
    known |= leaf_ports()
    problems = []
    for leaf in LEAVES:
        problems += check_block_text((SPICE / f"{leaf}.spice").read_text(), known)
    assert problems == []


def test_top_holds_only_leaves():
    top = subcircuits((SPICE / "sspll.spice").read_text())
    assert list(top) == ["sspll"]
    ports = leaf_ports()
    used = []
    for line in top["sspll"][1]:
        label, nodes, model = instance(line)
        assert line[0] in "Xx", f"{label} is not a block instance"
        assert model in LEAVES, f"{label} instantiates {model}, not a leaf block"
        assert len(nodes) == len(ports[model]), f"{label}: port count"
        used.append(model)
    assert sorted(used) == sorted(LEAVES)
